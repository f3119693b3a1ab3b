Design failures
===============

Each failure met while designing, with its cause and the fix. Figures are
from the schematic at the typical corner unless a corner or a layout run is
named.

Rail ripple cost IM3
--------------------

With the first regulator (24 pF of rail decoupling) the im3 bench read
-43.0 dBc, against -47.0 dBc with the rail held by an ideal source in a
scratch run. The pseudo-differential inverters draw their even-order
products from the rail as common-mode current. That current ripples the
rail, and since gm follows the rail steeply (about 6/V at the tuned point),
the ripple mixes with the tones. The decoupling was raised to 96 pF of MOS
capacitance, which gave -44.6 dBc and left the loop at 83 deg of phase
margin. The rest of the gap is at the tones' difference frequency (4 MHz),
where only the loop gain helps.

Negative residual conductance at fast and cold
----------------------------------------------

The first cut had 12 quarter-width fingers of negative resistance (gm_n)
in every full cell. At ff_cold the ac bench read a residual conductance of
-0.44% of G at N1, because gm/go is highest there and the cells' own output
conductance is smallest. gm_n was cut to 10 fingers (5 in a half cell),
which gives +1.8% at ff_cold and +4.8% at tt. The in-band gain at tt fell
from -0.98 to -1.23 dB, and the buffer's diode loads were cut from 82 to 80
fingers to bring it back to -1.02 dB.

Buffer gain below its finger ratio
----------------------------------

An 80-finger cell into 90-finger diode loads was expected to give
-1.02 dB. The buffer's own output conductance (the drains of 224 fingers
against the diode loads' gm) took the gain of the whole filter to
-1.77 dB at a 0.9 V rail. The diode loads were cut to 82 and later to 80
fingers (see above).

Tuned rail out of the window at the slow and fast corners
---------------------------------------------------------

The rail alone cannot absorb the spread of the unit inverter's gm over the
corners. At a 0.9 V rail the unit gm is 28 uS at ss_cold, 100 uS at tt and
192 uS at ff_hot. The ac bench tuned to 200 MHz at tt (0.887 V), ss_hot
(0.962 V) and ff_cold (0.804 V), but at ss_cold the pin reached 1.00 V at
153.5 MHz and at ff_hot it reached 0.80 V at 308 MHz. The node capacitances
now carry a 3-bit binary trim that the tuning search sets, and every corner
tunes at 0.825 to 0.973 V.

Noise over the limit at ss_hot after the trim
---------------------------------------------

The first trim search took the code whose cut-off was nearest 200 MHz with
the pin at 0.90 V. At ss_hot that was code 1, at a 0.91 V rail and a G of
6.2 mS, and the noise bench read 10.16 nV/rtHz. Since the trim lowers C, it
lowers the G that tunes to 200 MHz. The search now takes the largest code
that still reaches 200 MHz with the pin at 0.96 V, which gives code 2 at
0.948 V and 9.37 nV/rtHz at ss_hot, and code 5 at tt, where the power rose
from 8.2 to 11.9 mW.

A code held from 27 C missed the slow corners
---------------------------------------------

The first calibration took the largest code that reached 200 MHz with the
pin at 0.96 V. A scratch sweep of every code at 27, -20 and 85 C (schematic,
tuning search per code, unit of 0.8/1.6 um) showed that a code chosen at
27 C cannot hold at ss. At 27 C the rule picks code 1 at 0.964 V, and at
-20 C that code needs a 1.003 V rail. Code 0 holds (0.973 V cold), but at
85 C it leaves G so low that the noise reads 11.2 nV/rtHz. At every process
the rail moves about +45 mV from 27 to -20 C and -60 mV from 27 to 85 C at a
fixed code, so the code must leave the pin between about 0.865 and 0.95 V at
27 C.

Two changes fixed it. The unit is 1.75 times wider (1.4/2.8 um fingers) and
every node capacitor 1.75 times larger, so the rails of every code stay where
they were while the noise falls by 1/sqrt(1.75). The search now takes the
smallest code whose pin is at least 0.865 V, so tt runs at code 2 and a
0.87 V rail and its power stays at 11.3 mW, where the old rule would have
taken code 4 and about 17 mW at the new width. With the code held from 27 C
the same sweep gives 8.64 nV/rtHz at ss and 85 C, and the ss rail at -20 C is
0.962 V.

