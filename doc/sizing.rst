Sizing
======

The unit inverter
-----------------

Every transconductor is built from one unit inverter, an sg13_lv NMOS and
PMOS of one finger each, and the unit was chosen before the ladder was sized.
The inverter bench (benches/inverter.sp) holds the unit's input and output at
its own trip point on an ideal rail and reports gm, go, the gate and drain
capacitance, gm/(2 pi (Cg + Cd)) and the third-order coefficient a3/a1 of a
pseudo-differential pair's current (from a DC sweep of +-70 mV), for lengths
of 0.13, 0.2, 0.3 and 0.5 um and rails of 0.80 to 1.00 V, and again at the
corner's tuned rail. The tables below come from ``make sizing`` (the
inverter bench through ``signoff sim`` at all five corners, schematic), with
0.8 um NMOS and 1.6 um PMOS fingers.

Typical corner, against length and rail:

====== ====== ======== ======== ======== ======== ========== ===========
L (um) rail   gm (uS)  go (uS)  Cg (fF)  Cd (fF)  ft (GHz)   a3/a1 (1/V2)
====== ====== ======== ======== ======== ======== ========== ===========
0.13   0.80   29.8     1.66     2.98     2.06     0.94       12.1
0.13   0.90   74.4     4.31     3.15     2.05     2.27       4.78
0.13   1.00   143.2    8.40     3.31     2.04     4.26       2.12
0.20   0.80   51.0     2.18     4.06     2.06     1.33       5.14
0.20   0.90   99.8     4.34     4.44     2.05     2.45       2.06
0.20   1.00   161.8    6.98     4.70     2.05     3.81       0.91
0.30   0.80   59.0     2.14     5.77     2.07     1.20       2.88
0.30   0.90   101.7    3.71     6.32     2.06     1.93       1.16
0.30   1.00   151.6    5.50     6.67     2.05     2.77       0.48
0.50   0.80   52.6     1.60     9.22     2.07     0.74       1.75
0.50   0.90   83.2     2.53     10.02    2.06     1.10       0.69
0.50   1.00   117.2    3.55     10.53    2.06     1.48       0.26
====== ====== ======== ======== ======== ======== ========== ===========

We chose L = 0.2 um. It has the highest gm/(2 pi C) at every rail from
0.85 V up (2.45 GHz at 0.90 V, against the 2.1 GHz that N3 needs), and its
a3/a1 of 2 /V2 at 0.90 V puts a single pair near -42 dBc for the
specification's tones before the ladder's own cancellation. At 0.13 um the
gain gm/go falls to 17 and a3/a1 doubles, and at 0.3 um the speed falls to
1.9 GHz. With a PMOS twice the NMOS width the trip point sits at 0.48 of the
rail. The finger width sets G: 80 fingers of 0.8/1.6 um give about 8 mS at a
0.9 V rail.

The unit at L = 0.2 um over the corners:

======== ====== ======== ======== ======== ==========
Corner   rail   gm (uS)  go (uS)  ft (GHz) a3/a1
======== ====== ======== ======== ======== ==========
tt       0.80   51.0     2.18     1.33     5.14
tt       0.90   99.8     4.34     2.45     2.06
tt       1.00   161.8    6.98     3.81     0.91
ss_cold  0.80   6.5      0.20     0.19     39.3
ss_cold  0.90   28.4     0.93     0.78     13.6
ss_cold  1.00   74.5     2.67     1.89     3.66
ss_hot   0.80   36.5     1.64     0.99     5.63
ss_hot   0.90   72.1     3.29     1.84     2.35
ss_hot   1.00   118.8    5.36     2.91     1.09
ff_cold  0.80   82.4     3.38     2.01     3.55
ff_cold  0.90   150.1    6.25     3.49     1.42
ff_cold  1.00   231.5    9.65     5.21     0.61
ff_hot   0.80   132.7    6.79     3.13     0.99
ff_hot   0.90   192.5    9.70     4.42     0.43
ff_hot   1.00   258.4    12.93    5.81     0.14
======== ====== ======== ======== ======== ==========

At a 0.90 V rail the unit's gm spans 28 to 192 uS over the corners, a factor
of 6.8, because the inverters sit near threshold (VGS is half the rail) and
every threshold shift lands on the rail. The rail window of 0.80 to 1.00 V
covers only a factor of about 3 at tt. This is why the node capacitances are
trimmed (below).

