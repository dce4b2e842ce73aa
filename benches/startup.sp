Sukha-drive start-up: supply ramp, calibration, then idle at zero input

.include ../circuit/sukha_core.spice

.param rload=32
.param dvdd_delay=0

* codec output at zero signal
rsource vmid in 100

* en tied high, reset released at the end of the ramp
ben endrive 0 V = v(dvdd)
vrst rstdrive 0 PWL(0 0 10u 0 10.02u {dvdd})

.include harness.inc

.save v(out) v(vmid) v(vdd) v(dvdd) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vvdd)
* ammeters at sukha_out's pins
.save i(v.xdut.vam_vddo) i(v.xdut.vam_vsso) i(v.xdut.vam_sp) i(v.xdut.vam_sn)
.save i(v.xdut.vam_rp) i(v.xdut.vam_fp) i(v.xdut.vam_rn) i(v.xdut.vam_fn)
.save i(v.xdut.vam_rpd) i(v.xdut.vam_fpd) i(v.xdut.vam_rnd) i(v.xdut.vam_fnd)
.tran 20n 55u 0 20n

.control
set wr_singlescale
set wr_vecnames
run

* mean of the two 100-unit array currents
.include array_current.inc

* idle window after calibration
let done = v(done)
let offset = v(out) - v(vmid)
let code = 16 * (v(trim4) gt v(dvdd) / 2) + 8 * (v(trim3) gt v(dvdd) / 2) + 4 * (v(trim2) gt v(dvdd) / 2) + 2 * (v(trim1) gt v(dvdd) / 2) + (v(trim0) gt v(dvdd) / 2)
meas tran iq_a avg iq from=48u to=53u
meas tran idd_a avg i(vvdd) from=48u to=53u
meas tran vos_v avg offset from=48u to=53u
meas tran code_end find code at=52u
let iq_ma = iq_a * 1e3
let idd_ma = -idd_a * 1e3
let vos_mv = vos_v * 1e3
print iq_ma idd_ma vos_mv code_end
wrdata startup.dat iq done offset

* one analysis only: a second one would reload the logic with no ports
quit
.endc

.end
