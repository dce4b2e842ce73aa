* Gain-setting resistors of the inverting amplifier, with the input break and the mute

.subckt sukha_fb in inn out vdd vss run holdb u1 u0 vcm

* Rin and Rf
* 2.5 kohm units, four each, so that Rin and Rf match head for head; Rin is tapped one unit from inn
Xrin1 in rin1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin2 rin1 rin2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin3 rin2 tap vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin4 tap rin_end vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1 rf_end rf1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf4 rf3 out vss sky130_fd_pr__res_high_po w=1 l=6.53

* Input break, open while held and until the ramp's second step
* W/L 500, so that with its twin the even-order error at 80 uA is 0.11 mV at ss, 3.0 V, -20 C
Xbreak rin_end break_gate inn break_well sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 ad=125 as=125 pd=501 ps=501
* The same device always on in series with Rf, so the two arms match and the gain stays -1. Each has its
* well on the end where the signal current enters it.
Xtwin rf_end vss inn inn sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 ad=125 as=125 pd=501 ps=501

* break gate, NAND of holdb and u1, so the break is open by construction while held. It closes one ramp
* step after the tap and opens one step before it. Closed early, it keeps the muted loop's feedback
* strong when the floating pair first conducts: closed on the third step, the wake's pop grew from 3.6 to
* 9.6 mV at tt.
* minimum nand
Xbreak_pa break_off holdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xbreak_pb break_off u1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xbreak_na break_off holdb break_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xbreak_nb break_mid u1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* minimum inverter
Xbreak_on_n break_on break_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xbreak_on_p break_on break_off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* A fast edge on the break's gate put 0.3 pC on inn, which the hold capacitor turned into 14 mV at the
* output. The gate rises at about 1 V/us through one L 20 PMOS and falls through one L 20 NMOS, whose
* tail near ground is where the channel forms. The capacitor returns to vdd, so that the gate follows vdd
* up from 0 V and the break stays open by construction while the supply ramps.
Xbreak_gate_up break_gate break_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xbreak_gate_down break_gate break_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xbreak_gate_cap break_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Lead across Rf
* The break and its twin put about 0.5 pF on inn, which cost 9.5 degrees into 10 kohm || 100 pF at tt.
* The same capacitance across Rf cancels the pole it makes with Rin.
Xlead inn out sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Break well
* The well goes to rin_end while the break conducts, which removes its body effect, and to vdd while it
* is open, where a tone at the input can't forward-bias its junctions. Its charge goes to rin_end, which
* the tap holds at the output, and never to inn. Two inverters on the slow gate, one tripping low and one
* high, switch it break before make, and holdb puts it on vdd while held whatever the slow gate does.
* trips near 0.9 V: strong NMOS, long PMOS, which also limits the current while the gate passes
Xwell_low_n well_low break_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xwell_low_p well_low break_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 ad=0.25 as=0.25 pd=2 ps=2
* trips near 2.2 V: long NMOS, strong PMOS
Xwell_high_n well_high break_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.25 as=0.25 pd=2 ps=2
Xwell_high_p well_high break_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* well_join = NAND of well_low and holdb; minimum nand
Xwell_join_pa well_join well_low vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xwell_join_pb well_join holdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xwell_join_na well_join well_low well_join_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xwell_join_nb well_join_mid holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* well_lift = AND of well_high and holdb; minimum nand and inverter
Xwell_liftb_pa well_liftb well_high vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xwell_liftb_pb well_liftb holdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xwell_liftb_na well_liftb well_high well_liftb_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xwell_liftb_nb well_liftb_mid holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xwell_lift_n well_lift well_liftb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xwell_lift_p well_lift well_liftb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* switches carry junction charge only
Xwell_rin break_well well_join rin_end break_well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xwell_vdd break_well well_lift vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Mute, while run is low
* The tap switch hands the input current to the output before it reaches inn, and the hold switch ties inn
* through one unit to a 40 pF capacitor, so the noise gain stays near 2 above the loop's low frequencies.
* The capacitor blocks DC, so the vcm pin carries no current in either mode. Shorting Rf instead doubles
* the loop's crossover and leaves 38 degrees into 10 kohm || 100 pF at ss, 3.0 V, -20 C.
* The tap conducts only while released and from the ramp's first step, so in standby nothing joins the
* input to the undriven output. The hold switch and the keeper also conduct only while released.
* tap switch: 150 ohm at mid-supply at ss, 3.0 V, -20 C, so 0.8 V at the input moves out by 12 mV
Xtap_n tap tap_gate_n out vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=30 as=30 pd=121 ps=121
* a PMOS conducts about a sixth as well at mid-supply, so half the NMOS width is enough
Xtap_p tap tap_gate_p out vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=15 as=15 pd=61 ps=61
* one unit, against Rf and one Rin unit in parallel
Xrg inn rg vss sky130_fd_pr__res_high_po w=1 l=6.53
* hold switch: 300 to 600 ohm, on the far side of the unit so its capacitance stays off inn
Xhold_n rg hold_gate_n hold vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
Xhold_p rg hold_gate_p hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* 40 pF puts the doublet near 1 MHz, a decade below the muted crossover
Xhold1 hold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Xhold2 hold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Xhold3 hold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Xhold4 hold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* Keeper, 20 kohm. With the switch open, junction leakage at 85 C would walk hold to a rail within
* minutes, and a reset that mutes again would then kick the output by a volt.
Xkeep rg keep vss sky130_fd_pr__res_high_po w=0.35 l=20
* keeper switch, minimum size, open while held
Xkeep_n keep holdb hold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xkeep_p keep held hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Precharge while held
* The 40 pF must sit at mid-supply when a wake connects it to inn. Taken through inn while the supplies
* ramp, its charge came from the undriven output through Rf and moved out by 123 mV into 10 kohm at tt.
* A second 40 pF to a plate that is tied to vdd while held splits the supply, so hold follows vdd/2 from
* 0 V with no current. After release the plate floats, and its junction and the off switch keep it near
* vdd, so it neither loads hold nor couples vdd into it.
Xsplit1 hold plate sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Xsplit2 hold plate sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Xsplit3 hold plate sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Xsplit4 hold plate sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* about 2 kohm, so the plate follows the ramp within millivolts
Xplate plate holdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
* vcm trims what the split leaves, a few percent of the charge. An NMOS alone, since a PMOS would put a
* p+ junction on the vcm pin in a well at vdd, which a decoupled vcm forward-biases when vdd dips.
* about 5 kohm at mid-supply at ss, 3.0 V, -20 C
Xpre hold held vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

