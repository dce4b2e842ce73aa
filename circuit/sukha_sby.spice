* Standby: holds the output stage off and gates the bias until rel releases it

.subckt sukha_sby vdd dvdd vss vddo vsso rel vbn vbng vbnd vbp gp gn fp fn holdb live

* Hold node
* The pull-up is a resistor so that hold follows vdd up from 0 V with no threshold to cross.
* 1.5 Mohm in six 250 kohm units, 2.2 uA while released and nothing while held
Xpull1 vdd pull1 vss sky130_fd_pr__res_high_po w=0.35 l=250
Xpull2 pull1 pull2 vss sky130_fd_pr__res_high_po w=0.35 l=250
Xpull3 pull2 pull3 vss sky130_fd_pr__res_high_po w=0.35 l=250
Xpull4 pull3 pull4 vss sky130_fd_pr__res_high_po w=0.35 l=250
Xpull5 pull4 pull5 vss sky130_fd_pr__res_high_po w=0.35 l=250
Xpull6 pull5 hold vss sky130_fd_pr__res_high_po w=0.35 l=250
* tens of uA at rel = 1.62 V against the pull-up's 2.2 uA
Xrelease hold rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* holdb at vdd
* minimum inverter
Xholdb_n holdb hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xholdb_p holdb hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Gate holds
* Nothing drives gp or gn while held, so these meet leakage only
Xhold_gp gp holdb vddo vddo sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
Xhold_gn gn hold vsso vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* The OTA's folding sinks need about 1 us after rel to bias (10 uA into the 8 pF of their gates), and
* until then the tail current reaches gn backwards through the NMOS cascode and lifts it to 0.7 to 0.8 V,
* where the NMOS array already conducts at ff, 85 C. A second hold on gn lets go 1.4 to 1.7 us after rel:
* its gate falls at about 1.6 V/us through two L 20 devices into 1.8 pF and rises at once.
Xlate_up gn_late holdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xlate_down1 gn_late holdb late_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xlate_down2 late_mid holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xlate_cap gn_late vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* as the first gn hold
Xhold_gn_late gn gn_late vsso vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Replica clamps
* With the DAC off the floating pair would otherwise bridge the two gate holds; leakage only
Xclamp_fp fp holdb vddo vddo sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xclamp_fn fn hold vsso vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Bias gating
* passes carry gate charge only, pull-downs take the lines to ground while held
Xpass_vbng vbng holdb vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xoff_vbng vbng hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* the DAC's own line, so that it can be cut without the amplifier
Xpass_vbnd vbnd holdb vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xoff_vbnd vbnd hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* vbp to vdd, which cuts the OTA's tail and sinks, and its NMOS cascodes through vbnc
Xoff_vbp vbp holdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* wire
* vbng runs back to the bias block beside it
Cwvbng vbng vss 30f
* vbnd runs to the DAC
Cwvbnd vbnd vss 100f

* live at dvdd
* minimum inverters; holdb is 0 whenever vdd is down
Xlive_in_n liveb holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xlive_in_p liveb holdb dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xlive_out_n live liveb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xlive_out_p live liveb dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

.ends sukha_sby
