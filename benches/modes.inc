* Sukha-drive modes: calibration, a tone, sleep, standby with a tone at the input, wake, reset in operation
* The deck sets dvdd_delay.
.include ../circuit/sukha_core.spice

.param rload=32

* codec output: a 20 kHz tone in operation, then 0.8 V peak at 10 kHz in standby, each one whole period
bsource insource 0 V = v(vmid) - (time > 45u && time < 95u ? 0.8 * sin(1.2566370614e5 * (time - 45u)) : 0) - (time > 130u && time < 230u ? 0.8 * sin(6.283185307e4 * (time - 130u)) : 0)
rsource insource in 100

* en tied high from power-up, falls at 100 us (sleep) and rises at 240 us (wake)
venunit enunit 0 PWL(0 1 100u 1 100.02u 0 240u 0 240.02u 1)
ben endrive 0 V = v(dvdd) * v(enunit)
* reset released at the end of the ramp, asserted again at 265 us in operation
vrst rstdrive 0 PWL(0 0 10u 0 10.02u {dvdd} 265u {dvdd} 265.02u 0)

.include harness.inc

.save v(out) v(vmid) v(in) v(en) v(rst_n) v(done) v(dvdd) v(vdd) i(vvdd) i(vdvdd)
.save v(xdut.xfb.gate_tap_n) v(xdut.xfb.gate_hold_n)
.tran 20n 290u 0 20n

.control
set wr_singlescale
set wr_vecnames
run
let offset = v(out) - v(vmid)
let supply = -(i(vvdd) + i(vdvdd))
let en = v(en)
let rst = v(rst_n)
let done = v(done)
let input = v(in) - v(vmid)
let tap = v(xdut.xfb.gate_tap_n) / v(vdd)
let hold = v(xdut.xfb.gate_hold_n) / v(vdd)
wrdata modes.dat offset supply en rst done input tap hold

* one analysis only: a second one would reload the logic with no ports
quit
.endc