In-band gain drifted low at the lower rails
-------------------------------------------

With the tuned rails lower at every corner, gm/go of the unit falls and the
residual conductance of N1 grows to 9.6% of its termination at ff_hot. The
gain there read -1.73 dB against -0.81 dB at ss_cold (ac bench, schematic).
The buffer's diode loads were cut from 80 to 78 fingers, which gives
-1.52 dB at ff_hot and -1.09 dB at tt.

Rail error over the pin range with the wider unit
-------------------------------------------------

Once the unit inverter was widened to 1.4/2.8 um, the filter drew 1.75 times
its earlier current, up to 56 mA at ff_hot with the pin at 1.00 V. The
regulator_dc bench then read 7.7 mV at ff_hot and 5.2 mV at ss_cold, and
11.6 mV at ff_hot with VDD = 1.14 V, where the OTA kept only 4.8 mV of
saturation margin (``signoff sim`` at each corner, schematic, first
regulator). The error is the pass gate's distance from the mirror's diode
voltage divided by the OTA gain and the 2/3 divider, and that product was
only about 17. The input pair (64/2 um) set the gain, with 13 to 19 uS of
output conductance against 2.5 uS for the mirror. The pass device, 6000 um
at L = 0.2 um, also needed 0.57 V of VSG at 1.14 V, which pulled the gate
down onto the pair. The pair was lengthened to 256/4 um, the tail raised to
400 uA with the mirror widened to match, and the pass device made 12000 um
at L = 0.13 um. The worst error is now 3.1 mV at the corners and 4.6 mV at
ff_hot with VDD = 1.14 V.

Sense divider no longer compensated
-----------------------------------

With the larger input pair the 1.35 pF speed-up capacitor no longer
matched the pair's input capacitance. The sense divider then put a pole near
the crossover and the loop bench read 44 deg of phase margin at tt. A
sweep of the capacitor gave 47 deg at 1.35 pF and 65 deg at 8.4 pF (loop
bench, tt, schematic, with the 256/4 um pair). The 8.4 pF capacitor is
kept.

Slow start-up from the speed-up capacitor
-----------------------------------------

Where the 8.4 pF capacitor and the pair's input capacitance do not match
exactly, the sense divider settles in two steps, and the slow one has the
time constant of the divider's resistance and both capacitances, about
100 ns with the 13 kohm units. The function bench's start-up grew from 118
to 258 ns at tt and to 402 ns at ss_cold (schematic), with the rail
recovering slowly from a 35 mV undershoot after its power-up overshoot. The same
capacitor on the reference divider made it worse (435 ns at tt) and was not
kept. The sense divider's units were made three times wider (4.3 kohm),
which gave 180 ns at tt.

Quarter-width PMOS off its NMOS columns
---------------------------------------

The first extraction of the drawn core (``signoff extract
signoff/ladder_core.toml ladder_core``) found 63 groups of parallel PMOS
against 23 in the schematic and 72 nets against 32, with PMOS drains of the
gm_n devices left floating or on VRAIL. The generator draws the 0.2 um NMOS
finger of gm_n as a dogbone on a 0.64 um contact pitch, while its 0.4 um
PMOS partner stayed on 0.58 um, so from the second finger on the Metal2
drain strips and the source straps missed the PMOS contacts. The PMOS of
such a slot is now drawn with the generator's gate to contact spacing
widened to the NMOS pitch, and the script stops if the two pitches of a slot
differ. LVS matched after that.

Metal area below the minimum
----------------------------

The first DRC run of the drawn core (``signoff run signoff/ladder_core.toml
--only drc``) found 152 Metal1 shapes under 0.09 um2 (M1.d) and 103 Metal2
shapes under 0.144 um2 (M2.d). The Metal1 ones were the drain contacts of the
0.2 um dogbone fingers, whose only metal is the contact's own, and the Metal2
ones were the stacked via pads that take each gate up to its track. Every
drain contact now carries 0.35 um more Metal1 away from its gate bar, and
every gate via a 0.2 by 0.75 um Metal2 pad. DRC was clean after that.

