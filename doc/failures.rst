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