* wire
* run comes from the level shifters beside the DAC
Crun run vss 30f

* Mute logic
* minimum inverter
Xinv_n runb run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xinv_p runb run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* held at vdd; minimum inverter
Xheld_n held holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xheld_p held holdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* mute_off = NAND of holdb and runb; minimum nand
Xmute_pa mute_off holdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xmute_pb mute_off runb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xmute_na mute_off holdb mute_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xmute_nb mute_mid runb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* minimum inverter
Xmute_on_n mute_on mute_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xmute_on_p mute_on mute_off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* tap_off = NAND of holdb, u0 and runb; minimum nand
Xtap_pa tap_off holdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xtap_pb tap_off u0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xtap_pc tap_off runb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xtap_na tap_off holdb tap_mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xtap_nb tap_mid1 u0 tap_mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xtap_nc tap_mid2 runb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* minimum inverter
Xtap_on_n tap_on tap_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xtap_on_p tap_on tap_off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Slow switch gates
* Each mute switch gate is an inverter of long devices into 1.8 pF, with no bias and no static current.
* An NMOS gate falls from vdd at about 0.5 V/us through a stack of six L 20 devices and rises through one
* L 20 PMOS, whose tail near vdd is where the switch closes. The PMOS gates mirror this. Each switch then
* changes state over 0.55 to 1.2 us at every corner, and opens within 1.9 us and closes within 2.3 us.
Xtap_gate_n_up tap_gate_n tap_off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
Xtap_gate_n_down1 tap_gate_n tap_off tap_gate_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xtap_gate_n_down2 tap_gate_n1 tap_off tap_gate_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xtap_gate_n_down3 tap_gate_n2 tap_off tap_gate_n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xtap_gate_n_down4 tap_gate_n3 tap_off tap_gate_n4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xtap_gate_n_down5 tap_gate_n4 tap_off tap_gate_n5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xtap_gate_n_down6 tap_gate_n5 tap_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xtap_gate_n_cap tap_gate_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xtap_gate_p_up1 tap_gate_p tap_on tap_gate_p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xtap_gate_p_up2 tap_gate_p1 tap_on tap_gate_p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xtap_gate_p_up3 tap_gate_p2 tap_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xtap_gate_p_down tap_gate_p tap_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xtap_gate_p_cap tap_gate_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xhold_gate_n_up hold_gate_n mute_off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
Xhold_gate_n_down1 hold_gate_n mute_off hold_gate_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xhold_gate_n_down2 hold_gate_n1 mute_off hold_gate_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xhold_gate_n_down3 hold_gate_n2 mute_off hold_gate_n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xhold_gate_n_down4 hold_gate_n3 mute_off hold_gate_n4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xhold_gate_n_down5 hold_gate_n4 mute_off hold_gate_n5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xhold_gate_n_down6 hold_gate_n5 mute_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xhold_gate_n_cap hold_gate_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xhold_gate_p_up1 hold_gate_p mute_on hold_gate_p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xhold_gate_p_up2 hold_gate_p1 mute_on hold_gate_p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xhold_gate_p_up3 hold_gate_p2 mute_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xhold_gate_p_down hold_gate_p mute_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
Xhold_gate_p_cap hold_gate_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends sukha_fb
