* Sukha-drive bench harness: supplies, load, reference, clock, reset and the logic in the loop

* supplies ramp together over 10 us
vvdd vdd 0 PWL(0 0 10u {vdd})
vdvdd dvdd 0 PWL(0 0 10u {dvdd})

* ammeters in the output-stage supply pins
vpo vdd vddo 0
vno vsso 0 0

* load returns to a stiff mid-supply source that ramps with vdd
emid vmid 0 vdd 0 0.5
rreturn ret vmid 0.1
rload out ret 32
cload out ret 100p
* vcm from the codec's 2 x 50 kohm divider, settled, with no capacitor
rvcm vmid vcm 25k

* reference current
iiref vdd iref 10u
rrefpar vdd iref 100meg

* clock and reset from the codec's dvdd domain, 1 kohm drivers
vclkunit clkunit 0 PULSE(0 1 0.5u 20n 20n 480n 1u)
bclk clkdrive 0 V = v(dvdd) * v(clkunit)
rclk clkdrive clk 1k
vrst rstdrive 0 PWL(0 0 10u 0 10.02u {dvdd})
rrst rstdrive rst_n 1k

xdut vdd vddo dvdd 0 vsso in vcm out iref clk cmp d4 d3 d2 d1 d0 done_in sukha_core
ccmp cmp 0 10f

* calibration logic in Icarus
acalin [clk rst_n cmp] [clk_d rst_n_d cmp_d] calin
.model calin adc_bridge in_low={dvdd/2} in_high={dvdd/2}
acal [clk_d rst_n_d cmp_d] [trim4_d trim3_d trim2_d trim1_d trim0_d done_d] callogic
.model callogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sukha_cal.vvp"]
acalout [trim4_d trim3_d trim2_d trim1_d trim0_d done_d] [trim4 trim3 trim2 trim1 trim0 done] calout
.model calout dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=20n t_fall=20n

* logic output drivers into the level shifters
rd4 trim4 d4 1k
rd3 trim3 d3 1k
rd2 trim2 d2 1k
rd1 trim1 d1 1k
rd0 trim0 d0 1k
rdone done done_in 1k