The drawn core shorted after the resize
---------------------------------------

The layout script took the unit's new widths (1.4/2.8 um) but kept the row
geometry of the 0.8/1.6 um unit, so the NMOS diffusion reached the VSS tap
and the PMOS reached the VRAIL rail, and LVS found VRAIL shorted to OUTP,
OUTN and VCM. The row pitch and the gate lines now follow the finger widths.

Trim switches wider than their array
------------------------------------

The 1.75 times larger switches, still in 5 um fingers, made N2's switch row
(686 fingers) wider than its capacitor array, so it ran into the supply
straps beside the array and LVS lost the bottom plates of the N1 banks. The
switches are now 10 um fingers, half as many for the same width and on
resistance, and the row fits under its array.

Extracted core too slow to simulate
-----------------------------------

Magic's netlist of the core has each of its 4,088 MOS fingers as a device
of its own, and the ac bench took 3 to 27 minutes a corner against 12 s on
the schematic. layout/merge_fingers.py joins the fingers that share all
four nets, size and model into one multi-finger device (76 devices), with
the junction areas summed and every wiring capacitor kept, and the benches
simulate that netlist. The ac bench at tt takes 12 s on it.

Model cut-off 11% low against the extracted core
------------------------------------------------

The first model bench (``signoff sim signoff/maeladderfilter.toml model
--corner tt``, extracted core) predicted 178.5 MHz where the transistors
read 200.0 MHz, against the 4% of the model agreement row. The in-band gain
(-1.193 against -1.194 dB) and the noise at 50 MHz (6.66 against
6.66 nV/rtHz) agreed, so the conductances were right and the capacitance was
high. Three causes were found, one run each:

1. The unit bench measured one finger alone. It has about twice the drain
   junction and 15% more gate capacitance per finger than a finger of an
   80-finger device, whose geometry is the extracted one. The unit is now
   measured as the 80-finger gm_a inverter (and the quarter unit as the
   10-finger gm_n) and scaled to one finger. Error 6.3%.
2. The trim switch bench had the same fault, so every open trim bit carried
   too much in series with its MIM. The switch is now measured with the 26
   fingers of N1's middle bit. Error 4.5%.
