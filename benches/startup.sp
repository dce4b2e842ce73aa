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

.save v(out) v(vmid) v(vdd) v(dvdd) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vpo) i(vno) i(vvdd)
.save v(xdut.xdac.sink_leg0) v(xdut.xdac.source_leg0)
.save @m.xdut.xdac.xfixed_sink0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xdac.xfixed_source0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
* sense units and replica stacks, which share the array supply pins
.save @m.xdut.xicmp.xpcasc.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xicmp.xsource_casc.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xdac.xfixed_sink0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xfixed_sink1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xfixed_sink2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xfixed_sink3.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xdac.xfixed_source0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdac.xfixed_source1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdac.xfixed_source2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdac.xfixed_source3.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xdac.xsink_switch0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xsink_switch1.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xdac.xsink_switch2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xsink_switch3.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xdac.xsink_switch4.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xdac.xsource_switch0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xsource_switch1.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xdac.xsource_switch2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xsource_switch3.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xdac.xsource_switch4.msky130_fd_pr__nfet_g5v0d10v5[id]
.tran 10n 55u

.control
set wr_singlescale
set wr_vecnames
run

* Mean of the two 100-unit array currents. The sense units and the replica stacks sit on the
* same supply pins, so their currents, taken from the comparator's and the DAC's devices, come off.
let sense = @m.xdut.xicmp.xpcasc.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xicmp.xsource_casc.msky130_fd_pr__pfet_g5v0d10v5[id]
let replica_p = @m.xdut.xdac.xfixed_sink0.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xfixed_sink1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xfixed_sink2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xfixed_sink3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xsink_switch0.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xsink_switch1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xsink_switch2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xsink_switch3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xsink_switch4.msky130_fd_pr__nfet_g5v0d10v5[id]
let replica_n = @m.xdut.xdac.xfixed_source0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xdac.xfixed_source1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xdac.xfixed_source2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xdac.xfixed_source3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xdac.xsource_switch0.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xsource_switch1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xsource_switch2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xsource_switch3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xsource_switch4.msky130_fd_pr__nfet_g5v0d10v5[id]
let iq = (i(vpo) + i(vno) - sense - replica_p - replica_n) / 2

* idle window after calibration
let done = v(done)
let offset = v(out) - v(vmid)
let code = 16 * (v(trim4) gt v(dvdd) / 2) + 8 * (v(trim3) gt v(dvdd) / 2) + 4 * (v(trim2) gt v(dvdd) / 2) + 2 * (v(trim1) gt v(dvdd) / 2) + (v(trim0) gt v(dvdd) / 2)
let sink_headroom = v(xdut.xdac.sink_leg0) - abs(@m.xdut.xdac.xfixed_sink0.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let source_headroom = v(vdd) - v(xdut.xdac.source_leg0) - abs(@m.xdut.xdac.xfixed_source0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran iq_a avg iq from=48u to=53u
meas tran idd_a avg i(vvdd) from=48u to=53u
meas tran vos_v avg offset from=48u to=53u
meas tran code_end find code at=52u
meas tran sink_v avg sink_headroom from=48u to=53u
meas tran source_v avg source_headroom from=48u to=53u
let iq_ma = iq_a * 1e3
let idd_ma = -idd_a * 1e3
let vos_mv = vos_v * 1e3
let sink_margin_mv = sink_v * 1e3
let source_margin_mv = source_v * 1e3
print iq_ma idd_ma vos_mv code_end sink_margin_mv source_margin_mv
wrdata startup.dat iq done offset

* one analysis only: a second one would reload the logic with no ports
quit
.endc

.end
