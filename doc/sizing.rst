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

The unit was later widened to 1.4/2.8 um fingers (The ladder, below),
which scales gm, go, Cg and Cd by 1.75 and leaves gm/(2 pi C) and a3/a1
where they were. At each corner's tuned rail (the inverter bench runs the
tuning search first; ``signoff sim ... inverter`` at all six corners,
extracted core) the widened unit reads:

=========== ====== ========== ======== ======== ======== ======== ==========
Corner      code   rail (V)   gm (uS)  go (uS)  Cg (fF)  Cd (fF)  a3/a1
=========== ====== ========== ======== ======== ======== ======== ==========
tt          2      0.871      152.0    6.90     7.63     3.57     2.54
ss_cold     0      0.965      105.5    3.88     7.13     3.60     4.97
ss_hot      0      0.866      107.8    5.14     7.08     3.65     2.89
ff_cold     6      0.873      230.9    9.95     8.32     3.52     1.81
ff_hot      7      0.825      258.2    13.56    8.32     3.56     0.83
ss_cold_bcs 0      0.951      93.2     3.38     7.01     3.60     5.96
=========== ====== ========== ======== ======== ======== ======== ==========

The third-order coefficient is worst at the slow and cold corners, where
code 0 leaves the least capacitance and so the lowest G and inversion level,
and with bcs passives the MIM is 10% low, so the rail is lower still. That
is where the im3 bench reads its worst figure.

The ladder
----------

G is 80 unit fingers. The gm_b and gm_c pairs are 28 and 26 fingers in a
full cell and 14 and 13 in a half cell. gm_n is a quarter-width unit, 10 in a
full cell and 5 in a half cell. Node N3 is scaled by 2, so its termination
and the N3-to-N2 transconductor are half cells and C3 is G/(2 wc). The output
buffer is a full cell into 79-finger diode-connected inverters. The residual
output conductance grows as the tuned rail falls (3.5% of the termination at
ss_cold_bcs, 9.6% at ff_hot), so the gain spreads from -0.68 to -1.62 dB
over the corners, and 79 fingers keep both ends three mismatch sigmas inside
the window.

The unit is 1.4/2.8 um a finger, 1.75 times the first cut's, and every node
capacitor grew with it. That scaling leaves the rail that tunes each code
where it was and lowers the noise by 1/sqrt(1.75). It was chosen so that
the slow corners meet the noise budget with the code held from 27 C
(Calibration, below).

Each node is a fixed floating MIM and, on each side, a binary trim bank of
1, 2 and 4 unit MIMs switched to VSS by NMOS switches from the pins TRIM0 to
TRIM2. The shares below are of each node's capacitance C = G/wc, 2G/wc and
G/(2 wc) with G = 13.0 mS (10.3, 20.7 and 5.2 pF a side). Every trim unit is
0.16 of its node's capacitance, so one code scales all three nodes alike.
With every bit off each node is 0.61 of it, which is what N3's own device
parasitics leave, so N3 has no fixed MIM.

===== ========================== ========================== ====================
Node  fixed MIM (floating)       trim unit a side           switch a unit
===== ========================== ========================== ====================
N1    29.1 x 29.1 um, 1.27 pF    33.1 x 33.1 um, 1.64 pF    13 fingers of 10 um
N2    56.2 x 56.2 um, 4.74 pF    47 x 47 um, 3.31 pF        25 fingers of 10 um
N3    none                       23.4 x 23.4 um, 0.82 pF    6 fingers of 10 um
===== ========================== ========================== ====================

The switches are sized for R C of about 12 ps, 1.5% of a radian at 200 MHz,
and when one is off its drain junction leaves about 4% of its unit in
series.

Calibration and the trim hold
-----------------------------

The host runs the tuning search once at 27 C and holds the code. A scratch
sweep of every code at 27, -20 and 85 C (schematic, the tuning search per
code) showed how far the rail moves with the code held: about +45 mV from
27 to -20 C and about -60 mV from 27 to 85 C, at every process. The code
must therefore leave the pin between about 0.86 and 0.95 V at 27 C. At tt
a code step moves the pin by about 28 mV and the power by about 2.9 mW
(code 2 at 0.869 V draws 11.3 mW, code 3 at 0.897 V 14.2 mW, schematic),
so tt must stay on code 2.

The search takes the smallest code whose pin is 0.855 V or above, midway
between the pins of codes 1 and 2 at tt. The first threshold of 0.865 V
left tt's code 2 only 3.5 mV above it, so a part 2% faster took code 3. At
ss the rule takes code 0 and at ff code 7 (code 6 at ff_cold, where the
bench calibrates at -20 C).

The trim hold bench takes the code that the search chooses at 27 C and
tunes the pin alone at the corner's temperature. From the whole run on the
core's first drawing (rows of our own, extracted core; the present figures
are in the datasheet):

=========== ====== ========= ========= ========= ==========
Corner      code   rail (V)  f-3dB     noise     600 MHz
                             (MHz)     (nV/rtHz) (dB)
