* Sukha-drive bench harness: supplies, load, reference, clock and the logic in the loop
* The deck defines rstdrive and endrive (dvdd levels) and the parameter dvdd_delay.

* supplies ramp over 10 us, dvdd after vdd by dvdd_delay
vvdd vdd 0 PWL(0 0 10u {vdd})
vdvdd dvdd 0 PWL(0 0 {dvdd_delay + 1n} 0 {dvdd_delay + 10u} {dvdd})

* ammeters in the output-stage supply pins
vpo vdd vddo 0
vno vsso 0 0

* load returns to a stiff mid-supply source that ramps with vdd
emid vmid 0 vdd 0 0.5
rreturn ret vmid 0.1
rload out ret {rload}
cload out ret 100p
* vcm from the codec's 2 x 50 kohm divider, settled, with no capacitor
rvcm vmid vcm 25k

* reference current
iiref vdd iref 10u
rrefpar vdd iref 100meg

* clock, reset and enable from the codec's dvdd domain, 1 kohm drivers
vclkunit clkunit 0 PULSE(0 1 0.5u 20n 20n 480n 1u)
bclk clkdrive 0 V = v(dvdd) * v(clkunit)
rclk clkdrive clk 1k
rrst rstdrive rst_n 1k
ren endrive en 1k

xdut vdd vddo dvdd 0 vsso in vcm out iref clk cmp d4 d3 d2 d1 d0 rel ramp3 ramp2 ramp1 ramp0 unmute live sukha_core
ccmp cmp 0 10f
clive live 0 10f

* calibration and mode logic in Icarus
acalin [clk rst_n en cmp live] [clk_d rst_n_d en_d cmp_d live_d] calin
.model calin adc_bridge in_low={dvdd/2} in_high={dvdd/2}
acal [clk_d rst_n_d en_d cmp_d live_d] [trim4_d trim3_d trim2_d trim1_d trim0_d done_d rel_d ramp3_d ramp2_d ramp1_d ramp0_d unmute_d] callogic
.model callogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sukha_cal.vvp"]
acalout [trim4_d trim3_d trim2_d trim1_d trim0_d done_d rel_d ramp3_d ramp2_d ramp1_d ramp0_d unmute_d] [trim4u trim3u trim2u trim1u trim0u doneu relu ramp3u ramp2u ramp1u ramp0u unmuteu] calout
.model calout dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20n t_fall=20n

* Logic output drivers, 1 kohm each. Their level follows dvdd, since the logic's outputs can't rise
* above its own supply while it ramps.
btrim4 trim4 0 V = v(dvdd) * v(trim4u)
btrim3 trim3 0 V = v(dvdd) * v(trim3u)
btrim2 trim2 0 V = v(dvdd) * v(trim2u)
btrim1 trim1 0 V = v(dvdd) * v(trim1u)
btrim0 trim0 0 V = v(dvdd) * v(trim0u)
bdone donedrive 0 V = v(dvdd) * v(doneu)
brel reldrive 0 V = v(dvdd) * v(relu)
bramp3 ramp3drive 0 V = v(dvdd) * v(ramp3u)
bramp2 ramp2drive 0 V = v(dvdd) * v(ramp2u)
bramp1 ramp1drive 0 V = v(dvdd) * v(ramp1u)
bramp0 ramp0drive 0 V = v(dvdd) * v(ramp0u)
bunmute unmutedrive 0 V = v(dvdd) * v(unmuteu)
rd4 trim4 d4 1k
rd3 trim3 d3 1k
rd2 trim2 d2 1k
rd1 trim1 d1 1k
rd0 trim0 d0 1k
rdone donedrive done 1k
cdone done 0 10f
rrel reldrive rel 1k
rramp3 ramp3drive ramp3 1k
rramp2 ramp2drive ramp2 1k
rramp1 ramp1drive ramp1 1k
rramp0 ramp0drive ramp0 1k
runmute unmutedrive unmute 1k