3. The extracted devices carry pre_layout=0, and with it the kit drops the
   overlap and fringe capacitance that it adds to schematic devices in place
   of wiring (about a quarter of the unit's gate capacitance). The same core
   with its wiring capacitors removed tuned 8 mV below the schematic core,
   while the model held the schematic devices and the extracted wiring, so it
   counted that capacitance twice. The core's units are now measured with
   pre_layout=0 and the schematic buffer's with the default. Error 0.14%.

With all three the model agreed to within 0.07 to 0.24% at all six corners
(the same command at every corner, extracted core).

Model transient stalled at 200 mV a tone
----------------------------------------

The first ``make model`` stopped at ss_cold_bcs on the record of 200 mV a
tone at 60 and 64 MHz (the transient did not converge at step 70). Each step
solved the node equations with the Jacobian of the trip point only, and at
ss_cold_bcs with code 0 the nodes swing far enough for that iteration to
stall. A step that stalls now takes full Newton steps with the Jacobian of
its own voltages, and the same record then converged (-28.8 / -27.8 dBc,
from the model). The level sweep also stops at the first level beyond
-40 dBc, so that record is no longer needed for the dynamic range.

Wiring resistance of the first drawn core
-----------------------------------------

The first drawing joined each transconductor row to its node's capacitors
through 0.3 um Metal3 tracks and 0.5 um Metal4 trunks, 110 to 170 ohm in
series with MIMs whose reactance at 200 MHz is 41 ohm (N2) to 166 ohm (N3).
The benches simulated a capacitance-only extraction and never saw it. With
wire resistance extracted, the core alone at 0.87 V and code 2 (tt) read
90.5 MHz against 192.5 MHz, and its supply wiring (one Via1 and a 0.8 um
Metal1 rail at each row end, one 2 um Metal2 strap for VRAIL) dropped
45.6 mV at tt (core_wiring bench, on that drawing). The core was redrawn:
each node's plate is TopMetal2 over its driving rows and its array, every
drain strap runs on Metal3 to TopMetal1 with via arrays all along, and the
supplies come in on TopMetal straps on both edges with a via stack at every
row end. The core_wiring rows now hold the RC extraction to the
capacitance-only one (Layout of the core, in Sizing).

Supply drop of the first redraw
-------------------------------

The first redraw fed every row from stacks at the far edges, so each row
current ran 85 um through Metal1 to Metal3 and through stacks of two
TopVia1 and one TopVia2 cuts. At tt the supply dropped 11.2 mV, the core
drew 6% less current than on the capacitance-only extraction, and the
cut-off fell 3.7% (scratch decks on that drawing, 0.87 V, code 2). The rows'
stacks now stand just past the widest row, 8 um wide and 5 um tall, and
reach the edge straps on a TopMetal1 finger (VSS) and a TopMetal2 finger
(VRAIL). The rails are 2.6 um tall on Metal1 to Metal5. The drop is now
2.0 mV at tt (core_wiring, extracted).

Input resistance of the crossed gm_a
------------------------------------

With the supply drop shorted in the same scratch netlist, the wiring still
moved the cut-off up by 0.97%. Shorting one node's resistors at a time put
most of it on N1 and N2, and a cut-off that rises is the sign of excess
phase in a transconductor's input rather than of loss in a capacitor's path.
The gyrator rows whose outputs are crossed (xg12 and xg23) took their
inputs from the far edge of the core: 190 um of a 1.2 um Metal3 and Metal4
strap and 70 um of Metal3 alone into 80 gm_a gates. Both drain straps of
every row now run across the whole row, so each crossed gm_a takes its input
from a trunk beside its own end of the row, and the gate straps are 1.6 um
on Metal3 to Metal5.

P and N nodes of unequal capacitance
------------------------------------

The first redraw put the P drain strap 0.4 um from the VSS rail and the N
drain strap 1.4 um from the VRAIL rail. The extraction read 107, 63 and
62 fF more on n1p, n2p and OUTP than on their N partners. Both straps now
keep 1.3 um to their rails, and the sides agree within 3.6 fF (Layout of the
core, in Sizing).

Layout script slips found by DRC and LVS
----------------------------------------

Five slips of the redraw were caught before any bench ran. Via arrays of one
level painted over each other with different outlines were cut by Magic on
two grids, which broke the via spacing rules, so every strap extension now
keeps its via arrays apart from the strap's own. The stack procedure took
its corners in order and inset a negative-side array outwards, so it sorts
them first. The rails' Metal4 and Metal5 ran under the gate trunks and
shorted them, so beyond the devices a rail is Metal1 to Metal3 only. One
trunk's strap crossed the other trunk on Metal4 and shorted n1n, n2n and
OUTN, so a strap that passes a trunk drops to Metal3 there. The half cells'
supply stacks stood where the full cells' trunks pass, so every row's stacks
now stand past the widest row.

Merged netlist too fast
-----------------------

layout/merge_fingers.py joined N fingers into one device of ng = N, and the
kit's model card divides the outer gate fringe (cfrw) by ng, so a merged
device kept one finger's fringe. The merged core read +2.4 to +4.3% in
cut-off and -0.8 to -1.3 dB at 600 MHz against Magic's netlist (core alone,
0.95 V, codes 5 and 2, tt). The fringe is bias-independent and shared
equally by drain and source (small decks at tt, ss at -20 C and ff at 85 C,
VGS 0 to 1.2 V), and the model puts it behind its gate resistance, so read
from the drain currents its split looked bias-dependent. merge_fingers now
places linear capacitors of the missing fringe beside each merged device,
and the core_merged rows hold the two netlists within 0.001%.

Regulator margin at the bottom of the pin window
------------------------------------------------

