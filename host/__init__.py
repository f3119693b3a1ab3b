"""The host's calibration procedure, taken as one folder into the receiver's firmware."""
