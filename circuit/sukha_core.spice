* Sukha-drive core: one channel, leaves wired

.subckt sukha_core vdd vddo dvdd vss vsso in vcm out iref clk cmp d4 d3 d2 d1 d0 done
xbias vdd vss iref vbn vbnc vbp vbpc sukha_bias
xfb in inn out vdd vss run sukha_fb
xota vdd vss vcm inn gp gn out vbn vbnc vbp vbpc sukha_ota
xout vss vddo vsso gp gn out rp fp rn fn sp sn sukha_out
xicmp vdd dvdd vss vcm sp sn vbn clk cmp sukha_icmp
xdac vdd vss vbn t4 t3 t2 t1 t0 rp fp rn fn sukha_dac

* trim bits up to vdd
xlvl4 vdd dvdd vss d4 t4 sukha_lvl
xlvl3 vdd dvdd vss d3 t3 sukha_lvl
xlvl2 vdd dvdd vss d2 t2 sukha_lvl
xlvl1 vdd dvdd vss d1 t1 sukha_lvl
xlvl0 vdd dvdd vss d0 t0 sukha_lvl

* input muted until done
xlvldone vdd dvdd vss done run sukha_lvl
.ends sukha_core
