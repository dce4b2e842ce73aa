Sukha-drive start-up: supply ramp, calibration, then idle at zero input

.include ../circuit/sukha_core.spice

* codec output at zero signal
rsource vmid in 100

.include harness.inc

.save v(out) v(vmid) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vpo) i(vno) i(vvdd)
.save v(xdut.fp) v(xdut.fn) v(vdd)
.tran 10n 45u

* idle window after calibration
.meas tran iq_a avg par('(i(vpo) + i(vno)) / 2') from=40u to=45u
.meas tran iq_ma param='iq_a * 1e3'
.meas tran idd_a avg i(vvdd) from=40u to=45u
.meas tran idd_ma param='-idd_a * 1e3'
.meas tran vos_v avg par('v(out) - v(vmid)') from=40u to=45u
.meas tran vos_mv param='vos_v * 1e3'
.meas tran code_end find par('16 * (v(trim4) > dvdd / 2) + 8 * (v(trim3) > dvdd / 2) + 4 * (v(trim2) > dvdd / 2) + 2 * (v(trim1) > dvdd / 2) + (v(trim0) > dvdd / 2)') at=44u
.meas tran fp_v avg v(xdut.fp) from=40u to=45u
.meas tran fn_v avg par('v(vdd) - v(xdut.fn)') from=40u to=45u

.control
set wr_singlescale
set wr_vecnames
run
let iq = (i(vpo) + i(vno)) / 2
let done = v(done)
wrdata startup.dat iq done
.endc

.end
