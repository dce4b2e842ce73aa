* Bias for the signal path and the comparator: the vbn reference, the folded cascode's PMOS and cascode biases, and ibc

.subckt sukha_bias vdd vss iref vbn vbng vbnc vbp vbpc ibc

* Reference
* the vbn contract: W 10, L 4 at the 10 uA of iref
Xmref iref vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
* About 1 kohm joins the reference drain to the vbn line. It carries gate leakage only, so vbn is the diode's gate voltage.
Xrref iref vbn vss sky130_fd_pr__res_high_po w=1 l=2

* PMOS reference
* The branches take vbng, which the standby block cuts; the reference diode stays on.
* one vbn unit, 10 uA
Xmnp vbp vbng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
* wide, so the tail it sets keeps a low VSD,sat at ss, 3.0 V
Xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 ad=15 as=15 pd=61 ps=61

* PMOS cascode bias
* one vbn unit, 10 uA
Xmnpc vbpc vbng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
* narrow, VSG about 0.5 V above the cascodes' so the mirror under them keeps 0.45 V or more
Xmppc vbpc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=1.5 as=1.5 pd=7 ps=7

* NMOS cascode bias
* 10 uA from vbp, the vbp diode's size
Xmpnc vbnc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 ad=15 as=15 pd=61 ps=61
* narrow, VGS about 0.5 V above the cascodes' so the folding sinks keep 0.45 V or more
Xmnnc vbnc vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 ad=0.75 as=0.75 pd=4 ps=4

* Comparator bias
* ibc feeds the comparator's own vbn diode beside its reference mirror. The stage is its own, since Xmnp and
* Xmpd set vbp for the OTA, and both mirrors are cascoded so that every copy sees its diode's drain voltage.
* two vbn units, 20 uA
Xmnb1 nbs vbng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
Xmnb2 nbs vbng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
* holds nbs at vbn, where Xmref's drain sits
Xmnbc pbg vbcn nbs vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
* Cascode gate: a vbn diode under a copy of Xmnbc at its density, 2.5 uA. It is fed from vbp and not from
* this stage, because a gate fed from the stage's own current would let it rest at zero.
* a quarter of Xmpd
Xmpcb vbcn vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=4 ad=3.75 as=3.75 pd=16 ps=16
* Xmnbc's density
Xmcbt vbcn vbcn cbm vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6
* the vbn diode's density
Xmcbb cbm cbm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4 ad=1.25 as=1.25 pd=6 ps=6
* PMOS mirror, both sides cascoded on vbpc. The diode's gate is taken below its cascode, so both mirror
* drains sit one cascode VSG above vbpc.
* large and long for matching
Xmpb pbs pbg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=20 as=20 pd=81 ps=81
* the OTA's cascode density
Xmpbc pbg vbpc pbs vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
* same as Xmpb
Xmpbo obs pbg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=20 as=20 pd=81 ps=81
* same as Xmpbc
Xmpboc ibc vbpc obs vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41

* wire
* vbn runs only to the standby block beside it
Cwvbn vbn vss 30f
* ibc runs to the comparator, about 1 mm of metal 2
Cwibc ibc vss 150f

.ends sukha_bias
