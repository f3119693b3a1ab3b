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
