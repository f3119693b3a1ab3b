Design review
=============

The architecture (*maeladderfilter architecture*) was reviewed before any
design work, independently of its writing and from the specification and the
architecture alone, by working concrete cases through it. Its findings, and
the cases from a second reading of the architecture, are kept here with the
fix that was made and the test or run that now covers each one. Rows marked
*corners* are covered by the corner work that follows the first landing at
the typical corner. No limit of the specification was eased for any fix.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - N3 scaled by 2 with a unity buffer puts the in-band gain at 0.00 dB,
       the upper edge of its window, and a residual node conductance of -1%
       of G lifts it to +0.13 dB.
     - high
     - Gain centred near -1 dB. N3 is scaled by 2 and the buffer is an
       80-finger cell into 80-finger diode loads, which with the residual
       conductances gives -1.00 dB at tt. Every node keeps a residual
       conductance of zero or more (1.3 to 7.3% over the corners). The
       -3 dB point is taken against the gain at 10 MHz.
     - ac bench: gain_10m_db and residual_n1_pct to residual_n3_pct, with
       rows of our own that hold each residual at zero or more. function
       bench: pass_db. All five corners are run; the corner spread is
       *corners*.
   * - 2
     - Tuning holds G/C, so the inversion level falls at cold and the tones
       grow against n UT. A design at -40 dBc at typical reaches -33.7 dBc
       fast and cold.
     - high
     - IM3 budgeted at -45 dBc at typical, both temperatures at each process
       extreme. The unit inverter bench reports a3/a1 of the differential
       current at each corner's tuned rail.
     - im3 bench at all five corners; inverter bench (unit_a3_over_a1).
   * - 3
     - At 1.14 V and a 1.00 V rail the pass gate reaches only VTUNE less the
       pair's VGS, so the pass device grows large and the OTA's gain and slew
       rate drop.
     - medium
     - Pair inputs shifted down by rppd dividers of 2/3, a pair of
       256/4 um, a tail of 400 uA and a 12000 um pass device of
       L = 0.13 um, sized at ff and 85 C with VDD = 1.14 V. A sweep of the
       whole pin range reads at most 3.05 mV at the five corners and
       4.61 mV at that crossing, with every OTA device saturated
       (schematic).
     - regulator_dc sweep of VTUNE from 0.80 to 1.00 V at every corner, with
       the rows regulator_error and regulator_headroom; loop bench; function
       startup_ns; our own rail_error row.
   * - 4
     - N3 carries the drains of two cells, the gates of two half cells and
       the buffer input against only C3, about 77 to 94% of it at a unit of
       1.6 GHz.
     - medium
     - Unit of L = 0.2 um with gm/(2 pi C) of 2.45 GHz at a 0.90 V rail at
       tt, N3 scaled by 2. N3 is 41% device parasitics at tt (case 22 for
       ss_cold).
     - inverter bench (gm, Cg, Cd); ac bench parasitic_n1_pct to
       parasitic_n3_pct; extracted shares with the layout.
   * - 5
     - Half cells of a 40-finger gm_a need 6.5 fingers of gm_c, and gm_n
       steps of 2.5% of G are too coarse.
     - medium
     - Unit of G/80: full cells 80:28:26, half cells 40:14:13. gm_n is a
       quarter-width unit, 0.31% of G a step.
     - tests/test_cells.py reads the finger counts; ac bench residuals.
   * - 6
     - Near the zero-temperature-coefficient bias the temperature slope of
       the tuned rail changes sign, so slow and hot can need more rail than
       slow and cold.
     - medium
     - Five corners, each process extreme at both temperatures. The other
       crossings are run once before the corners close.
     - ac and im3 at the crossings, *corners*.
   * - 7
     - Half the single-ended capacitance less the parasitic gives a negative
       C1 and a short C2.
     - low
     - Floating capacitor (C - Cpar)/2, with P-to-N parasitics counted twice.
     - ac bench, tuned rail near the middle of the window at typical, and
       each node's parasitic share.
   * - 8
     - The top level tied VSENSE to VRAIL inside, so the loop bench could not
       insert its probe.
     - low
     - VRAIL and VSENSE are ports of the top level; the benches tie them.
     - loop bench.
   * - 9
     - A search that stops where the gain crosses -3 dB absolute reads
       200 MHz where the true -3 dB point, below a passband of -0.37 dB, is
       205.8 MHz.
     - high
     - f-3dB is taken 3 dB below the gain at 10 MHz in the search and in the
       measurement.
     - tests/test_measure.py, an ideal RC behind a 2:1 divider.
   * - 10
     - ngspice's fft pads the 250 ns record, so clean tones read -10 to
       -15 dBc at the product bins.
     - medium
     - IM3 in Python on exactly 2^k samples of the 250 ns window, after at
       least 100 ns of settling, rectangular window.
     - tests/test_measure.py: a clean two-tone reads below -100 dBc and a
       record of the wrong length fails.
   * - 11
     - At G = 6 mS the noise was 9.2 nV/rtHz at typical, and 85 C adds
       about 9%.
     - medium
     - G of about 8 mS.
     - noise bench at all five corners.
   * - 12
     - The sigma of the offset's magnitude reads about a third low.
     - low
     - offset_mv is printed signed.
     - offset bench, 30 mismatch samples.

