Sukha-drive input-referred noise, 20 Hz to 20 kHz

.include ../circuit/sukha_bias.spice
.include ../circuit/sukha_ota.spice
.include ../circuit/sukha_out.spice
.include ../circuit/sukha_fb.spice

* KLU breaks .noise, so the sparse solver is named here
.options sparse

* Supplies and reference
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Rcm vmid vcm 1k
Iref vdd iref 10u

* Driver at the nominal code into 32 ohm || 100 pF
Vin in vmid dc 0 ac 1
Xbias vdd 0 iref vbn vbnc vbp vbpc sukha_bias
Xota vdd 0 vcm inn gp gn out vbn vbnc vbp vbpc sukha_ota
Xout vdd 0 vdd 0 gp gn out rp fp rn fn sp sn sukha_out
Xfb in inn out 0 sukha_fb
Rload out vmid 32
Cload out vmid 100p

* Stand-ins for the DAC at code 10 and the sense holds of the comparator
Ifp fp 0 7u
Ifn vdd fn 7u
Irp rp 0 3u
Irn vdd rn 3u
Esp sp 0 vcm 0 1
Esn sn 0 vcm 0 1

.control
set num_threads=1
op
let iq_ma = 50 * (i(Esp) - i(Esn)) * 1000
print iq_ma

* The closed-loop gain is -1, so the output noise is the input-referred noise
noise v(out) Vin dec 100 20 20k
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
setplot noise1
let vn_1k_nv = onoise_spectrum[170] * 1e9
print vn_1k_nv
.endc

.end