At each corner's tuned rail (the inverter bench runs the tuning search
first, in the same ``make sizing`` run) the unit reads:

======== ========== ======== ======== ======== ======== ==========
Corner   rail (V)   gm (uS)  go (uS)  Cg (fF)  Cd (fF)  a3/a1
======== ========== ======== ======== ======== ======== ==========
tt       0.951      130.2    5.65     4.59     2.05     1.36
ss_cold  0.973      59.9     2.11     4.08     2.07     5.01
ss_hot   0.948      93.4     4.25     4.28     2.09     1.62
ff_cold  0.893      144.5    6.02     4.80     2.03     1.52
ff_hot   0.825      147.1    7.49     4.75     2.05     0.81
======== ========== ======== ======== ======== ======== ==========

The third-order coefficient is worst at ss_cold, where code 0 leaves the
least capacitance and so the lowest G and inversion level, and that is the
corner where the im3 bench reads its worst figure.

The ladder
----------

G is 80 unit fingers. The gm_b and gm_c pairs are 28 and 26 fingers in a
full cell and 14 and 13 in a half cell. gm_n is a quarter-width unit, 10 in a
full cell and 5 in a half cell. Node N3 is scaled by 2, so its termination
and the N3-to-N2 transconductor are half cells and C3 is G/(2 wc). The output
buffer is a full cell into 80-finger diode-connected inverters, which with
the residual output conductance gives a filter gain of -1.0 dB at tt.

Each node is a fixed floating MIM and, on each side, a binary trim bank of
1, 2 and 4 unit MIMs switched to VSS by NMOS switches from the pins TRIM0 to
TRIM2. The shares below are of each node's capacitance at tt (G/wc, 2G/wc
and G/(2 wc) with the first cut's G of 7.43 mS, that is 5.91, 11.82 and
2.96 pF a side). Every trim unit is 0.16 of its node's capacitance, so one
code scales all three nodes alike. With every bit off each node is 0.61 of
it, which is what N3's own device parasitics (0.55 at tt) and wire loads
leave, so N3 has no fixed MIM.

===== ====================== =========================== ==================
Node  fixed MIM (floating)   trim unit a side            switch a unit
===== ====================== =========================== ==================
N1    22 x 22 um, 0.73 pF    25 x 25 um, 0.94 pF         14 fingers of 5 um
N2    42.5 x 42.5 um, 2.7 pF 35.5 x 35.5 um, 1.89 pF     28 fingers of 5 um
N3    none                   17.7 x 17.7 um, 0.47 pF     7 fingers of 5 um
===== ====================== =========================== ==================

The switches are sized for R C of about 12 ps, 1.5% of a radian at 200 MHz,
and when one is off its drain junction leaves about 4% of its unit in
series.

The tuning search of every testbench takes the largest trim code whose
cut-off still reaches 200 MHz with the pin at 0.96 V (so the most
capacitance and the highest G, for noise), or code 0 where none does, and
then bisects the pin over 0.80 to 1.00 V. The code is thus chosen at the
corner's own temperature.

Tuned rail over the corners
---------------------------

From the whole ``signoff run`` of signoff/maeladderfilter.toml (schematic),
the ac bench after the tuning search:

======== ====== ========= ========= ======== ========== ============ ========
Corner   code   rail (V)  f-3dB     gain at  600 MHz    G (mS)       f-3dB,
                          (MHz)     10 MHz   atten.                  pin at
                                    (dB)     (dB)                    1.00 V
======== ====== ========= ========= ======== ========== ============ ========
tt       5      0.951     200.0     -1.00    27.7       10.4         247
ss_cold  0      0.973     200.0     -0.69    27.5       4.8          251
ss_hot   2      0.948     200.0     -1.31    27.0       7.5          254
ff_cold  7      0.893     200.0     -0.70    28.4       11.6         315
ff_hot   7      0.825     200.0     -1.42    27.5       11.8         343
======== ====== ========= ========= ======== ========== ============ ========

Before the trim was added, the same bench tuned at tt (0.887 V), ss_hot
(0.962 V) and ff_cold (0.804 V), while at ss_cold the pin stopped at 1.00 V
with 153.5 MHz and at ff_hot it stopped at 0.80 V with 308 MHz (runs of
``signoff sim ... ac`` at each corner, schematic, first cut).