Cases from the second reading
-----------------------------

Cases 13 to 15 come from a second reading of the architecture. The trim that
fixes case 13 changed the architecture, so it was reviewed in the same way,
from the specification, the architecture and a description of the change
alone. The numbers of that review were checked with scratch simulations of
the unit inverter and a scaling model of the ladder. Its findings are cases
16 to 22.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The estimated corner spread of the tuned rail is 0.27 V against a
       window of 0.20 V, and the rail is the only tuning control.
     - high
     - The case holds, and the spread is wider than estimated (see Sizing):
       without a trim, the schematic's ac bench stopped at 153.5 MHz at ss_cold with the pin at 1.00 V
       and ff_hot at 308 MHz with the pin at 0.80 V. A static 3-bit trim of
       all three node capacitances was added, with the code chosen by the
       tuning search. Every corner now tunes, at 0.825 to 0.973 V (schematic).
     - ac bench at all five corners: rail_window and cutoff, and trim_code.
   * - 14
     - The rows that the specification binds on the extracted core are
       judged only on the schematic, so wiring that adds 5% to the node
       capacitance could push the rail out of its window unseen.
     - high
     - Not built yet. The drawn core gets a configuration of kind analog of
       its own that runs the ac bench on the top level with the extracted
       core at every corner, with the same limits, and the model is compared
       with that netlist.
     - pending list (ladder_core-layout).
   * - 15
     - No row fails when the regulator's output differs from the tuning pin,
       so a search that is free to raise VTUNE above 1.00 V hides a weak
       loop.
     - medium
     - The tuning search is bounded to 0.80 to 1.00 V, and the ac bench
       reports the worst rail error at the tuned point and with the pin at
       1.00 V, held to 5 mV by a row of our own.
     - ac bench, rail_error row.
   * - 16
     - A code chosen at one temperature does not hold the cut-off when the
       temperature moves. The scaling model gives 216 MHz at tt and 85 C
       with the pin at 0.80 V and a code chosen at -20 C.
     - high
     - Fixed with the corner work. The calibration runs at 27 C and takes
       the smallest code whose pin is 0.855 V or above, which leaves room
       for the rail to fall by about 60 mV when hot and rise by about 45 mV
       when cold (case 23). The trim hold bench takes that code and tunes
       the pin alone at the corner's temperature.
     - trim_hold rows at ss_cold, ss_hot, ff_cold, ff_hot, and at tt at -20
       and 85 C.
   * - 17
     - The trim lowers C and so G at the slow corners, which eats the noise
       margin. A scaling estimate gave 9.9 nV/rtHz at ss_hot with the code chosen
       nearest 200 MHz at a 0.90 V pin, and the whole signoff run read
       10.16 nV/rtHz there (schematic).
     - high
     - G and every C were raised by 1.75 (case 23), and the code is the
       smallest that tunes at 0.855 V or above, so tt keeps its power.
     - noise bench at all five corners.
   * - 18
     - With the trim, G and the inversion level vary by corner, so ss_cold
       (code 0, a 0.97 V rail, the lowest inversion level) and not ff_cold
       is the worst IM3 corner, near -37 dBc by estimate.
     - medium
     - The case holds. ss_cold reads -38.7 dBc (schematic), within the specification's
       -36 dBc. IM3 is budgeted per corner in the corner work.
     - im3 bench at all five corners.
   * - 19
     - The model as planned takes gm, go and C from the inverter bench only,
       with no switch on-resistance or off capacitance and no code. At
       ss_cold the seven off units leave about 4.5% of C, which would move
       the predicted f-3dB by about 7% by estimate.
     - medium
     - Not built yet. The model takes the switches from a bench of their own
       and the code from the ac bench.
     - pending list (model).
   * - 20
     - The node capacitances were taken at G = 7.43 mS (5.91 pF at N1), the
       first cut's G at its tuned rail, and not at the architecture's 8 mS
       (6.37 pF).
     - low
     - The design rests on the simulated G, so the sizes stand. Sizing says
       which G the shares rest on.
     - ac bench, tuned rail at every corner.
   * - 21
     - The trim banks hold about 46 pF of MIM, so the MIM area grows to
       about 0.033 mm2 against the architecture's 0.003 mm2.
     - low
     - Area is reported and not limited. It is measured when the core is
       drawn.
     - pending list (ladder_core-layout).
   * - 22
     - At ss_cold with code 0, N3 is 82% device capacitance, above the architecture's
       60% budget, and the nodes' ratio is skewed by about 5%.
     - low
     - The case holds. The 600 MHz attenuation there is 27.5 dB (schematic) against a
       limit of 24 dB. A smaller buffer input would let N3 take a fixed MIM.
     - ac bench, parasitic_n3_pct and atten_600m_db at ss_cold.

