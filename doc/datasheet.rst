maeladderfilter datasheet
=========================

maeladderfilter is a 200 MHz third-order Butterworth low-pass channel filter
for the baseband of a wearable impulse-radio UWB receiver, on IHP SG13G2. It
is a Gm-C ladder made by Nauta's gyrator synthesis of a doubly terminated LC
ladder. Every transconductor is a Nauta cell of sg13_lv inverters, and every
capacitor is a cap_cmim. The cut-off is tuned through the inverters' own
supply, a regulated rail that follows the tuning pin VTUNE, and a 3-bit trim
of the node capacitances takes up the process spread that the rail window of
0.80 to 1.00 V cannot.

.. code-block:: text

                 VDD                                        VTUNE (0.80 to 1.00 V)
                  |                                           |
    IBIAS --> bias_mirror --VBN--> rail_regulator (5T OTA + PMOS pass) --VRAIL--+-- 192 pF
     10 uA                                   ^ VSENSE (tied to VRAIL outside) --+
                                                                                |
    INP/INN --> ladder_core: Gin -> N1 <-gyrator-> N2 <-gyrator-> N3 --> output_buffer --> OUTP/OUTN
    100 ohm          | VCM (trip point of a replica, for the source)  TRIM0..2          0.5 pF each

The ladder core holds seven transconductors (five full cells of 80 unit
fingers and two half cells at N3), a floating MIM at N1 and N2, and a
binary trim bank on each side of each node. The unit inverter is an NMOS of
1.4 um and a PMOS of 2.8 um, both of L = 0.2 um. Every node sits at the
inverters' trip point, about half the rail, so the input is DC coupled and
the source takes its common mode from VCM.

Pins
----

============== ========= ===========================================================
Pin            Direction Description
============== ========= ===========================================================
VDD, VSS       supply    1.14 to 1.32 V
VTUNE          input     tuning pin, 0.80 to 1.00 V. The rail follows it. It loads
                         its driver with about 39 kohm to VSS, the regulator's
                         reference divider (three rppd of 13 kohm nominal)
TRIM0..TRIM2   input     trim code, static, each at VSS or VDD. The bits add 0.16,
                         0.32 and 0.64 of each node's nominal capacitance
IBIAS          input     10 uA into the chip, for the regulator's tail
INP, INN       input     differential input, DC coupled, common mode from VCM
VCM            output    trip point of a replica inverter on VRAIL, for the source
OUTP, OUTN     output    differential output, 0.5 pF each
VRAIL          output    the regulated rail of the ladder and the buffer
VSENSE         input     the regulator's sense input, tied to VRAIL outside
============== ========= ===========================================================

Operating conditions
--------------------

================================ ==========================================
Condition                        Value
================================ ==========================================
Supply VDD                       1.14 to 1.32 V
Temperature                      -20 to 85 C
Tuning pin VTUNE                 0.80 to 1.00 V
Bias current into IBIAS          10 uA
Source                           100 ohm differential (50 ohm a side)
Load                             0.5 pF a side
Input level for IM3              two tones of 70 mV peak differential each
================================ ==========================================

Calibration of code and pin
---------------------------

The host calibrates each part once, at 27 C. It first picks the trim code,
the smallest one whose cut-off with the pin at 0.855 V is still at or below
200 MHz. The pin that tunes that code to 200 MHz is then 0.855 V or above,
which leaves room for the rail to fall as the part warms up. The host then
bisects VTUNE within 0.80 to 1.00 V until the -3 dB frequency, taken 3 dB
below the gain at 10 MHz, is 200 MHz. After calibration the code stays
fixed and the pin alone follows temperature and supply.

For example, at tt the plot run below gives about 219 MHz for code 1 and
182 MHz for code 2 with the pin at 0.855 V (interpolated between its points
at 0.84 and 0.86 V), so the host takes code 2 and the bisection ends at
0.871 V (corner run). The smallest code keeps the node capacitance, and with
it G and the power, as low as the window allows.

