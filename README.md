# maeladderfilter

maeladderfilter is a 200 MHz third-order Butterworth low-pass channel filter
for the baseband of a wearable impulse-radio UWB receiver, on IHP SG13G2. It
is a Gm-C ladder built by Nauta's gyrator synthesis of a doubly terminated
LC ladder, with every transconductor made of sg13_lv inverters and every
capacitor of cap_cmim. The cut-off is tuned through the inverters' own
supply, a regulated rail that follows the tuning pin, and a 3-bit trim of
the node capacitances takes up the process and temperature spread that the
rail window cannot. A host cannot sweep the filter's response on silicon, so
the part carries a pilot: with CAL high it divides the receiver's reference
clock by 2 and injects the square wave at the filter's input, and a host
procedure (host/calibration.py) reads its harmonics from the receiver's own
ADC samples of the output and returns the trim code and the pin. PD turns the
filter off between bursts and keeps the code and the pin.

```
              VDD                                        VTUNE (0.80 to 1.00 V, from the host's DAC)
               |                                           |
 IBIAS --> bias_mirror --VBN--> rail_regulator (5T OTA + PMOS pass) --VRAIL--+-- 192 pF
  10 uA         ^ PD                     ^ PD    ^ VSENSE (tied to VRAIL outside) --+
                                                                                    |
 REFCLK 38.4 MHz, CAL, PD --> pilot (divide by 2, 19.2 MHz square wave, 2 kohm a side)
                                 |
 INP/INN --> ladder_core: Gin -> N1 <-gyrator-> N2 <-gyrator-> N3 --> output_buffer --> OUTP/OUTN --> receiver's ADC
 100 ohm          | VCM (trip point of a replica, for the source)  TRIM0..2          0.5 pF each       |
                                                                            host procedure <-------+
```

## Results

From the whole `signoff run` of each configuration in `.ci/run` on a clean
clone of commit 44d8d4c, which met every row. The table is typed by hand
from that run's tables. The calibration rows' tt figures come from the same
run; their other corners, temperatures and mismatch samples come from make
calibration on commit 4e8d48d, before the node plates were drawn 5 um
apart, and were not run again on this drawing. Every bench of
signoff/maeladderfilter.toml simulates the drawn ladder core as extracted
by Magic (capacitance only), with its fingers merged into multi-finger
devices and their gate fringe kept, and the other three blocks as
schematics. Each bench runs the tuning search first, at its
own corner. The corners are the five of the specification and slow and cold
with bcs passives (ss_cold_bcs), a corner of our own.

| Row | Limit | tt | Worst of six corners |
|---|---|---|---|
| Tuned rail | 0.80 to 1.00 V | 0.859 V (trim code 1) | 0.838 V at ff_hot, 0.981 V at ss_cold |
| -3 dB frequency | 194 to 206 MHz | 200.02 MHz | 199.95 MHz at ss_cold |
| Gain at 10 MHz | -2.0 to 0.0 dB | -1.20 dB | -1.61 dB at ff_hot, -0.71 dB at ss_cold_bcs |
| Attenuation at 600 MHz | at least 24 dB | 28.0 dB | 27.4 dB at ss_hot and ff_hot |
| IM3, 60 and 64 MHz, 70 mV peak differential each | at most -36 dBc | -47.3 dBc | -40.7 dBc at ss_cold_bcs |
| Input-referred noise at 50 MHz | at most 10 nV/rtHz | 6.85 nV/rtHz | 8.09 nV/rtHz at ss_hot |
| Output offset, sigma of 30 mismatch samples | at most 10 mV | 2.94 mV | tt only |
| Power, idle | at most 14 mW | 11.0 mW | tt only |
| 20 MHz tone after power-up | -2.0 to 0.0 dB | -1.07 dB | -1.60 dB at ff_hot |
| 600 MHz rejection after power-up | at least 24 dB | 28.1 dB | 27.4 dB at ss_hot |
| Start-up, IBIAS and pin ramping with the supply | at most 1000 ns | 152 ns | 179 ns at ss_hot |
| Rail overshoot at start-up | at most 50 mV | 0.06 mV | 0.21 mV at ss_cold_bcs |
| Regulator phase margin, tuned pin | at least 45 deg | 97.5 deg | 94.5 deg at ss_cold_bcs |
| Regulator phase margin, pin at 0.80, 0.90, 1.00 V and tuned | at least 45 deg | 94.6 deg | 63.2 deg at ss_cold_bcs |
| Rail against the pin, whole pin range | at most 5 mV | 2.91 mV | 3.54 mV at ss_hot, 3.95 mV at ff_hot and 1.14 V |
| Rail impedance at 4 MHz | at most 3 ohm | 1.66 ohm | 2.20 ohm at ss_hot |
| Common-mode loop gain of a gyrator | at most 0.5 | 0.34 | 0.36 at ss_cold_bcs |
| Code held from 27 C: rail, noise | 0.80 to 1.00 V, 10 nV/rtHz | | 0.806 V at tt and 85 C, 8.09 nV/rtHz at ss_hot |
| Mismatch, 30 samples at tt: rail, gain, power | as above | | 0.858 to 0.885 V, -1.49 to -0.91 dB, 10.8 to 13.6 mW |
| Model against transistors, -3 dB frequency | at most 4% | 0.28% | 0.36% at ss_cold_bcs |
| Cut-off after the host procedure through the pilot, from code 0 and code 7 (tt in `.ci/run`, the rest in make calibration) | 194 to 206 MHz (own) | 199.64, 199.63 MHz | 198.46 MHz at ss_hot, 200.82 MHz at ff_cold; 199.00 to 200.08 MHz at tt, -20 and 85 C; 199.12 to 200.16 MHz in 29 of 30 mismatch samples (the 30th stopped on a time step of ngspice) |
| Pilot records that the procedure takes (tt in `.ci/run`, the rest in make calibration) | at most 4 (own) | 3, 4 | 4 |
| Cut-off after a tracking step, 10 K either way from a calibrated state (tt in `.ci/run`, every corner in make calibration) | 197 to 203 MHz in at most 2 records (own) | 199.52, 199.60 MHz, 2 records | 198.38 MHz at ss_hot, 200.76 MHz at ff_cold, 2 records |

