* sukha_out alone: array current against 100 times the sense current, at the quiescent point

.param iflo=7.0u itrim=3.0u ibranch=42u

* supplies, with ammeters in the array supply pins
vvdd vdd 0 {vdd}
vpo vdd vddo 0
vno vsso 0 0

* output and sense drains at mid-supply
vout out 0 {vdd/2}
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}

* replica stacks fed as the DAC feeds them at the nominal code
ifp fp 0 {iflo}
irp rp 0 {itrim}
ifn vdd fn {iflo}
irn vdd rn {itrim}

* Floating pair branch as the OTA feeds it. The sink on gn also takes back
* whatever current out carries, which is what the amplifier's loop does at DC:
* the pair is the only path from gp to gn, so the operating point has no output
* current and each array carries the quiescent current.
igp vdd gp {ibranch}
ign gn 0 {ibranch}
fgn 0 gn vout 1

xdut 0 vddo vsso gp gn out rp fp rn fn sp sn sukha_out

.control
op
* each replica unit carries the floating copy's current plus the trim
let replica = @ifp[dc] + @irp[dc]
let p_sense = i(vsp)
let n_sense = -i(vsn)
let p_array = i(vpo) - p_sense - replica
let n_array = i(vno) - n_sense - replica
let p_ratio_err_pct = abs(p_array / (100 * p_sense) - 1) * 100
let n_ratio_err_pct = abs(n_array / (100 * n_sense) - 1) * 100
let p_array_ma = p_array * 1e3
let n_array_ma = n_array * 1e3
print p_array_ma n_array_ma p_ratio_err_pct n_ratio_err_pct
.endc
.end
