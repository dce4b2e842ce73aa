Sukha-drive icmp threshold: the drawn comparator on the sense units of the drawn core, muted as in the search

.include ../circuit/sukha_bias.spice
.include ../circuit/sukha_fb.spice
.include ../circuit/sukha_ota.spice
.include ../circuit/sukha_dac.spice
.include ../circuit/sukha_lvl.spice
.include ../circuit/sukha_sby.spice

* supplies, reference and load
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid vmid 0 {vdd/2}
* vcm from the codec's 2 x 50 kohm divider, with no capacitor as in the benches that calibrate
rvcm vmid vcm 25k
iiref vdd iref 10u
rrefpar vdd iref 100meg
rsource vmid in 100
rload out vmid 32
cload out vmid 100p
vpo vdd vddo 0
vno vsso 0 0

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

* muted, released, DAC ramp at its top step, as during the search
vunmute unmutedrive 0 0
runmute unmutedrive unmute 1k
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

* The core's leaves as sukha_core wires them, with ammeters at sukha_out's sense pins
xbias vdd 0 iref vbn vbng vbnc vbp vbpc ibc sukha_bias
xfb in inn out vdd 0 run holdb u1 u0 vcm sukha_fb
xota vdd 0 vcm inn gp gn out vbn vbnc vbp vbpc sukha_ota
xout 0 vddo vsso gp gn out rp fp rn fn sp_pin sn_pin fpd fnd rpd rnd sukha_out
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
vam_sp sp_pin sp 0
vam_sn sn sn_pin 0
ccmp cmp 0 10f
clive live 0 10f

* Extra replica current, sunk from rpd and sourced into rnd as the DAC's own is. It moves the array
* current, and with it both sense currents, in steps far finer than a code.
.param trim=0
itrim_p rpd 0 dc {trim}
itrim_n vdd rnd dc {trim}

.control
set num_threads=1

* Each trial starts from rest and is latched on the first falling clock edge, as in the search. The sense
* currents are read just before that edge.
set low = -3e-6
set high = 3e-6
alterparam trim = $low
reset
tran 10n 1.2u
meas tran decision find v(cmp) at=1.2u
meas tran supply find v(dvdd) at=1.2u
meas tran sense_p find i(vam_sp) at=0.98u
meas tran sense_n find i(vam_sn) at=0.98u
let decided = decision gt supply / 2
set low_decides = "$&decided"
let sum = sense_p + sense_n
set low_sum = "$&sum"
alterparam trim = $high
reset
tran 10n 1.2u
meas tran decision find v(cmp) at=1.2u
meas tran supply find v(dvdd) at=1.2u
meas tran sense_p find i(vam_sp) at=0.98u
meas tran sense_n find i(vam_sn) at=0.98u
let decided = decision gt supply / 2
set high_decides = "$&decided"
let sum = sense_p + sense_n
set high_sum = "$&sum"

* Bisection of the extra current to 1.5 nA a side, about 0.15 per mille of the sense current. The
* threshold is the mean of the sense sums on either side of the flip, so it is printed only when the
* ends decide low and high as designed.
if $low_decides eq 0 and $high_decides eq 1
  repeat 12
    let middle = ($low + $high) / 2
    set trial = "$&middle"
    alterparam trim = $trial
    reset
    tran 10n 1.2u
    meas tran decision find v(cmp) at=1.2u
    meas tran supply find v(dvdd) at=1.2u
    meas tran sense_p find i(vam_sp) at=0.98u
    meas tran sense_n find i(vam_sn) at=0.98u
    let sum = sense_p + sense_n
    if decision gt supply / 2
      set high = $trial
      set high_sum = "$&sum"
    else
      set low = $trial
      set low_sum = "$&sum"
    end
  end
  let threshold_ua = ($low_sum + $high_sum) / 2 * 1e6
  let threshold_error_pct = 100 * (threshold_ua / 20.3 - 1)
  let trim_ua = ($low + $high) / 2 * 1e6
  print threshold_ua threshold_error_pct trim_ua
else
  echo "icmp_threshold: the latch decides $low_decides with $low_sum A and $high_decides with $high_sum A of sense current, so no threshold lies between"
end
quit
.endc

.end