Repairs of the corner work
--------------------------

A reading of the first landing's netlists, benches and figures at five
corners (schematic) asked for five repairs, numbered here as cases 23 to 27.
The repairs changed the architecture (a wider unit, a new calibration rule,
a larger regulator), so the change was reviewed again from the
specification, the architecture and a description of the change alone, by
working cases through it with hand figures and scratch simulations. Its
findings are cases 28 to 36. The figures in the fix column come from
single-bench runs (``signoff sim``) and are schematic unless marked
extracted. The results of the whole run stand in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The slow corners held almost no margin: 9.37 nV/rtHz at ss_hot
       against 10, -38.7 dBc at ss_cold against -36, and a code held from
       27 C cost another 10% of noise.
     - high
     - The unit is 1.75 times wider and every node capacitor 1.75 times
       larger, so each code tunes at the same rail with 1/sqrt(1.75) of
       the noise. The calibration takes the smallest code whose pin is
       0.855 V or above, which keeps tt at code 2, a 0.87 V rail and
       11.9 mW. Noise at ss_hot is 8.56 nV/rtHz with the code held from
       27 C. IM3 at ss_cold is -39.9 dBc and -38.7 dBc with bcs passives
       (extracted core), short of the -40 dBc budget, because an ideal rail
       gives only -40.6 and -39.0 dBc there (scratch runs). The ladder's
       own cancellation sets that floor: with the input cell's gm_a made
       linear in a scratch run, IM3 at ss_cold fell to -33.4 dBc.
     - noise and im3 at every corner and at ss_cold_bcs, trim_hold rows,
       doc/failures.rst.
   * - 24
     - Rail ripple at the tones' 4 MHz difference costs IM3. The lower
       product read 10 dB worse than the upper one.
     - medium
     - Regulator redesign (Sizing, The rail regulator): 192 pF of
       decoupling, a faster loop and a larger pass device bring the rail's
       impedance at 4 MHz to 1.5 ohm at tt and 2.2 ohm at ss_cold, with
       64 deg of phase margin. The split at ss_cold fell from 7.9 to 3 dB.
     - rail_impedance row (at most 3 ohm) at every corner, im3 bench,
       regulator_stability.
   * - 25
     - The OTA's gain of about 25 left 6.4 mV of rail error near 0.80 V at
       the slow corners.
     - medium
     - 256/4 um input pair, 400 uA tail, 12000 um pass device at
       L = 0.13 um. The sweep holds 2.2 to 3.1 mV at the five corners and
       4.6 mV at ff, 85 C and 1.14 V, with every OTA device saturated.
     - regulator_error and regulator_headroom at every corner, and the
       same at 1.14 V as rows of our own.
   * - 26
     - The function bench held TRIM0 to TRIM2 at the full supply while VDD
       ramped from zero.
     - low
     - The trim pins ramp with the supply, as logic on VDD would drive
       them.
     - function bench, startup row.
   * - 27
     - VTUNE loads its driver with about 39 kohm.
     - low
     - Kept: the reference divider is 38.7 kohm at tt and 35.3 kohm with
       bcs resistors. A 50 kohm divider raised the rail impedance and
       slowed start-up (Sizing, The rail regulator). The README gives the
       load.
     - README port table.
   * - 28
     - With the first threshold of 0.865 V, tt's code 2 tuned only 3.5 mV
       above it, so a part 2% faster took code 3 and 14.2 mW.
     - high
     - The threshold is 0.855 V, midway between the pins of codes 1 and 2
       at tt. Every one of 30 mismatch samples at tt takes code 2, at 11.5
       to 12.0 mW.
     - mismatch_power row (every sample at most 14 mW).
   * - 29
     - IM3 at ss, -20 C, 1.14 V with bcs passives read -36.15 dBc, and no
       row ran there.
     - high
     - ss_cold_bcs is a corner of the main configuration, so every row,
       IM3 among them, holds there. It reads -38.7 dBc (extracted) with the
       new regulator. The -40 dBc budget is missed there (case 23).
     - every row at ss_cold_bcs.
   * - 30
     - The wider unit raised the rail error at ff_hot to 7.7 mV, on a row
       met before.
     - high
     - Regulator redesign (case 25): 3.05 mV at ff_hot.
     - rail_error and regulator_error at every corner.
   * - 31
     - The typical process was never held over temperature, and tt with
       its code held reads 0.818 V at 85 C.
     - medium
     - Rows of our own hold the rail and the cut-off at tt, -20 and 85 C,
       with the code from 27 C (0.820 and 0.909 V, extracted).
     - trim_hold_typical_rail and trim_hold_typical_cutoff.
   * - 32
     - Noise at the held code at ss_hot with bcs passives read
       9.09 nV/rtHz, against a budget of 9.0.
     - medium
     - ss_hot_bcs and ff_cold_wcs were added to ``make crossings``, with
       the trim hold bench. The figure is recorded in Sizing, The
       crossings.
     - make crossings.
   * - 33
     - The in-band gain under mismatch at ss_cold reached +0.03 dB at
       three sigma with 78-finger buffer loads.
     - medium
     - The buffer loads are 79 fingers, which keeps ss_cold and ff_hot
       three sigma inside the window.
     - mismatch_gain at tt, inband_gain at every corner.
   * - 34
     - No row held the gain or the 600 MHz attenuation at the held code.
       ss_hot read 25.9 dB there.
     - low
     - Rows of our own on the trim hold bench's gain and attenuation. IM3
       at the held code is not run in CI. The review's scratch runs read
       -44.4 dBc at ss_hot.
     - trim_hold_gain and trim_hold_stopband.
   * - 35
     - The figures of the change mixed runs with 78- and 80-finger loads,
       and the docs still gave the old calibration rule.
     - low
     - The README and Sizing were written again from the final run.
     - README, Sizing.
   * - 36
     - The MIM area grew to 0.058 mm2, and the rail wiring must carry
       58 mA.
     - low
     - Area is reported, not limited (README and Sizing, Layout of the
       core).
     - ladder_core.area_um2.

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