=========== ====== ========= ========= ========= ==========
tt, -20 C   2      0.909     200.0     6.04      27.6
tt, 85 C    2      0.820     200.0     7.41      26.6
ss_cold     0      0.965     200.0     6.96      26.9
ss_hot      0      0.866     200.0     8.56      25.9
ff_cold     7      0.891     200.0     4.88      27.8
ff_hot      7      0.825     200.0     5.99      26.9
=========== ====== ========= ========= ========= ==========

The tt rows come from a single run of the bench (``signoff sim ...
trim_hold --corner tt``), which the whole run repeats.

Tuned rail over the corners
---------------------------

From the whole ``signoff run`` of signoff/maeladderfilter.toml on the core's
first drawing (the present figures are in the datasheet), extracted
core, the ac bench after the tuning search at each corner's own temperature:

=========== ====== ========= ========= ======== ========== ============
Corner      code   rail (V)  f-3dB     gain at  600 MHz    f-3dB,
                             (MHz)     10 MHz   atten.     pin at
                                       (dB)     (dB)       1.00 V
=========== ====== ========= ========= ======== ========== ============
tt          2      0.871     200.0     -1.19    27.1       372
ss_cold     0      0.965     200.0     -0.70    26.9       259
ss_hot      0      0.866     200.0     -1.46    25.9       390
ff_cold     6      0.873     200.0     -0.92    27.8       347
ff_hot      7      0.825     200.0     -1.62    26.9       344
ss_cold_bcs 0      0.951     200.0     -0.68    28.1       292
=========== ====== ========= ========= ======== ========== ============

Before the trim was added, the same bench tuned at tt (0.887 V), ss_hot
(0.962 V) and ff_cold (0.804 V), while at ss_cold the pin stopped at 1.00 V
with 153.5 MHz and at ff_hot it stopped at 0.80 V with 308 MHz (runs of
``signoff sim ... ac`` at each corner, schematic, first cut).

The device parasitics of each node, against the node's capacitance at the
tuned G, are 30, 10 and 54% at tt, and 41, 14 and 74% at ss_cold, where
code 0 leaves only parasitics at N3 (ac bench, extracted core). The residual
conductance of N1 and N3 is 3.5 to 9.6% of their terminations over the
corners, and that of N2 1.8 to 4.8% of G, all positive.

Headroom against the budgets
----------------------------

The architecture's budget table gives targets for every corner and crossing.
The worst figures of the whole run on the core's first drawing (extracted
core) and of ``make crossings`` stand against them here; the present
figures of the whole run are in the datasheet.

=============================== =============== ============================= ============
Quantity                        Target          Worst                         Limit
=============================== =============== ============================= ============
Noise at 50 MHz, code held      9.0 nV/rtHz     8.56 at ss_hot; 9.00 at ss,   10 nV/rtHz
                                                85 C, bcs (crossing)
IM3, 60 and 64 MHz              -40 dBc         -38.7 at ss_cold_bcs,         -36 dBc
                                                -40.2 at ss_cold
Power at tt                     13 mW           11.9 (12.1 under mismatch)    14 mW
In-band gain                    -1.6 to -0.4 dB -1.62 at ff_hot               -2.0 to 0.0
Attenuation at 600 MHz          26 dB           25.9 at ss_hot                24 dB
Tuned rail                      0.82 to 0.98 V  0.825 at ff_hot, 0.965 at     0.80 to 1.00
                                                ss_cold; 0.820 at tt, 85 C,
                                                code held
Rail error over the pin range   4 mV            3.05 at ff_hot; 4.60 at       5 mV
                                                ff_hot and 1.14 V
Regulator phase margin          55 deg          60.2 at ss_cold_bcs           45 deg
Output offset                   5 mV sigma      3.13                          10 mV
=============================== =============== ============================= ============

Two budgets are missed. IM3 at the slow and cold corners stays above
-40 dBc because the ladder itself is no more linear there. With the rail
held by an ideal source after tuning, IM3 reads -40.6 dBc at ss_cold and
-39.0 dBc at ss_cold_bcs (scratch runs, schematic), so no regulator can
close the gap. Making the input cell's gm_a linear in a scratch run made it
worse (-33.4 dBc at ss_cold), since the input cell's distortion cancels
against the termination at N1, as in the buffer. The rest is the gyrators'
own distortion at the lowest inversion level. The 600 MHz attenuation at
ss_hot is 25.9 dB, 0.1 dB short, because code 0 leaves N3 mostly parasitic
and skews the node ratio.

Tuning under mismatch
---------------------

Every part is calibrated on its own, so the tuning search must land each
mismatch sample inside the rail window, and the in-band gain moves with the
residual conductance of the nodes, which mismatch shifts. The ac_mismatch
bench runs the search and one AC sweep in each of 30 fixed-seed mismatch
samples at tt. Its rows (mismatch_rail, mismatch_cutoff and mismatch_gain)
carry the specification's limits and must hold in every sample. The offset
row is unchanged.

The bench also prints the supply power at the tuned point, held to 14 mW in
every sample by a row of our own (mismatch_power), since a code step at tt
costs about 2.9 mW. The figures below come from the whole run on the core's
first drawing (extracted core); the present ones are in the README.

