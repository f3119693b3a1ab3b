* calibration pilot, REFCLK divided by 2 and injected at the filter's inputs

* Static positive-edge flip-flop with an asynchronous reset to Q = 0. The slave
* is a pair of nodes written together from both master outputs, and Q and QB are
* equal inverters on them, so the two outputs switch at the same time on either
* edge. While RESET is high every node has a defined level, whatever the clock does.
.subckt pilot_flop D CLK RESET Q QB VDD VSS

* clock phases and reset
xckb_n ckb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xckb_p ckb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
xck_n ck ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xck_p ck ckb VDD VDD sg13_lv_pmos w=1u l=0.13u
xrb_n reset_bar RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrb_p reset_bar RESET VDD VDD sg13_lv_pmos w=1u l=0.13u

* master, transparent while the clock is low
xd_n D ckb master VSS sg13_lv_nmos w=0.5u l=0.13u
xd_p D ck master VDD sg13_lv_pmos w=0.5u l=0.13u
xmb_pa master_bar master VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb_pb master_bar reset_bar VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb_na master_bar master master_stack VSS sg13_lv_nmos w=1u l=0.13u
xmb_nb master_stack reset_bar VSS VSS sg13_lv_nmos w=1u l=0.13u
xmf_n master_back master_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmf_p master_back master_bar VDD VDD sg13_lv_pmos w=1u l=0.13u
xmh_n master_back ck master VSS sg13_lv_nmos w=0.3u l=0.13u
xmh_p master_back ckb master VDD sg13_lv_pmos w=0.3u l=0.13u

* slave, both nodes written while the clock is high
xs_n master_bar ck slave VSS sg13_lv_nmos w=0.5u l=0.13u
xs_p master_bar ckb slave VDD sg13_lv_pmos w=0.5u l=0.13u
xsb_n master_back ck slave_bar VSS sg13_lv_nmos w=0.5u l=0.13u
xsb_p master_back ckb slave_bar VDD sg13_lv_pmos w=0.5u l=0.13u

* weak keepers, overridden by the writing gates
xks_n slave slave_bar VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xks_p slave slave_bar VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xksb_n slave_bar slave VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xksb_p slave_bar slave VDD VDD sg13_lv_pmos w=0.3u l=0.5u

* Reset holds the slave at Q = 0. Each node carries one device of each kind, the
* unused one held off, so both see the same load.
xrs_p slave reset_bar VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xrs_n slave VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrsb_n slave_bar RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrsb_p slave_bar VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* Outputs, with a copy of the D input's load on Q. The 1 um NMOS brings the falling
* edge to within about 15 ps of the rising one.
xq_n Q slave VSS VSS sg13_lv_nmos w=1u l=0.13u
xq_p Q slave VDD VDD sg13_lv_pmos w=1u l=0.13u
xqb_n QB slave_bar VSS VSS sg13_lv_nmos w=1u l=0.13u
xqb_p QB slave_bar VDD VDD sg13_lv_pmos w=1u l=0.13u
xqd_n Q VSS q_dummy VSS sg13_lv_nmos w=0.5u l=0.13u
xqd_p Q VDD q_dummy VDD sg13_lv_pmos w=0.5u l=0.13u

* estimated wire loads
cwck ck VSS 2f
cwckb ckb VSS 2f
cwmaster master VSS 1f
cwmaster_bar master_bar VSS 1f
cwmaster_back master_back VSS 1f
cwslave slave VSS 1f
cwslave_bar slave_bar VSS 1f
cwq_dummy q_dummy VSS 0.5f
.ends pilot_flop

