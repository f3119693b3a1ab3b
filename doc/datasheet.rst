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

                 VDD                                        VTUNE (0.80 to 1.00 V, from the host's DAC)
                  |                                           |
    IBIAS --> bias_mirror --VBN--> rail_regulator (5T OTA + PMOS pass) --VRAIL--+-- 192 pF
     10 uA         ^ PD                     ^ PD    ^ VSENSE (tied to VRAIL outside) --+
                                                                                       |
    REFCLK 38.4 MHz, CAL, PD --> pilot (divide by 2, 19.2 MHz square wave, 2 kohm a side)
                                    |
    INP/INN --> ladder_core: Gin -> N1 <-gyrator-> N2 <-gyrator-> N3 --> output_buffer --> OUTP/OUTN --> ADC
    100 ohm          | VCM (trip point of a replica, for the source)  TRIM0..2          0.5 pF each       |
                                                                               host procedure <-------+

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
REFCLK         input     the receiver's reference clock, VDD levels, 38.4 MHz in the
                         benches (19.2 to 52 MHz in the calibration tables). It may
                         run in every mode; with CAL low it is gated at the pilot's
                         input
CAL            input     high: the pilot and its dither drive INP and INN
                         (calibration). Low: the pilot is off, draws 7.5 nA and adds
                         39 fF to each input (tt)
PD             input     high: power-down of the regulator, the bias and the pilot;
                         the rail falls to VSS, code and pin are held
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

Calibration through the pilot
-----------------------------

The cut-off of each part is set by the host through the pilot and the
receiver's own ADC. With CAL high the part divides REFCLK by 2 and drives the
19.2 MHz square wave into INP and INN in opposite phase, through 2 kohm a
side, about 40 mV peak to peak differential with the 50 ohm a side of the
benches' source. The square wave's odd harmonics at 172.8, 211.2 and
249.6 MHz (the 9th, 11th and 13th) straddle the 200 MHz cut-off, and their
levels at the output against the fundamental are the filter's response
there, since a square wave's kth harmonic is 1/k of its fundamental.

The pilot also adds a slow differential staircase of 64 levels, each held
for 4 whole pilot periods (13.3 us a cycle), about 2.4 mV at the output from
end to end. A level that is constant over whole periods has no content at
the pilot's harmonics, so the fit does not see it. Its job is the ADC's
rounding error: with the ADC's clock locked to REFCLK the same samples of
the pilot repeat every period, and without the staircase a quiet ADC's
error would repeat with them and land on the harmonics.

The host procedure is host/calibration.py, the reference implementation.
The host folder holds all of it (the procedure and the filter's typical
response) and goes into the receiver's firmware as it is.

1. Hold the receiver's source at its common mode, set CAL high and wait
   1 us for the pilot to settle.
2. Take a record of the output with the receiver's ADC, as long as the
   record table below gives for its rate and resolution
   (``record_length(rate, bits)``).
3. Call ``Procedure.step(record, code, pin)``. Build the procedure as
   ``Procedure(response=typical_response())``. Its default model, which the
   command line of host/calibration.py also uses, is an ideal Butterworth
   and reads this filter's cut-off high. The step reads the pilot's
   frequency against the ADC's clock from the record, then fits the record
   with the pilot's rising and falling step trains through the filter's
   typical response (host/typical_response.csv, the ac bench at tt, scaled
   in frequency), folded to the ADC's rate, and takes the cut-off 3 dB
   below the gain at the fundamental. It returns the next code and pin. The
   code follows the rule of the benches' tuning search, the smallest code
   whose cut-off with the pin at 0.855 V is at most 200 MHz, and the pin
   then moves within 0.80 to 1.00 V along a line through the records on
   that code.
4. Set the returned code and pin and repeat from step 2 until ``done``,
   at most 4 records. Then set CAL low.

A fresh procedure usually takes 3 records, since the code that the tables
pick from the first record is read at the rule's pin before the pin is
tuned. It is done when the last record reads within 0.2% of the target.

Afterwards the host keeps the procedure and tracks the die's temperature.
Whenever the drift could reach 1% (every 1.5 K, see below) it sets CAL high
for one record and calls ``Procedure.track(record, code, pin)`` at the
calibrated code. That returns one pin step along the local slope that the
calibration's records gave, or ``done`` when the record reads within 0.2%.
When the step would take the pin out of 0.80 to 1.00 V, the setting
carries ``recalibrate`` and the host runs a whole calibration.

A record is refused with ``CalibrationError``, and the procedure's state is
left unchanged, when:

- it does not carry the pilot's pattern (CAL stuck low, no REFCLK, a
  clipped or garbled record, a pattern that no low-pass response fits);
