Sukha-drive standby into a line load: power-up with en low, then half a period of 0.8 V peak at 10 kHz at the input

.include ../circuit/sukha_core.spice

.param rload=10k
.param dvdd_delay=0

* codec output: half a period of 10 kHz at 0.8 V peak from 20 us, which holds both its steepest slopes and
* its peak
bsource insource 0 V = v(vmid) - (time > 20u && time < 70u ? 0.8 * sin(6.283185307e4 * (time - 20u)) : 0)
rsource insource in 100

* en low throughout, reset released at the end of the ramp
ven endrive 0 0
vrst rstdrive 0 PWL(0 0 10u 0 10.02u {dvdd})

.include harness.inc

.save v(out) v(vmid) v(in) v(en) v(rst_n) v(done) i(vvdd) i(vdvdd)
.tran 20n 75u 0 20n

.control
set wr_singlescale
set wr_vecnames
run
let offset = v(out) - v(vmid)
let supply = -(i(vvdd) + i(vdvdd))
let rst = v(rst_n)
let done = v(done)
let input = v(in) - v(vmid)
wrdata standby.dat offset supply rst done input

* one analysis only: a second one would reload the logic with no ports
quit
.endc

.end