A reading of the landed layout script, extraction, netlists, benches, model
and datasheet, with runs in a clean clone (extracted core, other blocks
schematic), found the faults below. R9 belongs to the integration work that
follows and is open here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 0.3 um Metal3 tracks and 0.5 um Metal4 trunks put 110 to 170 ohm
       between the cells and their node capacitors. With wire resistance
       extracted the core alone fell from 199.2 to 75.0 MHz (0.95 V,
       code 5, tt).
     - high
     - Core redrawn: a TopMetal2 plate a node over its driving rows and its
       array, drain straps on Metal3 to TopMetal1 with via arrays along
       their length, gm_a inputs fed from beside their own end of the row.
       Estimated 73, 147 and 140 mOhm at N1, N2 and N3 against 891, 443
       and 1783 (2% of the reactance at code 7).
     - core_wiring (signoff/ladder_core_rc.toml): RC against C-only at
       codes 2 and 7 at tt, ss_cold and ff_hot, at most 0.51% and
       0.075 dB. The planted fault n2_thin_strap reads 1.59% and is caught.
   * - R2
     - One Via1 and a 0.8 um Metal1 rail at each row end and one 2 um
       Metal2 strap for VRAIL, over the kit's current limits; 46 mV of
       drop at tt.
     - high
     - TopMetal straps on both edges, 2.6 um rails on Metal1 to Metal5,
       8 by 5 um stacks at every row end with TopMetal fingers to the
       straps.
     - supply_drop, 1.98 mV at tt. Current table at ff_hot with the pin at
       1.00 V in Sizing (Layout of the core).
   * - R3
     - The merged netlist kept one finger's gate fringe per device: +2.2 to
       +2.65% in cut-off against Magic's netlist.
     - medium
     - merge_fingers puts the missing fringe back as linear capacitors
       from gate to drain and to source.
     - core_merged (signoff/ladder_core.toml), within 0.001% at tt.
   * - R4
     - The fixed MIM's bottom plate always on N; gm_b and gm_n placed ABAB;
       MIM arrays neither common-centroid nor ringed with dummies.
     - medium
     - Fixed MIM in two anti-parallel halves; cross-coupled pairs ABBA
       within each half; banks of three by three with every bit centred;
       a dummy unit at the outer middle place of every bank. The two sides
       of each node agree within 2.1 fF of wiring. A full ring of dummies
       was not drawn, since it would have cost another fifth of the area.
     - offset row; the wiring table in Sizing.
   * - R5
     - P and N pins 320 um apart on opposite sides, one supply pin, TRIM
       on one side.
     - medium
     - INP and INN beside each other at the bottom edge, OUTP and OUTN
       beside each other at the top, supplies on both edges, TRIM trunks
       on both edges. The area rule is missed (3.3 times the MIM and MOS
       cells against 1.4) and stays pending.
     - Pin table and Area in Sizing; signoff/pending.
   * - R6
     - The regulator's phase margin was 29.0 to 31.8 deg with the pin at
       0.80 V at the slow and cold corners.
     - high
     - Miller network of 11.9 pF with 1.5 kohm from the pass gate to the
       rail, a 512/2 um pair and a 13.8 pF speed-up capacitor.
     - regulator_stability_window: at least 63.2 deg with the pin at 0.80,
       0.90 and 1.00 V and at the tuned pin, every corner; the same at
       1.14 V.
   * - R7
     - IBIAS and the pin were live while VDD was 0, so the bias never
       started up in the bench.
     - medium
     - IBIAS and the pin ramp with the supply in the function bench.
     - startup_overshoot (at most 0.21 mV) and startup (at most 179 ns).
       A pin that is live before VDD still lifts the rail, which the
       power-down work must bound.
   * - R8
     - No way to tune on silicon. With code and pin held from 27 C the
       cut-off ran from 151.9 MHz at -20 C to 254.6 MHz at 85 C (tt).
     - high
     - The pilot (cells/pilot.sp) and the host procedure
       (ladder/calibration.py), below.
     - calibration rows at tt in CI; make calibration at every corner, both
       temperature ends and 30 mismatch samples.
   * - R9
     - Integration data missing (PSRR, input common-mode range, VCM
       drive, input capacitance, IBIAS compliance).
     - medium
     - Open: the datasheet for integration.
     - Not built yet.
   * - R10
     - The datasheet compared the model's upper IM3 product with the
       transistors' lower one, and the sum products were not reported.
     - low
     - The im3 bench prints every product and the model's records the
       same, compared product by product in the datasheet.
     - im3 bench (lower_dbc, upper_dbc, sum products); make model.

