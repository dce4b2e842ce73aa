Sukha-drive calibration logic in the loop with a behavioural current comparator

.param dvdd = 1.8
* untrimmed error of the output current; +10% ends the search at code 7
.param untrimmed = 0.1

vdvdd dvdd 0 {dvdd}
vclk clk 0 PULSE(0 {dvdd} 0.5u 20n 20n 480n 1u)
vrst rst_n 0 PWL(0 0 10u 0 10.02u {dvdd})

* logic inputs
acal_in [clk rst_n cmp] [clk_d rst_n_d cmp_d] cal_in
.model cal_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* sukha_cal in Icarus; vector bits go MSB first, in the module's port order
acal [clk_d rst_n_d cmp_d] [trim4_d trim3_d trim2_d trim1_d trim0_d done_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sukha_cal.vvp"]

* logic outputs
acal_out [trim4_d trim3_d trim2_d trim1_d trim0_d done_d] [trim4 trim3 trim2 trim1 trim0 done] cal_out
.model cal_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=20n t_fall=20n

* Current of the trimmed output stage against the reference 1.5% high, in mA.
* The tanh keeps the comparator continuous while the trim lines slew.
bcmp cmp 0 V = {dvdd} * (1 + tanh(((1 + {untrimmed}) * (7.0 + 0.3 * (16 * v(trim4) + 8 * v(trim3)
+ + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / {dvdd}) / 10 - 1.015) / 0.002)) / 2

.tran 10n 40u

.meas tran done_time when v(done)={dvdd/2} rise=1
.meas tran done_us param='done_time * 1e6'
* rising clock edges from the ramp start up to done
.meas tran done_cycles param='floor(done_us + 0.5)'
.meas tran trim4_end find v(trim4) at=39.9u
.meas tran trim3_end find v(trim3) at=39.9u
.meas tran trim2_end find v(trim2) at=39.9u
.meas tran trim1_end find v(trim1) at=39.9u
.meas tran trim0_end find v(trim0) at=39.9u
.meas tran trim_code param='16 * (trim4_end > dvdd / 2) + 8 * (trim3_end > dvdd / 2) + 4 * (trim2_end > dvdd / 2) + 2 * (trim1_end > dvdd / 2) + (trim0_end > dvdd / 2)'

.end
