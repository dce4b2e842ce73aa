Sukha-drive loop: trim search on the core, then loop gain into 32 ohm and 10 kohm, each with 100 pF, muted and not

.include ../circuit/sukha_core.spice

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

* unmute from the logic, low while the search runs
.param calibrated=0
vunmute unmutedrive 0 {dvdd*calibrated}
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

* comparator clock, first falling edge at 1 us
vclk clkdrive 0 PULSE(0 {dvdd} 0.5u 20n 20n 480n 1u)
rclk clkdrive clk 1k

* The core's leaves, with the injection source between the output and the feedback block.
* The mute's tap switch also meets the output through this source, so it breaks every path back to inn,
* muted or not, and the block's kohms face the output stage's few ohms.
xbias vdd 0 iref vbn vbng vbnc vbp vbpc ibc sukha_bias
xfb in inn fb vdd 0 run holdb u1 u0 vcm sukha_fb
vinj fb out dc 0 ac 1
xota vdd 0 vcm inn gp gn out vbn vbnc vbp vbpc sukha_ota
xout 0 vddo_pin vsso_pin gp gn out rp_pin fp_pin rn_pin fn_pin sp_pin sn_pin fpd_pin fnd_pin rpd_pin rnd_pin sukha_out
xicmp vdd dvdd 0 vcm sp sn ibc clk cmp sukha_icmp
xdac vdd 0 vbnd vcm t4 t3 t2 t1 t0 u3 u2 u1 u0 rp fp rn fn rpd rnd fpd fnd sukha_dac
xlvl4 vdd dvdd 0 d4 t4 sukha_lvl
xlvl3 vdd dvdd 0 d3 t3 sukha_lvl
xlvl2 vdd dvdd 0 d2 t2 sukha_lvl
xlvl1 vdd dvdd 0 d1 t1 sukha_lvl
xlvl0 vdd dvdd 0 d0 t0 sukha_lvl
xlvlunmute vdd dvdd 0 unmute run sukha_lvl
xsby vdd dvdd 0 vddo vsso rel vbn vbng vbnd vbp gp gn fp fn holdb live sukha_sby
xlvlramp3 vdd dvdd 0 ramp3 u3 sukha_lvl
xlvlramp2 vdd dvdd 0 ramp2 u2 sukha_lvl
xlvlramp1 vdd dvdd 0 ramp1 u1 sukha_lvl
xlvlramp0 vdd dvdd 0 ramp0 u0 sukha_lvl
* ammeters at sukha_out's pins, as the core has them
vam_vddo vddo vddo_pin 0
vam_vsso vsso_pin vsso 0
vam_sp sp_pin sp 0
vam_sn sn sn_pin 0
vam_rp rp_pin rp 0
vam_fp fp_pin fp 0
vam_rn rn rn_pin 0
vam_fn fn fn_pin 0
vam_fpd fpd_pin fpd 0
vam_fnd fnd fnd_pin 0
vam_rpd rpd_pin rpd 0
vam_rnd rnd rnd_pin 0
* logic inputs
ccmp cmp 0 10f
clive live 0 10f

* the board's array supply path
.param rsupply=1m
vpo vdd pdrop 0
rpo pdrop vddo {rsupply}
vno ndrop 0 0
rno vsso ndrop {rsupply}

.control

* Array currents at sukha_out's pins. The sense units and the replica stacks share the array supply
* pins, so their currents come off. A new replica port adds one term to its side.
set array_p = "i(vam_vddo) - i(vam_sp) - i(vam_rp) - i(vam_fp) - i(vam_rpd) - i(vam_fpd)"
set array_n = "i(vam_vsso) - i(vam_sn) - i(vam_rn) - i(vam_fn) - i(vam_rnd) - i(vam_fnd)"

* untrimmed current at codes 0, 10 and 31
foreach code 0 10 31
  foreach bit 4 3 2 1 0
    alterparam b$bit=0
  end
  if $code eq 10
    alterparam b3=1
    alterparam b1=1
  end
  if $code eq 31
    foreach bit 4 3 2 1 0
      alterparam b$bit=1
    end
  end
  reset
  op
  let iq_code{$code}_ma = (($array_p) + ($array_n)) / 2 * 1e3
  let value = iq_code{$code}_ma
  set iq_code_$code = "$&value"
end

* Trim search, each trial latched by the transistor comparator on a falling clock edge.
* It runs first with 1 ohm in each array supply path and then without, which leaves the
* calibrated point for the loop gain.
foreach path 1 1m
  alterparam rsupply=$path
  alterparam calibrated=0
  foreach bit 4 3 2 1 0
    alterparam b$bit=0
  end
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

  * calibrated point, input no longer muted
  alterparam calibrated=1
  reset
  op
  let iq_trim_ma = (($array_p) + ($array_n)) / 2 * 1e3
  let code_trim = 16 * (v(d4) gt $threshold) + 8 * (v(d3) gt $threshold) + 4 * (v(d2) gt $threshold) + 2 * (v(d1) gt $threshold) + (v(d0) gt $threshold)
  set iq_trim_$path = "$&iq_trim_ma"
  set code_trim_$path = "$&code_trim"
