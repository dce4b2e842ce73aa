* Gain-setting resistors of the inverting amplifier, with the input mute for calibration

.subckt sukha_fb in inn out vcm vdd vss run

* Rin and Rf
* 2.5 kohm units, four each, so that Rin and Rf match head for head; Rin is tapped one unit from inn
Xrin1 in rin1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin2 rin1 rin2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin3 rin2 tap vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin4 tap inn vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1 inn rf1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf4 rf3 out vss sky130_fd_pr__res_high_po w=1 l=6.53

* Mute, while run is low.
* The tap switch hands the input current to the output before it reaches inn, and the vcm switch ties inn to
* vcm through one unit, so the noise gain stays near 2. Shorting Rf instead doubles the loop's crossover and
* leaves 38 degrees into 10 kohm || 100 pF at ss, 3.0 V, -20 C.
* tap switch: 150 ohm at mid-supply at ss, 3.0 V, -20 C, so 0.8 V at the input moves out by 12 mV
Xtap_n tap runb out vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=30 as=30 pd=121 ps=121
* a PMOS conducts about a sixth as well at mid-supply, so half the NMOS width is enough
Xtap_p tap run out vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=15 as=15 pd=61 ps=61
* one unit from inn to vcm, against Rf and one Rin unit in parallel, gives the noise gain near 2
Xrg inn rg vss sky130_fd_pr__res_high_po w=1 l=6.53
* small, away from inn; its 1.0 to 2.3 kohm only adds to the unit
Xvcm_n rg runb vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
Xvcm_p rg run vcm vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* wire
* run comes from the level shifters beside the DAC
Crun run vss 30f

* Gate driver
* minimum size; the switch gates need only tens of ns
Xinv_n runb run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xinv_p runb run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

.ends sukha_fb