- it was taken at another rate than the one given (the message names the
  rate at which the pilot would land where it does);
- the pilot sits more than 300 ppm off its place against the ADC's clock
  (the message names the offset);
- the pilot's fundamental at the output lies outside 9 to 30 mV peak, as
  with an open or mismatched source;
- its own one sigma on the cut-off exceeds 0.1% (the message gives the
  samples that it needs). Farther than 5% from the target a record only
  steers the procedure, and 1% is accepted there.

Note that a part without IBIAS still passes the pilot, since its filter
runs on leakage, and the procedure calibrates it. Nothing on the part or in
the procedure refuses that case yet.

Receiver
~~~~~~~~

What the receiver's ADC must provide:

=========================== ===================================================
Item                        Requirement
=========================== ===================================================
Rate                        any, given to the procedure, at least twice the
                            cut-off. The tables below cover 499.2, 998.4 and
                            1996.8 MS/s
Clock                       locked to REFCLK, or off it by up to 200 ppm
                            either way (synthetic records in
                            tests/test_calibration.py; 50 ppm either way on
                            transistor records in the precision table).
                            Beyond 300 ppm the procedure refuses the record.
                            At 499.2 MS/s a locked clock misses the budget
                            (Error budget, below)
Resolution                  5 to 8 bits
Full scale                  40 mV peak differential at the output, given as
                            ``full_scale_v``, so that the pilot's fundamental
                            (20 mV at tt) spans 8, 16 and 64 LSB at 5, 6 and
                            8 bits
Noise before the quantiser  0 to 2 LSB rms. A 5-bit ADC with less than
                            0.25 LSB reads up to 0.56% off on synthetic
                            records (a listed miss of
                            tests/test_calibration.py)
Record                      ``record_length(rate, bits)`` samples (table
                            below), for a pilot of 14 mV or more at the
                            output. A quieter ADC or a stronger pilot can
                            take a shorter record and a weaker pilot needs a
                            longer one: ``samples_needed(rate, bits, noise,
                            fundamental_v=...)`` gives the shortest that the
                            procedure takes
Source                      50 ohm a side at the filter's input while CAL
                            is high. 25 ohm a side holds at tt, ss_cold_bcs
                            and ff_hot, where the pilot bench ran it, and
                            fails with fast transistors, wcs passives and
                            85 C, where the pilot falls under the
                            procedure's 9 mV and the record is refused
                            (source table below)
=========================== ===================================================

Error budget
~~~~~~~~~~~~

The cut-off after a calibration or a tracking step must stay within the 3%
of the specification's window. The budget holds the estimate of one record
within 0.5% under every receiver condition above together, the procedure's
stop within 0.2% of the target, and the drift within 1% between tracking
steps, so 1.7% is spent. The rows of our own on the tracking step hold the
cut-off within 197 to 203 MHz (1.5%). The supply's share, the cut-off
against VDD at a held pin, is not bounded yet.

The precision table below (tt, transistor records) holds the estimate
within 0.40% at 998.4 and 1996.8 MS/s under every condition, and at
499.2 MS/s with the clock 50 ppm off REFCLK. It misses at 499.2 MS/s on a
clock locked to REFCLK: the worst record reads up to 1.02% high (5 bits, no
noise) and 0.56 to 0.70% high in seven of the other eight conditions, and up
to 4 of 10 records of the datasheet's length are refused at 2 LSB. There
the record holds exactly 26 samples a period, the 15th and 17th harmonics
fold onto the 11th and 9th, and the estimate leans on the response model
at the sampling phase that the record happens to have (Design failures,
"A locked ADC at 499.2 MS/s reads the cut-off up to 1% off"). This is a
listed miss in signoff/pending. A receiver at 499.2 MS/s whose ADC clock is
not locked to REFCLK (a crystal of its own) holds the budget at tt. Away
from tt the estimate misses 0.5% as well: at ss_hot the calibration lands
at 198.46 MHz (first table below, 998.4 MS/s).

