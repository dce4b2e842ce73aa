Sukha-drive start-up with 100 mV at the input during the search, then idle at zero input

.include ../circuit/sukha_core.spice

* codec output 100 mV off mid-supply, falling back over 1 us from 32 us, after done
bsource insource 0 V = v(vmid) + 0.1 * max(0, min(1, (33u - time) / 1u))
rsource insource in 100

.include harness.inc

.save v(out) v(vmid) v(vdd) v(dvdd) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vpo) i(vno) i(vvdd)
.save v(xdut.fp) v(xdut.fn)
.save @m.xdut.xdac.xfixed_sink.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xdac.xfixed_source.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.tran 10n 45u

.control
set wr_singlescale
set wr_vecnames
run

* idle window after calibration
let iq = (i(vpo) + i(vno)) / 2
let done = v(done)
let offset = v(out) - v(vmid)
let code = 16 * (v(trim4) gt v(dvdd) / 2) + 8 * (v(trim3) gt v(dvdd) / 2) + 4 * (v(trim2) gt v(dvdd) / 2) + 2 * (v(trim1) gt v(dvdd) / 2) + (v(trim0) gt v(dvdd) / 2)
let sink_headroom = v(xdut.fp) - abs(@m.xdut.xdac.xfixed_sink.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let source_headroom = v(vdd) - v(xdut.fn) - abs(@m.xdut.xdac.xfixed_source.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran iq_a avg iq from=40u to=45u
meas tran idd_a avg i(vvdd) from=40u to=45u
meas tran vos_v avg offset from=40u to=45u
meas tran code_end find code at=44u
meas tran sink_v avg sink_headroom from=40u to=45u
meas tran source_v avg source_headroom from=40u to=45u
let iq_ma = iq_a * 1e3
let idd_ma = -idd_a * 1e3
let vos_mv = vos_v * 1e3
let sink_margin_mv = sink_v * 1e3
let source_margin_mv = source_v * 1e3
print iq_ma code_end

* one analysis only: a second one would reload the logic with no ports
quit
.endc

.end