With the pin at 0.80 V at ss and -20 C the filter draws 0.47 mA, so the
rail's pole fell to about 6 MHz, under the 10.7 MHz crossover that the pass
gate's pole sets at every pin: 29 to 32 deg of phase margin. A Miller
capacitor from the pass gate to the rail alone (20 pF) gave 54 deg but
4.75 ohm at 4 MHz at ss_cold, because its load cut the OTA's bandwidth. A
1536/3 um pair slowed the pin divider to 170 ns and the start-up to 668 ns,
and a 2 um pair with the old mirror left 5.17 mV of rail error at ff_hot and
1.14 V. The regulator now has an 11.9 pF Miller capacitor with 1.5 kohm in
series, a 512/2 um pair, a 400/1 um mirror and a 13.8 pF speed-up
capacitor: at least 58.2 deg over the whole window at every corner (loop
bench, extracted core).

Start-up plateau in the function bench
--------------------------------------

The function bench fed IBIAS and held the pin at its value while VDD was
still zero, so the bias never started up in the bench and the rail rested
at 1.17 V from 20 to 100 ns at 74 to 84 mW. IBIAS and the pin now ramp with
the supply, and then neither the old nor the new regulator overshoots. A
pin that is live before VDD still lifts the rail by 259 mV at tt through the
pair's capacitance on the divider's tap (scratch runs), which the power-down
work must handle.

Tuning reach of the slow corner
-------------------------------

The fringe put back into the merged netlist and the redrawn core's wiring
slowed the core at a fixed rail, so at ss_cold the rail tunes at 0.981 V and
the pin at 1.00 V reaches 229 MHz. The stretch row for 250 MHz, met before
at 259 MHz, is now missed. It gates nothing and is printed in every run.

Wake-up held low by the sense divider
-------------------------------------

The first power-down read 320 ns from PD falling to the rail within 5 mV at
tt (power_down bench, extracted core), against 300. The 13.8 pF speed-up
capacitor across the top of the sense divider over-compensates it, with a
time constant of about 60 ns. The rail rises from VSS faster than that, so
the pair sees more than 2/3 of it and the loop holds the rail 60 to 95 mV
low until the divider settles. The divider's units were cut from 4.3 to
1.4 kohm (about 20 ns), which gives 176 ns at tt and 217 ns at ss_cold for
0.13 mA more from the rail. Halving the units gave 263 ns at ss_cold, and a
5.4 pF speed-up capacitor gave 154 ns but 2.38 ohm at 4 MHz at ss_hot.

Power-down current read on the PD edge
--------------------------------------

The power-down bench first averaged the supply current up to the 50% point
of PD's falling edge, where the gate charge of the pull-up draws a spike of
up to 83 uA, and read 0.756 against 0.737 uA at tt. The window now ends
where PD leaves 90% of its high level. The check that the rail has come to
rest, the transient's current against an operating point with PD held high,
also failed at ss_cold with a pure 2% tolerance (27 against 7 nA), so it has
a floor of 50 nA. A slow tail inside the last 100 ns could have passed as
the final value, so the bench now fails when the rail or the output common
mode moves more than 1 mV in that window.

ngspice vector lost after a second operating point
--------------------------------------------------

In the power-down deck ``$&supply`` failed after a second ``op``, because
the vector stays in the plot of the first one. Values that later analyses
need are kept in ``set`` variables.

Quantisation error on the pilot's harmonics
-------------------------------------------

The receiver's ADC runs at 998.4 MS/s, exactly 52 times the pilot, so in a
noiseless 6-bit record the quantisation error repeats with the pilot and
falls on its harmonic bins. Synthetic records of 19 periods read the
cut-off 2 to 6% off, and over 30 seeds a least-squares fit of the whole
record read 1.5% at one sigma, up to 3.3%. Noise before the quantiser
breaks the pattern, and the spread then falls with the record's length: with
1 LSB of noise 0.65% at 2,048 samples and 0.16% at 2^16. The procedure now
asks for records of 2^16 samples with at least 0.5 LSB of noise, and the
calibration bench builds such records from the settled period of its
transient.

Wrong local minima of the cut-off fit
-------------------------------------

The first fit took the pilot's phase from the fundamental alone. The kth
harmonic turns k times faster, so above about 400 MHz the fit settled in a
minimum a fraction of a radian from the right one. The fit now has a phase
for each edge of the square wave, scans both on a grid of cut-offs and
refines the best four minima.

