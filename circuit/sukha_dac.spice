* Replica trim DAC, the fixed currents of the replica copies, and the loops that set their drains
.subckt sukha_dac vdd vss vbn vcm t4 t3 t2 t1 t0 u3 u2 u1 u0 rp fp rn fn rpd rnd fpd fnd

* Gate capacitors of the floating pair's lines
* At wake fp and fn start from the rails. Where they cross the pair's threshold fast, the pair dumps
* gp's charge into the lighter gn, the NMOS array comes on ahead of the PMOS array and out falls (17 mV
* with 1 pF on each line at ff, 85 C). A MOS capacitor adds little while its line is still far from that
* threshold and about 6 pF once the pair conducts, so the ramp crosses it at 0.5 to 1 V/us.
xfp_cap vdd fp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 ad=50 as=50 pd=101 ps=101
xfn_cap vss fn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=20 ad=50 as=50 pd=101 ps=101

* pmos reference for the sources
* 7 uA, the vbn diode's density
xfixed_ref fixed_p vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7 l=4 ad=3.5 as=3.5 pd=15 ps=15
* wide and long, weak inversion for a low vsd,sat and little dibl
xfixed_diode_p fixed_p fixed_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=40 as=40 pd=161 ps=161

* Fixed currents of the floating copies, each in four legs of a quarter, leg k on with u_k, so the ramp
* raises the replica currents in steps. Switches sit on the drain side, away from vbn and fixed_p.
* The sinks mirror vbn straight: their drains sit at rn or vcm, near the diode's own vds. The W 2 legs
* read the narrow-width effect and give 6.7 to 7.4 uA over the corners; the calibration takes that up.
* floating copy sink from fpd, 7 uA
xfixed_sink0 sink_leg0 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* switches minimum size, microamps through about 2 V of overdrive
xfixed_sink_switch0 fpd u0 sink_leg0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xfixed_sink1 sink_leg1 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xfixed_sink_switch1 fpd u1 sink_leg1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xfixed_sink2 sink_leg2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xfixed_sink_switch2 fpd u2 sink_leg2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xfixed_sink3 sink_leg3 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xfixed_sink_switch3 fpd u3 sink_leg3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* floating copy source into fnd, 7 uA
xfixed_source0 source_leg0 fixed_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
* pmos switches minimum size, fnd sits a vgs below vdd
xfixed_source_switch0 source_leg0 ub0 fnd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xfixed_source1 source_leg1 fixed_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xfixed_source_switch1 source_leg1 ub1 fnd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xfixed_source2 source_leg2 fixed_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xfixed_source_switch2 source_leg2 ub2 fnd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xfixed_source3 source_leg3 fixed_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xfixed_source_switch3 source_leg3 ub3 fnd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* The output copies' own 7 uA (sunk from rpd, sourced into rnd), the feed of Mfpr's current into rp and
* the drain of Mfnr's from rn come on with the loops at the ramp's last step. Before it the copies are
* diodes, and the floating copies' ramped currents pass through the output copies as they always did.
* four units as in the floating copy's legs, so the current matches theirs across u3
xbase_sink0 base_sink_leg vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xbase_sink1 base_sink_leg vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xbase_sink2 base_sink_leg vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xbase_sink3 base_sink_leg vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* twice the minimum, as it carries the whole 7 uA at rpd near vcm
xbase_sink_switch rpd u3 base_sink_leg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* 7 uA, the fixed_p diode's own size
xbase_source base_source_leg fixed_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=40 as=40 pd=161 ps=161
* twice the minimum, 7 uA into rnd at vcm
xbase_source_switch base_source_leg ub3 rnd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* 7 uA, the fixed_p diode's own size, as the fnd source that Mfnr's feed matches
xfeed feed_leg fixed_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=40 as=40 pd=161 ps=161
* twice the minimum, rp sits a vgs below vdd
xfeed_switch feed_leg ub3 rp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* four units as the fpd legs, so Mfnr's drain matches Mfpr's sink
xdrain0 drain_leg vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xdrain1 drain_leg vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xdrain2 drain_leg vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xdrain3 drain_leg vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* twice the minimum, rn sits a vgs above ground
xdrain_switch rn u3 drain_leg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* ramp inverters for the pmos switches
* minimum size
xramp_n0 ub0 u0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xramp_p0 ub0 u0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xramp_n1 ub1 u1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xramp_p1 ub1 u1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xramp_n2 ub2 u2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xramp_p2 ub2 u2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xramp_n3 ub3 u3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xramp_p3 ub3 u3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Diode switches. Until the ramp's last step each copy is a diode, as the replica always was, so the
* stage wakes on the ramp as before; the loops, their tails and the feeds come on with u3 and only
* correct the copies' drain voltages. A loop left running at the ramp's first step, with the copy at a
* quarter of its current, oscillated.
* pmos, rp and rpd sit a vgs below vdd; W 2 keeps its drop under 10 mV at 10 uA
xrp_short rp u3 rpd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* nmos, rn sits a vgs above ground
xrn_short rn ub3 rnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* fp sits anywhere from 0.45 V to vdd - 1.4 V, so a transmission gate
xfp_short_n fp ub3 fpd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xfp_short_p fp u3 fpd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* fn sits from vdd - 1.3 V to 2.3 V, so a transmission gate too
xfn_short_n fn ub3 fnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xfn_short_p fn u3 fnd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Drain loops. Each copy's drain is held where the device it copies has its drain, so a copy sees the
* same vds over supply and temperature: an output copy's at vcm, as out sits there; a floating copy's at
* the other stack's gate node, as the pair's drain sits at the other array's gate. Each amplifier drives
* the copy's gate, with a Miller capacitor and a nulling resistor across the copy, which keeps the copy's
* right-half-plane zero out of the loop's band.

