* Sukha-drive modes: calibration, a tone, sleep, standby with a tone at the input, wake, reset in operation
* The deck sets dvdd_delay, by which dvdd lags vdd at power-up. The codec releases rst_n once both
* supplies are up, so reset and every later event move with it.
.include ../circuit/sukha_core.spice

.param rload=32

* codec output: one period of a 20 kHz tone in operation, then in standby half a period of 10 kHz at 0.8 V
* peak, which holds both its steepest slopes and its peak
bsource insource 0 V = v(vmid) - (time > 40u + dvdd_delay && time < 90u + dvdd_delay ? 0.8 * sin(1.2566370614e5 * (time - 40u - dvdd_delay)) : 0) - (time > 125u + dvdd_delay && time < 175u + dvdd_delay ? 0.8 * sin(6.283185307e4 * (time - 125u - dvdd_delay)) : 0)
rsource insource in 100

* en tied high from power-up, falls at 95 us (sleep) and rises at 180 us (wake), each later by dvdd_delay
venunit enunit 0 PWL(0 1 {95u + dvdd_delay} 1 {95.02u + dvdd_delay} 0 {180u + dvdd_delay} 0 {180.02u + dvdd_delay} 1)
ben endrive 0 V = v(dvdd) * v(enunit)
* reset released at the end of the ramp, asserted again at 205 us in operation, each later by dvdd_delay
vrst rstdrive 0 PWL(0 0 {10u + dvdd_delay} 0 {10.02u + dvdd_delay} {dvdd} {205u + dvdd_delay} {dvdd} {205.02u + dvdd_delay} 0)

.include harness.inc

.save v(out) v(vmid) v(in) v(en) v(rst_n) v(done) v(dvdd) v(vdd) i(vvdd) i(vdvdd)
.save v(xdut.xfb.tap_gate_n) v(xdut.xfb.hold_gate_n)
.tran 20n {226u + dvdd_delay} 0 20n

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
let tap = v(xdut.xfb.tap_gate_n)
let hold = v(xdut.xfb.hold_gate_n)
let vdd = v(vdd)
wrdata modes.dat offset supply en rst done input tap hold vdd

* one analysis only: a second one would reload the logic with no ports
quit
.endc