The drift bench tunes the pin at each temperature and reads the cut-off
2 K higher. The steepest drift with the code found at 27 C held sets the
tracking interval: 0.59%/K at ss_cold near -10 C (drift table below). A
part calibrated at a cold temperature takes a lower code and drifts faster
than this. A tracking step every 1.5 K keeps the drift under 1% at every
corner.

Calibration bench
~~~~~~~~~~~~~~~~~

The calibration bench runs the procedure on the transistors. Each pilot
record starts from a transient of the top level with the extracted core,
400 ns for the pilot to settle and then 16 pilot periods. The bench fits the
staircase's step and timing to the periods' means, takes the staircase out,
checks that the two halves of the window agree within 60 uV (0.05 LSB of
the 6-bit ADC) or 0.1% of its swing (1% with the source open, where the
clipped output never repeats closer and the bench requires the record to
clip ten times past the procedure's limit), and keeps one period of the
pilot. It then builds the
record as the receiver's ADC takes it: sampling times on the ADC's own
clock (offset from REFCLK where asked) from a random phase of the pilot and
of the staircase, the period interpolated at those times, the staircase
added as an ideal 64-level counter with the measured step, the noise added
before the quantiser from a fixed seed, and the codes rounded and clipped at
the rails. The staircase's own small steps through the filter are left out,
since they have no content at the pilot's harmonics. After the last step the
bench runs the ac response at the code and pin reached.

In CI each calibration bench runs at tt under a receiver condition of its
own: from code 7 with no noise on a clock locked to REFCLK, from code 0
with 1 LSB of noise and the clock 50 ppm fast, and the tracking bench with
0.5 LSB and the clock 20 ppm slow. ``make calibration`` runs them at every
corner. The tracking bench calibrates with the procedure's own steps on the
cut-off of the ac response (``Procedure.advance``), which saves three
transients, then steps the temperature by 10 K either way and tracks with
pilot records.

.. include:: calibration_tables.rst

The procedure's response model and the filter's response side by side at
tt, as levels of the odd harmonics against the fundamental in dB with the
square wave's 1/k divided out (the whole run's model bench at tt:
transistors' ac response of the top level with the extracted core, the
Python model of the ladder from block benches, the procedure's typical
response and an ideal Butterworth, each at the transistors' cut-off of
200.03 MHz; and the whole run's pilot bench at tt, the spectrum of a pilot
transient):

=========== ========== ============ ======== ============ ===========
Harmonic    Pilot      Transistors  Model    Procedure's  Butterworth
(MHz)       transient  (ac)                  model
=========== ========== ============ ======== ============ ===========
3 (57.6)    -0.035     -0.032       -0.031   -0.031       -0.002
5 (96.0)    -0.157     -0.156       -0.154   -0.155       -0.053
7 (134.4)   -0.570     -0.573       -0.568   -0.572       -0.382
9 (172.8)   -1.651     -1.663       -1.646   -1.661       -1.510
11 (211.2)  -3.655     -3.672       -3.634   -3.672       -3.776
13 (249.6)  -6.350     -6.368       -6.307   -6.369       -6.790
15 (288.0)  -9.293     -9.303       -9.226   -9.306       -9.960
=========== ========== ============ ======== ============ ===========

The pilot transient agrees with the ac response within 0.018 dB, so the
injection and the divider add nothing that the procedure would misread. The
model sits 0.06 dB above the transistors at the 13th harmonic, about 0.4%
of cut-off, in line with its 0.28% agreement on the cut-off itself. The
Butterworth differs by up to 0.42 dB through the 13th harmonic and by
0.66 dB at the 15th, which is why the procedure uses the filter's own
response.

Power-down
----------

PD high pulls the regulator's pass gate to VDD, turns off its tail and the
bias diode (VBN to VSS) and the pilot, and pulls the rail to VSS. The trim
pins and VTUNE keep their values, so after PD falls the filter returns to the
calibrated cut-off without a new calibration. IBIAS keeps flowing (10 uA, to
VSS through the bias mirror) and the pin's divider keeps loading VTUNE
(20.6 to 27.9 uA).