============================== ============ ======== ======== ======== ========
Figure                         Limit        min      max      mean     sigma
============================== ============ ======== ======== ======== ========
Tuned rail (V)                 0.80 to 1.00 0.869    0.873    0.871    0.0011
-3 dB frequency (MHz)          194 to 206   199.95   200.05   199.99   0.030
Gain at 10 MHz (dB)            -2.0 to 0.0  -1.49    -0.84    -1.20    0.169
Power (mW)                     at most 14   11.67    12.10    11.93    0.100
============================== ============ ======== ======== ======== ========

Every sample took code 2. With the first threshold of 0.865 V two samples of
the same run took code 3, at 0.894 and 0.895 V and about 14 mW, which moved
the threshold to 0.855 V (Calibration and the trim hold). The gain is the
figure to watch. At tt its mean sits 0.80 dB above the lower limit, near 5
sigma. ff_hot is at -1.62 dB without mismatch, so the same bench was run
there too, with 78-finger buffer loads (``signoff sim
signoff/maeladderfilter.toml ac_mismatch --corner ff_hot --samples 30``,
schematic, outside the rows' corners). It read -1.75 to -1.40 dB with a
sigma of 0.09 dB, and with the earlier loads of 80 fingers its worst sample
had read -1.96 dB. A scratch run of 30 samples at ss_cold read a sigma of
0.20 dB about a mean of -0.57 dB with 78-finger loads, so the loads are now
79 fingers, which keeps both ends about three sigma inside the window.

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

=========== ====== ======== ===========
Corner      code   rail (V) loop gain
=========== ====== ======== ===========
tt          2      0.871    0.342
ss_cold     0      0.965    0.362
ss_hot      0      0.866    0.341
ff_cold     6      0.873    0.343
ff_hot      7      0.825    0.327
ss_cold_bcs 0      0.951    0.364
=========== ====== ======== ===========

These come from the whole run on the core's first drawing (extracted core;
the present figures are in the README and the datasheet). Two scratch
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
regulator_dc, loop, function, cm_loop and trim_hold on it, two at a time.
Slow and cold with bcs passives is a corner of the main configuration since
its IM3 came within 0.15 dB of the limit on the first regulator, so every
row holds there in CI.

============= ======= ======= ======== ========
Crossing      process VDD (V) temp (C) passives
============= ======= ======= ======== ========
ss_cold       ss      1.14    -20      wcs
ss_cold_bcs   ss      1.14    -20      bcs
ff_hot_low    ff      1.14    85       bcs
ff_hot_wcs    ff      1.32    85       wcs
ss_hot_bcs    ss      1.14    85       bcs
ff_cold_wcs   ff      1.32    -20      wcs
============= ======= ======= ======== ========

``make crossings`` on the final design (extracted core, other blocks
schematic) gave:

====================================== ============== =========== =========== =========== =========== =========== ===========
Row (bench)                            Limit          ss_cold     ss_cold_bcs ff_hot_low  ff_hot_wcs  ss_hot_bcs  ff_cold_wcs
====================================== ============== =========== =========== =========== =========== =========== ===========
rail_window (ac), V                    0.80 to 1.00   0.965       0.951       0.826       0.874       0.880       0.864
cutoff (ac), MHz                       194 to 206     199.98      199.99      200.01      199.98      199.98      199.98
inband_gain (ac), dB                   -2.0 to 0.0    -0.70       -0.68       -1.62       -1.58       -1.45       -0.92
stopband (ac), dB                      at least 24    26.9        28.1        26.9        26.6        27.1        27.4
im3 (im3), dBc                         at most -36    -40.2       -38.7       -49.8       -49.9       -48.4       -48.8
noise (noise), nV/rtHz                 at most 10     6.96        7.31        5.98        5.58        8.24        5.17
function (function), dB                -2.0 to 0.0    -0.49       -0.44       -1.61       -1.58       -1.32       -0.84
rejection (function), dB               at least 24    26.7        27.8        27.2        26.9        27.2        27.5
startup (function), ns                 at most 1000   189         196         207         189         196         136
regulator_stability (loop), deg        at least 45    63.8        60.2        65.5        67.7        62.2        66.5
rail_error (ac), mV                    at most 5      1.66        1.66        4.61        3.05        2.79        2.25
regulator_error (regulator_dc), mV     at most 5      2.59        2.55        4.60        3.05        2.79        2.25
regulator_headroom (regulator_dc), mV  at least 0     61          61          101         104         48          118
residual_n2 (ac), %                    at least 0     1.82        1.75        4.80        4.66        4.28        2.46
cm_stability (cm_loop)                 at most 0.5    0.362       0.364       0.327       0.328       0.340       0.343
trim_hold_rail, V                      0.80 to 1.00   0.965       0.951       0.826       0.819       0.846       0.886
trim_hold_noise, nV/rtHz               at most 10     6.96        7.31        5.98        6.05        9.00        4.93
trim_hold_stopband, dB                 at least 24    26.9        28.1        26.9        26.5        27.1        27.4
====================================== ============== =========== =========== =========== =========== =========== ===========

