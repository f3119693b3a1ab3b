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

From `make check`, the whole `signoff run` of signoff/maeladderfilter.toml.
Every figure is from the schematic, from a run made before the core was
drawn, at the typical corner (tt, 1.20 V, 27 C), after the tuning search. The worst corner is given
where the row holds at every corner.

| Row | Limit | tt | Worst of five corners |
|---|---|---|---|
| Tuned rail | 0.80 to 1.00 V | 0.951 V (trim code 5) | 0.825 V at ff_hot, 0.973 V at ss_cold |
| -3 dB frequency | 194 to 206 MHz | 200.0 MHz | 199.97 MHz at ff_hot |
| Gain at 10 MHz | -2.0 to 0.0 dB | -1.00 dB | -1.42 dB at ff_hot |
| Attenuation at 600 MHz | at least 24 dB | 27.7 dB | 27.0 dB at ss_hot |
| IM3, 60 and 64 MHz, 70 mV peak differential each | at most -36 dBc | -48.0 dBc | -38.7 dBc at ss_cold |
| Input-referred noise at 50 MHz | at most 10 nV/rtHz | 7.31 nV/rtHz | 9.37 nV/rtHz at ss_hot |
| Output offset, sigma of 30 mismatch samples | at most 10 mV | 3.29 mV | tt only |
| Power, idle | at most 14 mW | 11.9 mW | tt only |
| 20 MHz tone after power-up | -2.0 to 0.0 dB | -0.95 dB | -1.41 dB at ff_hot |
| 600 MHz rejection after power-up | at least 24 dB | 28.0 dB | 27.1 dB at ss_hot |
| Start-up | at most 1000 ns | 116 ns | 138 ns at ss_hot |
| Regulator phase margin | at least 45 deg | 84.6 deg | 80.8 deg at ss_cold |
| Rail against the pin, tuned and at 1.00 V | at most 5 mV | 0.77 mV | 3.68 mV at ff_hot |

What is not met or not built yet stands in signoff/pending, which every run
prints.

The model of the ladder (ladder/model.py, doc/model.rst) takes its
parameters from block testbenches at each corner and predicts the -3 dB
frequency of the extracted core within 0.07 to 0.24% at all six corners,
against the 4% of the model agreement row (the model bench, extracted core).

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

The trim code is chosen as the largest code whose cut-off still reaches
200 MHz with the pin at 0.96 V, and the pin then sets 200 MHz. Every
testbench does this at its own corner, so the figures above stand for a
calibration at the operating temperature.

## Using it

The project needs `signoff`, the sign-off command installed on this
machine, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`.
Python measurements use numpy and scipy, and the tests use pytest
(requirements.txt). signoff's last line is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

    make          # ac, noise and im3 at the typical corner
    make layout   # the ladder core's GDS, from layout/ladder_core.tcl
    make check    # pytest and the layout, then signoff run on every configuration in signoff/

`make model` runs the model bench at every corner and then the model's long
two-tone records and dynamic range, recorded in doc/model.rst.
`make sizing` runs the unit inverter bench at every corner and `make corners`
runs the ac bench at the four corners other than tt. `make crossings` runs
the shortest bench of each block, two at a time, at the crossings of the
specification's ranges (slow and cold with bcs passives, fast and hot at
1.14 V or with wcs passives), from a scratch configuration that it writes
to build/crossings.toml. Its figures are recorded in the Sizing document,
under The crossings. `.ci/run` installs what
the checks need and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file; maeladderfilter.sp is the top level |
| benches/ | ngspice testbenches, the shared fixture and the tuning search |
| ladder/ | Python measurements that the benches call as post scripts, and the model of the ladder with its bench and long records |
| layout/ | the Magic script that draws the ladder core from the kit's device generators |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, with their own inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | sizing, design review and design failures |