=============== ============ ========== ============ ============ ==========
Corner          PD current   Power-down Wake-up      Rail         Peak supply
                from VDD     (rail      (rail and    overshoot    current at
                (uA)         < 50 mV,   output CM    (mV)         wake-up
                             ns)        in 5 mV, ns)              (mA)
=============== ============ ========== ============ ============ ==========
tt              0.737        37.8       176          0.41         9.16
tt, 1.14 V      0.713        42.0       176          0.45         9.17
tt, 1.32 V      0.796        31.7       176          0.33         9.15
ss_cold         0.027        52.6       217          0.08         6.33
ss_hot          1.60         53.9       207          0.11         8.74
ff_cold         0.620        27.3       151          1.15         15.1
ff_hot          51.2         34.1       142          0.79         26.4
ff_hot, 1.14 V  45.9         41.3       143          0.94         26.5
ss_cold_bcs     0.027        51.3       176          1.36         5.65
=============== ============ ========== ============ ============ ==========

These come from the power_down bench run one corner at a time with ``signoff
sim`` (extracted core, other blocks schematic), before the pilot was added
to the top level. The rows of our own hold the PD current at most 5 uA at
tt and the wake-up at most 300 ns with at most 50 mV of overshoot at every
corner. At ff_hot the 12,000 um pass device leaks 51 uA with its gate at
VDD, which sets the power-down current of the fast and hot part.

Bring VTUNE up with or after VDD. A pin that is live while VDD is still
at zero lifts the rail by about 259 mV at tt through the regulator pair's
capacitance (scratch runs of the earlier regulator), and PD, as logic on the
same supply, cannot hold it down then.

Electrical characteristics
--------------------------

Each figure below names the run that made it:

=========== ================================================================== ==============================
Run         Command                                                            Netlist
=========== ================================================================== ==============================
whole run   ``signoff run signoff/maeladderfilter.toml`` in ``.ci/run``, every   extracted core, other blocks
            bench at the six corners, offset and mismatch in 30 samples at tt  schematic
core run    ``signoff run signoff/ladder_core.toml`` and                       drawn layout, capacitance
            ``signoff run signoff/ladder_core_rc.toml`` in ``.ci/run``           only and with resistance
plot run    ``make datasheet``: ac at the six corners, and im3, noise_sweep     extracted core, other blocks
            and tuning at tt                                                   schematic
model run   ``make model``: the model bench at the six corners, its records    model, from block benches on
            and the im3 bench at tt and ss_cold_bcs                            the extracted core
body run    ``make body-bias`` (benches/body_bias.sp at five corners)          single devices, schematic
=========== ================================================================== ==============================

The whole run and the core run are those of ``.ci/run`` on commit 44d8d4c,
which met every row. The plot, model and body runs and ``make calibration``
were made on earlier commits, before the node plates were drawn 5 um apart,
which took 1.0 to 1.4 fF off each node's P-to-N wiring capacitance of 128 to
265 fF (Sizing, Symmetry); they were not run again on this drawing.

The extracted core is Magic's capacitance-only extraction of the drawn
layout with its fingers merged and their gate fringe kept (``make
extracted``). The output buffer, the rail regulator and the bias mirror are
not drawn, so signoff's own tables say "on the schematic" for these runs.
The corners are tt (1.20 V, 27 C), ss_cold and ss_hot (1.14 V, wcs passives,
-20 and 85 C), ff_cold and ff_hot (1.32 V, bcs passives, -20 and 85 C) and
ss_cold_bcs (ss, 1.14 V, -20 C, bcs passives). Minimum and maximum are
taken over these six corners, and typical is tt. Every figure is after the
tuning search at the corner's own temperature.

=================================== ================== ======== ======== ======== ========== ===========
Parameter                           Limit              Min      Typ      Max      Unit       Run
=================================== ================== ======== ======== ======== ========== ===========
Trim code                           none               0        1        7                   whole run
Tuned rail                          0.80 to 1.00       0.838    0.859    0.981    V          whole run
-3 dB frequency                     194 to 206         199.95   200.02   200.02   MHz        whole run
Gain at 10 MHz                      -2.0 to 0.0        -1.61    -1.20    -0.71    dB         whole run
Attenuation at 600 MHz              at least 24        27.4     28.0     29.2     dB         whole run
-3 dB frequency, VTUNE at 1.00 V    at least 250       228      401      401      MHz        whole run
                                    (ss, stretch)
