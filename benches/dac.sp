Sukha-drive dac: untrimmed array current at every code of the trim word, muted, and its steps

.include ../circuit/sukha_core.spice
.include ../circuit/sukha_bias.spice
.include ../circuit/sukha_fb.spice
.include ../circuit/sukha_ota.spice
.include ../circuit/sukha_icmp.spice
.include ../circuit/sukha_lvl.spice
.include ../circuit/sukha_sby.spice

* supplies, reference and load
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid vmid 0 {vdd/2}
* vcm from the codec's 2 x 50 kohm divider, decoupled as on a board
rvcm vmid vcm 25k
cvcm vcm 0 1u
iiref vdd iref 10u
rrefpar vdd iref 100meg
rsource vmid in 100
rload out vmid 32
cload out vmid 100p

* array supply pins on the rails
vpo vdd vddo 0
vno vsso 0 0

* trim word, dvdd levels through 1 kohm
.param b4=0 b3=0 b2=0 b1=0 b0=0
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

* Released with the ramp at its top step and the input muted, as during the search. The clock is
* parked high, so the latch rests in reset and no deciding latch sits in the operating point.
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
vunmute unmutedrive 0 0
runmute unmutedrive unmute 1k
vclk clkdrive 0 {dvdd}
rclk clkdrive clk 1k

xdut vdd vddo dvdd 0 vsso in vcm out iref clk cmp d4 d3 d2 d1 d0 rel ramp3 ramp2 ramp1 ramp0 unmute live sukha_core
* logic inputs
ccmp cmp 0 10f
clive live 0 10f

.control

* array currents at sukha_out's pins, less the sense and replica currents
set array_p = "i(v.xdut.vam_vddo) - i(v.xdut.vam_sp) - i(v.xdut.vam_rp) - i(v.xdut.vam_fp) - i(v.xdut.vam_rpd) - i(v.xdut.vam_fpd)"
set array_n = "i(v.xdut.vam_vsso) - i(v.xdut.vam_sn) - i(v.xdut.vam_rn) - i(v.xdut.vam_fn) - i(v.xdut.vam_rnd) - i(v.xdut.vam_fnd)"

* Every code in turn. A step is the change from the code below, as a percentage of 1 mA.
set step_min = 1e9
set step_max = -1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let word = $code
  foreach bit 4 3 2 1 0
    let weight = 2 ^ $bit
    let level = floor(word / weight) - 2 * floor(word / (2 * weight))
    set level = "$&level"
    alterparam b$bit=$level
  end
  reset
  op
  let iq_code{$code}_ma = (($array_p) + ($array_n)) / 2 * 1e3
  print iq_code{$code}_ma
  let iq_now = iq_code{$code}_ma
  if $code gt 0
    let step = (iq_now - $iq_below) * 100
    if step lt $step_min
      set step_min = "$&step"
      set step_min_code = $code
    end
    if step gt $step_max
      set step_max = "$&step"
      set step_max_code = $code
    end
  end
  set iq_below = "$&iq_now"
end

* the code above each step's end, so the least step runs from step_min_code - 1
let step_min_pct = $step_min
let step_max_pct = $step_max
let step_min_code = $step_min_code
let step_max_code = $step_max_code
print step_min_pct step_min_code step_max_pct step_max_code
quit
.endc

.end