The core's wiring resistance is held by signoff/ladder_core_rc.toml, which
extracts the core with wire resistance and compares it with the
capacitance-only extraction at a fixed rail, codes 2 and 7, at tt, ss_cold
and ff_hot: the cut-off agrees within 0.51% and the gain within 0.075 dB
(rows of 1% and 0.1 dB), and the supply drops 1.98 mV at tt (row of 5 mV).
signoff/ladder_core.toml holds DRC, LVS, the core alone and the merged
netlist against Magic's (within 0.001%).

The Python model of the ladder (ladder/model.py) takes its parameters from
block testbenches at each corner and predicts the -3 dB frequency of the
extracted core within 0.14 to 0.36% at all six corners, against 4%. The
datasheet (doc/datasheet.rst) gives the electrical characteristics over the
corners, and doc/model.rst describes the model.

signoff/pending lists what is still missed: the core's area against the
floorplan rule of the architecture (3.3 times its MIM and device cells
against 1.4) and the ring of dummies around each MIM array; the host's
estimate at 499.2 MS/s on an ADC clock locked to REFCLK, which reads up to
1.02% off against the 0.5% of the calibration's error budget (make
calibration's precision bench, tt); and one of make calibration's 30
mismatch samples, whose pilot transient stops on ngspice's time step.
`make check` prints the list at its end. The stretch row on the tuning
reach at ss_cold (250 MHz) reads 228.4 MHz and the stretch row on IM3
(-45 dBc) reads -40.7 dBc at ss_cold_bcs (the whole run on commit
44d8d4c). Both gate nothing.

## Modes

| CAL | PD | Mode |
|---|---|---|
| low | low | filtering, as in every row of the specification |
| high | low | calibration: the pilot drives INP and INN, the receiver's source held at its common mode |
| either | high | power-down: the rail, the regulator, the bias and the pilot are off, code and pin held |

## Calibration

The host sets the trim code and the pin through the pilot. With CAL high the
part injects a 19.2 MHz square wave (REFCLK divided by 2), whose odd
harmonics at 172.8, 211.2 and 249.6 MHz straddle the cut-off. The host takes
a record of the output with the receiver's ADC and hands it, with the present
code and pin, to `Procedure.step` in host/calibration.py, which returns the
next code and pin. Build the procedure as
`Procedure(response=typical_response())`. Its default model, which the
command line of host/calibration.py also uses, is an ideal Butterworth and
reads this filter's cut-off high. The procedure reads the pilot's frequency
against the ADC's clock from the record, fits the record with the pilot's
step train through the filter's typical response (host/typical_response.csv,
from the ac bench at tt) scaled in frequency, takes the cut-off 3 dB below
the gain at the fundamental, picks the code by the rule of the benches'
tuning search (the smallest code whose cut-off with the pin at 0.855 V is
at most 200 MHz)
and tunes the pin within 0.80 to 1.00 V. It needs at most 4 records. After a
calibration, `Procedure.track` follows the cut-off with the code held, one
record and one pin step at a time. A record without the pilot's pattern (CAL
stuck low, no REFCLK, a clipped or garbled record), taken at another rate
than the one given, with the pilot more than 300 ppm off its place, with a
fundamental outside 9 to 30 mV peak at the output, or too short for 0.1%
one sigma on the cut-off raises CalibrationError and changes nothing. The
pilot carries a slow staircase of 64 levels that breaks the repetition of a
quiet ADC's rounding error when its clock is locked to REFCLK. Without
IBIAS the filter still runs on leakage and passes the pilot, and nothing
refuses that record yet. The host folder is the whole procedure, for the
receiver's firmware. doc/datasheet.rst (Calibration through the pilot) gives
the steps, what the receiver's ADC must provide, the error budget and the
figures over corners, temperature, receivers and sources. Every bench still
tunes with the search of benches/tune.sp, which the procedure reproduces.

