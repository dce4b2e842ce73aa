* sukha_icmp: latch threshold found by search, then decisions 0.5% above and below it

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias
iref vdd iref 10u
riref vdd iref 100meg
xbias vdd 0 iref vbn vbng vbnc vbp vbpc ibc sukha_bias

* Standby block released, as in operation, so the bias branches take vbng through its pass. The output
* stage's nets that it holds are parked where it would hold them; released, it leaves them alone.
vrel reldrive 0 {dvdd}
rrel reldrive rel 1k
xsby vdd dvdd 0 vdd 0 rel vbn vbng vbnd vbp vdd 0 vdd 0 holdb live sukha_sby
clive live 0 10f

* reference through 1 kohm
vmid mid 0 {vdd/2}
rcm mid vcm 1k

* Both sense currents at above until the rising edge at 2.5 us, then at below. The search sets both
* to its trial. The falling edges at 2.0 us and 3.0 us latch the two phases.
.param above=10.15u below=10.15u
isp vdd sp pwl(0 {above} 2.5u {above} 2.52u {below})
rsp vdd sp 1000meg
isn sn 0 pwl(0 {above} 2.5u {above} 2.52u {below})
rsn sn 0 1000meg

* 1 MHz clock, rising at 0.5 us and every microsecond after
vclk clk_source 0 pulse(0 {dvdd} 0.5u 20n 20n 480n 1u)
rclk clk_source clk 1k

xdut vdd dvdd 0 vcm sp sn ibc clk cmp sukha_icmp
* logic input and wire
ccmp cmp 0 10f

.control
set num_threads=1

* Threshold search over 9 to 11.5 uA a side, both currents equal. Each trial is clocked as in the
* search and read half a clock after its second falling edge, as the level is read below.
set low = 9e-6
set high = 11.5e-6
alterparam above = $low
alterparam below = $low
reset
tran 1n 2.5u
meas tran decision find v(cmp) at=2.5u
meas tran supply find v(dvdd) at=2.5u
let decided = decision gt supply / 2
set low_decides = "$&decided"
let low_end_pct = 100 * abs(decision) / supply
set low_end_pct = "$&low_end_pct"
alterparam above = $high
alterparam below = $high
reset
tran 1n 2.5u
meas tran decision find v(cmp) at=2.5u
meas tran supply find v(dvdd) at=2.5u
let decided = decision gt supply / 2
set high_decides = "$&decided"
let high_end_pct = 100 * decision / supply
set high_end_pct = "$&high_end_pct"

* Bisection to below 1 nA, which needs the ends to decide low and high as designed. Otherwise the level
* is the worst of the two ends, where the latch decided the wrong way, and no threshold is printed.
if $low_decides eq 0 and $high_decides eq 1
  repeat 12
    let middle = ($low + $high) / 2
    set trial = "$&middle"
    alterparam above = $trial
    alterparam below = $trial
    reset
    tran 1n 2.5u
    meas tran decision find v(cmp) at=2.5u
    meas tran supply find v(dvdd) at=2.5u
    if decision gt supply / 2
      set high = $trial
    else
      set low = $trial
    end
  end

  * 0.5% above and then below the measured threshold
  * every analysis opens a plot of its own, so the threshold is kept in a variable
  let crossing = ($low + $high) / 2
  set crossing = "$&crossing"
  let step_above = 1.005 * crossing
  let step_below = 0.995 * crossing
  set step_above = "$&step_above"
  set step_below = "$&step_below"
  alterparam above = $step_above
  alterparam below = $step_below
  reset
  tran 1n 3.6u
  meas tran cmp_high find v(cmp) at=2.5u
  meas tran cmp_low find v(cmp) at=3.5u
  meas tran supply find v(dvdd) at=2.5u
  let cmp_high_pct = 100 * cmp_high / supply
  let cmp_low_pct = 100 * abs(cmp_low) / supply
  * worst of the two levels, as a share of the full swing
  let level_pct = min(cmp_high_pct, 100 - cmp_low_pct)
  let threshold_ua = 2 * $crossing * 1e6
  print threshold_ua cmp_high_pct cmp_low_pct level_pct
else
  echo "icmp: the latch decides $low_decides at 9 uA and $high_decides at 11.5 uA a side, so no threshold lies between"
  let level_pct = min($high_end_pct, 100 - $low_end_pct)
  print level_pct
end
.endc
.end