IM3, worst of 2f1-f2 and 2f2-f1     at most -36        -49.9    -47.3    -40.7    dBc        whole run
Sum products 2f1+f2, 2f2+f1         none               -48.0    -40.0    -33.3    dBc        whole run
Input-referred noise at 50 MHz      at most 10         5.14     6.85     8.09     nV/rtHz    whole run
Output offset, sigma of 30 samples  at most 10                  2.94              mV         whole run
Power, idle                         at most 14 at tt   6.36     11.0     34.7     mW         whole run
20 MHz tone after power-up          -2.0 to 0.0        -1.60    -1.07    -0.52    dB         whole run
600 MHz rejection after power-up    at least 24        27.4     28.1     29.1     dB         whole run
Start-up, IBIAS and pin ramping     at most 1000       131      152      179      ns         whole run
Rail overshoot at start-up          at most 50 (own)   0.025    0.057    0.209    mV         whole run
Peak supply current at start-up     none               9.5      14.8     30.5     mA         whole run
Regulator phase margin, tuned pin   at least 45        94.5     97.5     101.1    deg        whole run
Regulator phase margin, pin 0.80    at least 45 (own)  63.2     94.6     98.5     deg        whole run
to 1.00 V and tuned, least
Rail error over the pin range       at most 5 (own)    1.84     2.91     3.54     mV         whole run
Rail error, VDD at 1.14 V           at most 5 (own)    2.77     2.91     3.95     mV         whole run
Rail impedance at 4 MHz             at most 3 (own)    0.84     1.66     2.20     ohm        whole run
Core area                           none                        263,100           um2        core run
=================================== ================== ======== ======== ======== ========== ===========

Where the worst case sits:

- The tuned rail is lowest at ff_hot (code 7) and highest at ss_cold
  (code 0). ss_hot and ss_cold_bcs also take code 0, ff_cold code 5.
- The gain at 10 MHz is lowest at ff_hot. The attenuation at 600 MHz is
  lowest at ss_hot and ff_hot (27.35 dB both).
- IM3 is worst at ss_cold_bcs (-40.7 dBc) and ss_cold (-42.3 dBc), where
  code 0 leaves the lowest G and the inverters sit deepest in weak
  inversion. The stretch limit of -45 dBc is met at tt, ss_hot and the fast
  corners only. At every corner the lower product (56 MHz) is the worse
  one, -47.3 dBc against -50.1 dBc at tt. The sum products at 184 and
  188 MHz fall inside the band and are 7 to 8 dB worse than the difference
  products at the slow corners (-33.3 dBc at ss_cold_bcs).
- Noise is highest at ss_hot.
- The power limit holds at tt only. The fast corners take code 5 or 7 and
  draw 19.7 mW (ff_cold) and 34.7 mW (ff_hot).
- The rail error is worst at ff_hot with VDD at 1.14 V, where the filter's
  largest current meets the smallest drop across the pass device.
- The regulator's margin is least with the pin at 0.80 V at the slow and
  cold corners, where the filter draws least and the rail's pole is lowest.

Limits marked (own) are rows of the project's own configurations, not of
the specification. The regulator's DC loop gain is at least 28.5 dB over the
pin window, at crossovers of 14.6 to 21.2 MHz at the tuned pin (whole run);
with VDD at 1.14 V it falls to 27.2 dB at ff_hot.
The crossings of the specification's ranges were recorded on the earlier
drawing of the core in the Sizing document, and were not run again on this
one.

The drawn core's wiring resistance is checked on its RC extraction (core
run): at a fixed rail near each corner's tuned pin, codes 2 and 7, the
cut-off agrees with the capacitance-only extraction within 0.51% and the
gain within 0.075 dB at tt, ss_cold and ff_hot, and the supply drops
1.98 mV at tt. The Sizing document (Layout of the core) gives the tables.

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
   .noise, extracted core). It reads 6.85 nV/rtHz at 50 MHz, as the noise
   bench does.