Code picked from the typical slope at ss_cold
---------------------------------------------

The first procedure predicted every code's cut-off at 0.855 V from a record
at 0.90 V with the typical pin slope. At ss_cold the slope is about twice
that of tt, and the prediction was 35% off, enough to pick the wrong code.
The procedure now takes its second record on the chosen code at the rule's
pin 0.855 V, and a close call is read there too while two records remain. A
secant through two records 1% apart once put the pin 9.7% off from the
records' scatter alone, so the pin now moves along a line weighted by
distance on the typical curve, with a prior on its slope, and a close call
at the end of the record budget keeps its code.

Trim pins stayed at zero in the pilot transients
------------------------------------------------

The first calibration bench set the trim pins with ``alter vtrimN dc``,
which the fixture's PWL overrides in a transient, so every record ran at
code 0 whatever the procedure asked. From code 7 at tt the first record
read 309.7 MHz, the cut-off of code 0 at 0.90 V. The bench now sets the PWL
as well.

Butterworth response model read the transistors high
----------------------------------------------------

With an ideal third-order Butterworth as the response model, the procedure
read the transistors' cut-off 0.7 to 0.9% high at tt (calibration bench:
estimate 199.90 MHz where the ac bench read 198.54 MHz at the same point),
because the ladder rolls off more gently near its cut-off than the
Butterworth. The model is now the filter's own response at tt, scaled in
frequency, and the bench reached 200.21 and 200.25 MHz from codes 7 and 0.

Passive injection pulled VCM
----------------------------

The first pilot drove its resistive network from buffers on VDD, so the
square wave's mean sat at VDD/2 and the network pushed (VDD - 2 VCM)/R into
the inputs and VCM, about 80 mV of shift for 40 mV of drive at tt. An NMOS
switch in series with each injection resistor made it worse, rectifying the
square current into about 25 uA of common-mode current. The output stages
now run from a high level that a small regulator holds at twice VCM, sensed
as the mean of the two output nodes, and the switch is gone: while the
block is off both devices of each output stage are held off. The shift is
now 0.05 to 0.5 mV over the corners (pilot bench). Sense switches of
0.5 um first put about 100 mV of offset on that sense and are now 8 um, and
the regulator's NMOS pair alone had a gain of about 30, so it is cascoded.

Even harmonics of the pilot
---------------------------

With Q and QB taken from the two sides of a conventional slave latch, one
output switched an inverter delay after the other, and the pilot's even
harmonics read -47 to -58 dBc. The slave now writes both of its nodes from
the master together and Q and QB are equal inverters, which gives -60 to
-70 dBc. A skew of about 70 ps between the two output stages, with the
filter's nonlinearity, still read the 13th harmonic 0.058 dB low at tt, so
the gates before the stages were resized to bring the skew to 10 to 20 ps.

Pilot start-up
--------------

With the high level of the output stages starting from 0 V, the first
edges pulled VCM down to 0.32 V, the regulator's pair starved and the pilot
took 300 ns to settle. The high level is now held at VDD while the block is
off. A MOS capacitor held at VDD there leaked about 0.25 uA at tt, so the
high level's decoupling is a MIM. A REFCLK edge placed exactly at a
transient's stop time aborted a test deck with "timestep too small", so the
benches start REFCLK at 1 ns.

A planted fault that voided its row
-----------------------------------

The first planted fault of the pilot (its INN chain fed from Q, so both
inputs get the square wave in phase) made the procedure refuse the record,
and the calibration bench exited with an error. The calibration row then
had no figure, which signoff does not count as a pass turning into a fail,
so the whole run failed on the fault. A 2 pF edge capacitor on the pilot's
outputs did the same: the fit left -27.3 dB of the fundamental's power and
was refused. The bench now prints the refusal as pilot_found = 0, and the
row calibration_pilot_found catches the fault.

Harmonic readings scattered once the ADC's clock was off
--------------------------------------------------------