* rp: holds rpd at vcm; nmos pair, since rp sits a vgs below vdd
* 3.5 uA, the vbn diode's density
xrp_tail rp_tail_leg vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
* minimum size, on with the loop at u3
xrp_tail_switch rp_tail u3 rp_tail_leg vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* L 2 in strong inversion for a low gm against Mpr's, W 4 leaves 0.17 V over vdsat on the tail at ss
xrp_plus rp_mirror rpd rp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xrp_minus rp vcm rp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* mirror L 2 for output resistance, the pair's W
xrp_diode rp_mirror rp_mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xrp_out rp rp_mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* 1.25 pF, 10 kohm
xrp_miller rp rp_zero sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrp_null rp_zero rpd vss sky130_fd_pr__res_high_po w=0.35 l=10

* rn: holds rnd at vcm; pmos pair, since rn sits a vgs above ground and below the pair's tail at ff
* 3.5 uA, half the fixed_p diode
xrn_tail rn_tail_leg fixed_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
* minimum size
xrn_tail_switch rn_tail_leg ub3 rn_tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 20 lowers the pair's vsg so the tail keeps 0.14 V over vdsat at ss, 3.0 V
xrn_plus rn_mirror rnd rn_tail rn_tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xrn_minus rn vcm rn_tail rn_tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
* mirror as the rp loop's
xrn_diode rn_mirror rn_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xrn_out rn rn_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* 1.25 pF, 10 kohm
xrn_miller rn rn_zero sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrn_null rn_zero rnd vss sky130_fd_pr__res_high_po w=0.35 l=10