Every testbench runs the same search at its own corner. The hold run checks
that a code chosen at 27 C still tunes at both ends of the temperature range
with the pin alone:

=========================  =======  =========  ========  ================
Process, supply, passives  Code at  Rail at    Rail at   Worst noise at
                           27 C     -20 C (V)  85 C (V)  50 MHz (nV/rtHz)
=========================  =======  =========  ========  ================
tt, 1.20 V, typical        2        0.909      0.820     7.41 at 85 C
ss, 1.14 V, wcs            0        0.965      0.866     8.56 at 85 C
ss, 1.14 V, bcs            0        0.951      0.846     9.00 at 85 C
ff, 1.32 V, bcs            7        0.891      0.825     5.99 at 85 C
=========================  =======  =========  ========  ================

These come from the hold run (extracted core, other blocks schematic). The
cut-off is 199.97 to 200.03 MHz in every case. The typical part when hot has
the least room, 20 mV above the bottom of the window. The ss row with bcs
passives at 85 C is a crossing outside the six corners, run by ``make
crossings`` and not in CI.

Electrical characteristics
--------------------------

Each figure below names the run that made it:

=========== ================================================================== ==============================
Run         Command                                                            Netlist
=========== ================================================================== ==============================
corner run  ``signoff sim signoff/maeladderfilter.toml ac noise im3 function   extracted core, other blocks
            loop rail_impedance regulator_dc --corner                          schematic
            tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_bcs``
offset run  ``signoff sim signoff/maeladderfilter.toml offset --corner tt      extracted core, other blocks
            --samples 30``                                                     schematic
hold run    ``signoff sim signoff/maeladderfilter.toml trim_hold --corner      extracted core, other blocks
            tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_bcs``                     schematic
core run    ``signoff run signoff/ladder_core.toml``                           drawn layout
plot run    ``make datasheet``: ac at the six corners, and im3, noise_sweep     extracted core, other blocks
            and tuning at tt                                                   schematic
model run   ``make model``: the model bench at the six corners, its records    model, from block benches on
            and the im3 bench at tt and ss_cold_bcs                            the extracted core
body run    ``make body-bias`` (benches/body_bias.sp at five corners)          single devices, schematic
=========== ================================================================== ==============================

The extracted core is Magic's extraction of the drawn layout with its
fingers merged (``make extracted``). The output buffer, the rail regulator
and the bias mirror are not drawn, so signoff's own tables say "on the
schematic" for these runs. The corners are tt (1.20 V, 27 C), ss_cold and
ss_hot (1.14 V, wcs passives, -20 and 85 C), ff_cold and ff_hot (1.32 V, bcs
passives, -20 and 85 C) and ss_cold_bcs (ss, 1.14 V, -20 C, bcs passives).
Minimum and maximum are taken over these six corners, and typical is tt.
Every figure is after the tuning search at the corner's own temperature.

=================================== ================== ======== ======== ======== ========== ===========
Parameter                           Limit              Min      Typ      Max      Unit       Run
=================================== ================== ======== ======== ======== ========== ===========
Trim code                           none               0        2        7                   corner run
Tuned rail                          0.80 to 1.00       0.825    0.871    0.965    V          corner run
-3 dB frequency                     194 to 206         199.97   200.01   200.03   MHz        corner run
Gain at 10 MHz                      -2.0 to 0.0        -1.62    -1.19    -0.68    dB         corner run
Attenuation at 600 MHz              at least 24        25.9     27.1     28.1     dB         corner run
-3 dB frequency, VTUNE at 1.00 V    at least 250       259      372      390      MHz        corner run
                                    (ss, stretch)
