Sukha-drive loop gain by series voltage injection, speaker and line loads

.include ../circuit/sukha_bias.spice
.include ../circuit/sukha_ota.spice
.include ../circuit/sukha_out.spice
.include ../circuit/sukha_fb.spice

* Supplies and reference
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Rcm vmid vcm 1k

* Speaker load, 32 ohm || 100 pF
Iref1 vdd iref1 10u
Xbias1 vdd 0 iref1 vbn1 vbnc1 vbp1 vbpc1 sukha_bias
Xota1 vdd 0 vcm inn1 gp1 gn1 out1 vbn1 vbnc1 vbp1 vbpc1 sukha_ota
Xout1 vdd 0 vdd 0 gp1 gn1 out1 rp1 fp1 rn1 fn1 sp1 sn1 sukha_out
Vinj1 fb1 out1 dc 0 ac 1
Xfb1 vmid inn1 fb1 0 sukha_fb
Rload1 out1 vmid 32
Cload1 out1 vmid 100p

* Stand-ins for the DAC at code 10 and the sense holds of the comparator
Ifp1 fp1 0 7u
Ifn1 vdd fn1 7u
Irp1 rp1 0 3u
Irn1 vdd rn1 3u
Esp1 sp1 0 vcm 0 1
Esn1 sn1 0 vcm 0 1

* Line load, 10 kohm || 100 pF
Iref2 vdd iref2 10u
Xbias2 vdd 0 iref2 vbn2 vbnc2 vbp2 vbpc2 sukha_bias
Xota2 vdd 0 vcm inn2 gp2 gn2 out2 vbn2 vbnc2 vbp2 vbpc2 sukha_ota
Xout2 vdd 0 vdd 0 gp2 gn2 out2 rp2 fp2 rn2 fn2 sp2 sn2 sukha_out
Vinj2 fb2 out2 dc 0 ac 1
Xfb2 vmid inn2 fb2 0 sukha_fb
Rload2 out2 vmid 10k
Cload2 out2 vmid 100p

Ifp2 fp2 0 7u
Ifn2 vdd fn2 7u
Irp2 rp2 0 3u
Irn2 vdd rn2 3u
Esp2 sp2 0 vcm 0 1
Esn2 sn2 0 vcm 0 1

.control
set num_threads=1
op
let iq_ma = 50 * (i(Esp1) - i(Esn1)) * 1000
let vos_mv = (v(out1) - v(vmid)) * 1000
print iq_ma vos_mv

* T = -v(out)/v(fb), with out on the low-impedance side of the source
ac dec 50 10 1g
let loop1 = -v(out1) / v(fb1)
let loop2 = -v(out2) / v(fb2)
let loop1_db = db(loop1)
let loop2_db = db(loop2)
let loop1_deg = 180 / pi * cph(loop1)
let loop2_deg = 180 / pi * cph(loop2)
meas ac ugf_hz when loop1_db=0 fall=1
meas ac ugf_line_hz when loop2_db=0 fall=1
meas ac phase_deg find loop1_deg at=ugf_hz
meas ac phase_line_deg find loop2_deg at=ugf_line_hz
meas ac gain_3k_db find loop1_db at=3k
let pm_deg = 180 + phase_deg
let pm_line_deg = 180 + phase_line_deg
print pm_deg pm_line_deg
.endc

.end