Every row holds at every crossing. signoff sim also judges the power row,
which holds at tt only, at the crossings, where it reads up to 42 mW at
ff_hot_wcs. That is no miss, but it shows where the current goes with
code 7 at the fast corners. The rows at 1.14 V of the fast corners
(rail_error_low_supply, regulator_error_low_supply) read 4.61 and 4.60 mV
at ff_hot_low and ff_hot_wcs, the tightest regulator figures anywhere, and
3.36 mV at ff_cold_wcs.

The trim hold at ss_hot_bcs reads 9.00 nV/rtHz, on the architecture's noise
budget of 9.0 nV/rtHz and within the limit of 10. With bcs passives code 0
has 10% less capacitance, so the tuned G and the noise follow.

The rail regulator
------------------

The regulator is a five-transistor OTA driving a PMOS pass device. The
tuning pin is its reference, and both the pin and the rail reach the pair
through 2/3 dividers, so that the tail stays saturated at 1.14 V with the pin
at 0.80 V.

=================== ============================ ==========================
Device              Size                         Set by
=================== ============================ ==========================
input pair          512/2 um, 64 fingers         gm for the rail impedance,
                                                 gate area of the pin divider
PMOS mirror         400/1 um                     centring of the error
tail                800/1 um, 160 fingers        rail impedance (400 uA)
pass device         12000/0.13 um, 2400 fingers  drop at ff_hot and 1.14 V
Miller network      11.9 pF MIM with 1.5 kohm    phase margin at the bottom
                    rppd, pass gate to rail      of the pin window
pin divider         3 x 13 kohm (rppd 1/50 um)   pin load
rail divider        3 x 1.4 kohm (rppd 9/50 um)  wake-up from power-down
speed-up capacitor  13.8 pF MIM                  phase margin
decoupling          192 pF MOS (1600/10 um)      IM3
=================== ============================ ==========================

The pass gate sets the dominant pole and the rail the second. With the pin
at 0.80 V at ss and -20 C the filter draws only 0.47 mA, so the rail's pole
falls to about 6 MHz, under a crossover of about 11 MHz, and the first
sizing of this regulator (256/4 um pair, 512/1 um mirror, 8.4 pF speed-up)
had 29 to 32 deg there. Above a few MHz the pass device also loads the rail
through its gate, so the Miller network ties the gate to the rail and its
resistor puts a zero near 9 MHz. The pair was made twice as wide at half the
length for its gm, with the same gate area so that the pin divider still
settles in about 50 ns, and the speed-up capacitor over-compensates the
sense divider so that the pair sees more of the rail above a few MHz. The
narrower mirror centres the error again at the lower OTA gain of the
shorter pair. The tables below this one were measured on the first sizing
and are kept as its record. The present figures are in the README and the
datasheet (whole run): at least 63.2 deg of margin over the pin window at
every corner, a rail error of at most 3.95 mV and at most 2.20 ohm at
4 MHz.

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

Power-down
~~~~~~~~~~

With PD high the bias mirror takes VBN to VSS, so the diode and the
regulator's tail carry no current, and IBIAS flows on through the diode's
join resistor and a small switch. The regulator pulls the pass gate to VDD
and the rail to VSS. The trim pins and the tuning pin are not touched, so
the filter wakes up at its calibrated cut-off.

=================== ============================ ==========================
Device              Size                         Set by
=================== ============================ ==========================
VBN switch          2/0.13 um                    VBN within 4 mV of VSS
                                                 with IBIAS through it
PD inverter         1/0.13 and 2/0.13 um         drives the pull-up only
pass gate pull-up   10/0.13 um, 2 fingers        gate at VDD within 40 ns
rail pull-down      10/0.13 um, 2 fingers        pass device leakage (51 uA
                                                 at ff_hot)
=================== ============================ ==========================

The pass device sets the power-down current. Its 12 mm of width leaks
0.44 uA at tt and 27 C with the gate at VDD, and about a hundred times more
at ff and 85 C. Without the pull-down the rail would rest where that leakage
meets the sense divider and the filter, about 0.1 V at ff_hot, so the
pull-down holds it within 3 mV of VSS.

On a wake-up IBIAS first charges VBN (about 80 ns at ss_cold), then the
tail slews the pass gate down and the rail rises within about 50 ns. The
sense divider decides the rest. Its speed-up capacitor over-compensates the
divider, so when the rail rises faster than the divider's time constant the
pair sees more than 2/3 of it, and the loop holds the rail low until the
divider settles. With 4.3 kohm units that time constant was 60 ns and the
wake-up took 320 ns at tt. The units are now 1.4 kohm, which costs 0.13 mA
from the rail at tt (0.16 mW) and moves the divider's lead from about 3 to
8 MHz. The least phase margin over the pin window rose from 58.0 to
63.2 deg at ss_cold_bcs, and the rail impedance at 4 MHz rose from 2.01 to
2.20 ohm at ss_hot (loop and rail_impedance benches, extracted core). The
function bench's start-up fell from 261 to 152 ns at tt for the same reason.

The power_down bench tunes the filter, powers it down for 1.5 us and wakes
it up. The power-down current is the supply's without IBIAS, read over the
last 100 ns before PD falls. The bench checks it against an operating point
with PD held high, which is the rest by definition, and fails when they
differ by more than 2% or 50 nA. The VTUNE column is the pin divider's
current, which the host's source supplies in both states. From
``signoff sim`` of the power_down bench (extracted core, other blocks
schematic):