IM3, worst product                  at most -36        -49.9    -48.3    -38.7    dBc        corner run
Input-referred noise at 50 MHz      at most 10         5.06     6.66     8.56     nV/rtHz    corner run
Output offset, sigma of 30 samples  at most 10                  3.13              mV         offset run
Power, idle                         at most 14 at tt   5.08     11.9     32.1     mW         corner run
20 MHz tone after power-up          -2.0 to 0.0        -1.61    -1.07    -0.44    dB         corner run
600 MHz rejection after power-up    at least 24        25.9     27.2     28.0     dB         corner run
Start-up                            at most 1000       165      180      196      ns         corner run
Regulator phase margin              at least 45        60.2     64.4     64.6     deg        corner run
Rail error over the pin range       at most 5 (own)    2.24     2.24     3.05     mV         corner run
Rail error, VDD at 1.14 V           at most 5 (own)    2.55     2.67     4.60     mV         corner run
Rail impedance at 4 MHz             at most 3 (own)    0.83     1.52     2.52     ohm        corner run
Core area                           none                        190,360           um2        core run
=================================== ================== ======== ======== ======== ========== ===========

Where the worst case sits:

- The tuned rail is lowest at ff_hot (code 7) and highest at ss_cold
  (code 0). ss_hot also takes code 0, at 0.866 V.
- The gain at 10 MHz is lowest at ff_hot and the attenuation at 600 MHz at
  ss_hot.
- IM3 is worst at ss_cold_bcs (-38.7 dBc) and ss_cold (-40.2 dBc), where
  code 0 leaves the lowest G and the inverters sit deepest in weak
  inversion. The stretch limit of -45 dBc is met at tt, ss_hot and the fast
  corners only. At tt the lower product (56 MHz) reads -48.3 dBc and the
  upper one (68 MHz) -51.2 dBc (plot run, from the im3 bench's record).
- Noise is highest at ss_hot. A code held from 27 C reads up to 9.00
  nV/rtHz with bcs passives at 85 C (hold run).
- The power limit holds at tt only. The fast corners take code 6 or 7 and
  draw 20.7 mW (ff_cold) and 32.1 mW (ff_hot).
- The rail error is worst at ff_hot with VDD at 1.14 V, where the filter's
  largest current meets the smallest drop across the pass device.

Limits marked (own) are rows of the project's own configuration, not of the
specification. The regulator's DC loop gain is 32 to 35 dB at a crossover of
12 to 16 MHz (corner run). The crossings of the specification's ranges (``make
crossings``, extracted core) are recorded in the Sizing document, and every
row holds there.

Tuning by the rail rather than the body
---------------------------------------

The published filter tuned its cut-off by forward body bias in FD-SOI, where
the buried oxide insulates the back gate from the source and drain, so a
wide forward bias draws no junction current.
SG13G2 is bulk CMOS, so the body of each device meets its source and drain
in a pn junction, and forward bias is limited by those junctions. We
therefore tune through the inverters' rail. The body run puts numbers on
that choice.

benches/body_bias.sp biases one sg13_lv NMOS of 1.4 um and one PMOS of
2.8 um (L = 0.2 um, the unit of the ladder) with gate and drain at 0.45 V,
half a 0.9 V rail, and sweeps the forward bias of the body against the
source from 0 to 1.0 V in steps of 25 mV. It reads the threshold voltage
that the PSP model reports, gm, the drain current and the junction current
into the body. Beside them it measures the unit inverter at its trip point,
with both bodies forward biased by the same voltage, and the same inverter
with its bodies on their sources over a rail of 0.80 to 1.00 V. We take a
junction to conduct once its current reaches 1% of the device's own drain
current. ``make body-bias`` runs it with the kit's MOS corner models at
five corners.

=========  =========  ===============  ===============  ================  ==========  ===============
Corner     Forward    Threshold shift  Threshold shift  Junction current  Unit gm at  Unit gm over
           limit (V)  at the limit,    at 0.40 V,       at the limit,     the limit   the rail window
                      NMOS, PMOS (mV)  NMOS, PMOS (mV)  NMOS, PMOS (nA)   (times)     (times)
