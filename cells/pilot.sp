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
.ends pilot
