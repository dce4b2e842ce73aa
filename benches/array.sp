Sukha-drive array: sense ratio of the drawn output core in the driver, unmuted at the nominal code

.include ../circuit/sukha_core.spice
.include ../circuit/sukha_bias.spice
.include ../circuit/sukha_fb.spice
.include ../circuit/sukha_ota.spice
.include ../circuit/sukha_icmp.spice
.include ../circuit/sukha_dac.spice
.include ../circuit/sukha_lvl.spice
.include ../circuit/sukha_sby.spice

* supplies, reference and load
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid vmid 0 {vdd/2}
* vcm from the codec's 2 x 50 kohm divider, settled, with no capacitor
rvcm vmid vcm 25k
iiref vdd iref 10u
rrefpar vdd iref 100meg
rload out vmid 32
cload out vmid 100p

* array supply pins on the rails
vpo vdd vddo 0
vno vsso 0 0

* codec output at zero signal
rsource vmid in 100

* nominal code 01010, dvdd levels through 1 kohm
vd4 d4drive 0 0
vd3 d3drive 0 {dvdd}
vd2 d2drive 0 0
vd1 d1drive 0 {dvdd}
vd0 d0drive 0 0
rd4 d4drive d4 1k
rd3 d3drive d3 1k
rd2 d2drive d2 1k
rd1 d1drive d1 1k
rd0 d0drive d0 1k

* Clock parked high, so the latch rests in reset with its tail off and the operating point has no
* deciding latch in it. The level reaches neither sp nor sn.
vclk clkdrive 0 {dvdd}
rclk clkdrive clk 1k

* In operation: released, DAC ramp at its top step and the input not muted. This is the state in which
* the calibrated quiescent current is measured.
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
vunmute unmutedrive 0 {dvdd}
runmute unmutedrive unmute 1k

xdut vdd vddo dvdd 0 vsso in vcm out iref clk cmp d4 d3 d2 d1 d0 rel ramp3 ramp2 ramp1 ramp0 unmute live sukha_core
* logic inputs
ccmp cmp 0 10f
clive live 0 10f

.control
op

* array currents and their ratios
.include array_current.inc
let p_sense = i(v.xdut.vam_sp)
let n_sense = i(v.xdut.vam_sn)
let p_ratio_pct = (array_p / (100 * p_sense) - 1) * 100
let n_ratio_pct = (array_n / (100 * n_sense) - 1) * 100
let p_ratio_err_pct = abs(p_ratio_pct)
let n_ratio_err_pct = abs(n_ratio_pct)
let p_array_ma = array_p * 1e3
let n_array_ma = array_n * 1e3

* sense drains against out
let sp_out_mv = (v(xdut.sp) - v(out)) * 1e3
let sn_out_mv = (v(xdut.sn) - v(out)) * 1e3
let out_mv = (v(out) - v(vmid)) * 1e3
print p_array_ma n_array_ma p_ratio_pct n_ratio_pct p_ratio_err_pct n_ratio_err_pct sp_out_mv sn_out_mv out_mv
quit
.endc

.end