=========  =========  ===============  ===============  ================  ==========  ===============
tt, 27 C   0.750      -123, -162       -56, -73         360, 323          3.28        3.12
ss, -20 C  0.800      -124, -165       -53, -70         111, 145          7.59        10.7
ss, 85 C   0.600      -93, -123        -57, -75         97, 104           2.66        3.17
ff, -20 C  0.825      -139, -184       -54, -72         349, 455          3.38        2.80
ff, 85 C   0.650      -110, -145       -59, -78         489, 475          2.04        1.95
=========  =========  ===============  ===============  ================  ==========  ===============

These come from the body run (single devices, schematic). The forward limit
is the last bias at which both devices stay below 1%. The unit's gm with
body bias is at a 0.90 V rail and is given against its gm with no bias.

At a moderate forward bias of 0.4 V the threshold moves by tens of mV, 53 to
59 mV for the NMOS and 70 to 78 mV for the PMOS, as expected for bulk. Pushed
to the point where the junctions conduct, the kit's models give 93 to
184 mV, and the unit's gm then rises by 2.0 to 7.6 times. That is about the
range of the rail window. So the body is not too weak to tune with in these
models. We still tune through the rail, for these reasons:

- The rail has to be regulated anyway. The unit's gm moves by 3.1 times over
  the 0.2 V of the rail window at tt (body run), and the supply range of 1.14
  to 1.32 V is nearly as wide, so the inverters cannot run from VDD
  whatever tunes them. Tuning through the regulator's reference costs one
  pin and no new circuit. Body tuning would need two more bias generators,
  one above VSS for the NMOS bodies and one below VRAIL for the PMOS wells.
- The forward limit falls with temperature, from 0.80 V at -20 C to 0.60 V
  at 85 C at ss, because the junction current at a given bias grows by
  about 7,800 times between the two (12.5 pA against 97 nA per NMOS unit at
  0.6 V). At ss and 85 C the body then gives 2.66 times against the rail
  window's 3.17 times.
- A forward-biased junction adds capacitance. At the limit the unit's drain
  capacitance is 15 to 20% higher, so gm/(2 pi C) rises less than gm (2.84
  against 3.28 times at tt). Node N3 is already 34 to 82% device parasitics
  over the corners (corner run, ac bench).
- In the drawn core the NMOS bodies are the substrate, tapped under the VSS
  rail of every transconductor row, so as drawn they could not be biased
  apart from the rest of the chip.
- The model treats the junctions as diodes only. The bipolar action of a
  forward-biased source junction and latch-up are not in these figures, so
  the limit above is an optimistic one.

The rail gives a similar range with 0.2 V of control, with no junction near
conduction, on a regulator that the filter needs in any case.

.. figure:: datasheet_body_bias.png

   Unit inverter gm against the rail (left) and against forward body bias at
   a 0.90 V rail (middle, dotted beyond the 1% junction current), and the
   NMOS unit's junction current against its drain current (right). Body
   run, single devices, schematic.

Plots
-----

``make datasheet`` makes every run that the plots need and draws them with
ladder/datasheet.py. It fails when a run fails or a file that it reads is
missing.

.. figure:: datasheet_response.png

   Response from the differential source EMF after the tuning search at
   every corner, from the ac bench's ac.txt (plot run, extracted core, other
   blocks schematic), and dashed, the model from the model bench's
   parameters at the same corner (model run).

.. figure:: datasheet_tuning.png

   Cut-off against VTUNE for each trim code at tt (plot run, tuning bench,
   extracted core). The grey band is 194 to 206 MHz and the dashed line the 0.855 V
   threshold of the calibration.

.. figure:: datasheet_two_tone.png

   Output spectrum of the two-tone test at tt, 250 ns window after the
   tuning search and 150 ns of settling, against the 60 MHz tone (plot run,
   im3 bench, extracted core).

.. figure:: datasheet_noise.png

   Input-referred noise from 1 MHz to 1 GHz at tt, referred to the
   differential EMF of the source (plot run, benches/noise_sweep.sp,
   .noise, extracted core). It reads 6.66 nV/rtHz at 50 MHz, as the noise
   bench does.

