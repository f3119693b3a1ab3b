# maeladderfilter

maeladderfilter is a 200 MHz third-order Butterworth low-pass channel filter
for the baseband of a wearable impulse-radio UWB receiver, on IHP SG13G2. It
is a Gm-C ladder built by Nauta's gyrator synthesis of a doubly terminated
LC ladder, with every transconductor made of sg13_lv inverters and every
capacitor of cap_cmim. The cut-off is tuned through the inverters' own
supply, a regulated rail that follows the tuning pin, and a 3-bit trim of
the node capacitances takes up the process and temperature spread that the
rail window cannot.

```
              VDD                                        VTUNE (0.80 to 1.00 V)
               |                                           |
 IBIAS --> bias_mirror --VBN--> rail_regulator (5T OTA + PMOS pass) --VRAIL--+-- 192 pF
  10 uA                                   ^ VSENSE (tied to VRAIL outside) --+
                                                                             |
 INP/INN --> ladder_core: Gin -> N1 <-gyrator-> N2 <-gyrator-> N3 --> output_buffer --> OUTP/OUTN
 100 ohm          | VCM (trip point of a replica, for the source)  TRIM0..2          0.5 pF each
```

## Results

From the whole `signoff run` of both configurations in `.ci/run` (a clean
clone). Every bench simulates the drawn ladder core as extracted by Magic,
with its fingers merged into multi-finger devices, and the other three blocks
as schematics. Each bench runs the tuning search first, at its own corner.
The corners are the five of the specification and slow and cold with bcs
passives (ss_cold_bcs), a corner of our own.

| Row | Limit | tt | Worst of six corners |
|---|---|---|---|
| Tuned rail | 0.80 to 1.00 V | 0.871 V (trim code 2) | 0.825 V at ff_hot, 0.965 V at ss_cold |
| -3 dB frequency | 194 to 206 MHz | 200.0 MHz | 199.97 MHz at ff_hot |
| Gain at 10 MHz | -2.0 to 0.0 dB | -1.19 dB | -1.62 dB at ff_hot, -0.68 dB at ss_cold_bcs |
| Attenuation at 600 MHz | at least 24 dB | 27.1 dB | 25.9 dB at ss_hot |
| IM3, 60 and 64 MHz, 70 mV peak differential each | at most -36 dBc | -48.3 dBc | -38.7 dBc at ss_cold_bcs |
| Input-referred noise at 50 MHz | at most 10 nV/rtHz | 6.66 nV/rtHz | 8.56 nV/rtHz at ss_hot |
| Output offset, sigma of 30 mismatch samples | at most 10 mV | 3.13 mV | tt only |
| Power, idle | at most 14 mW | 11.9 mW | tt only |
| 20 MHz tone after power-up | -2.0 to 0.0 dB | -1.07 dB | -1.61 dB at ff_hot |
| 600 MHz rejection after power-up | at least 24 dB | 27.2 dB | 25.9 dB at ss_hot |
| Start-up | at most 1000 ns | 180 ns | 196 ns at ss_cold_bcs |
| Regulator phase margin | at least 45 deg | 64.4 deg | 60.2 deg at ss_cold_bcs |
| Rail against the pin, whole pin range | at most 5 mV | 2.24 mV | 3.05 mV at ff_hot, 4.60 mV at ff_hot and 1.14 V |
| Rail impedance at 4 MHz | at most 3 ohm | 1.52 ohm | 2.52 ohm at ss_hot |
| Common-mode loop gain of a gyrator | at most 0.5 | 0.34 | 0.36 at ss_cold_bcs |
| Code held from 27 C: rail, noise | 0.80 to 1.00 V, 10 nV/rtHz | | 0.820 V at tt and 85 C, 8.56 nV/rtHz at ss_hot |
| Mismatch, 30 samples at tt: rail, gain, power | as above | | 0.869 to 0.873 V, -1.49 to -0.84 dB, 11.7 to 12.1 mW |

The Python model of the ladder (ladder/model.py) takes its parameters from
block testbenches at each corner and predicts the -3 dB frequency of the
extracted core within 0.07 to 0.24% at all six corners, against 4%
(model_agreement, met in the same run). The datasheet (doc/datasheet.rst)
gives the electrical characteristics over the corners with the model's IM3
against tone frequency, dynamic range and NSNR, and doc/model.rst describes
the model. signoff/pending is empty.

Two budgets of the architecture are missed, though the limits hold: IM3
reaches only -38.7 dBc at ss_cold_bcs and -40.2 dBc at ss_cold against a
budget of -40 dBc, because the ladder itself is no more linear there (an
ideal rail gives -39.0 dBc at ss_cold_bcs), and the 600 MHz attenuation at
ss_hot is 25.9 dB against 26 dB. The crossings of the specification's ranges
are recorded in doc/sizing.rst (The crossings), and every row holds there.

## Calibration

The host sets the trim code and the pin once, at 27 C, by the same search
that every testbench runs. It takes the smallest code whose -3 dB frequency
with the pin at 0.855 V is still at most 200 MHz, so that the pin lands at
0.855 V or above, and then bisects the pin within 0.80 to 1.00 V until the
-3 dB frequency, taken 3 dB below the gain at 10 MHz, is 200 MHz. Afterwards
the pin alone follows temperature and supply. With the code held, the rail
rises by about 45 mV at -20 C and falls by about 60 mV at 85 C, and both
ends stay inside the window at every corner (the trim hold bench). A code
step costs about 2.9 mW at tt, so the threshold lies midway between the
pins of codes 1 and 2 at tt, and every mismatch sample keeps code 2.

## Layout

The ladder core is drawn by layout/ladder_core.tcl from the kit's device
generators. It is 190,360 um2 (0.19 mm2), of which the MIMs take
0.058 mm2, and it is DRC clean in the kit's KLayout deck and LVS clean
(signoff run of signoff/ladder_core.toml). Its wiring adds 5.08 pF over all
nets. Per side, N1 gets 0.44 pF to the supplies and 0.089 pF from P to N,
N2 0.33 and 0.056 pF, and N3 0.24 and 0.053 pF, which is 6.4, 2.3 and 7.1%
of each node's capacitance at tt with code 2. The wiring raises the tuned
rail by a few mV against the schematic with its estimated wire loads
(1.4 mV at tt).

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
recorded in doc/sizing.rst. `.ci/run` installs what the checks need and
calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file; maeladderfilter.sp is the top level |
| benches/ | ngspice testbenches, the shared fixture and the tuning search |
| ladder/ | Python measurements that the benches call as post scripts, and the model of the ladder with its bench and long records |
| layout/ | the Magic script that draws the ladder core from the kit's device generators |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, with their own inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | sizing, design review, design failures, and the datasheet with its plots |
