* Folded cascode OTA with a PMOS input pair and a class-AB output branch

.subckt sukha_ota vdd vss inp inn gp gn out vbn vbnc vbp vbpc

* Tail
* 136 uA, 13.6 times the vbp diode; wide for 0.3 V of VSD at vcm 1.5 V, ss, -20 C
Xmt tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=408 l=4 ad=204 as=204 pd=817 ps=817

* Input pair
* weak inversion at 68 uA for gm1 near 1.1 mS; 400 um2 each keeps the flicker corner low
Xmi1 fold1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 ad=200 as=200 pd=801 ps=801
Xmi2 fold2 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 ad=200 as=200 pd=801 ps=801

* Local sink bias
* 10 uA from vbp, the vbp diode's size
Xmsb sinkbias vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 ad=15 as=15 pd=61 ps=61
* one eleventh of a folding sink
Xmsd sinkbias sinkbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33

* Folding sinks
* The sinks' flicker noise dominated the amplifier's at L 4, so they take a local L 8 bias instead of vbn.
* 110 uA each, 11 times the local diode; W/L 22 for 0.25 V of VDS,sat
Xms1 fold1 sinkbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=176 l=8 ad=88 as=88 pd=353 ps=353
Xms2 fold2 sinkbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=176 l=8 ad=88 as=88 pd=353 ps=353

* NMOS cascodes
* 42 uA each; wide for a low VDS,sat when gn falls to 0.8 V
Xmc1 gn vbnc fold1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
Xmc2 mirror vbnc fold2 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81

* PMOS mirror
* 42 uA each; L 4 for output resistance and low flicker noise
Xmm1 top1 mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=40 as=40 pd=161 ps=161
Xmm2 top2 mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=40 as=40 pd=161 ps=161

* PMOS cascodes
* 42 uA each, moderate inversion
Xmpc1 gp vbpc top1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
Xmpc2 mirror vbpc top2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81

* Miller compensation
* 4 pF each: 65 deg into 10 kohm || 100 pF, and 57 dB of loop gain at 3 kHz into 32 ohm at ff, 85 C
Xccp out ccp sky130_fd_pr__cap_mim_m3_1 w=45 l=45
Xccn out ccn sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* about 2 kohm; a larger value lifts the line-load crossover into the output pole
Xrzp ccp gp vss sky130_fd_pr__res_high_po w=1 l=6
Xrzn ccn gn vss sky130_fd_pr__res_high_po w=1 l=6

* vcm filter
* 10 pF. Through an undecoupled 25 kohm vcm source the input pair's gate capacitance lost up to
* 14 degrees of line-load margin at ff, 85 C, so the reference is held locally at high frequency.
Xcvcm1 inp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xcvcm2 inp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends sukha_ota