end
* The drop's own shift of the calibrated current, free of the code steps. The search holds the sense
* current at the reference, so the calibrated current moves with the array's current over its sense
* current. The two searches above can land a code apart when the current sits on a code's edge, which
* says nothing of the drop.
let ratio_plain = (($array_p) + ($array_n)) / (i(vam_sp) + i(vam_sn))
set ratio_plain = "$&ratio_plain"
alterparam rsupply=1
reset
op
let ratio_drop = (($array_p) + ($array_n)) / (i(vam_sp) + i(vam_sn))
let shift = 100 * abs(ratio_drop / $ratio_plain - 1)
set supply_shift = "$&shift"
alterparam rsupply=1m
reset
op

let iq_code0_ma = $iq_code_0
let iq_code10_ma = $iq_code_10
let iq_code31_ma = $iq_code_31
let iq_trim_ma = $iq_trim_1m
let code_trim = $code_trim_1m
let iq_trim_supply_ma = $iq_trim_1
let code_trim_supply = $code_trim_1
let supply_shift_pct = $supply_shift
let vos_mv = (v(out) - v(vmid)) * 1e3
print iq_code0_ma iq_code10_ma iq_code31_ma
print iq_trim_ma code_trim iq_trim_supply_ma code_trim_supply supply_shift_pct vos_mv

* loop gain T = -v(out)/v(fb), 32 ohm || 100 pF
ac dec 50 10 1g
let loop = -v(out) / v(fb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
meas ac gain_3k_db find loop_db at=3k
let pm_deg = 180 + phase_deg
print pm_deg gain_3k_db
set wr_singlescale
set wr_vecnames
wrdata loop_ac.dat loop_db loop_deg

* line load, 10 kohm || 100 pF
alter rload 10k
op
ac dec 50 10 1g
let loop_line = -v(out) / v(fb)
let loop_line_db = db(loop_line)
let loop_line_deg = 180 / pi * cph(loop_line)
meas ac ugf_line_hz when loop_line_db=0 fall=1
meas ac phase_line_deg find loop_line_deg at=ugf_line_hz
let pm_line_deg = 180 + phase_line_deg
print pm_line_deg

* muted, as during the search
alterparam calibrated=0
reset
alter rload 32
op
let vos_mute_mv = (v(out) - v(vmid)) * 1e3
print vos_mute_mv
ac dec 50 10 1g
let loop_mute = -v(out) / v(fb)
let loop_mute_db = db(loop_mute)
let loop_mute_deg = 180 / pi * cph(loop_mute)
meas ac ugf_mute_hz when loop_mute_db=0 fall=1
meas ac phase_mute_deg find loop_mute_deg at=ugf_mute_hz
let pm_mute_deg = 180 + phase_mute_deg
print pm_mute_deg

* muted, line load
alter rload 10k
op
ac dec 50 10 1g
let loop_mute_line = -v(out) / v(fb)
let loop_mute_line_db = db(loop_mute_line)
let loop_mute_line_deg = 180 / pi * cph(loop_mute_line)
meas ac ugf_mute_line_hz when loop_mute_line_db=0 fall=1
meas ac phase_mute_line_deg find loop_mute_line_deg at=ugf_mute_line_hz
let pm_mute_line_deg = 180 + phase_mute_line_deg
print pm_mute_line_deg

* vcm with no board capacitor, line load, muted and calibrated
alter cvcm 1f
op
ac dec 50 10 1g
let loop_bare_mute = -v(out) / v(fb)
let loop_bare_mute_db = db(loop_bare_mute)
let loop_bare_mute_deg = 180 / pi * cph(loop_bare_mute)
meas ac ugf_bare_mute_hz when loop_bare_mute_db=0 fall=1
meas ac phase_bare_mute_deg find loop_bare_mute_deg at=ugf_bare_mute_hz
let pm_bare_mute = 180 + phase_bare_mute_deg
set pm_bare_mute = "$&pm_bare_mute"
alterparam calibrated=1
reset
alter cvcm 1f
alter rload 10k
op
ac dec 50 10 1g
let loop_bare = -v(out) / v(fb)
let loop_bare_db = db(loop_bare)
let loop_bare_deg = 180 / pi * cph(loop_bare)
meas ac ugf_bare_hz when loop_bare_db=0 fall=1
meas ac phase_bare_deg find loop_bare_deg at=ugf_bare_hz
let pm_vcm_bare_deg = 180 + phase_bare_deg
if pm_vcm_bare_deg gt $pm_bare_mute
  let pm_vcm_bare_deg = $pm_bare_mute
end
print pm_vcm_bare_deg
quit
.endc

.end
