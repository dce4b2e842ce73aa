"""Block decks of the model. Each is filled with signoff's header and cell netlist for one corner."""

# Sense and replica currents of the P and N sides, read from the comparator's and the DAC's devices
SENSE_P = "@m.xicmp.xpcasc.msky130_fd_pr__pfet_g5v0d10v5[id]"
SENSE_N = "@m.xicmp.xsource_casc.msky130_fd_pr__pfet_g5v0d10v5[id]"
REPLICA_P = " + ".join(
    ["@m.xdac.xfixed_sink.msky130_fd_pr__nfet_g5v0d10v5[id]"]
    + [f"@m.xdac.xsink_switch{bit}.msky130_fd_pr__nfet_g5v0d10v5[id]" for bit in range(5)])
REPLICA_N = " + ".join(
    ["@m.xdac.xfixed_source.msky130_fd_pr__pfet_g5v0d10v5[id]"]
    + [f"@m.xdac.xsource_switch{bit}.msky130_fd_pr__nfet_g5v0d10v5[id]" for bit in range(5)])

SUPPLIES = """vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref vdd iref 10u
rrefpar vdd iref 100meg
xbias vdd 0 iref vbn vbnc vbp vbpc sukha_bias
"""

# trim code as dvdd levels through 1 kohm, into the level shifters
CODE = """.param b4=BIT4 b3=BIT3 b2=BIT2 b1=BIT1 b0=BIT0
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
xlvl4 vdd dvdd 0 d4 t4 sukha_lvl
xlvl3 vdd dvdd 0 d3 t3 sukha_lvl
xlvl2 vdd dvdd 0 d2 t2 sukha_lvl
xlvl1 vdd dvdd 0 d1 t1 sukha_lvl
xlvl0 vdd dvdd 0 d0 t0 sukha_lvl
"""

# Output core with the comparator and DAC that load it, and ammeters in the array supply pins
STAGE = """xout 0 vddo vsso gp gn out rp fp rn fn sp sn sukha_out
xicmp vdd dvdd 0 vcm sp sn vbn clk cmp sukha_icmp
xdac vdd 0 vbn t4 t3 t2 t1 t0 rp fp rn fn sukha_dac
ccmp cmp 0 10f
vpo vdd vddo 0
vno vsso 0 0
"""

# The whole channel as the core wires it, with a 0 V source between the output and the feedback
# block. It is a short for DC and transients and breaks the loop for AC.
CORE = """vmid vmid 0 {vdd/2}
* vcm from the codec's 2 x 50 kohm divider, decoupled as on a board
rvcm vmid vcm 25k
cvcm vcm 0 1u
vsignal signal vmid SIGNAL
rsource signal in 100
rload out vmid 32
cload out vmid 100p

.param calibrated=CALIBRATED
vdone donedrive 0 {dvdd*calibrated}
rdone donedrive done_in 1k
xlvldone vdd dvdd 0 done_in run sukha_lvl

vclk clkdrive 0 CLOCK
rclk clkdrive clk 1k

xfb in inn fb vdd 0 run sukha_fb
vinj fb out dc 0 ac 1
xota vdd 0 vcm inn gp gn out vbn vbnc vbp vbpc sukha_ota
""" + STAGE

# comparator alone, clock parked high so the latch stays in reset
COMPARATOR = """Sukha-drive model: comparator threshold
.include {header}
.include {netlist}

{supplies}vmid mid 0 {{vdd/2}}
rvcm mid vcm 25k
cvcm vcm 0 1u
vclk clkdrive 0 {{dvdd}}
rclk clkdrive clk 1k
isp vdd sp dc {fixed}
isn sn 0 dc {fixed}
xdut vdd dvdd 0 vcm sp sn vbn clk cmp sukha_icmp
ccmp cmp 0 10f

.control
* P sense current swept with the N one fixed, then the other way round
dc isp {start} {stop} {step}
let difference = v(xdut.pre_a) - v(xdut.pre_b)
meas dc p_crossing when difference=0
print p_crossing
dc isn {start} {stop} {step}
let difference = v(xdut.pre_a) - v(xdut.pre_b)
meas dc n_crossing when difference=0
print n_crossing
quit
.endc
.end
"""

# DAC into the replica stacks of the output core, arrays held off
DAC = """Sukha-drive model: replica currents at each trim bit
.include {header}
.include {netlist}

{supplies}{code}vgp gp 0 {{vdd}}
vgn gn 0 0
vout out 0 {{vdd/2}}
vsp sp 0 {{vdd/2}}
vsn sn 0 {{vdd/2}}
vpo vdd vddo 0
vno vsso 0 0
xout 0 vddo vsso gp gn out rp fp rn fn sp sn sukha_out
xdac vdd 0 vbn t4 t3 t2 t1 t0 rp fp rn fn sukha_dac

.control
op
let replica_p_zero = i(vpo)
let replica_n_zero = i(vno)
print replica_p_zero replica_n_zero
foreach bit 0 1 2 3 4
  alterparam b$bit=1
  reset
  op
  let replica_p_bit$bit = i(vpo)
  let replica_n_bit$bit = i(vno)
  print replica_p_bit$bit replica_n_bit$bit
  alterparam b$bit=0
end
quit
.endc
.end
"""

