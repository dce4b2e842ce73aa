* Level shifter from dvdd to vdd, one bit
.subckt sukha_lvl vdd dvdd vss a y

* input inverter at dvdd, minimum size
xinput_n ab a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinput_p ab a dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* cross-coupled stage
* wide pull-downs win against the weak, long pull-ups at dvdd 1.62 V
xdown_a na a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xdown_b nb ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xup_a na nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2
xup_b nb na vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2

* output inverter, minimum size, y follows a
xout_n y na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xout_p y na vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
.ends sukha_lvl
