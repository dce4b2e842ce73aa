* sukha_icmp: latch decisions 0.5% above and below the threshold

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias
iref vdd iref 10u
riref vdd iref 100meg
xbias vdd 0 iref vbn vbng vbnc vbp vbpc sukha_bias

* Standby block released, as in operation, so the comparator takes vbng through its pass. The output
* stage's nets that it holds are parked where it would hold them; released, it leaves them alone.
vrel reldrive 0 {dvdd}
rrel reldrive rel 1k
xsby vdd dvdd 0 vdd 0 rel vbn vbng vbnd vbp vdd 0 vdd 0 holdb live sukha_sby
clive live 0 10f

* reference through 1 kohm
vmid mid 0 {vdd/2}
rcm mid vcm 1k

* Sense currents at 1.005 x 10.15 uA until the rising edge at 2.5 us, then 0.995 x 10.15 uA.
* The edges at 2.0 us and 3.0 us latch the two phases.
isp vdd sp pwl(0 10.20075u 2.5u 10.20075u 2.52u 10.09925u)
rsp vdd sp 1000meg
isn sn 0 pwl(0 10.20075u 2.5u 10.20075u 2.52u 10.09925u)
rsn sn 0 1000meg

* 1 MHz clock, rising at 0.5 us and every microsecond after
vclk clk_source 0 pulse(0 {dvdd} 0.5u 20n 20n 480n 1u)
rclk clk_source clk 1k

xdut vdd dvdd 0 vcm sp sn vbng clk cmp sukha_icmp
* logic input and wire
ccmp cmp 0 10f

.control
set num_threads=1
tran 1n 3.6u
meas tran cmp_high find v(cmp) at=2.5u
meas tran cmp_low find v(cmp) at=3.5u
meas tran supply find v(dvdd) at=2.5u
let cmp_high_pct = 100 * cmp_high / supply
let cmp_low_pct = 100 * abs(cmp_low) / supply
* worst of the two levels, as a share of the full swing
let level_pct = min(cmp_high_pct, 100 - cmp_low_pct)
print cmp_high_pct cmp_low_pct level_pct
.endc
.end