With the pilot's frequency read from the record, harmonics that share a
place at a rate locked to REFCLK (k and 52 - k, and their aliases above the
rate) fall into groups of their own a small fraction of a cycle apart over
the record. Summing the fitted amplitudes of the close groups read the
fundamental at 45 mV instead of 20 mV on a record 2 ppm off (synthetic, 6
bits), because the fit splits their content at random. A harmonic is now
read as one tone at its place, fitted together with every group more than a
cycle away, and the fit itself keeps every group.

Dither staircase taken for harmonics near DC
--------------------------------------------

Once an offset split the groups, the harmonics at multiples of 52 landed a
few cycles over the record away from DC, where the pilot's dither staircase
sits. The fit left -26 to -29 dB of the fundamental's power at 20 and 37 ppm
and refused the record (synthetic, 6 bits, 2.2 LSB of staircase). Groups
below half the pilot's frequency are left out of the fit, and the noise is
taken from the residual's spectrum above that, so the staircase counts
neither as a harmonic nor as noise.

Records that end inside a staircase repeat
------------------------------------------

A quiet 6-bit ADC on a clock locked to REFCLK read up to 0.35% off on
23,400 samples (1.76 repeats of the staircase), against 0.24% on whole
repeats (synthetic, 10 seeds). The record lengths that the procedure asks
for are rounded up to whole repeats (13,312 samples at 998.4 MS/s), and
one repeat is the shortest record it takes.

A quiet ADC locked to REFCLK read the cut-off 7% low
----------------------------------------------------

The calibration bench once tiled one settled period to the record and added
1 LSB of noise before the quantiser, and every record passed. Built as the
receiver takes it, with no noise and the ADC's clock locked to REFCLK, the
tt transistor record at the calibrated setting read 185.5 MHz against
199.5 MHz (the calibration bench's record construction on a transient of the
earlier pilot), and the procedure accepted it. The same 52 samples repeat
every period, so the quantiser's rounding error is periodic and lands on
the pilot's harmonics, however long the record. The pilot now adds a slow
differential staircase of 64 levels, each held for 4 whole periods, which
has no content at the pilot's harmonics but gives every sample phase 64
different offsets, so the rounding error no longer repeats.

An ADC clock off REFCLK read the cut-off wrong
----------------------------------------------

The fit took the pilot at exactly 19.2 MHz against the ADC's clock. On the
same transient, a clock 20 ppm off read 185.7 MHz against 199.3 MHz with
1 LSB of noise and was accepted, since over 2^16 samples the 13th harmonic
turns by several radians. The procedure now reads the pilot's frequency
from the record and builds its fit there, and it refuses an offset beyond
300 ppm by naming it.

The open source failed the bench's settling check
-------------------------------------------------

With the receiver's source open the pilot swings the inputs by 1.7 V and
the output clips. The bench refused its own window, whose halves differed
by 332 uV against the 60 uV that holds a 6-bit record to 0.05 LSB, before
the procedure saw the record. A window is now taken as settled within
60 uV or 0.1% of its swing, and the procedure refuses the clipped record
as it must.

A quiet 5-bit ADC still reads the cut-off up to 0.56% off
---------------------------------------------------------

With less than 0.25 LSB of noise before a 5-bit quantiser the estimate
reads up to 0.56% off on synthetic records (tests/test_calibration.py,
listed misses), against 0.5% in the budget. The staircase spreads each
sample over 2.4 mV, about 1 LSB at 5 bits, and a uniform spread of S LSB
leaves the averaged quantiser a periodic error whose first term is
sin(pi S) / (pi^2 S) LSB, about 0.013 LSB for S near 1 or 2. The pilot's
sweep through that error lands on its harmonics, and at 5 bits the
fundamental spans only 8 LSB, so the error is twice as large against the
harmonics as at 6 bits. The fix is still to be made: a wider or
non-uniform staircase (the residual falls as 1/S) costs the ADC's range,
and a fit of the averaged quantiser's characteristic with the staircase
measured from the record needs no wider staircase. The calculation is
arithmetic on the staircase's span, not a run.

A locked ADC at 499.2 MS/s reads the cut-off up to 1% off
----------------------------------------------------------