The device parasitics of each node, against the node's capacitance at the
tuned G, are 23, 8 and 41% at tt, and 45, 15 and 82% at ss_cold, where code
0 leaves only parasitics at N3. The residual conductance of N1 and N3 is
2.6 to 7.3% of their terminations over the corners, and that of N2 1.3 to
3.7% of G, all positive.

Tuning under mismatch
---------------------

Every part is calibrated on its own, so the tuning search must land each
mismatch sample inside the rail window, and the in-band gain moves with the
residual conductance of the nodes, which mismatch shifts. The ac_mismatch
bench runs the search and one AC sweep in each of 30 fixed-seed mismatch
samples at tt. Its rows (mismatch_rail, mismatch_cutoff and mismatch_gain)
carry the specification's limits and must hold in every sample. The offset
row is unchanged.

The figures below come from ``signoff sim signoff/maeladderfilter.toml
ac_mismatch --corner tt --samples 30`` on the schematic, with the unit of
1.4/2.8 um and buffer loads of 78 fingers.

============================== ============ ======== ======== ======== =
Figure                         Limit        min      max      mean     sigma
============================== ============ ======== ======== ======== ========
Tuned rail (V)                 0.80 to 1.00 0.868    0.895    0.871    0.0064
-3 dB frequency (MHz)          194 to 206   199.96   200.04   200.00   0.021
Gain at 10 MHz (dB)            -2.0 to 0.0  -1.41    -0.77    -1.10    0.147
Rail error, tuned point (mV)   no row       0.04     3.92     1.54     1.26
============================== ============ ======== ======== ======== ========

The search picked code 2 in 28 samples and code 3 in two (samples 28 and 29,
at 0.894 and 0.895 V), so most of the rail's spread is that one code step.
The trim rule keeps the pin at 0.865 V or above, which leaves the low end of
the window far away. The gain is the figure to watch. At tt its mean sits
0.90 dB above the lower limit, 6 sigma. ff_hot is at -1.52 dB without
mismatch, so the same bench was run there too (``signoff sim signoff/maeladderfilter.toml
ac_mismatch --corner ff_hot --samples 30``, schematic, outside the rows'
corners). It read -1.75 to -1.40 dB, a mean of -1.53 dB and a sigma of
0.09 dB, so the worst sample keeps 0.25 dB and the mean 5 sigma. Every
sample took code 7, with the rail at 0.824 to 0.828 V and the cut-off at
199.97 to 200.03 MHz. With the earlier buffer loads of 80 fingers the same
run had read -1.96 dB in its worst sample.

The rail error is printed without a row. It is the regulator's offset, and
the pin absorbs it at calibration.

Common-mode stability
---------------------

