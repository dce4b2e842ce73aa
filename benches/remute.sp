Sukha-drive re-mute: trim search, operation at the calibrated code, then the mute closes the hold again

.include ../circuit/sukha_core.spice

* supplies, reference and load
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid vmid 0 {vdd/2}
* vcm from the codec's 2 x 50 kohm divider with no capacitor, as in the benches that calibrate
rvcm vmid vcm 25k
iiref vdd iref 10u
rrefpar vdd iref 100meg
rsource vmid in 100
rload out vmid 32
cload out vmid 100p
vpo vdd vddo 0
vno vsso 0 0

* trial code from the search, dvdd levels through 1 kohm
.param b4=1 b3=0 b2=0 b1=0 b0=0
vd4 d4drive 0 {dvdd*b4}
vd3 d3drive 0 {dvdd*b3}
vd2 d2drive 0 {dvdd*b2}
vd1 d1drive 0 {dvdd*b1}
vd0 d0drive 0 {dvdd*b0}
rd4 d4drive d4 1k
rd3 d3drive d3 1k
rd2 d2drive d2 1k
rd1 d1drive d1 1k
rd0 d0drive d0 1k

* Unmute from the logic: low through the search, then high from the start of operation until the
* re-mute, which the logic gives on a rising clock edge as a sleep or a reset in operation does.
.param calibrated=0 remute=2.5u
vunmute unmutedrive 0 pwl(0 {dvdd*calibrated} {remute} {dvdd*calibrated} {remute + 20n} 0)
runmute unmutedrive unmute 1k

* released, DAC ramp at its top step
vrel reldrive 0 {dvdd}
rrel reldrive rel 1k
vramp3 ramp3drive 0 {dvdd}
vramp2 ramp2drive 0 {dvdd}
vramp1 ramp1drive 0 {dvdd}
vramp0 ramp0drive 0 {dvdd}
rramp3 ramp3drive ramp3 1k
rramp2 ramp2drive ramp2 1k
rramp1 ramp1drive ramp1 1k
rramp0 ramp0drive ramp0 1k

* comparator clock, first falling edge at 1 us, running through operation
vclk clkdrive 0 PULSE(0 {dvdd} 0.5u 20n 20n 480n 1u)
rclk clkdrive clk 1k

xdut vdd vddo dvdd 0 vsso in vcm out iref clk cmp d4 d3 d2 d1 d0 rel ramp3 ramp2 ramp1 ramp0 unmute live sukha_core
* logic inputs
ccmp cmp 0 10f
clive live 0 10f

.save v(out) v(vmid) v(vdd) v(cmp) v(dvdd) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.inn) v(xdut.xfb.hold) v(xdut.xfb.hold_gate_n)

.control

* trim search, each trial latched on the first falling clock edge
foreach bit 4 3 2 1 0
  alterparam b$bit=1
  reset
  tran 10n 1.2u
  meas tran decision find v(cmp) at=1.2u
  meas tran supply find v(dvdd) at=1.2u
  let half = supply / 2
  set threshold = $&half
  if decision gt $threshold
    alterparam b$bit=0
  end
end

* Operation at the calibrated code from its operating point, then the re-mute at 2.5 us.
* In operation the keeper holds the hold capacitor to inn's side of the mute through 20 kohm, so the
* leakage that it sees moves it by a fixed amount within microseconds and no further. The operating
* point at the corner's temperature is therefore the hold after the longest operation.
alterparam calibrated=1
reset
tran 10n 10.5u
let distance = abs(v(xdut.xfb.hold) - v(xdut.inn))
meas tran hold_start find distance at=2.5u
meas tran out_start find v(out) at=2.5u
meas tran supply_vdd find v(vdd) at=2.5u
let half_vdd = supply_vdd / 2
set half_vdd = $&half_vdd
meas tran gate_closing when v(xdut.xfb.hold_gate_n)=$half_vdd rise=1
let after = time ge 2.5e-6
let hold_mv = 1e3 * vecmax(distance * after)
let out_step_mv = 1e3 * vecmax(abs(v(out) - out_start) * after)
let hold_start_uv = hold_start * 1e6
let vos_mv = 1e3 * (out_start - v(vmid)[0])
let code_trim = 16 * (v(d4)[0] gt $threshold) + 8 * (v(d3)[0] gt $threshold) + 4 * (v(d2)[0] gt $threshold) + 2 * (v(d1)[0] gt $threshold) + (v(d0)[0] gt $threshold)
print code_trim vos_mv hold_start_uv gate_closing hold_mv out_step_mv
quit
.endc

.end
