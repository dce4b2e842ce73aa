* Gain-setting resistors of the inverting amplifier, with the input mute for calibration

.subckt sukha_fb in inn out vdd vss run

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

* Mute, while run is low
* The tap switch hands the input current to the output before it reaches inn, and the hold switch ties inn
* through one unit to a 40 pF capacitor, so the noise gain stays near 2 above the loop's low frequencies.
* The capacitor blocks DC, so the vcm pin carries no current in either mode. Shorting Rf instead doubles
* the loop's crossover and leaves 38 degrees into 10 kohm || 100 pF at ss, 3.0 V, -20 C.
* tap switch: 150 ohm at mid-supply at ss, 3.0 V, -20 C, so 0.8 V at the input moves out by 12 mV
Xtap_n tap runb out vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=30 as=30 pd=121 ps=121
* a PMOS conducts about a sixth as well at mid-supply, so half the NMOS width is enough
Xtap_p tap run out vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=15 as=15 pd=61 ps=61
* one unit, against Rf and one Rin unit in parallel
Xrg inn rg vss sky130_fd_pr__res_high_po w=1 l=6.53
* hold switch: 300 to 600 ohm, on the far side of the unit so its capacitance stays off inn
Xhold_n rg runb hold vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
Xhold_p rg run hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* 40 pF puts the doublet near 1 MHz, a decade below the muted crossover
Xhold1 hold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Xhold2 hold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Xhold3 hold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Xhold4 hold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* Keeper, 200 kohm. With the switch open, junction leakage at 85 C would walk hold to a rail within
* minutes, and a reset that mutes again would then kick the output by a volt.
Xkeep rg hold vss sky130_fd_pr__res_high_po w=0.35 l=200

* wire
* run comes from the level shifters beside the DAC
Crun run vss 30f

* Gate driver
* minimum size; the switch gates need only tens of ns
Xinv_n runb run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xinv_p runb run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

.ends sukha_fb