Findings of our own review of the redraw:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The wiring of the redrawn core adds about 5% of capacitance at N1
       and N3 and 2% at N2. tt now tunes at code 1 with the pin 4 mV above
       the code rule's 0.855 V, so 2 of 30 mismatch samples take code 2
       (13.6 mW against 14), and with the code held at 85 C the rail is
       0.806 V against 0.80.
     - medium
     - None here. Every row holds. The calibration through the pilot
       retunes the code as the temperature moves, which removes the hold
       at 85 C as a worst case.
     - mismatch_power, trim_hold_typical_rail.
   * - 38
     - The stretch row on the tuning reach at ss_cold (250 MHz) reads
       229 MHz with the fringe put back and the new wiring.
     - low
     - None. It gates nothing and is printed in every run.
     - tuning_reach (stretch).
   * - 39
     - The supply drop at ff_hot with the pin at 1.00 V is 11.7 mV.
     - low
     - None. It lowers gm by a fixed share that the tuning takes up, and
       the RC rows at ff_hot hold.
     - core_wiring prints supply_drop_full_rail_mv.

Review of the tuning plan
-------------------------

The tuning plan first proposed an on-chip frequency-locked loop around a
replica gyrator oscillator, with a charge pump on a hold capacitor and
window comparators on ratios of VDD. A review of the specification, the plan
and the built circuits, before any design of the new parts, found the five
faults below. They sank that plan, and the fix of P4 became the new one: a
pilot from the reference clock at the filter's input, read by the
receiver's ADC at its output, and a host procedure shipped with the IP.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Window thresholds as ratios of VDD move with the supply: at 1.14 and
       1.32 V the 0.83/0.97 V band becomes 0.79/0.92 and 0.91/1.07 V, so
       ss_cold (0.965 V at code 0) and ff_hot (0.825 V at code 7) would
       flag a range fault, and the rail could reach 1.067 V.
     - high
     - No window on the part. The host keeps the pin in 0.80 to 1.00 V and
       picks the code by the benches' rule.
     - calibration_rail and calibration_rail_from_code0 at tt; the same
       figures at every corner in make calibration.
   * - P2
     - A replica oscillator is not the ladder at large signal or in its
       loading: a3/a1 of 0.83 to 5.96 /V2 over the corners moves G by 2.5
       to 18% at 100 mV a side, and a replica node carries one cell output
       against N1's three.
     - high
     - The pilot measures the ladder itself, at about 40 mV peak to peak
       differential.
     - calibration_cutoff at tt; every corner in make calibration.
   * - P3
     - A separate oscillator sees another rail: 5 mV of IR drop is 3% of
       cut-off at tt and about 6% at ff_hot. The series resistance limits
       were stated at code 2, where the nodes are 1.86 times smaller than
       at code 7.
     - medium
     - No replica. The resistance limits were restated at code 7.
     - core_wiring at codes 2 and 7 (signoff/ladder_core_rc.toml).
   * - P4
     - Master-slave mismatch: the tuned rail's sigma of 1.1 mV over 30
       samples is about 0.6% of cut-off for the ladder alone, and two half
       cells double it, near 4% at 3 sigma.
     - high
     - The ladder itself is measured, in each part.
     - make calibration, 30 mismatch samples at tt from code 7.
   * - P5
     - A hold capacitor is unbounded: gate current of the 1024 um2
       reference device and junction leakage at 85 C, and a REFCLK stop in
       mid-pulse drives the rail to VDD (about 80 mW).
     - high
     - No hold capacitor. The pin comes from the host's DAC, which the
       regulator follows.
     - regulator_stability_window over the pin window; startup_overshoot;
       wake_time and wake_overshoot of the power-down.

