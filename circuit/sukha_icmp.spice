* Sense-current comparator with a clocked latch
.subckt sukha_icmp vdd dvdd vss vcm sp sn ibc clk cmp

* local vbn diode
* ibc's 20 uA at the vbn diode's density, beside xref so that the threshold rests on a local match
xdiode_a ibc ibc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xdiode_b ibc ibc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* local pmos bias
* 5 uA, the vbn diode's density
xpbias_sink pbias ibc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=2.5 as=2.5 pd=11 ps=11
* diode for the local pmos sources
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=2.5 as=2.5 pd=11 ps=11

* cascode gate one nmos vgs below vcm
* sized so that sp sits at vcm at tt
xfollow vdd vcm pcasc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* 5 uA
xfollow_sink pcasc ibc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=2.5 as=2.5 pd=11 ps=11

* pmos sense current straight into the summing node
* wide, weak inversion, low vsg; own well so that pcasc stays above ground at ss
xpcasc sum pcasc sp sp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41

* nmos sense current, regulated source and its copy
* long and large for matching
xsource srcmid reg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
* same as xsource
xcopy copymid reg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
* cascodes give both the same vds whatever sn and copy sit at
xsource_casc sn upcasc srcmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
xcopy_casc copy upcasc copymid vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
* cascode gate, five times the density of xsource leaves about 0.3 V of margin
xupcasc upcasc upcasc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xupcasc_sink upcasc ibc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4 ad=1.25 as=1.25 pd=6 ps=6
* same as xpcasc, so copy follows sp
xncasc sum pcasc copy copy sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41

* loop holding sn at vcm
* The reference is vcm and not sp. With sp the path reg, copy, sum, sp closes a
* positive loop through the summing node's 200 kohm and the loop latches.
* weak inversion pair for headroom at vcm 1.5 V
xamp_p amp_d sn amp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
xamp_n reg vcm amp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
* 2 uA tail
xamp_tail amp_tail ibc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* mirror load
xamp_load amp_d amp_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xamp_out reg amp_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* miller 0.6 pF with a nulling resistor near 1/gm of xsource, 70 degrees
xmiller_r reg miller vss sky130_fd_pr__res_high_po w=0.5 l=22
xmiller miller sn sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* reference 20.3 uA in two fingers of the vbn diode's width
xref_a sum ibc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10.15 l=4 ad=5.1 as=5.1 pd=21.3 ps=21.3
xref_b sum ibc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10.15 l=4 ad=5.1 as=5.1 pd=21.3 ps=21.3

* balance point near vbn, so the reference sees the diode's vds
* 5 uA
xbalance_src balance pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=2.5 as=2.5 pd=11 ps=11
* the vbn diode's density
xbalance balance balance vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=2.5 as=2.5 pd=11 ps=11
* 200 kohm, 20 mV at 0.5% off the threshold
xsum_r sum balance vss sky130_fd_pr__res_high_po w=0.35 l=200
* equal 0.2 pF on both sides absorb the latch kick
xsum_c sum vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbalance_c balance vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* preamplifier keeps the latch kick off sum and balance
* 2 uA tail
xpre_tail pre_tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* pair in its own well
xpre_p pre_a sum pre_tail pre_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xpre_n pre_b balance pre_tail pre_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
* diode loads
xpre_load_a pre_a pre_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3
xpre_load_b pre_b pre_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3
* 50 fF each
xpre_c_a pre_a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xpre_c_b pre_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* clock to vdd level
* minimum inverter
xclk_n clkb clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xclk_p clkb clk dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* wide pull-downs win against the long pull-ups at dvdd 1.62 V
xshift_na shift_a clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xshift_nb shift_b clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xshift_pa shift_a shift_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2
xshift_pb shift_b shift_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2
* minimum inverter
xbuf_n shift_c shift_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xbuf_p shift_c shift_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* Weak on purpose: a strobe edge under 1 ns let the latch decide inside one
* simulator step, and the answer then depended on the step size.
xstrobe_n strobe shift_c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2
xstrobe_p strobe shift_c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* latch, evaluates while clk is low
* switched 5 uA tail, slow enough to keep the kick small
xlatch_sw latch_sw strobe vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xlatch_tail latch_tail pbias latch_sw vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=2.5 as=2.5 pd=11 ps=11
* input pair
xlatch_a latch_p pre_b latch_tail latch_tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xlatch_b latch_q pre_a latch_tail latch_tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* cross-coupled pair
xlatch_pa out_a out_b latch_p latch_tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xlatch_pb out_b out_a latch_q latch_tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xlatch_na out_a out_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xlatch_nb out_b out_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* reset, minimum size
xreset_a out_a strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xreset_b out_b strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xreset_p latch_p strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xreset_q latch_q strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* nor latch holds the decision through reset
* minimum nor gates
xhold_p1 nor_a out_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xhold_p2 hold holdb nor_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xhold_n1 hold out_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xhold_n2 hold holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xholdb_p1 nor_b out_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xholdb_p2 holdb hold nor_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xholdb_n1 holdb out_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xholdb_n2 holdb hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* output at dvdd level, cmp follows hold
* minimum inverter
xcmp_n cmp holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcmp_p cmp holdb dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
.ends sukha_icmp