* fp: holds fpd at rn. Its inputs sit near 1 V and its output climbs to vdd - 1.4 V, so the pmos pair's
* currents are turned to a rail-to-rail output.
* 1.75 uA, a quarter of the fixed_p diode
xfp_tail fp_tail_leg fixed_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
* minimum size
xfp_tail_switch fp_tail_leg ub3 fp_tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* weak inversion for headroom at rn near 1 V
xfp_plus fp_sink fpd fp_tail fp_tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
xfp_minus fp_source rn fp_tail fp_tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
* mirrors L 4 for matching at 0.9 uA a side, 1:1 throughout
xfp_sink_diode fp_sink fp_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xfp_source_diode fp_source fp_source vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xfp_turn fp_up fp_source vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xfp_up_diode fp_up fp_up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xfp_up fp fp_up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xfp_down fp fp_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
* 4 pF, 20 kohm, against the 6 pF of the MOS capacitor on fp
xfp_miller fp fp_zero sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xfp_null fp_zero fp_plate vss sky130_fd_pr__res_high_po w=0.35 l=20
* While Mfpr is a diode the capacitor's far plate waits at rn, where fpd will be, so that the step of fpd at
* u3 does not kick fp through it
* minimum size, the plate carries only the loop's ac current
xfp_plate_loop fp_plate u3 fpd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xfp_plate_wait fp_plate ub3 rn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* fn: holds fnd at rp, the same turned to rail to rail
* 1.75 uA, a fifth of the vbn diode's density
xfn_tail fn_tail_leg vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* minimum size
xfn_tail_switch fn_tail u3 fn_tail_leg vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* weak inversion, as fp's pair
xfn_plus fn_source fnd fn_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
xfn_minus fn_sink rp fn_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
* mirrors as fp's
xfn_source_diode fn_source fn_source vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xfn_sink_diode fn_sink fn_sink vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xfn_turn fn_down fn_sink vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xfn_down_diode fn_down fn_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xfn_down fn fn_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xfn_up fn fn_source vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
* 4 pF, 20 kohm, against the 6 pF of the MOS capacitor on fn
xfn_miller fn fn_zero sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xfn_null fn_zero fn_plate vss sky130_fd_pr__res_high_po w=0.35 l=20
* the same, waiting at rp
* pmos, fnd and rp sit a vgs below vdd
xfn_plate_loop fn_plate ub3 fnd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xfn_plate_wait fn_plate u3 rp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* trim bias
* Every trim device is the same 2/8 unit. Binary widths of one device missed
* the ratios by 20% through the narrow-width effect and broke monotonicity.
* 3 uA from vbn
xtrim_ref trim_ref vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 ad=1.5 as=1.5 pd=7 ps=7
* Off until u0, so the trim currents start with the ramp's first step. Twice the minimum, since
* trim_p sits only about 1.1 V below vdd and the switch works near its threshold.
xtrim_switch trim_p u0 trim_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* ten pmos units, 0.3 uA each
xtrim_diode_p0 trim_p trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_p1 trim_p trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_p2 trim_p trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_p3 trim_p trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_p4 trim_p trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_p5 trim_p trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_p6 trim_p trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_p7 trim_p trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_p8 trim_p trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_p9 trim_p trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
* ten units copy 3 uA
xtrim_copy0 trim_n trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_copy1 trim_n trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_copy2 trim_n trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_copy3 trim_n trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_copy4 trim_n trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_copy5 trim_n trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_copy6 trim_n trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_copy7 trim_n trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_copy8 trim_n trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_copy9 trim_n trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
* ten nmos units, 0.3 uA each
xtrim_diode_n0 trim_n trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_n1 trim_n trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_n2 trim_n trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_n3 trim_n trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_n4 trim_n trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_n5 trim_n trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_n6 trim_n trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_n7 trim_n trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_n8 trim_n trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xtrim_diode_n9 trim_n trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5

* trim sink from rpd, 0.3 uA a unit
* bit 0, 1 unit
xsink0_0 sink0 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
* bit 1, 2 units
xsink1_0 sink1 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink1_1 sink1 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
* bit 2, 4 units
xsink2_0 sink2 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink2_1 sink2 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink2_2 sink2 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink2_3 sink2 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
* bit 3, 8 units
xsink3_0 sink3 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink3_1 sink3 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink3_2 sink3 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink3_3 sink3 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink3_4 sink3 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink3_5 sink3 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink3_6 sink3 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink3_7 sink3 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
* bit 4, 16 units
xsink4_0 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_1 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_2 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_3 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_4 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_5 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_6 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_7 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_8 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_9 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_10 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_11 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_12 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_13 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_14 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink4_15 sink4 trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
* switches, minimum size
xsink_switch0 rpd t0 sink0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsink_switch1 rpd t1 sink1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsink_switch2 rpd t2 sink2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsink_switch3 rpd t3 sink3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsink_switch4 rpd t4 sink4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* trim source into rnd, 0.3 uA a unit
* bit 0, 1 unit
xsource0_0 source0 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
* bit 1, 2 units
xsource1_0 source1 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource1_1 source1 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
* bit 2, 4 units
xsource2_0 source2 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource2_1 source2 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource2_2 source2 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource2_3 source2 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
* bit 3, 8 units
xsource3_0 source3 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource3_1 source3 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource3_2 source3 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource3_3 source3 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource3_4 source3 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource3_5 source3 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource3_6 source3 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource3_7 source3 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
* bit 4, 16 units
xsource4_0 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_1 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_2 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_3 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_4 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_5 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_6 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_7 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_8 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_9 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_10 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_11 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_12 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_13 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_14 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsource4_15 source4 trim_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
* nmos switches, minimum size, since rnd sits at vcm and t is at vdd level
xsource_switch0 source0 t0 rnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsource_switch1 source1 t1 rnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsource_switch2 source2 t2 rnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsource_switch3 source3 t3 rnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsource_switch4 source4 t4 rnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends sukha_dac