## Layout

The ladder core is drawn by layout/ladder_core.tcl from the kit's device
generators. It is 385.2 x 683.1 um (0.26 mm2), DRC clean in the kit's
KLayout deck and LVS clean. The rows and the node arrays alternate from the
input edge to the output edge, so that every node's MIMs sit between the
rows that drive it, and every node has a TopMetal2 plate over its rows and
its array. The floating MIMs are split in anti-parallel halves, the
cross-coupled pairs are ABBA and every trim bit is centred in its bank.
INP and INN are beside each other on the bottom edge, OUTP and OUTN on the
top edge, VRAIL (TopMetal2) and VSS (TopMetal1) come in on straps on both
side edges, and TRIM0..2 on Metal4 at the bottom edge. doc/sizing.rst
(Layout of the core) gives the floorplan, the resistance and current
tables and the wiring.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V |
| VTUNE | input | tuning pin, 0.80 to 1.00 V; the rail follows it. It sees 38.7 kohm to VSS at tt (35.3 kohm with bcs resistors), the regulator's reference divider |
| TRIM0, TRIM1, TRIM2 | input | trim code, static, at VSS or VDD; each bit adds 0.16, 0.32 and 0.64 of the nominal node capacitance |
| IBIAS | input | 10 uA bias current into the chip |
| INP, INN | input | differential input, DC coupled, common mode from VCM |
| VCM | output | trip point of the inverters, for the source's common mode |
| OUTP, OUTN | output | differential output, 0.5 pF each |
| VRAIL | output | the regulated rail |
| VSENSE | input | the regulator's sense input, tied to VRAIL outside |
| REFCLK | input | the receiver's reference clock, VDD levels, 38.4 MHz in the benches (19.2 to 52 MHz in the datasheet's calibration tables); may run in every mode |
| CAL | input | high: the pilot and its dither drive the inputs; low: it is off and adds 39 fF to each input |
| PD | input | high: power-down, 0.74 uA from VDD at tt besides IBIAS and the pin's divider |

## Using it

The project needs `signoff`, the sign-off command installed on this
machine, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`.
Python measurements use numpy and scipy, and the tests use pytest
(requirements.txt). signoff's last line is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

    make            # ac, noise and im3 at the typical corner
    make layout     # the ladder core's GDS, from layout/ladder_core.tcl
    make extracted  # its extracted netlist, fingers merged, which the benches simulate
    make check      # pytest, the layout and its extraction, then signoff run on every configuration in signoff/
    make model      # the model bench at every corner, its long two-tone records and dynamic range
    make datasheet  # the datasheet's runs and its PNGs in doc/
    make -j3 calibration  # the host procedure and its tracking at every corner, and the datasheet's calibration tables

`make datasheet` makes the runs behind doc/datasheet.rst and redraws its
plots (doc/datasheet_*.png) with ladder/datasheet.py. It needs matplotlib and,
for the picture of the core, `$PYTHON_EXE` with the klayout module.
`make body-bias` alone runs the forward body bias bench at five corners.

`make model` runs the model bench at every corner and then the model's long
two-tone records and dynamic range, recorded in doc/model.rst.
`make sizing` runs the unit inverter bench at every corner and `make corners`
runs the ac bench at the four corners other than tt. `make crossings` runs
the shortest bench of each block, two at a time, at the crossings of the
specification's ranges (fast and hot at 1.14 V or with wcs passives, slow
and hot with bcs passives, fast and cold with wcs passives), from a scratch
configuration that it writes to build/crossings.toml, and its figures are
recorded in doc/sizing.rst. `make -j3 calibration` runs the calibration
benches (the host procedure on the transistors from code 0 and from code 7,
pin 0.90 V, and the tracking step after 10 K either way) at the six corners,
the first two at -20 and 85 C at tt and, from code 7, in 30 mismatch samples
at tt, then the drift bench (cut-off against temperature with code and pin
held, tt, ss_cold and ff_hot), the precision bench (the estimate on
transistor records over 3 rates, 3 resolutions, 0 to 2 LSB of noise and
0 and 50 ppm either way, 10 seeds each, and 3 more REFCLKs) and the pilot
against the source's impedance. ladder/calibration_tables.py writes their
tables to doc/calibration_tables.rst, which doc/datasheet.rst includes. `.ci/run` installs what the checks need and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file; maeladderfilter.sp is the top level |
| benches/ | ngspice testbenches, the shared fixture and the tuning search |
| host/ | the host calibration procedure (calibration.py) and the filter's typical response that it reads, the folder that goes into the receiver's firmware |
| ladder/ | Python measurements that the benches call as post scripts, the model of the ladder with its bench and long records, the calibration, precision and drift benches and the generator of the calibration tables |
| layout/ | the Magic script that draws the ladder core from the kit's device generators |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, with their own inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | sizing, design review, design failures, and the datasheet with its plots |