.. figure:: datasheet_layout.png

   The drawn ladder core, 337.1 by 564.7 um, from ``make layout``. The
   three MIM arrays (N2 at the top, then N1 and N3) sit above the seven
   transconductor rows.

Figures from the model
----------------------

The Python model of the ladder (ladder/model.py, described in the Model
document) is a nodal model of the core, the buffer and the bench around
them. It takes every inverter's two-port and polynomial, the trim switch
and the MIMs from block testbenches at the tuned rail, and the wiring from
the extracted netlist, and it solves the same node equations for the
response, the noise and the long two-tone records. Its figures come from
``make model`` (the model bench at every corner and the records from its
parameters), named the model run below.

Its -3 dB frequency against the extracted transistors (the model bench,
which is also the model_agreement row of CI):

=========== ============== ========= ======== ============ ============ ==============
Corner      f-3dB, core /  Error     Gain at 10 MHz,       600 MHz,     Noise at 50 MHz,
            model (MHz)    (%)       core / model (dB)     core / model core / model
                                                           (dB)         (nV/rtHz)
=========== ============== ========= ===================== ============ ==============
tt          200.03, 200.30 0.14      -1.194, -1.193        27.13, 27.07 6.657, 6.658
ss_cold     199.99, 200.40 0.21      -0.704, -0.701        26.90, 26.80 6.960, 6.961
ss_hot      199.99, 200.41 0.21      -1.456, -1.452        25.92, 25.81 8.558, 8.558
ff_cold     200.04, 200.23 0.09      -0.924, -0.924        27.80, 27.77 5.062, 5.062
ff_hot      199.97, 200.12 0.07      -1.623, -1.623        26.90, 26.88 5.989, 5.990
ss_cold_bcs 200.00, 200.48 0.24      -0.683, -0.680        28.06, 27.95 7.307, 7.308
=========== ============== ========= ===================== ============ ==============

The limit of the row is 4%. The noise agrees so closely because the model
adds up the very noise currents that the unit bench measures, with the
node equations that carry them to the output.

IM3 against tone frequency comes from records of 2^16 coherent samples,
with the tones 4 MHz apart at 70 mV peak each. The model holds the rail
ideal, so it has no rail ripple, and it reads the two products within
0.8 dB of each other. At 60 and 64 MHz the model gives -47.6 dBc at tt and
-39.7 dBc at ss_cold_bcs, against -48.3 and -38.7 dBc from the im3 bench
(extracted core), whose lower product carries the rail's 4 MHz ripple. IM3
grows toward the band edge as the node swings grow, most at the slow
corners (ss_cold_bcs: -42.1 dBc at 10 MHz, -31.1 dBc at 196 MHz).

.. figure:: datasheet_im3_frequency.png

   Worst third-order product and input intercept against the lower tone,
   at every corner (model run).

The dynamic range is the input-referred noise integrated from 1 to 200 MHz
against the tone level (peak, each of two) that gives -40 dBc at 60 and
64 MHz, and NSNR is that range less 10 log10 of the power in mW:

=========== ============== ============= =========== ======== ==========
Corner      Tone at        Noise, 1 to   Dynamic     Power    NSNR
            -40 dBc (mV)   200 MHz (uV)  range (dB)  (mW)     (dB)
=========== ============== ============= =========== ======== ==========
tt          111.7          104.6         57.6        11.90    46.8
ss_cold     76.2           109.5         53.8        5.92     46.1
ss_hot      112.2          134.6         55.4        8.25     46.2
ff_cold     114.1          79.4          60.1        20.70    47.0
ff_hot      117.9          94.1          59.0        32.14    43.9
ss_cold_bcs 68.4           114.4         52.5        5.08     45.5
=========== ============== ============= =========== ======== ==========

These come from the model run, with the power from the top level of the
model bench (extracted core). The slow and cold corners set the floor: the
lowest inversion level there reaches -40 dBc at 68 mV a tone, just under
the specification's 70 mV.