For the common mode each gm_a pair inverts, while the cross-coupled gm_b and
the diode-connected gm_c pairs load their node like diodes, about 0.7 gm_a
per cell output with gm_n. So N1 to N2 and back is a positive loop through
two inverting stages, and the nodes latch to the rails once its gain reaches
1. A rough count gives G squared over the common-mode conductance of N1
(three cell outputs and the termination's own input) times that of N2, near
0.3.

The cm_loop bench measures it directly. After the tuning search it builds a
copy of the core's seven transconductors on copies of the tuned rail and the
trip point, opens the N2-to-N1 path at the gates of xg21, and drives both
sides of the break with the same 1 MHz stimulus. The loop gain is the ratio
of the N2 voltage to the voltage at the gates. The gates draw next to no
current at 1 MHz, so the voltage injection alone is accurate. The copy
leaves out the node capacitors and the trim banks, which do nothing at that
frequency, and a pytest (tests/test_benches.py) checks that its connections
equal those of ladder_core.

The N2-N3 loop stays closed, so the figure is the whole return ratio at the
break, L12 / (1 - L23), and it reaches 1 exactly when L12 + L23 does. Every
common-mode coupling between two nodes is an inverting pair and the nodes
form a chain, so with the node capacitances to ground the common-mode poles
are real. A loop gain below 1 at low frequency is then the condition for
stability, and we hold it to 0.5 (cm_stability) at every corner.

======== ====== ======== ===========
Corner   code   rail (V) loop gain
======== ====== ======== ===========
tt       2      0.870    0.342
ss_cold  0      0.962    0.363
ss_hot   1      0.903    0.340
ff_cold  6      0.873    0.343
ff_hot   7      0.826    0.327
======== ====== ======== ===========

These come from ``signoff sim signoff/maeladderfilter.toml ac regulator_dc
cm_loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` (schematic). Two scratch
copies of the bench at tt looked further. With the N2-N3 loop opened as well,
the N1-N2 loop alone read 0.254, which is the 0.2 to 0.3 of the hand
estimate. A sweep of the bench itself kept the magnitude between 0.342 and
0.344 up to 100 MHz, where the phase lags by 14 degrees, and at no more than
0.431 up to 10 GHz. Above a few hundred MHz that sweep is only indicative,
since the copy has no node capacitors and the injection is no longer exact,
but it shows no peak that could reach 1.

The crossings
-------------

The five corners pair slow transistors with 1.14 V and wcs passives, and
fast ones with 1.32 V and bcs passives. ``make crossings`` runs the shortest
bench of each block at the other combinations that the specification's
ranges allow. signoff/crossings.py writes a scratch configuration,
build/crossings.toml, that includes signoff/maeladderfilter.toml and adds
the crossings as corners, and signoff sim runs ac, im3, noise,
regulator_dc, loop, function and cm_loop on it, two at a time.

============= ======= ======= ======== ======== ==================
Crossing      process VDD (V) temp (C) passives note
============= ======= ======= ======== ======== ==================
ss_cold       ss      1.14    -20      wcs      the corner itself
ss_cold_bcs   ss      1.14    -20      bcs
ff_hot_low    ff      1.14    85       bcs
ff_hot_wcs    ff      1.32    85       wcs
============= ======= ======= ======== ======== ==================

``make crossings`` on the present regulator, with the buffer loads of 78
fingers (schematic), gave:

===================================== ============== ======= =========== ========== ==========
Row (bench)                           Limit          ss_cold ss_cold_bcs ff_hot_low ff_hot_wcs
===================================== ============== ======= =========== ========== ==========
Trim code (ac)                        none           0       0           7          7
rail_window (ac), V                   0.80 to 1.00   0.962   0.948       0.826      0.875
cutoff (ac), MHz                      194 to 206     200.05  200.03      200.03     200.00
inband_gain (ac), dB                  -2.0 to 0.0    -0.59   -0.57       -1.51      -1.47
stopband (ac), dB                     at least 24    26.9    28.1        26.9       26.6
im3 (im3), dBc                        at most -36    -37.6   -36.2       -48.7      -49.0
noise (noise), nV/rtHz                at most 10     7.01    7.37        5.97       5.57
function (function), dB               -2.0 to 0.0    -0.38   -0.32       -1.50      -1.48
rejection (function), dB              at least 24    26.7    27.8        27.2       26.9
startup (function), ns                at most 1000   133     104         118        137
power (function), mW                  at most 14, tt 5.34    4.50        27.4       41.7
regulator_stability (loop), deg       at least 45    84.9    83.6        87.1       87.8
rail_error (ac), mV                   at most 5      1.51    1.93        11.7       7.70
regulator_error (regulator_dc), mV    at most 5      5.23    5.22        11.6       7.70
regulator_headroom (regulator_dc), mV at least 0     91.9    91.9        5.0        171
least residual conductance (ac), %    at least 0     1.82    1.75        4.80       4.66
cm_stability (cm_loop)                at most 0.5    0.363   0.364       0.327      0.329
===================================== ============== ======= =========== ========== ==========

These crossings miss a row:

- ff_hot_low misses rail_error (11.7 mV) and regulator_error (11.6 mV). Both
  are worst with the pin at 1.00 V, far above the tuned 0.826 V, where the
  filter draws its largest current and only 0.14 V is left across the pass
  device. The OTA pulls the pass gate down to 0.57 V, its reference-side
  input device is left with 5 mV of saturation margin, and the error grows
  from 1.3 mV with the pin at 0.80 V to 11.6 mV at 1.00 V. Near the tuned
  point it is about 2.3 mV (a scratch copy of that regulator_dc run with
  the gate voltage printed).
- ff_hot_wcs misses the same two rows (7.70 mV each), exactly as ff_hot at
  1.32 V does with bcs passives, so the passives play no part there. The
  first cut read 3.68 mV at ff_hot, and the wider unit has doubled it.
- ss_cold and ss_cold_bcs miss regulator_error by 0.2 mV, which is the known
  low OTA gain and stands in signoff/pending already.

The power row holds at tt only, so its figures at the fast crossings are no
miss. They show where the current goes, though, since ff_hot_wcs needs
code 7 and a 0.875 V rail for 24.8 mS of G.

IM3 at ss_cold_bcs meets its limit by only 0.15 dB, and it is the figure of
the crossings most at risk once the core is extracted. The bcs MIM leaves
code 0 with 10% less capacitance, so the search settles at a lower G and
rail (7.3 mS at 0.948 V against 8.3 mS at 0.962 V for ss_cold), where the
inverters are deeper in weak inversion. The buffer loads of 78 fingers cost
about 0.5 dB here, since the same run with 80 fingers read -36.6 dBc at
ss_cold_bcs and -38.1 dBc at ss_cold, against -36.2 and -37.6 dBc now.

The fast corners at low supply are now rows of our own, run at ff_cold and
ff_hot with ``at = {vdd = 1.14}``: rail_error_fast_low_supply,
regulator_error_fast_low_supply and regulator_headroom_fast_low_supply. On
the present regulator ff_cold at 1.14 V reads 5.94 and 5.92 mV of error and
112 mV of headroom (``signoff sim signoff/maeladderfilter.toml ac
regulator_dc --corner ff_cold,ff_hot``, schematic), so the two error rows
stand in signoff/pending until the new regulator meets them. Since
``--corner`` puts the crossings in place of each row's corners, ``make
crossings`` also runs these rows at every crossing, and ff_hot_wcs at 1.14 V
reads 11.7 and 11.6 mV, as ff_hot_low does.

The rail regulator
------------------

The regulator is a five-transistor OTA driving a PMOS pass device. The
tuning pin is its reference, and both the pin and the rail reach the pair
through 2/3 dividers, so that the tail stays saturated at 1.14 V with the pin
at 0.80 V.

=================== ============================ ==========================
Device              Size                         Set by
=================== ============================ ==========================
input pair          256/4 um, 32 fingers         OTA gain
PMOS mirror         512/1 um, 64 fingers         centring of the error
tail                800/1 um, 160 fingers        rail impedance (400 uA)
pass device         12000/0.13 um, 2400 fingers  drop at ff_hot and 1.14 V
pin divider         3 x 13 kohm (rppd 1/50 um)   pin load
rail divider        3 x 4.3 kohm (rppd 3/50 um)  start-up
speed-up capacitor  8.4 pF MIM                   phase margin
decoupling          192 pF MOS (1600/10 um)      IM3
=================== ============================ ==========================

With the loop closed the rail differs from the pin by the pass gate's
distance from the mirror's diode voltage, divided by the OTA gain and the
divider ratio. Over the pin range the filter's current changes by a factor
of 3 at ff_hot and 15 at ss_cold, so the gate moves by about 0.1 V at every
corner. The mirror's VSG moves by another 0.12 V between ss_cold and ff_hot,
because its current comes from IBIAS and does not follow the corner. An
error of 4 mV therefore needs an OTA gain of about 45, or 30 after the
divider. The mirror is sized so that its diode voltage falls near the middle
of the gate's range over the corners.

The first regulator (pair 64/2 um, mirror 32/1 um, 50 uA) had a gain of
only 23 to 32, because the pair's output conductance (13 to 19 uS) was five
to seven times the mirror's. In this kit the NMOS output resistance is low and
length buys it back slowly. A sweep of one sg13_lv_nmos at tt (W/L of 64,
100 uA, VDS of 0.25 V) gave a gm/gds of 29 at L = 2 um, 36 at 4 um and 45
at 8 um. We took 4 um, because 8 um would quadruple the input capacitance
that the speed-up capacitor has to match.

The pass device must carry 56 mA (ff_hot, pin at 1.00 V) through the 0.14 V
that is left at VDD = 1.14 V. At L = 0.13 um it has two thirds of the gate
capacitance of 0.2 um and needs less VSG at the fast corners, as a sweep of
1000 um of sg13_lv_pmos with VDS = 0.14 V shows (except the tt row, at
VDS = 0.30 V):

========= ============ ========== ========== ========== ==========
Corner    current      VSG at     VSG at     gate C at  gate C at
          (mA)         0.13 um    0.2 um     0.13 um    0.2 um
========= ============ ========== ========== ========== ==========
ff_hot    9.3          0.510 V    0.578 V    1.32 pF    2.20 pF
ss_hot    3.0          0.544 V    0.543 V    1.14 pF    1.82 pF
ss_cold   1.2          0.555 V    0.530 V    1.10 pF    1.67 pF
tt        1.6          0.455 V    0.463 V    1.09 pF    1.65 pF
========= ============ ========== ========== ========== ==========

The width moves the gate's whole range up, which helps the fast corners at
1.14 V and costs the slow ones a little. With a 100 uA tail, the error at
ff_hot with VDD = 1.14 V was 6.0 mV at 9000 um and 4.4 mV at 12000 um
(regulator_dc, schematic).

The rail's impedance at a few MHz sets how much of the inverters'
even-order current reaches the tones as rail ripple. Above the loop's
dominant pole it is inductive, about j omega Cg / (gm1 k gpass), where Cg is
the pass gate's capacitance, gm1 that of the pair, k the divider ratio and
gpass that of the pass device. We raised gm1 with the tail current (50 to
400 uA) and made the pass device shorter for its lower Cg. The larger pair
needs an 8.4 pF speed-up capacitor to keep k at 2/3 up to the crossover,
and the rail divider's lower resistance keeps that divider's slow settling
step below 50 ns. The decoupling was doubled to 192 pF for the ripple at
120 to 128 MHz (the tones' second harmonics and sum), which also mixes into
the products. At tt and ss_cold it moved the im3 bench's worst product by
1.2 and 1.0 dB for a loss of 3 to 4 deg of phase margin (im3 and loop
benches, schematic, 96 against 192 pF).

From ``signoff sim`` of the regulator_dc, loop, rail_impedance and function
benches at each corner (schematic, with the filter as load):

======== ========= ========= ======== ========== ======== ========= ========
Corner   rail      OTA       phase    crossover  DC loop  rail at   start-up
         error     margin    margin   (MHz)      gain     4 MHz     (ns)
         (mV)      (mV)      (deg)               (dB)     (ohm)
======== ========= ========= ======== ========== ======== ========= ========
tt       2.25      83        64.4     13.9       33.4     1.53      180
ss_cold  2.59      61        63.6     14.7       32.5     2.18      188
ss_hot   2.79      48        65.5     12.3       32.1     2.00      182
ff_cold  2.25      118       64.6     15.7       34.9     0.83      169
ff_hot   3.05      104       64.6     12.8       33.8     0.93      184
======== ========= ========= ======== ========== ======== ========= ========

The first regulator read 3.49 to 7.71 mV of error (7.71 at ff_hot), 85 to
88 deg of phase margin at a crossover of 5.4 to 7.4 MHz, 4.40 ohm at 4 MHz
at tt, 5.86 ohm at ss_cold and 118 ns of start-up at tt, from the same
benches after the wider unit was merged (schematic).

At the crossings, run once from a scratch configuration with the same
benches (schematic):

=================================== ========= ========= ========
Crossing                            rail      OTA       phase
                                    error     margin    margin
                                    (mV)      (mV)      (deg)
=================================== ========= ========= ========
ss, -20 C, 1.14 V, bcs passives     2.55      61        60.0
ff, 85 C, 1.32 V, wcs passives      3.05      104       67.7
ff, 85 C, 1.14 V                    4.61      101       65.5
=================================== ========= ========= ========

ff at 85 C with VDD = 1.14 V is the worst case, because the filter's
largest current meets the smallest drop there. The first regulator read
11.6 mV with 4.8 mV of OTA margin at that crossing. It is kept as two rows
of our own, regulator_error_low_supply and regulator_headroom_low_supply,
which run the regulator_dc bench at VDD = 1.14 V at every corner (worst
4.61 mV at ff_hot and 47.7 mV of margin at ss_hot, schematic).

The im3 bench's worst product, with each product against its nearer tone
(schematic):

======== ======================== ======================== ==================
Corner   first regulator (dBc)    this regulator (dBc)     ideal rail (dBc)
         lower, upper             lower, upper             lower, upper
======== ======================== ======================== ==================
tt       -45.0, -49.8             -46.9, -49.0             -49.2, -48.3
ss_cold  -38.1, -46.0             -40.2, -43.2             -41.9, -41.2
======== ======================== ======================== ==================

The ideal rail is a scratch run in which a voltage-controlled source copies
the pin onto the rail in place of the regulator. The lower product is still about 2 dB worse than with
an ideal rail. The rest of the ripple is shared between the residual
impedance at 4 MHz and at 120 to 128 MHz, where only more decoupling would
help.

The pin loads its driver with 38.7 kohm at tt (35.3 kohm with bcs
resistors), the same as the first regulator. A pin divider of 3 x 17 kohm
gave 50.3 kohm at tt but raised the rail impedance at 4 MHz from 2.18 to
2.40 ohm at ss_cold and the start-up there from 188 to 248 ns, so it was not
kept. The function bench reads 11.76 mW at tt, against 11.30 mW with the
first regulator (schematic).
=======
Layout of the core
------------------

The core is drawn by ``layout/ladder_core.tcl``, a Magic script that places
the kit's own device generators (sg13_lv_nmos, sg13_lv_pmos and cap_cmim)
and wires them with plain boxes and vias. ``make layout`` runs it in
build/layout and writes ladder_core.gds, which is not committed. Every size
of the schematic (finger counts, finger widths and lengths, MIM sides,
switch fingers) is a named constant at the top of the script, so a change of
G or of the capacitors by a common factor is a change of those constants and
of the cells to match.

Floorplan
~~~~~~~~~

The seven transconductors are stacked as rows in ladder order (xgin at the
bottom, then xt1, xg12, xg21, xg23, xg32 and xt3), with the VCM replica
below them. A row holds, from the bottom up, a VSS rail over its substrate
tap, the NMOS devices, a gap with one Metal3 track for each of the cell's
nets, the PMOS devices and a VRAIL rail over its n-well tap. The PMOS of a
slot sits on the same contact columns as its NMOS, so each drain column is a
straight Metal2 strip from one to the other with a via to its track.

Above the rows come the node arrays, N3 first since it is the node most
sensitive to wiring, then N1 and N2. Each node is one array of five columns
by three rows of MIM units over its own row of trim switches: the P bank on
the left, the N bank on the right and the fixed MIM in the middle (N3 has no
fixed MIM, so its middle slot is empty). Bit 2 of a bank takes its outer
column and the top unit of the next one, bit 1 the two remaining units of
that column and bit 0 one unit of the middle column. The bottom plates of a bit are joined
on Metal5 and dropped on Metal4 to the drain bar of their switch, and the top
plates of a bank are joined on TopMetal1.

The nets between rows and arrays run on Metal4 trunks outside the widest
array, P nets on the left and N nets on the right, with the TRIM trunks
beyond the P nets. VSS and VRAIL come in on Metal2 straps on both sides.

Matching
~~~~~~~~

Each row is mirrored about its center line: the devices of outp (gm_a, gm_c
and the gm_b and gm_n devices that drive outp) are on the left and those of
outn on the right, in the same order. The cross-coupled pairs are split and
alternate across the axis, so that a gradient along the row shifts both
halves of a pair alike. In a full cell gm_b is four devices of 14 fingers
and gm_n four devices of 5 quarter-width fingers, and in a half cell gm_b is
four devices of 7 and gm_n 3, 2, 2 and 3 fingers.

The 0.2 um NMOS finger of gm_n is narrower than a contact with its diffusion
enclosure (0.30 um), so the generator draws it as a dogbone on a 0.64 um
contact pitch instead of 0.58 um. The device is whole, with a contact on
every source and drain, and LVS extracts it at w = 0.2 um. Its 0.4 um PMOS
partner is drawn on the same pitch by widening the generator's gate to
contact spacing.

Area and wiring
~~~~~~~~~~~~~~~

Figures from ``signoff run signoff/ladder_core.toml --only drc,lvs`` and
``--only pex`` and from the netlist of ``signoff extract``, all on the
drawn layout.

=================================== ==========================================
Item                                Value
=================================== ==========================================
Core (bounding box)                 268.6 x 452.8 um, 121,620 um2 (0.122 mm2)
Transconductor rows and replica     179 x 93 um, 0.017 mm2
MIM area (all units and fixed MIMs) 33,070 um2 (0.033 mm2), 27% of the core
Wiring capacitance (wiring_fF)      3561 fF, over every pair of nets
=================================== ==========================================

The arrays set the width and most of the height. The N2 array alone is
234 um wide, so most of the space beside the narrower arrays of N3 and N1 is
empty.

Wiring capacitance of each node, one side, from the extracted netlist. The
schematic carried 40, 30 and 30 fF to VSS at N1, N2 and N3 as estimated wire
loads and nothing between P and N. The extracted wiring includes the metal of
the devices' own contacts and strips, which sits beside the VSS and VRAIL
source columns over the whole finger, so most of it is to the supplies.

===== ======= ========= ========= ============ ============ ===========
Node  side    to VSS    to VRAIL  P to N       all nets     share of C
              (fF)      (fF)      (fF)         (fF)
===== ======= ========= ========= ============ ============ ===========
N1    P       167.5     141.5     82.1         460.7        6.5%
N1    N       179.1     139.1     82.1         484.5
N2    P       148.9     84.4      52.4         373.4        2.6%
N2    N       167.7     82.1      52.4         416.1
N3    P       96.4      71.0      50.0         263.4        7.3%
N3    N       100.5     71.0      50.0         259.8
===== ======= ========= ========= ============ ============ ===========

The share is the mean of both sides' wiring plus the P to N part once more
(it counts twice for a differential signal), against the node's capacitance
at the tuned G of the ac run below (10.79 mS, so 8.58, 17.17 and 4.29 pF a
side at N1, N2 and N3). N3 takes the largest share because it has the least
capacitance, and N1 follows because four rows reach it.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every testbench of signoff/maeladderfilter.toml now simulates the extracted
core (the other blocks stay schematic). The ac bench on the extracted core,
from ``signoff sim signoff/maeladderfilter.toml ac --corner CORNER`` at each
corner, against the schematic figures of the whole run in the table above:

======== ====== ================= ======= ======== ======== ================= ==========
Corner   code   tuned rail (V)    f-3dB   gain at  600 MHz  f-3dB, pin at     run time
                schematic,        (MHz)   10 MHz   atten.   1.00 V (MHz)
                extracted                 (dB)     (dB)     schematic,
                                                            extracted
======== ====== ================= ======= ======== ======== ================= ==========
tt       5      0.951, 0.959      200.0   -1.00    28.0     247, 239          6 min
ss_cold  0      0.973, 0.986      200.0   -0.70    28.4     251, 226          27 min
ss_hot   2      0.948, 0.961      200.0   -1.30    27.4     254, 239          5 min
ff_cold  7      0.893, 0.898      200.0   -0.70    28.5     315, 307          3.5 min
ff_hot   7      0.825, 0.832      200.0   -1.41    27.6     343, 335          3 min
======== ====== ================= ======= ======== ======== ================= ==========

Every corner keeps its trim code and every row of the ac bench holds. The
wiring costs 5 to 13 mV of tuned rail, most at the slow corners, so ss_cold
now tunes 14 mV below the top of the rail window. The gain and the
attenuation move by 0.9 dB at most. The run times compare with 10 s at tt
on the schematic (``signoff sim ... ac --corner tt --schematic``, which now
reads a 0.950 V rail without the estimated wire loads), because the
extracted netlist has every finger as its own device (4,158 MOS against 132
in the schematic). The other benches were not run on the extracted core.

The core alone is held by its own row in signoff/ladder_core.toml: the
core_ac bench drives it from a 100 ohm differential source at a fixed 0.95 V
rail and trim code 5, loads it with the output buffer and 0.5 pF a side, and
reads the cut-off at N3. From ``signoff run signoff/ladder_core.toml``
(extracted):

======== =========== ============== ==================
Corner   f-3dB (MHz) gain at 10 MHz attenuation at
                     (dB)           600 MHz (dB)
======== =========== ============== ==================
tt       193.3       -0.50          28.3
ss_cold  68.8        -0.30          55.1
ff_hot   357.4       -0.77          12.7
======== =========== ============== ==================

The row bounds the cut-off to 45 to 540 MHz. That band holds every corner
with at least a third of margin but only catches a core that no longer filters, since
at a fixed rail the cut-off follows the unit's gm. LVS checks the wiring.