================ ========== ========= ========== ========= ========== ========
Corner           power-down VTUNE     time to    wake-up   rail       supply
                 (uA)       (uA)      power      (ns)      overshoot  peak
                                      down (ns)            (mV)       (mA)
================ ========== ========= ========== ========= ========== ========
tt               0.737      22.1      37.8       176       0.41       9.16
tt, 1.14 V       0.713      22.1      42.0       176       0.45       9.17
tt, 1.32 V       0.796      22.1      31.7       176       0.33       9.15
ss_cold          0.027      23.2      52.6       217       0.08       6.33
ss_cold, 1.32 V  0.029      23.2      37.0       216       0.04       6.33
ss_hot           1.60       20.6      53.9       207       0.11       8.74
ff_cold          0.620      25.0      27.3       151       1.15       15.1
ff_hot           51.2       23.7      34.1       142       0.79       26.4
ff_hot, 1.14 V   45.9       23.7      41.3       143       0.94       26.5
ss_cold_bcs      0.027      27.9      51.3       176       1.36       5.65
================ ========== ========= ========== ========= ========== ========

The time to power down runs until the rail is below 50 mV. The wake-up runs
from PD falling until the rail and the output common mode stay within 5 mV
of their final values. The rows of our own hold the power-down current to
5 uA at tt, and the wake-up to 300 ns and 50 mV of overshoot at every
corner.

Pilot
-----

The pilot divides REFCLK by 2 in a static master-slave flip-flop whose
slave writes both of its nodes together, so Q and QB switch at the same
time on every edge and the square wave's duty is set by REFCLK's period
alone. A second flip-flop, cleared while the block is off, opens the
divider's clock on the first falling edge of REFCLK after CAL rises, so a
transient never starts the divider from an undefined state. While CAL is low
or PD is high the clock is gated at the block's input, every node has a
defined level, and the block draws 7.5 nA at tt (pilot bench, extracted core;
1.6 nA before the dither was added).

Q and QB drive matched buffer chains into output stages of about 180 ohm
(NMOS) and 300 ohm (PMOS) at tt, which drive INP and INN through 2 kohm
rppd resistors. No switch sits in the signal path. While the block is off
both devices of each output stage are held off, so each input sees a
resistor that ends on an open node, and the block adds 37.7 fF to each
input (pilot bench, tt). The output stages run from a high level that a
small regulator inside the block holds at twice VCM, sensed as the mean of
the two output nodes through 40 kohm, so that the square wave is centred on
VCM, no DC current flows into the inputs and VCM carries only a gate. The
regulator's pair is cascoded and sized for VCM of 0.40 to 0.50 V. With
50 ohm a side at the inputs the pilot is about 40 mV peak to peak
differential, and its fundamental reads 20.1 mV at the output at tt.

At tt the pilot bench reads the odd harmonics of the transient within
0.011 dB of the ac response, the even ones at -64 dBc, a common-mode shift
of 0.05 mV at the inputs and at VCM, 244 uA from VDD with CAL high, and
feedthrough of REFCLK with CAL low far below 1 uV at the output (pilot
bench, ``signoff sim`` at tt, extracted core). At ss and -20 C the filter's
own nonlinearity raises the 13th harmonic by about 0.08 dB against the ac
response at this amplitude, about 0.5% of cut-off (scratch runs of the pilot
bench). Halving the amplitude removes that, but doubles the spread of the
estimate for a given ADC, so the amplitude was kept and the calibration
runs at ss_cold show what it costs.