Findings of our own review of the pilot, the procedure and the power-down:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The receiver's ADC samples coherently with the pilot (998.4 MS/s is
       52 times 19.2 MHz), so a noiseless 6-bit record has a quantisation
       error that repeats with the pilot and lands on its harmonics: 1.5%
       of cut-off at one sigma and up to 3.3% (synthetic records). A 2 us
       record of about 2,000 samples gives 0.65% even with 1 LSB of noise.
     - high
     - Records of 2^16 samples with at least 0.5 LSB rms of noise before
       the quantiser, stated as a requirement on the receiver's ADC. The
       bench repeats the settled period of its transient to that length
       and adds 1 LSB of seeded noise.
     - tests/test_calibration.py (noise and quantisation cases); the
       datasheet's ADC table.
   * - 41
     - The filter's response near its cut-off is gentler than a
       Butterworth's (the 13th harmonic -6.38 dB against -6.79 dB at tt),
       so a Butterworth response model read the cut-off 0.7 to 0.9% high
       on the transistors.
     - medium
     - The procedure's response model is the filter's own typical response
       at tt, scaled in frequency (ladder/typical_response.csv, written by
       ladder/response_table.py). The calibration bench then reached
       200.21 and 200.25 MHz at tt from codes 7 and 0.
     - calibration rows; the model bench prints the transistors', the
       model's, the procedure's and the Butterworth's harmonic levels.
   * - 42
     - The pin's slope of the cut-off differs by corner (ln f moves 14.8
       per volt at ss_cold near 0.80 V and 2.6 per volt at ff_hot near
       1.00 V, against 4.2 to 6.8 at tt), so a step from the typical slope
       picked a wrong code at ss_cold (35% off at 0.855 V).
     - medium
     - The procedure reads the chosen code at the rule's pin, then steps
       the pin along a weighted line through its records on that code.
     - convergence cases of tests/test_calibration.py on parts from the
       tt, ss_cold and ff_hot tables; make calibration.
   * - 43
     - The sense divider's speed-up capacitor held the rail 60 to 95 mV
       low during a wake-up from power-down: 320 ns at tt against 300.
     - medium
     - Sense divider units of 1.4 kohm in place of 4.3 kohm.
     - wake_time at every corner.
   * - 44
     - In power-down the 12,000 um pass device still leaks 51 uA at
       ff_hot with its gate at VDD.
     - low
     - None. The power-down row holds at tt (0.74 uA), and the datasheet
       states the fast and hot figure.
     - power_down bench prints the current at every corner.
   * - 45
     - A pin that is live before VDD lifts the rail by 259 mV at tt
       through the pair's capacitance (scratch runs of the earlier
       regulator). PD cannot hold it, since PD is logic on the same supply.
     - low
     - None yet. The datasheet asks for the pin to follow VDD.
     - Not covered by a bench.

Review of the redrawn core, the pilot calibration and power-down
----------------------------------------------------------------

