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
     - Open. Every bench chooses the code at its own corner, so the trim
       stands for a calibration at the operating temperature. A bench that
       takes the code at 27 C and holds it at -20 C and 85 C comes with the
       corner work, with G raised so that the slow corners keep their noise
       margin.
     - pending list (trim-hold).
   * - 17
     - The trim lowers C and so G at the slow corners, which eats the noise
       margin. A scaling estimate gave 9.9 nV/rtHz at ss_hot with the code chosen
       nearest 200 MHz at a 0.90 V pin, and the whole signoff run read
       10.16 nV/rtHz there (schematic).
     - high
     - The search now takes the largest code that still reaches 200 MHz
       with the pin at 0.96 V, so the most G. ss_hot reads 9.37 nV/rtHz and
       tt 7.31 (schematic), for 11.9 mW at tt against 8.2 mW before. Raising G and every
       C by 1.15 to 1.4 would restore the architecture's noise margin and is left to
       the corner work.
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