With CAL high the pilot also carries a dither: a differential DC staircase of
64 levels, each held for exactly 4 pilot periods, so that a quiet ADC locked to
REFCLK no longer rounds the same 52 samples the same way every period (its
error landed on the pilot's harmonics and moved the estimate by 3 to 6%). A
level constant over whole periods adds nothing at the harmonics. A chain of
toggle flip-flops divides the pilot by 4 and counts in 6 bits (two stages and
a ripple counter of a 22-device static flip-flop, pilot_count_flop, held at 0
while the block is off); every toggle descends from a rising edge of the
divider's Q, so the code steps 0.65 ns after that edge and settles within
1.6 ns more (tt), the first step 3 periods after the pilot starts and then one
every 4.000 periods, wrapping from 63 to 0. Each input has an R-2R ladder of
rppd (R = 20.25 kohm, legs shortened by a driver's 720 ohm) driven between the
high level and VSS, INP with the code and INN with its complement, reaching the
input through 6.15 kohm and an NMOS switch that opens while the block is off.
The ladders' nodes are sensed with the square wave's through 132 kohm (19.55
times the series resistance, as the 40 kohm sense resistors are to the 2 kohm
injection), so the regulator nulls the common-mode current of both; without
it the DAC's mean, 5 mV above VCM, pushed 0.7 uA into VCM. Without the
switches the ladders hung on the inputs with CAL low took 0.02 dB off the
13th harmonic of the filter's own response; with them the block adds 38.8 fF
to each input and draws -0.90 and -0.39 nA from INP and INN (out of the
pilot) at tt. A scratch run of the pilot alone on 50 ohm a side over all 64
codes, with the first cut of the ladders (R = 27 kohm straight onto the
inputs), read steps of 46 to 60 uV at the inputs (within 13% of their mean,
each level over the last 2 periods of its dwell) and a span of 3.3 mV; the
final ladders have not had that run over all 64 codes.

The pilot bench reads the dither at the output from the means of consecutive
4-period dwells (ladder/measure.py, dither_figures): at tt, extracted core,
the other blocks schematic, dither_step_uv = 38.3 uV and dither_span_mv =
2.41 mV. The harmonic analysis takes out the staircase's ramp and its
sawtooth line at each harmonic (remove_staircase), and settling_uv is now the
change of the waveform over the last dwell less its mean, a period's worth.
With source_steps = 1, the run of make calibration and not of CI, the same
transient then steps the source to 25 and 100 ohm a side and open (3 periods
to settle, 8 read): the fundamental at the output reads 10.1,
20.0, 39.0 and 539 mV (25, 50, 100 ohm, open) and the 9th to 13th harmonics'
levels move by at most +0.012, -0.024 and -1.40 dB against 50 ohm. With the
dither the odd harmonics read within 0.018 dB of the ac response (0.0099 dB at
the 13th without it): the ladders' current from the high level changes with
the code by a few uA, and the regulator's level bumps by about 1 mV after each
step, which modulates the square wave's amplitude for some 30 ns (settling_uv
of 15 uV). A scratch run with the ladders on an ideal copy of the high level
read 1.8 uV there; giving the ladders their own rail is open. The common-mode
shift with CAL high reads -0.17 mV at the inputs and -0.16 mV at VCM at tt
(+0.05 mV without the dither), and the pilot draws 298 uA with CAL high (244
uA without). At ss_cold_bcs (same bench) the dither reads 42.7 uV and
2.69 mV, the 13th harmonic 0.050 dB above the ac response, but the common-mode
shift is -6.6 mV at the inputs and at VCM, which is not understood yet; at
ff_hot 38.8 uV and 2.44 mV, the odd harmonics within 0.004 dB, the common-mode
shift +0.20 mV, and with CAL low the ladders' drivers leak 97 and 49 nA out of
INP and INN (their PMOS sources sit on the high level, at VDD while off; a
header on the P side as on the N side would stack two off devices). The
dither's 209 devices and 28 resistors make the pilot bench's transients about
2.7 times slower per nanosecond.

Layout of the core
------------------

The core is drawn by ``layout/ladder_core.tcl``, a Magic script that places
the kit's own device generators (sg13_lv_nmos, sg13_lv_pmos and cap_cmim)
and wires them with plain boxes and via arrays. ``make layout`` runs it in
build/layout and writes ladder_core.gds, which is not committed. Every size
of the schematic (finger counts, finger widths and lengths, MIM sides,
switch fingers) is a named constant at the top of the script, and the rows
grow with the unit's finger widths.

Floorplan
~~~~~~~~~

The rows and the node arrays alternate from the input edge to the output
edge, so that every node's capacitors sit between the rows that drive them:

====================== ====================================================
From the bottom        Contents
====================== ====================================================
VCM replica            8 fingers, VCM pin beside INP and INN
xgin, xt1              drive N1
N1 array               3 rows of units over their switch strips
xg21, xg12             drive N1 and N2
N2 array
xg32, xg23             drive N2 and N3
N3 array
xt3                    drives N3, OUTP and OUTN pins above it
====================== ====================================================

Each row's left half drives a P node and its right half is the mirror image
driving the N node, so the rows whose outputs are crossed in the schematic
(xgin, xg12 and xg23) are drawn from their N half. A row holds, from the
bottom up, a 2.6 um VSS rail over its substrate tap, the P node's drain
strap over the NMOS, the NMOS gate bar, two gate straps, the PMOS gate bar,
the N node's drain strap over the PMOS and a 2.6 um VRAIL rail over its
n-well tap. Both drain straps keep 1.3 um to their rails. Drain columns rise
on Metal2 to their strap with four Via2 cuts each, and gates reach their
strap from the gate links between the bars.

Every node has a plate of TopMetal2 over its driving rows and its array, the
P node left of the centre and the N node right of it, 5 um apart: the two
run side by side for 160 to 227 um, and the kit's layout rules ask 5 um
beside a TopMetal2 line over 5 um wide with over 50 um of run (TM2.bR). It
is cut into stripes of 23 um with short bridges, below the kit's 30 um limit
for metal without slits. Over the rows a plate stops 4 um past the devices.
The drain straps run on Metal3 to TopMetal1 with via arrays along their
whole length and rise to their own plate through TopVia2 arrays. Each
unit's top plate rises to its plate through a TopVia2 array over the whole
unit.

Both drain straps of a row run across the whole row, so that the crossed
gm_a of xg12 and xg23 take their inputs from trunks on Metal4 and Metal5
just past their own end of the row: on the left, the upper row's P output
to the lower row's left gm_a and the lower row's N output to the upper
row's left gm_a, mirrored on the right. Where the outer trunk's strap passes
the inner trunk it drops to Metal3 for 3 um.

Each node's array is a P bank and an N bank of three by three places,
mirror images about the centre. Bit 2 takes the corners, bit 1 the places
above and below the middle and bit 0 the middle, so that every bit has the
bank's centre as its centroid. The inner middle place holds half of the
fixed floating MIM, drawn with its top plate on the other node, so that
each node sees the bottom plate of one half. Its top plate crosses the gap
between the banks on a TopMetal1 tab and rises there to the other node's
plate, and its bottom plate drops into the strip below onto a pad across the
half. The outer middle place is a dummy unit with both plates on VSS (at N3,
which has no fixed MIM, so is the inner one). Every unit has its own switch
in the strip under it, its drain stacked straight up on Metal3 to Metal5 to
the bottom plate. A strip carries a VSS rail with its tap under a TopMetal1
plate across the whole core, and the TRIM tracks of its row.

VSS comes in on TopMetal1 straps on both edges, joined along the bottom edge
and by every strip's plate, and VRAIL on TopMetal2 straps on both edges,
joined along the top and bottom edges. Each row's rails end in via stacks
(8 by 5 um, Metal1 to TopMetal1 for VSS and to TopMetal2 for VRAIL) just
past the widest row, from which a TopMetal finger runs to each strap. The
TRIM trunks run on Metal4 on both edges inside the straps.

======== ======= ================= ==============================================
Pin      Layer   Edge              Position (um, origin at the centre of the
                                   bottom row's VSS rail)
======== ======= ================= ==============================================
INP, INN Metal4  bottom            x = +3 and -3
VCM      Metal3  bottom row        x = 0, on the replica's strap
TRIM0..2 Metal4  bottom            x = -161.6, -165.1, -168.6 (trunks on both
                                   edges)
OUTP,    TopMet1 top               x = -9 and +9
OUTN
VRAIL    TopMet2 left, right       straps 28 um wide at both edges (pin label
                                   on the left)
VSS      TopMet1 left, right       straps 22 um wide at both edges (pin label
                                   on the left)
======== ======= ================= ==============================================

Resistance at code 7
~~~~~~~~~~~~~~~~~~~~

The architecture's resistance rule asks that the series resistance from any
cell to its node's capacitors stay below 2% of the node's reactance at
code 7. The estimates below are from the geometry, with the sheet and via
resistances of the kit's *SG13G2 Process Specification* (sections 2.13 and
2.14). The stack is a row's drain strap up to its plate on the cell's own
side (TopVia2, TopVia1 and the Metal3 to Metal5 arrays in parallel along the
strap), the plate is TopMetal2 from the farthest driving row to the
farthest unit, and the unit is its TopVia2 array.

====== ======= ========= ========= ====== ======= ========== =========================
Node   stack   plate     unit      total  limit   floating   floating half: tab
       (mOhm)  (mOhm)    (mOhm)    (mOhm) (mOhm)  half (mOhm)
====== ======= ========= ========= ====== ======= ========== =========================
N1     48      21        5         73     891     250        20 x 5.4 um, 6 TopVia2
N2     93      51        2         147    443     78         20 x 14 um, 21 TopVia2
N3     93      34        13        140    1783    none
====== ======= ========= ========= ====== ======= ========== =========================

The whole wiring is checked on the core's RC extraction instead of these
estimates (below).

Current and drop
~~~~~~~~~~~~~~~~

Currents at ff_hot with the pin at 1.00 V and code 7, where the core draws
43.6 mA (core_wiring, RC extraction), against the limits of the process
specification (section 2.15, 11 years at 105 C). A row's share is taken as
its finger count's, 7.2 mA for a full row, half of it at each end.

=============================== ==================== ============== ==============
Path                            Size                 Current (mA)   Limit (mA)
=============================== ==================== ============== ==============
VRAIL strap, one edge           TopMetal2, 28 um     43.6 at most   448
VRAIL joins, top and bottom     TopMetal2, 28, 25 um 43.6 at most   448, 400
VSS strap, one edge             TopMetal1, 22 um     43.6 at most   330
VSS join, bottom                TopMetal1, 25 um     43.6 at most   375
VRAIL finger of a row end       TopMetal2, 6 um      3.6            96
VSS finger of a row end         TopMetal1, 5 um      3.6            75
Row end stack, Via1 to Via4     160 cuts a level     3.6            64
Row end stack, TopVia1          45 cuts              3.6            63
Row end stack, TopVia2 (VRAIL)  8 cuts               3.6            80
Rail, in the devices            2.6 um, Metal1-5     3.6            23
Rail, past the devices          2.6 um, Metal1-3     3.6            13
Source column of a finger       contact, Metal1      0.02           0.3
=============================== ==================== ============== ==============

From the RC extraction (core_wiring, core alone, code 2), the worst drop
from the VRAIL pin to a PMOS source plus the worst rise from the VSS pin to
an NMOS source is 1.98 mV at tt (0.92 and 1.06 mV) at 7.3 mA, against the
5 mV of the architecture. At ff_hot it is 5.1 mV at 18.9 mA (0.83 V rail)
and 11.7 mV at 43.6 mA (1.00 V, code 7). These two are printed and not
bounded, since the drop costs a fixed share of gm that the tuning takes up.

Wiring resistance against the capacitance-only extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches simulate the capacitance-only extraction. The core_wiring bench
of signoff/ladder_core_rc.toml holds it to the RC extraction: both netlists
finger by finger, the core alone at a fixed rail near each corner's tuned
pin, driven from 100 ohm and loaded with the schematic buffer, at codes 2
and 7. From the whole ``signoff run`` of signoff/ladder_core_rc.toml
(extracted layout):

======== ====== ====== ========== ========== ========= =========== ===========
Corner   rail   code   f-3dB C    f-3dB RC   change    gain C      gain RC
         (V)           (MHz)      (MHz)                (dB)        (dB)
======== ====== ====== ========== ========== ========= =========== ===========
tt       0.87   2      183.08     183.29     +0.11%    -0.730      -0.772
tt       0.87   7      104.60     104.15     -0.43%    -0.731      -0.773
ss_cold  0.96   2      117.16     117.13     -0.02%    -0.393      -0.420
ss_cold  0.96   7      65.74      65.50      -0.37%    -0.396      -0.423
ff_hot   0.83   2      333.90     335.62     +0.51%    -1.032      -1.106
ff_hot   0.83   7      194.79     193.93     -0.44%    -1.021      -1.096
======== ====== ====== ========== ========== ========= =========== ===========

The rows bound the cut-off to 1% and the gain to 0.1 dB. Two effects pull
apart: the supply drop lowers gm and the cut-off, and resistance in the
gm_a inputs adds excess phase and raises it. The gain moves with the drop
alone, which is why ff_hot, with the most current, has the largest change.

The planted fault tests/faults/n2_thin_strap.patch draws the drain straps
of N2's two driving rows as 0.3 um Metal3 tracks with one stack each to the
plate, as on the first drawing. At tt it reads 1.59% and 0.39 dB
(``signoff sim`` of core_wiring on the patched copy), and the wiring rows
catch it.

Symmetry
~~~~~~~~

Wiring capacitance of each node, one side, from the capacitance-only
extraction (``make extracted``):

===== ======= ========= ========= ============ ============
Node  side    to VSS    to VRAIL  P to N       all nets
              (fF)      (fF)      (fF)         (fF)
===== ======= ========= ========= ============ ============
N1    P       498.5     254.2     264.6        1197.8
N1    N       403.3     350.9     264.6        1199.0
N2    P       374.0     147.7     197.6        944.9
N2    N       321.6     201.8     197.6        945.7
N3    P       347.4     134.8     128.5        711.1
N3    N       298.9     186.5     128.5        713.2
===== ======= ========= ========= ============ ============

The two sides of each node agree within 2.1 fF. The P side sees more of
VSS and the N side more of VRAIL, because the P drain strap lies over the
NMOS and the N strap over the PMOS. Both supplies are AC ground at the
tones. The first drawing differed by 29.5 fF at N2 with the fixed MIM's
bottom plate always on N.

The cross-coupled pairs are split ABBA within each half, so that both
devices of a pair share a centroid: gm_b is four pieces of 7 fingers in a
full cell, and gm_n is 3, 2, 3 and 2 quarter-width fingers. In a half cell
the counts are odd (7 and 5 a half), which leaves the two devices' centroids
one finger pitch apart.

Area
~~~~

=================================== ==========================================
Item                                Value
=================================== ==========================================
Core (bounding box)                 385.2 x 683.1 um, 263,100 um2 (0.26 mm2)
Aspect ratio                        1.77 (at most 2 in the floorplan rule)
MIM plates (units, halves, dummies) 66,700 um2
MIM and MOS device cells            71,200 and 9,100 um2
Core against MIM and MOS cells      3.3 times (at most 1.4 in the rule)
Wiring capacitance (wiring_fF)      9.3 pF over every pair of nets
=================================== ==========================================

The area misses the floorplan rule by a wide margin and stays on the
pending list. The arrays of N1 and N3 are narrower than that of N2, which
sets the width, the switch strips take 17 um under every row of units, the
rows are half as wide as the arrays, and the edge straps and trunks take
35 um a side. A denser plan would put the switches under the units' bottom
plates and the N1 and N3 arrays beside each other.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every testbench of signoff/maeladderfilter.toml simulates the extracted core,
and the other blocks stay schematic. ``make extracted`` joins the fingers
that share all four nets, model and size into multi-finger devices
(layout/merge_fingers.py, 100 devices). The kit's model card divides the
outer gate fringe by the finger count, so merge_fingers puts the missing
fringe back as linear capacitors from gate to drain and to source (3.80 pF
over the core). The core_merged rows of signoff/ladder_core.toml hold the
merged core within 0.3% in cut-off and 0.1 dB at 600 MHz of Magic's
netlist at tt.

The core alone is also held by its own row in signoff/ladder_core.toml
(core_ac): a 100 ohm differential source, a fixed 0.95 V rail and trim
code 5, the output buffer and 0.5 pF a side, read at N3. It simulates
Magic's own netlist and bounds the cut-off to 45 to 540 MHz, which only
catches a core that no longer filters. LVS checks the wiring.