A reading of the layout, both extractions, the benches, the host procedure
and the datasheet, with runs in clean clones beside them, found the faults
below. The host procedure's faults (S1 to S4 and S6) are repaired here. S5
and S9 belong to the bias and supply work, S7, S8 and S10 to the core's
second drawing, and they are open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - 20 ppm between REFCLK and the ADC's clock read the cut-off 7.1 to
       7.4% low and 50 ppm 35% low, both accepted (synthetic records).
     - high
     - The procedure reads the pilot's frequency against the ADC's clock
       from the record and fits there. It refuses an offset beyond
       300 ppm by naming it, and a record whose pilot lands where another
       rate would put it by naming that rate.
     - tests/test_calibration.py at 0, 2, 5, 20, 50, 100 and 200 ppm
       either way and refusals beyond; calibration_from_code0 at +50 ppm
       (tt in CI, every corner in make calibration); the precision table
       at 0 and 50 ppm either way (make calibration).
   * - S2
     - The tt transistor record, quantised to 6 bits with no noise on a
       clock locked to REFCLK, read 188.28 MHz (-5.8%) and was accepted.
       The filter's own noise (0.07 LSB) leaves an ordinary receiver in
       this case.
     - high
     - The pilot adds a differential staircase of 64 levels, 4 periods a
       level, about 2.4 mV at the output, which has no content at the
       pilot's harmonics and breaks the repetition of the quantiser's
       error. The procedure leaves the staircase out of its fit.
     - calibration_from_code7 with no noise on a locked clock (tt in CI,
       every corner in make calibration); tests/test_calibration.py at 0
       to 2 LSB; the precision table at 0, 1 and 2 LSB. A 5-bit ADC with
       less than 0.25 LSB of noise still reads up to 0.56% off in the
       synthetic cases, which stay in as listed misses.
   * - S3
     - The datasheet's "one record and one pin step" near the target is
       not what the procedure did: it took 3 records and sat its second at
       the rule's pin. With code and pin held the cut-off moves 0.64%/K on
       the cold side, so 2 K costs 1.3% against the 1% of the budget.
     - medium
     - ``Procedure.track``: one record and one pin step along the
       calibrated local slope, code held, and a full calibration only
       where the pin would leave 0.80 to 1.00 V. The drift bench gives the
       slope with the code found at 27 C held and the datasheet the
       interval between tracking steps from it.
     - calibration_warming and calibration_cooling, 10 K either way:
       rows tracking_warming_cutoff and tracking_cooling_cutoff (197 to
       203 MHz) and the records rows (at most 2) at tt in CI, every corner
       in make calibration; the drift bench at tt, ss_cold and ff_hot.
   * - S4
     - The datasheet's precision came from synthetic records; a
       transistor record at 499.2 MS/s read 0.49% sigma, and a record of
       16 periods was accepted with 1.41% sigma.
     - medium
     - The procedure refuses a record whose own one sigma on the cut-off
       exceeds 0.1%, naming the samples that it needs, and the datasheet
       states the record for each rate and resolution. Its precision
       comes from transistor records.
     - the precision bench in make calibration (3 rates, 3 resolutions,
       0 to 2 LSB, 0 and 50 ppm either way, 10 seeds each, tt);
       tests/test_calibration.py on short records. Still missed at
       499.2 MS/s on a locked clock (up to 1.02%, some records refused),
       where the 15th and 17th harmonics fold onto the 11th and 9th:
       calibration-precision-499m2-locked in signoff/pending.
   * - S5
     - Without IBIAS the filter runs on leakage, still passes the pilot,
       and the procedure calibrates it.
     - high
     - Open: the bias hold-off belongs to the bias and supply work. The
       datasheet no longer claims that a missing IBIAS is refused.
     - Not covered yet.
   * - S6
     - The pilot's amplitude follows the source: 36.7 mV at 50 ohm a side,
       1.67 V peak to peak at the inputs with the source open, harmonics
       off by -1.44 to +1.85 dB.
     - medium
     - The datasheet states the source range over which the figures
       hold, and the procedure refuses a pilot whose fundamental at the
       output lies outside 9 to 30 mV peak.
     - calibration_open_source (refused at tt in CI); the pilot bench
       with source_steps = 1 at 25, 50, 100 ohm and open (make
       calibration); tests/test_calibration.py on the window.
   * - S7
     - Rail ripple reaches the differential output through the layout.
     - medium
     - Open, for the core's second drawing.
     - Not covered yet.
   * - S8
     - Wiring rows at room-temperature typical metal.
     - medium
     - Open, for the core's second drawing.
     - Not covered yet.
   * - S9
     - A pin live before VDD overshoots the rail by 49.9 mV at tt.
     - low
     - Open, for the bias and supply work.
     - Not covered yet.
   * - S10
     - The core is 3.28 times its MIM and device cells.
     - medium
     - Open, for the core's second drawing (signoff/pending).
     - ladder_core-area in signoff/pending.

Review of the repairs' plan
---------------------------

The plan of the repairs was read before any of it was built. Q1 and Q2
changed the host procedure's repairs above. Q3 to Q5 belong to the bias and
supply work and to the core's second drawing, and they are open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The bench tiled one settled period to 65,520 samples and added
       1 LSB: over that length a 0.3% refusal trips near 4 ppm, and with
       the clock locked the quiet quantiser's error repeats, so refusing
       offsets or quiet records would refuse ordinary receivers.
     - high
     - The calibration bench builds each record at the ADC's own clock,
       offset from REFCLK where asked, at a random phase of the pilot and
       the dither, with the stated noise before the quantiser, at the
       record length of the datasheet. The procedure corrects the offset
       and holds the quiet case through the dither.
     - tests/test_calibration_bench.py (records at an offset, with the
       staircase, noise before the quantiser); the calibration benches
       with no noise (code 7), at +50 ppm (code 0) and at -20 ppm with
       0.5 LSB (tracking).
   * - Q2
     - The error budget did not close: 2 K of drift is 1.28% against 1%,
       the procedure stopped within 0.3% against 0.2%, and the ideal
       receiver already landed 0.55% low.
     - high
     - Estimation within 0.5% under every receiver condition together,
       the procedure's stop within 0.2%, and a tracking step wherever the
       drift could reach 1%, for 1.7% of the 3% window. The supply's share
       (0.5% from 1.14 to 1.32 V) belongs to the bias and supply work.
     - the precision table and the tracking rows; the datasheet's
       budget (Calibration through the pilot).
   * - Q3
     - VDD ripple moves the rail and so the cut-off.
     - medium
     - Open, for the bias and supply work.
     - Not covered yet.
   * - Q4
     - A uniform 1.45 undercounts the vias at the kit's high-resistance
       corner.
     - medium
     - Open, for the core's second drawing.
     - Not covered yet.
   * - Q5
     - A full dummy ring, one unit size and the 1.4 rule cannot hold
       together.
     - medium
     - Open, for the core's second drawing (signoff/pending).
     - ladder_core-dummy-ring in signoff/pending.

