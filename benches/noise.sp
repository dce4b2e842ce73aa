Sukha-drive input-referred noise at the nominal code, 20 Hz to 20 kHz

.include ../circuit/sukha_core.spice

* KLU breaks .noise
.options sparse

* supplies, reference and load
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid vmid 0 {vdd/2}
* vcm from the codec's 2 x 50 kohm divider, decoupled as on a board
rvcm vmid vcm 25k
cvcm vcm 0 1u
iiref vdd iref 10u
rrefpar vdd iref 100meg
rload out vmid 32
cload out vmid 100p
vpo vdd vddo 0
vno vsso 0 0

* input source with no resistance of its own, so only the driver's noise is referred
vin in vmid dc 0 ac 1

* nominal code 01010 and a stopped clock, dvdd levels through 1 kohm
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
vclk clkdrive 0 0
rclk clkdrive clk 1k

* in operation: released, DAC ramp at its top step and the input not muted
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
noise v(out) vin dec 50 20 20k
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat noise1.inoise_spectrum
setplot noise2
let vn_uvrms = inoise_total * 1e6
let vn_out_uvrms = onoise_total * 1e6
print vn_uvrms vn_out_uvrms
quit
.endc

.end