At 499.2 MS/s on a clock locked to REFCLK the record holds exactly 26
samples a pilot period: the 13th harmonic sits at half the rate and shows
only its cosine at the record's sampling phase, and the 15th and 17th
fold onto the 11th and 9th. The fit then reads the 11th and the 15th as
one group and depends on the response model to part them, and at some
sampling phases on little else. On the tt transient at code 1 (the
calibration bench's third record from code 7, 8 bits, 1 LSB, 8 seeds) the
estimate scattered from -0.01 to +0.43% at 0 ppm against -0.02 to +0.04%
at 50 ppm. A record built from the procedure's own model fitted to that
transient, instead of the transient itself, read within 0.13% at 0 ppm, so
the procedure is right on its model and the spread comes from the
transient's departure from it, about 2 to 3 uV at the 3rd to the 23rd
harmonic (0.03 dB and 0.3 degrees at the 15th). That departure is the
filter's shape against the typical response: on the tracking bench's ac
responses the shape differs from the typical by 0.02 dB at the 13th and
15th at tt but by up to 0.21 and 0.38 dB at the other corners, so the
precision at 499.2 MS/s on a locked clock is expected to be worse away
from tt, where no precision run was made. Tried, on the same tt record and
seeds: (1) a pole in the pilot's drive added to the model: fitted to the tt
period, the pole went to infinity and the residual did not fall, so the
departure is no edge of the pilot; (2) a shape parameter along the
departure of the ff_hot corner's ac response from the typical one, chosen
by the fit's residual: the spread at 0 ppm stayed at 0.00 to +0.40%.
Taking the even harmonics out of the record changed nothing (within
0.03%), so they are not the cause either. Still open: a pilot whose rate
against 499.2 MS/s keeps the odd harmonics apart (a rate of p/q pilot
periods with p odd, where odd harmonics fold only onto even ones), or a
finer model of the pilot through the filter. The numbers here come from
scratch scripts on the calibration bench's tt transient, not from a
committed bench.

A mismatch sample's pilot transient stopped on a time step
----------------------------------------------------------

In make calibration's 30 mismatch samples at tt, sample 3's first pilot
record (code 7, pin 0.90 V) stopped at 886.5 ns with ngspice's "Timestep
too small" on the regulator's probe branch, so that sample gave no
figures and make calibration stopped before its tables; the generator was
then run by hand and names the sample in the tables. The deck fails the
same way when run again. Scratch copies of it ran to the end with
``gmin=1e-15`` added to the options and with ``method=trap`` in place of
gear; the bench has no such fallback yet, and what the circuit does at
that instant was not looked at. With the node plates drawn 5 um apart the
same sample runs to the end (199.25 MHz in 3 records); that a change of
about 1 fF a node removes the stop suggests ngspice's step control rather
than the circuit, but this was not looked into, and make calibration's 30
samples were not run again.

The open source's record failed the bench's settling check again
-----------------------------------------------------------------

Once the bench compared the window's halves after a gain, the open
source's window read 1793 uV apart against 0.1% of its 0.86 V swing, and the
bench stopped before the procedure saw the record (calibration_open_source
in CI, tt). A 3.8 us transient at tt showed no trend: windows that start
anywhere from 0.4 to 3 us differ by 1.2 to 3.2 mV (0.14 to 0.37% of the
swing), so the clipped output
does not settle further (its cause, likely the staircase that no longer
adds to a clipped output, was not looked into). With the source open the
bench now holds the window to 1% of its swing, prints the drift, and
requires the record to clip at least ten times the procedure's limit, so
that the drift cannot decide the refusal: 99.4% of the codes clip at tt
(the CI run's transient, by a scratch script).

The pilot bench ran past signoff's time-out
-------------------------------------------

The whole run on commit 563a779 failed on the pilot bench, not on a row:
its transients at ff_cold and ff_hot had not finished after signoff's
default 30 minutes, while tt and the slow corners finished in 29 to 30
minutes. The bench alone at tt on an idle machine took 22 minutes
(``signoff sim``), since the pilot's counter and ladders made its
transients about 2.7 times slower (Design review, row 49). The bench now
has a budget of 60 minutes, as the calibration benches have, and took 30
to 34 minutes a corner in the whole run on commit 9400341.