Findings of our own review of the procedure's repairs and the pilot's dither:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - The dither's ladders draw a few uA from the pilot's high level that
       change with the code, so the level bumps by about 1 mV after each
       step and modulates the square wave for some 30 ns: the 13th harmonic
       reads 0.018 dB off the ac response at tt against 0.0099 dB without
       the dither (pilot bench, tt), and settling_uv reads 15 uV.
     - low
     - None yet. A scratch run with the ladders on an ideal copy of the
       high level read 1.8 uV; a rail of their own is the fix.
     - pilot bench: error9_db to error13_db and settling_uv at every corner.
   * - 47
     - With CAL high the inputs' common mode shifts by -6.6 mV at
       ss_cold_bcs (-0.17 mV at tt), against a cut-off that moves about
       0.09% a mV of common mode, so the calibration sees a slightly
       different filter from the one that runs with CAL low.
     - medium
     - None yet; the cause is not found. The calibration benches measure
       the cut-off with CAL low after the procedure, so their rows include
       it.
     - pilot bench: input_cm_shift_mv at every corner; the calibration
       benches at ss_cold_bcs in make calibration.
   * - 48
     - With CAL low at ff_hot 97 nA flow out of the pilot into INP (the P
       side's ladder drivers hang on the high level, which sits at VDD
       while the block is off), against 0.9 nA at tt.
     - low
     - None yet. A header on the P side like the N side's would take it
       out.
     - pilot bench: pilot_dc_inp_na at every corner.
   * - 49
     - The counter and ladders take the pilot from 125 to 334 MOS, and a
       pilot transient of the top level runs about 2.7 times slower: a
       calibration bench takes 15 to 17 minutes at tt.
     - medium
     - The tracking benches reach their calibrated state with the
       procedure's own steps on the ac response's cut-offs, and the two
       directions run as two benches. The source's steps left CI's pilot
       bench for make calibration's run.
     - CI's time.
   * - 50
     - The calibration bench adds the staircase to its records as an
       ideal 64-level counter with the step that it measures over 4
       levels. The ladders' 64 levels were read only on their first cut
       (steps within 13% of their mean), not on the final one.
     - low
     - None yet. Any spread of distinct levels dithers the quantiser, so
       the records' figures do not rest on the levels being equal.
     - Not covered by a bench of the final ladders.
   * - 51
     - Every transistor record of the precision table reads about 0.2%
       high on average against the ac response of the same setting (tt),
       a bias that takes 0.2% of the 0.5% of the estimate's budget before
       any receiver condition. The pilot bench reads the 9th to 13th
       harmonics 0.011 to 0.018 dB above the ac response (tt), of which
       row 46's bump is a part.
     - low
     - None yet.
     - the precision table (mean column); the pilot bench's error9_db to
       error13_db.
   * - 52
     - At 499.2 MS/s on a locked clock the estimate depends on the
       response model, and the filter's shape departs from the typical
       response by 0.02 dB at the 13th and 15th harmonics at tt but by up
       to 0.21 and 0.38 dB at the other corners (the tracking bench's ac
       responses), so that case is likely worse away from tt, where no
       precision run was made.
     - medium
     - None yet; a response model with a shape parameter that the
       unfolded harmonics fix is one way (Design failures, A locked ADC at
       499.2 MS/s reads the cut-off up to 1% off).
     - calibration-precision-499m2-locked in signoff/pending; no bench at
       the other corners.
   * - 53
     - One of the 30 mismatch samples of make calibration (sample 3, tt,
       code 7) stops with ngspice's "Timestep too small" in its first
       pilot transient, so make calibration fails and the mismatch figures
       come from 29 samples.
     - low
     - None yet. Scratch copies of the deck run to the end with a smaller
       gmin or with trapezoidal integration; the bench could retry on that
       error.
     - calibration-mismatch-sample-3 in signoff/pending.
   * - 54
     - The README and the datasheet overstated the procedure's default
       model, a 25 ohm source, the offset, the drift and the estimate away
       from tt.
     - low
     - Restated as run.
     - Calibration through the pilot; Results.