.. figure:: datasheet_layout.png

   The drawn ladder core, 385.2 by 683.1 um, from ``make layout``. From
   the bottom: the VCM replica, xgin and xt1, the N1 array, xg21 and xg12,
   the N2 array, xg32 and xg23, the N3 array and xt3, under the TopMetal2
   plates of the three nodes and between the supply straps.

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

=========== ============== ========= ===================== ============ ==============
Corner      f-3dB, core /  Error     Gain at 10 MHz,       600 MHz,     Noise at 50 MHz,
            model (MHz)    (%)       core / model (dB)     core / model core / model
                                                           (dB)         (nV/rtHz)
=========== ============== ========= ===================== ============ ==============
tt          200.03, 200.58 0.28      -1.196, -1.193        28.03, 27.91 6.848, 6.846
ss_cold     199.96, 200.60 0.32      -0.725, -0.721        28.27, 28.11 6.583, 6.582
ss_hot      199.99, 200.64 0.33      -1.451, -1.446        27.35, 27.19 8.090, 8.088
ff_cold     200.02, 200.35 0.16      -0.925, -0.923        28.34, 28.28 5.142, 5.140
ff_hot      200.01, 200.28 0.14      -1.613, -1.612        27.35, 27.31 5.873, 5.871
ss_cold_bcs 200.02, 200.73 0.36      -0.709, -0.705        29.24, 29.07 6.861, 6.860
=========== ============== ========= ===================== ============ ==============

These are from the whole run's model bench (model_agreement). The limit of the row is 4%. The noise agrees so closely because the model
adds up the very noise currents that the unit bench measures, with the
node equations that carry them to the output.

IM3 against tone frequency comes from records of 2^16 coherent samples,
with the tones 4 MHz apart at 70 mV peak each. The table sets each
third-order product of the model beside the same product from the im3
bench, each against its nearer tone, with tones at 60 and 64 MHz (model
run, the bench on the extracted core at tt and ss_cold_bcs):

=========== ==== ======== =============== =============== =============== ===============
Corner      Code Rail (V) 2f1-f2, 56 MHz  2f2-f1, 68 MHz  2f1+f2, 184 MHz 2f2+f1, 188 MHz
                          model / bench   model / bench   model / bench   model / bench
=========== ==== ======== =============== =============== =============== ===============
tt          1    0.859    -47.1 / -47.3   -46.4 / -49.8   -41.0 / -40.1   -40.9 / -39.9
ss_cold_bcs 0    0.968    -41.7 / -40.8   -41.0 / -43.4   -35.3 / -33.5   -35.1 / -33.2
=========== ==== ======== =============== =============== =============== ===============

The model holds the rail ideal, and its two difference products lie within
0.8 dB of each other. The transistors' lower product agrees with the model
within 0.9 dB, while their upper product reads 2.4 to 3.4 dB lower. A split
of opposite sign like this fits the rail's 4 MHz ripple mixing with the
tones, adding to one product and partly cancelling the other. The sum
products at 184 and 188 MHz fall inside the band and are 5.5 to 7 dB above
the difference products, in the model and in the transistors alike (within
0.9 dB at tt and 1.9 dB at ss_cold_bcs). The specification's IM3 row covers
only the difference products, but a receiver that sees two strong in-band
tones must allow for its sum products: -39.9 dBc at tt and -33.2 dBc at
ss_cold_bcs (im3 bench). IM3 grows toward the band edge as the node swings
grow, most at the slow corners (ss_cold_bcs: -43.5 dBc at 10 MHz, -32.2 dBc
at 196 MHz, model run).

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
tt          105.0          107.3         56.8        10.81    46.5
ss_cold     82.7           103.3         55.1        7.07     46.6
ss_hot      119.6          127.0         56.5        9.82     46.5
ff_cold     111.3          80.5          59.8        19.51    46.9
ff_hot      118.7          92.1          59.2        34.53    43.8
ss_cold_bcs 75.2           107.2         53.9        6.17     46.0
=========== ============== ============= =========== ======== ==========

These come from the model run, with the power from the top level of the
model bench (extracted core). The slow and cold corners set the floor: the
lowest inversion level there reaches -40 dBc at 75 mV a tone, just over
the specification's 70 mV.
