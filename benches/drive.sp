Sukha-drive drive: calibration, then a 10 kHz sine of 1.6 Vpp at the output into 32 ohm || 100 pF

.include ../circuit/sukha_core.spice

.param rload=32
.param dvdd_delay=0

* codec output: mid-supply, then 0.8 V peak at 10 kHz from 40 us
* The tracking is taken over the one period from 60 us.
bsource insource 0 V = v(vmid) - (time > 40u ? 0.8 * sin(6.283185307e4 * (time - 40u)) : 0)
rsource insource in 100

* en tied high, reset released at the end of the ramp
ben endrive 0 V = v(dvdd)
vrst rstdrive 0 PWL(0 0 10u 0 10.02u {dvdd})

.include harness.inc

.save v(out) v(in) v(vcm) v(done)
.tran 20n 162u 0 20n

.meas tran done_at when v(done)={dvdd/2} rise=1
.meas tran out_pp pp v(out) from=60u to=160u

.control
set wr_singlescale
set wr_vecnames
run
let out = v(out)
let vin = v(in)
let vcm = v(vcm)
wrdata drive.dat out vin vcm

* one analysis only
quit
.endc

.end