# whole channel: untrimmed currents at every code, then the trim search on the transistors
SEARCH = """Sukha-drive model: untrimmed currents and the trim search
.include {header}
.include {netlist}

{supplies}{code}{core}
.control
set sense_p = "{sense_p}"
set sense_n = "{sense_n}"
set replica_p = "{replica_p}"
set replica_n = "{replica_n}"

* muted, as during the search, nominal code 01010
op
let array_p = i(vpo) - ($sense_p) - ($replica_p)
let array_n = i(vno) - ($sense_n) - ($replica_n)
let sensed_p = $sense_p
let sensed_n = $sense_n
let replicated_p = $replica_p
let replicated_n = $replica_n
print array_p array_n sensed_p sensed_n replicated_p replicated_n

* untrimmed current at every code, muted
{code_steps}
* Trim search, each trial latched by the comparator on a falling clock edge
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
let iq_trim = (i(vpo) + i(vno) - ($sense_p) - ($sense_n) - ($replica_p) - ($replica_n)) / 2
let code_trim = 16 * (v(d4) gt $threshold) + 8 * (v(d3) gt $threshold) + 4 * (v(d2) gt $threshold) + 2 * (v(d1) gt $threshold) + (v(d0) gt $threshold)
print iq_trim code_trim
quit
.endc
.end
"""

# Whole channel at the calibrated code. The input ramps over 100 us, slowly enough that the output
# stage is static, and far quicker to simulate than a DC sweep of the closed loop.
TRANSFER = """Sukha-drive model: static transfer and loop gain
.include {header}
.include {netlist}

{supplies}{code}{core}
.control
set wr_singlescale
set wr_vecnames
op
let drive_point = (v(gp) + v(gn)) / 2
print drive_point
tran 0.1u 120u
let out_v = v(out) - v(vmid)
let drive = (v(gp) + v(gn)) / 2
wrdata {folder}/transfer.dat out_v drive

* loop gain T = -v(out)/v(fb) at the harmonics of 1 kHz, then over a wide band
ac lin 10 1k 10k
let loop = -v(out) / v(fb)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata {folder}/harmonics.dat loop_real loop_imag
ac dec 50 10 100meg
let loop = -v(out) / v(fb)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata {folder}/loop.dat loop_real loop_imag
quit
.endc
.end
"""

# resistances of the feedback block, unmuted
FEEDBACK = """Sukha-drive model: feedback resistors
.include {header}
.include {netlist}

vvdd vdd 0 {{vdd}}
vrun run 0 {{vdd}}
vin in 0 {{vdd/2 + 0.1}}
vinn inn 0 {{vdd/2}}
vout out 0 {{vdd/2}}
xfb in inn out vdd 0 run sukha_fb

.control
op
let r_in = 0.1 / abs(i(vin))
print r_in
alter vin dc = {{vdd/2}}
alter vout dc = {{vdd/2 + 0.1}}
op
let r_feedback = 0.1 / abs(i(vout))
print r_feedback
quit
.endc
.end
"""

# Amplifier alone as a follower into the load, at the calibrated code. Its input is the vcm pin,
# driven with no resistance so that only the amplifier's own noise is referred to it.
AMPLIFIER_NOISE = """Sukha-drive model: amplifier noise as a follower
.include {header}
.include {netlist}

.options sparse
{supplies}{code}vmid vmid 0 {{vdd/2}}
vsignal vcm vmid dc 0 ac 1
rload out vmid 32
cload out vmid 100p
vclk clkdrive 0 0
rclk clkdrive clk 1k
xota vdd 0 vcm out gp gn out vbn vbnc vbp vbpc sukha_ota
{stage}
.control
set wr_singlescale
set wr_vecnames
op
noise v(out) vsignal dec 50 20 20k
setplot noise1
wrdata {folder}/amplifier_noise.dat inoise_spectrum
quit
.endc
.end
"""

# whole channel .noise at the calibrated code, input driven with no resistance
CHANNEL_NOISE = """Sukha-drive model: channel noise
.include {header}
.include {netlist}

.options sparse
{supplies}{code}vmid vmid 0 {{vdd/2}}
rvcm vmid vcm 25k
cvcm vcm 0 1u
vsignal in vmid dc 0 ac 1
rload out vmid 32
cload out vmid 100p
vdone donedrive 0 {{dvdd}}
rdone donedrive done_in 1k
xlvldone vdd dvdd 0 done_in run sukha_lvl
vclk clkdrive 0 0
rclk clkdrive clk 1k
xfb in inn out vdd 0 run sukha_fb
xota vdd 0 vcm inn gp gn out vbn vbnc vbp vbpc sukha_ota
{stage}
.control
op
noise v(out) vsignal dec 50 20 20k
setplot noise2
let channel_uvrms = inoise_total * 1e6
print channel_uvrms
quit
.endc
.end
"""


def code_lines(code):
    """Trim code sources and level shifters for CODE."""
    text = CODE
    for bit in range(5):
        text = text.replace(f"BIT{bit}", str((code >> bit) & 1))
    return text


def core_lines(calibrated, clocked, signal="dc 0"):
    """The channel, muted (calibrated 0) or not (1), with the comparator clocked or parked low."""
    # first falling edge of the clock at 1 us
    clock = "PULSE(0 {dvdd} 0.5u 20n 20n 480n 1u)" if clocked else "0"
    return (CORE.replace("CALIBRATED", str(int(calibrated))).replace("CLOCK", clock)
            .replace("SIGNAL", signal))


def code_steps(quantity):
    """Control lines that set every trim code in turn and print QUANTITY as iq_CODE."""
    lines = []
    for code in range(32):
        lines += [f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(5)]
        lines += ["reset", "op", f"let iq_{code} = {quantity}", f"print iq_{code}"]
    return "\n".join(lines)


# whole channel at the calibrated code with a sine at the input, for the transistors' own THD
SINE = """Sukha-drive model check: sine through the channel
.include {header}
.include {netlist}

{supplies}{code}{core}
* harmonics near -100 dB need tight tolerances
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

.control
set wr_singlescale
set wr_vecnames
tran 0.2u {stop} 0 0.2u
let out_v = v(out) - v(vmid)
wrdata {folder}/sine.dat out_v
quit
.endc
.end
"""