* Toggle flip-flop of the dither counter, positive edge, with an asynchronous reset
* to Q = 0 while RESET_BAR (the block's enable) is low. It is a
* static transmission-gate master-slave of 22 devices, lighter than pilot_flop
* (36): the counter needs no matched outputs, and its eight stages are simulated
* with the whole top level for microseconds. The reset enters through the NAND of
* each latch, so every node has one driver while RESET is high, whatever the
* clock's level, and nothing fights: the block draws no current while off.
* QB (the feedback NAND's output, equal to the slave node) is the toggle input and
* clocks the next stage, so the chain counts up on the rising edges of CLK.
.subckt pilot_count_flop CLK RESET_BAR Q QB VDD VSS
* clock phase, minimum inverter: the clock edges come from a minimum gate anyway
xckb_n ckb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xckb_p ckb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u

* master, transparent while the clock is low: it takes QB (toggle)
xm_n QB ckb master VSS sg13_lv_nmos w=0.5u l=0.13u
xm_p QB CLK master VDD sg13_lv_pmos w=0.5u l=0.13u
* master_bar = NAND(master, RESET_BAR): high during reset
xmb_pa master_bar master VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb_pb master_bar RESET_BAR VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb_na master_bar master master_stack VSS sg13_lv_nmos w=1u l=0.13u    ; stacked pair at twice the width
xmb_nb master_stack RESET_BAR VSS VSS sg13_lv_nmos w=1u l=0.13u
* master's hold loop, closed while the clock is high
xmf_n master_back master_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmf_p master_back master_bar VDD VDD sg13_lv_pmos w=1u l=0.13u
xmh_n master_back CLK master VSS sg13_lv_nmos w=0.5u l=0.13u
xmh_p master_back ckb master VDD sg13_lv_pmos w=0.5u l=0.13u

* slave, transparent while the clock is high
xs_n master_bar CLK slave VSS sg13_lv_nmos w=0.5u l=0.13u
xs_p master_bar ckb slave VDD sg13_lv_pmos w=0.5u l=0.13u
* Q = NOT slave, and QB = NAND(Q, RESET_BAR), which holds the slave through the
* feedback gate while the clock is low and is high (Q = 0) during reset
xq_n Q slave VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xq_p Q slave VDD VDD sg13_lv_pmos w=1u l=0.13u
xqb_pa QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u
xqb_pb QB RESET_BAR VDD VDD sg13_lv_pmos w=1u l=0.13u
xqb_na QB Q qb_stack VSS sg13_lv_nmos w=1u l=0.13u                     ; stacked pair at twice the width
xqb_nb qb_stack RESET_BAR VSS VSS sg13_lv_nmos w=1u l=0.13u
xsh_n QB ckb slave VSS sg13_lv_nmos w=0.5u l=0.13u
xsh_p QB CLK slave VDD sg13_lv_pmos w=0.5u l=0.13u

* estimated wire loads
cwckb ckb VSS 1f
cwmaster master VSS 1f
cwmaster_bar master_bar VSS 1f
cwmaster_back master_back VSS 0.5f
cwslave slave VSS 1f
cwq Q VSS 1f
cwqb QB VSS 2f
.ends pilot_count_flop

.subckt pilot VDD VSS REFCLK CAL PD VCM INP INN
* Logic gates are 0.5/1 um at L = 0.13 um unless noted. At ss, -20 C and 1.14 V a gate
* switches in well under 1 ns, against the 13 ns half period of REFCLK.

* enable, CAL high and PD low
xcalb_n cal_bar CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcalb_p cal_bar CAL VDD VDD sg13_lv_pmos w=1u l=0.13u
xen_pa en_stack cal_bar VDD VDD sg13_lv_pmos w=2u l=0.13u
xen_pb enable PD en_stack VDD sg13_lv_pmos w=2u l=0.13u
xen_na enable cal_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xen_nb enable PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xenb_n enable_bar enable VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xenb_p enable_bar enable VDD VDD sg13_lv_pmos w=1u l=0.13u

* Clock gate. REFCLK's NMOS sits on the VSS side of the stack, so that with the
* enable low the toggling gate never reaches the output and nothing draws current.
xgate_pa refclk_bar REFCLK VDD VDD sg13_lv_pmos w=1u l=0.13u
xgate_pb refclk_bar enable VDD VDD sg13_lv_pmos w=1u l=0.13u
xgate_na refclk_bar enable gate_stack VSS sg13_lv_nmos w=1u l=0.13u
xgate_nb gate_stack REFCLK VSS VSS sg13_lv_nmos w=1u l=0.13u

* Start on a falling edge of REFCLK. The ready flop is cleared while the block is
* off and set by the first falling edge after the enable, so the divider leaves reset
* and its clock opens half a REFCLK period before the first rising edge reaches it.
xready VDD refclk_bar enable_bar ready ready_bar VDD VSS pilot_flop

* divider clock, REFCLK while ready
xclk_pa clock_stack refclk_bar VDD VDD sg13_lv_pmos w=2u l=0.13u
xclk_pb clock ready_bar clock_stack VDD sg13_lv_pmos w=2u l=0.13u
xclk_na clock refclk_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclk_nb clock ready_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* divide by 2, every rising edge of REFCLK toggles Q
xdivider half_bar clock ready_bar half half_bar VDD VSS pilot_flop

* Dither counter. The pilot's harmonics are read from ADC samples locked to REFCLK,
* so a quiet ADC's rounding error repeats every pilot period and lands on them. A
* differential DC staircase of 64 levels, each held for 4 whole pilot periods, gives
* every sample phase 64 offsets while adding nothing at the pilot's harmonics. Each
* side of the divider drives one minimum inverter, so both keep the same load and
* edge; the one on half_bar gives count_clock, which rises with half.
xtap_p_n count_clock half_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtap_p_p count_clock half_bar VDD VDD sg13_lv_pmos w=1u l=0.13u
xtap_n_n tap_dummy half VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtap_n_p tap_dummy half VDD VDD sg13_lv_pmos w=1u l=0.13u
* Two divide-by-2 stages, then a 6-bit ripple counter, all held at Q = 0 while the
* block is off. Every toggle descends from a rising edge of half, so the code steps
* at the same point of the pilot's period: at tt it starts 0.65 ns after a rising
* edge of half and the ripple through up to 6 bits ends 1.6 ns later at most. The
* first step comes 3 periods after the first rising edge of half (code 0 lasts
* from the enable), then one every 4 periods; the code wraps from 63 to 0.
xdiv4 count_clock enable div4 div4_bar VDD VSS pilot_count_flop
xdiv8 div4_bar enable div8 div8_bar VDD VSS pilot_count_flop
xbit0 div8_bar enable bit0 bit0_bar VDD VSS pilot_count_flop
xbit1 bit0_bar enable bit1 bit1_bar VDD VSS pilot_count_flop
xbit2 bit1_bar enable bit2 bit2_bar VDD VSS pilot_count_flop
xbit3 bit2_bar enable bit3 bit3_bar VDD VSS pilot_count_flop
xbit4 bit3_bar enable bit4 bit4_bar VDD VSS pilot_count_flop
xbit5 bit4_bar enable bit5 bit5_bar VDD VSS pilot_count_flop

* Matched buffers. Both sides are the same chain with the same wire loads. The
* last stage runs from the regulated high level, so that the square wave is
* centred on VCM, and is off while the block is off: its PMOS gate goes to VDD
* and its NMOS gate to VSS, so the injection resistors end on an open node. The
* NAND and NOR are sized to switch the output gates in well under 100 ps.
xbp1_n drive_p half VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbp1_p drive_p half VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xbpp_pa gate_pp drive_p VDD VDD sg13_lv_pmos w=2u l=0.13u
xbpp_pb gate_pp enable VDD VDD sg13_lv_pmos w=2u l=0.13u
xbpp_na gate_pp drive_p nand_p VSS sg13_lv_nmos w=3u l=0.13u
xbpp_nb nand_p enable VSS VSS sg13_lv_nmos w=3u l=0.13u
xbpn_pa nor_p enable_bar VDD VDD sg13_lv_pmos w=4u l=0.13u
xbpn_pb gate_pn drive_p nor_p VDD sg13_lv_pmos w=4u l=0.13u
xbpn_na gate_pn drive_p VSS VSS sg13_lv_nmos w=1u l=0.13u
xbpn_nb gate_pn enable_bar VSS VSS sg13_lv_nmos w=1u l=0.13u

xbn1_n drive_n half_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbn1_p drive_n half_bar VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xbnp_pa gate_np drive_n VDD VDD sg13_lv_pmos w=2u l=0.13u
xbnp_pb gate_np enable VDD VDD sg13_lv_pmos w=2u l=0.13u
xbnp_na gate_np drive_n nand_n VSS sg13_lv_nmos w=3u l=0.13u
xbnp_nb nand_n enable VSS VSS sg13_lv_nmos w=3u l=0.13u
xbnn_pa nor_n enable_bar VDD VDD sg13_lv_pmos w=4u l=0.13u
xbnn_pb gate_nn drive_n nor_n VDD sg13_lv_pmos w=4u l=0.13u
xbnn_na gate_nn drive_n VSS VSS sg13_lv_nmos w=1u l=0.13u
xbnn_nb gate_nn enable_bar VSS VSS sg13_lv_nmos w=1u l=0.13u

* Output stages, about 180 ohm (NMOS) and 300 ohm (PMOS) at tt against the 2 kohm
* injection resistors. Both lie inside the common-mode sense, so their mismatch
* moves only the amplitude. The widths and those of the gates before them put the
* two sides' edges within about 20 ps of each other, because a skew between the
* sides shapes the high harmonics like a slow edge (70 ps took 0.01 dB off the 13th).
* The PMOS wells sit at VDD, so that no junction opens while the stage floats.
xop_n square_p gate_pn VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xop_p square_p gate_pp high VDD sg13_lv_pmos w=12u l=0.13u ng=6
xon_n square_n gate_nn VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xon_p square_n gate_np high VDD sg13_lv_pmos w=12u l=0.13u ng=6

* Injection, about 40 mV peak to peak differential with 50 ohm a side at the
* inputs, so the fundamental at the output (20 mV) spans 16 LSB of a 6-bit ADC
* of 40 mV full scale. At ss and -20 C the filter's own nonlinearity then raises
* the 13th harmonic by about 0.08 dB against the ac response (0.5% of cut-off),
* and half the amplitude would double the estimate's spread. No switch sits in
* the signal path: while the block is off each input sees a resistor that ends
* on the open output stage.
xinject_p square_p INP VSS rppd w=2u l=15.4u            ; 2.0 kohm
xinject_n square_n INN VSS rppd w=2u l=15.4u

* Dither DAC, one R-2R ladder of rppd a side (INP for the code, INN for its
* complement) whose output reaches the input through 6.75 kohm: with the ladder's
* own 20.25 kohm, loaded by the sense resistor below, 0.91 V of span (the high
* level, 63/64 of it) into 50 ohm gives about 1.6 mV a side, 3.2 mV peak to peak
* differential, 52 uV a step. The ladders run between the high level and VSS like
* the output stages. The dither and the square wave are both currents into the
* same node, so their ratio holds whatever the source's impedance.
* The P drivers' PMOS run straight from the high level, which sits at VDD while the
* block is off, where the reset code (QB high) holds them off. Their NMOS and the
* N side's drivers reach their rails through switches that open while the block
* is off, so each ladder ends on open nodes, draws no DC current from its input and
* the two inputs stay apart. Every driver has the same size, 720 ohm (NMOS, VGS of
* VDD) and about 720 ohm (PMOS, VSG of the high level) at tt, and each leg's
* resistor is 720 ohm short of 2R, so the legs match twice the series resistors;
* the switches are wide (about 180 and 300 ohm) because they are shared and their
* drop moves with the code: with these sizes the steps stay within about 10% of
* each other.
xdp0_n leg_p0 bit0_bar dac_low_p VSS sg13_lv_nmos w=1u l=0.13u
xdp0_p leg_p0 bit0_bar high VDD sg13_lv_pmos w=5u l=0.13u ng=2
xdp1_n leg_p1 bit1_bar dac_low_p VSS sg13_lv_nmos w=1u l=0.13u
xdp1_p leg_p1 bit1_bar high VDD sg13_lv_pmos w=5u l=0.13u ng=2
xdp2_n leg_p2 bit2_bar dac_low_p VSS sg13_lv_nmos w=1u l=0.13u
xdp2_p leg_p2 bit2_bar high VDD sg13_lv_pmos w=5u l=0.13u ng=2
xdp3_n leg_p3 bit3_bar dac_low_p VSS sg13_lv_nmos w=1u l=0.13u
xdp3_p leg_p3 bit3_bar high VDD sg13_lv_pmos w=5u l=0.13u ng=2
xdp4_n leg_p4 bit4_bar dac_low_p VSS sg13_lv_nmos w=1u l=0.13u
xdp4_p leg_p4 bit4_bar high VDD sg13_lv_pmos w=5u l=0.13u ng=2
xdp5_n leg_p5 bit5_bar dac_low_p VSS sg13_lv_nmos w=1u l=0.13u
xdp5_p leg_p5 bit5_bar high VDD sg13_lv_pmos w=5u l=0.13u ng=2
xdn0_n leg_n0 bit0 dac_low_n VSS sg13_lv_nmos w=1u l=0.13u
xdn0_p leg_n0 bit0 dac_high_n VDD sg13_lv_pmos w=5u l=0.13u ng=2
xdn1_n leg_n1 bit1 dac_low_n VSS sg13_lv_nmos w=1u l=0.13u
xdn1_p leg_n1 bit1 dac_high_n VDD sg13_lv_pmos w=5u l=0.13u ng=2
xdn2_n leg_n2 bit2 dac_low_n VSS sg13_lv_nmos w=1u l=0.13u
xdn2_p leg_n2 bit2 dac_high_n VDD sg13_lv_pmos w=5u l=0.13u ng=2
xdn3_n leg_n3 bit3 dac_low_n VSS sg13_lv_nmos w=1u l=0.13u
xdn3_p leg_n3 bit3 dac_high_n VDD sg13_lv_pmos w=5u l=0.13u ng=2
xdn4_n leg_n4 bit4 dac_low_n VSS sg13_lv_nmos w=1u l=0.13u
xdn4_p leg_n4 bit4 dac_high_n VDD sg13_lv_pmos w=5u l=0.13u ng=2
xdn5_n leg_n5 bit5 dac_low_n VSS sg13_lv_nmos w=1u l=0.13u
xdn5_p leg_n5 bit5 dac_high_n VDD sg13_lv_pmos w=5u l=0.13u ng=2
xdac_low_p dac_low_p enable VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xdac_low_n dac_low_n enable VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xdac_high_n dac_high_n enable_bar high VDD sg13_lv_pmos w=12u l=0.13u ng=4

* Ladders, R = 20.25 kohm: legs 39.8 kohm (2R less a driver's 720 ohm), series
* 20.25 kohm, terminations 40.5 kohm to the switched low rail, all 0.5 um wide
* (514 ohm/um).
xrp_leg0 leg_p0 rp0 VSS rppd w=0.5u l=77.15u      ; 39.8 kohm
xrp_leg1 leg_p1 rp1 VSS rppd w=0.5u l=77.15u
xrp_leg2 leg_p2 rp2 VSS rppd w=0.5u l=77.15u
xrp_leg3 leg_p3 rp3 VSS rppd w=0.5u l=77.15u
xrp_leg4 leg_p4 rp4 VSS rppd w=0.5u l=77.15u
xrp_leg5 leg_p5 dac_p VSS rppd w=0.5u l=77.15u
xrp_term rp0 dac_low_p VSS rppd w=0.5u l=78.55u   ; 40.5 kohm
xrp_s01 rp0 rp1 VSS rppd w=0.5u l=39.14u           ; 20.25 kohm
xrp_s12 rp1 rp2 VSS rppd w=0.5u l=39.14u
xrp_s23 rp2 rp3 VSS rppd w=0.5u l=39.14u
xrp_s34 rp3 rp4 VSS rppd w=0.5u l=39.14u
xrp_s45 rp4 dac_p VSS rppd w=0.5u l=39.14u
xrn_leg0 leg_n0 rn0 VSS rppd w=0.5u l=77.15u
xrn_leg1 leg_n1 rn1 VSS rppd w=0.5u l=77.15u
xrn_leg2 leg_n2 rn2 VSS rppd w=0.5u l=77.15u
xrn_leg3 leg_n3 rn3 VSS rppd w=0.5u l=77.15u
xrn_leg4 leg_n4 rn4 VSS rppd w=0.5u l=77.15u
xrn_leg5 leg_n5 dac_n VSS rppd w=0.5u l=77.15u
xrn_term rn0 dac_low_n VSS rppd w=0.5u l=78.55u
xrn_s01 rn0 rn1 VSS rppd w=0.5u l=39.14u
xrn_s12 rn1 rn2 VSS rppd w=0.5u l=39.14u
xrn_s23 rn2 rn3 VSS rppd w=0.5u l=39.14u
xrn_s34 rn3 rn4 VSS rppd w=0.5u l=39.14u
xrn_s45 rn4 dac_n VSS rppd w=0.5u l=39.14u
* Into the inputs through 6.75 kohm (a resistor and a switch). The DAC's nodes are sensed with the square
* wave's, through 19.55 times that (as the 40 kohm sense resistors are 19.55 times
* the 2 kohm injection resistors), so the regulator nulls the common-mode current
* of both together into the inputs: about 5 mV of the DAC's mean above VCM (the
* high level sits above twice VCM by the output stages' unequal drops) would
* otherwise push 0.7 uA through the source into VCM and lift it by 0.7 mV.
xrp_out dac_p dac_switch_p VSS rppd w=0.5u l=11.70u        ; 6.15 kohm, 6.75 kohm with the switch
xrn_out dac_n dac_switch_n VSS rppd w=0.5u l=11.70u
* The switches at the inputs take the ladders' 130 fF of resistor off INP and INN
* while the block is off: hung on an input through 7 kohm and ending on open nodes,
* the ladders shunted it with a lossy admittance that took 0.02 dB off the 13th
* harmonic of the filter's normal response. Off, each input sees one drain (about
* 2 fF); on, about 600 ohm, in the DAC's series resistance and common-mode sense.
xdac_switch_p dac_switch_p enable INP VSS sg13_lv_nmos w=2u l=0.13u
xdac_switch_n dac_switch_n enable INN VSS sg13_lv_nmos w=2u l=0.13u
xrp_sense dac_p sense_p VSS rppd w=0.5u l=256.6u   ; 132 kohm
xrn_sense dac_n sense_n VSS rppd w=0.5u l=256.6u

* Common mode of the square wave, the mean of both output stages. It is sensed
* after the stages, so that the regulator also takes out their unequal NMOS and
* PMOS resistance. The switches open the path between the inputs while the block is off.
xsense_p square_p sense_p VSS rppd w=0.5u l=77u        ; 40 kohm
xsense_n square_n sense_n VSS rppd w=0.5u l=77u
xsense_switch_p sense_p enable middle VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; wide, so the switch's unequal resistance in the two directions costs under 0.1 mV
xsense_switch_n sense_n enable middle VSS sg13_lv_nmos w=8u l=0.13u ng=4
xmiddle_off middle enable_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* High level of the output stages, regulated so that the middle equals VCM. Then
* no DC current flows into the inputs, and VCM carries only a gate.
* bias, switched off with the block
xbias_switch bias_top enable_bar VDD VDD sg13_lv_pmos w=2u l=0.13u
xbias_resistor bias_top cascode_bias VSS rppd w=0.5u l=106u   ; 55 kohm, about 10 uA
xbias_cascode cascode_bias bias VSS rppd w=0.5u l=42u         ; 22 kohm, cascode gates 0.22 V above the diode
xbias_diode bias bias VSS VSS sg13_lv_nmos w=2u l=1u          ; 1 um length against the tail's mismatch
xbias_off bias enable_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcascode_off cascode_bias enable_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* OTA
xtail tail bias VSS VSS sg13_lv_nmos w=8u l=1u ng=4       ; 4 bias units, slews the Miller capacitor at about 20 mV/ns
* Wide and in weak inversion, since VCM is only 0.40 to 0.50 V, with 64 um2 of gate
* a side. The pair alone has a gain of only about 30, so it is cascoded.
xinput_sense pair_sense middle tail VSS sg13_lv_nmos w=32u l=2u ng=8
xinput_reference pair_reference VCM tail VSS sg13_lv_nmos w=32u l=2u ng=8
xcascode_sense mirror cascode_bias pair_sense VSS sg13_lv_nmos w=16u l=0.5u ng=4   ; wide, for a low VGS over the pair's headroom
xcascode_reference regulate cascode_bias pair_reference VSS sg13_lv_nmos w=16u l=0.5u ng=4
* The mirror and the pass device are both PMOS at about the same VSG, so the OTA
* sits near balance at every corner and its offset stays small.
xload_diode mirror mirror VDD VDD sg13_lv_pmos w=16u l=2u ng=4
xload_output regulate mirror VDD VDD sg13_lv_pmos w=16u l=2u ng=4
xregulate_off regulate enable VDD VDD sg13_lv_pmos w=1u l=0.13u

* pass device and compensation
xpass high regulate VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6  ; needs the mirror's VSG at tt for its 0.25 mA
xmiller regulate high cap_cmim w=36.5u l=36.5u              ; 2 pF, a step settles in about 50 ns with little overshoot
* The high level is held through the edges by a MIM, because a MOS gate held at
* VDD while the block is off leaks about 0.25 uA.
xdecap high VSS cap_cmim w=73u l=73u                        ; 8 pF
* Held at VDD while the block is off, where nothing draws from it. The block
* then starts with the square wave's mean above VCM, which keeps the pair in its range.
xhigh_off high enable VDD VDD sg13_lv_pmos w=1u l=0.13u

* estimated wire loads
cwrefclk REFCLK VSS 5f
cwenable enable VSS 10f
cwenable_bar enable_bar VSS 10f
cwrefclk_bar refclk_bar VSS 3f
cwclock clock VSS 3f
cwhalf half VSS 3f
cwhalf_bar half_bar VSS 3f
cwdrive_p drive_p VSS 2f
cwdrive_n drive_n VSS 2f
cwgate_pp gate_pp VSS 3f
cwgate_pn gate_pn VSS 3f
cwgate_np gate_np VSS 3f
cwgate_nn gate_nn VSS 3f
cwsquare_p square_p VSS 10f
cwsquare_n square_n VSS 10f
cwinp INP VSS 5f
cwinn INN VSS 5f
cwmiddle middle VSS 5f
cwvcm VCM VSS 5f
cwregulate regulate VSS 5f
cwpair_sense pair_sense VSS 2f
cwpair_reference pair_reference VSS 2f
cwhigh high VSS 20f
cwcount_clock count_clock VSS 2f
cwtap_dummy tap_dummy VSS 2f
cwdac_low_p dac_low_p VSS 5f
cwdac_low_n dac_low_n VSS 5f
cwdac_high_n dac_high_n VSS 5f
cwdac_p dac_p VSS 2f
cwdac_n dac_n VSS 2f
.ends pilot
