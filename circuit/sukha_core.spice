* Sukha-drive core: one channel, leaves wired

.subckt sukha_core vdd vddo dvdd vss vsso in vcm out iref clk cmp d4 d3 d2 d1 d0 rel ramp3 ramp2 ramp1 ramp0 unmute live
xbias vdd vss iref vbn vbng vbnc vbp vbpc ibc sukha_bias
xfb in inn out vdd vss run holdb u1 u0 vcm sukha_fb
xota vdd vss vcm inn gp gn out vbn vbnc vbp vbpc sukha_ota
xout vss vddo_pin vsso_pin gp gn out rp_pin fp_pin rn_pin fn_pin sp_pin sn_pin fpd_pin fnd_pin rpd_pin rnd_pin sukha_out
xicmp vdd dvdd vss vcm sp sn ibc clk cmp sukha_icmp
xdac vdd vss vbnd vcm t4 t3 t2 t1 t0 u3 u2 u1 u0 rp fp rn fn rpd rnd fpd fnd sukha_dac

* trim bits up to vdd
xlvl4 vdd dvdd vss d4 t4 sukha_lvl
xlvl3 vdd dvdd vss d3 t3 sukha_lvl
xlvl2 vdd dvdd vss d2 t2 sukha_lvl
xlvl1 vdd dvdd vss d1 t1 sukha_lvl
xlvl0 vdd dvdd vss d0 t0 sukha_lvl

* input muted until unmute
xlvlunmute vdd dvdd vss unmute run sukha_lvl

* stage held and bias cut until rel
xsby vdd dvdd vss vddo vsso rel vbn vbng vbnd vbp gp gn fp fn holdb live sukha_sby

* DAC ramp up to vdd
xlvlramp3 vdd dvdd vss ramp3 u3 sukha_lvl
xlvlramp2 vdd dvdd vss ramp2 u2 sukha_lvl
xlvlramp1 vdd dvdd vss ramp1 u1 sukha_lvl
xlvlramp0 vdd dvdd vss ramp0 u0 sukha_lvl

* ammeters at sukha_out's pins
* Wires in silicon. The benches read the array, sense and replica currents here, because extraction
* renumbers the devices inside the neighbouring blocks. Each is oriented out of xout on the P side and
* into it on the N side (vddo and vsso the other way round), so the P replica's current from vddo is the sum
* over rp, fp, rpd and fpd, and the N replica's into vsso the sum over rn, fn, rnd and fnd.
vam_vddo vddo vddo_pin 0
vam_vsso vsso_pin vsso 0
vam_sp sp_pin sp 0
vam_sn sn sn_pin 0
vam_rp rp_pin rp 0
vam_fp fp_pin fp 0
vam_rn rn rn_pin 0
vam_fn fn fn_pin 0
vam_fpd fpd_pin fpd 0
vam_fnd fnd fnd_pin 0
vam_rpd rpd_pin rpd 0
vam_rnd rnd rnd_pin 0
.ends sukha_core
