"""Block decks of the model. Each is filled with signoff's header and cell netlist for one corner."""

import os

from . import fixture

# Pins of sukha_out by side: the array supply, and the sense and replica pins whose currents share it
# with the array. Each has an ammeter vam_<pin> in the core. The replica currents leave through the P
# pins and enter through the N pins, so a new replica pin is one more entry here.
SUPPLY_PIN = {"p": "vddo", "n": "vsso"}
SENSE_PIN = {"p": "sp", "n": "sn"}
REPLICA_PINS = {"p": ("rp", "fp", "rpd", "fpd"), "n": ("rn", "fn", "rnd", "fnd")}


def ammeter(pin, at="xdut."):
    return f"i(v.{at}vam_{pin})"


def currents(at="xdut."):
    """Control lines that set the vectors supply_p, sense_p, replica_p and array_p, and their N
    counterparts, from the ammeters of the core instance AT."""
    lines = []
    for side in "pn":
        replica = " + ".join(ammeter(pin, at) for pin in REPLICA_PINS[side])
        lines += [f"let supply_{side} = {ammeter(SUPPLY_PIN[side], at)}",
                  f"let sense_{side} = {ammeter(SENSE_PIN[side], at)}",
                  f"let replica_{side} = {replica}",
                  f"let array_{side} = supply_{side} - sense_{side} - replica_{side}"]
    return "\n".join(lines) + "\n"


# Supplies and bias, with the standby block released and the DAC ramp at its top step as in
# operation, each driven at dvdd level through 1 kohm
SUPPLIES = """vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref vdd iref 10u
rrefpar vdd iref 100meg
xbias vdd 0 iref vbn vbng vbnc vbp vbpc ibc sukha_bias
vrel reldrive 0 {dvdd}
rrel reldrive rel 1k
xsby vdd dvdd 0 vddo vsso rel vbn vbng vbnd vbp gp gn fp fn holdb live sukha_sby
clive live 0 10f
vramp3 ramp3drive 0 {dvdd}
vramp2 ramp2drive 0 {dvdd}
vramp1 ramp1drive 0 {dvdd}
vramp0 ramp0drive 0 {dvdd}
rramp3 ramp3drive ramp3 1k
rramp2 ramp2drive ramp2 1k
rramp1 ramp1drive ramp1 1k
rramp0 ramp0drive ramp0 1k
xlvlramp3 vdd dvdd 0 ramp3 u3 sukha_lvl
xlvlramp2 vdd dvdd 0 ramp2 u2 sukha_lvl
xlvlramp1 vdd dvdd 0 ramp1 u1 sukha_lvl
xlvlramp0 vdd dvdd 0 ramp0 u0 sukha_lvl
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
STAGE = """xout 0 vddo vsso gp gn out rp fp rn fn sp sn fpd fnd rpd rnd sukha_out
xicmp vdd dvdd 0 vcm sp sn ibc clk cmp sukha_icmp
xdac vdd 0 vbnd vcm t4 t3 t2 t1 t0 u3 u2 u1 u0 rp fp rn fn rpd rnd fpd fnd sukha_dac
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
vunmute unmutedrive 0 {dvdd*calibrated}
runmute unmutedrive unmute 1k
xlvlunmute vdd dvdd 0 unmute run sukha_lvl

vclk clkdrive 0 CLOCK
rclk clkdrive clk 1k

xfb in inn fb vdd 0 run holdb u1 u0 vcm sukha_fb
vinj fb out dc 0 ac 1
xota vdd 0 vcm inn gp gn out vbn vbnc vbp vbpc sukha_ota
""" + STAGE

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

# resistances of the feedback block, released, input break closed and unmuted
FEEDBACK = """Sukha-drive model: feedback resistors
.include {header}
.include {netlist}

vvdd vdd 0 {{vdd}}
vrun run 0 {{vdd}}
vholdb holdb 0 {{vdd}}
vu1 u1 0 {{vdd}}
vu0 u0 0 {{vdd}}
vin in 0 {{vdd/2 + 0.1}}
vinn inn 0 {{vdd/2}}
vout out 0 {{vdd/2}}
vvcm vcm 0 {{vdd/2}}
xfb in inn out vdd 0 run holdb u1 u0 vcm sukha_fb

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
vunmute unmutedrive 0 {{dvdd}}
runmute unmutedrive unmute 1k
xlvlunmute vdd dvdd 0 unmute run sukha_lvl
vclk clkdrive 0 0
rclk clkdrive clk 1k
xfb in inn out vdd 0 run holdb u1 u0 vcm sukha_fb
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


# Decks on the driver's own core (model/fixture.py). The core comes first in each, so that its
# devices take the same mismatch draws as in the driver.

# The driver's board: supplies, codec source and load, vcm through the codec's 25 kohm, the
# reference, and the logic's 1 kohm drivers with the stage released, the DAC ramp at its top step,
# the input muted and the code at 0
BOARD = """xdut vdd vddo dvdd 0 vsso in vcm out iref clk cmp d4 d3 d2 d1 d0 rel ramp3 ramp2 ramp1 ramp0 unmute live {extra} model_core
vvdd vdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
vpo vdd vddo 0
vno vsso 0 0
vmid vmid 0 {{vdd/2}}
rvcm vmid vcm 25k
iiref vdd iref 10u
rrefpar vdd iref 100meg
rsource vmid in 100
rload out vmid 32
cload out vmid 100p
vd4 d4drive 0 0
vd3 d3drive 0 0
vd2 d2drive 0 0
vd1 d1drive 0 0
vd0 d0drive 0 0
rd4 d4drive d4 1k
rd3 d3drive d3 1k
rd2 d2drive d2 1k
rd1 d1drive d1 1k
rd0 d0drive d0 1k
vunmute unmutedrive 0 0
runmute unmutedrive unmute 1k
vrel reldrive 0 {{dvdd}}
rrel reldrive rel 1k
vramp3 ramp3drive 0 {{dvdd}}
vramp2 ramp2drive 0 {{dvdd}}
vramp1 ramp1drive 0 {{dvdd}}
vramp0 ramp0drive 0 {{dvdd}}
rramp3 ramp3drive ramp3 1k
rramp2 ramp2drive ramp2 1k
rramp1 ramp1drive ramp1 1k
rramp0 ramp0drive ramp0 1k
vclk clkdrive 0 {clock}
rclk clkdrive clk 1k
ccmp cmp 0 10f
clive live 0 10f
"""

# Clock parked high, as the array bench parks it. The latch then rests in reset with its tail off, so
# an operating point holds no latch caught halfway through a decision.
PARKED = "{dvdd}"

# first falling edge of the clock at 1 us, as in the driver's search
STROBE = "PULSE(0 {dvdd} 0.5u 20n 20n 480n 1u)"

BLOCK = """Sukha-drive model: {title}
.include {header}
.include {netlist}

{fixture}
{board}
{lines}
.control
{control}
{draws}quit
.endc
.end
"""


# the core's sense drains held at mid-supply, near where the comparator holds them in the driver,
# and test currents into the comparator's own sense inputs
COMPARATOR_LINES = """vsp sp vmid 0
vsn sn vmid 0
isp vdd sp_test dc 9u
isn sn_test 0 dc 9u
"""

# arrays, sense units and floating pair held off
DAC_LINES = """vgp gp vddo 0
vgn gn 0 0
"""

# extra trim currents, sunk from rpd and sourced into rnd as the DAC's own are
STAGE_LINES = """itrim_p rpd 0 dc 0
itrim_n vdd rnd dc 0
"""


def board(extra, clock=PARKED):
    return BOARD.format(extra=" ".join(extra), clock=clock)


def code_alters(code, dvdd):
    """Control lines that put CODE on the logic's drivers."""
    return "\n".join(f"alter vd{bit} dc = {dvdd * (code >> bit & 1):g}" for bit in range(5)) + "\n"


def dac_control(dvdd):
    """Replica currents at code 0 and at each lone bit."""
    lines = [code_alters(0, dvdd), "op", currents(),
             "let replica_p_zero = replica_p", "let replica_n_zero = replica_n",
             "print replica_p_zero replica_n_zero"]
    for bit in range(5):
        lines += [code_alters(1 << bit, dvdd), "op", currents(),
                  f"let replica_p_bit{bit} = replica_p", f"let replica_n_bit{bit} = replica_n",
                  f"print replica_p_bit{bit} replica_n_bit{bit}"]
    return "\n".join(lines) + "\n"


def stage_control(dvdd, trims):
    """Array, sense and copy currents with each pair of extra trim currents (P, N), muted and then
    running."""
    lines = [code_alters(0, dvdd)]
    for mode, unmute in (("muted", 0), ("running", dvdd)):
        lines.append(f"alter vunmute dc = {unmute:g}")
        for index, (trim_p, trim_n) in enumerate(trims):
            lines += [f"alter itrim_p dc = {trim_p:.6g}", f"alter itrim_n dc = {trim_n:.6g}", "op",
                      currents()]
            # the extra trim currents flow through the replica pins' ammeters
            for side in "pn":
                copy, array, sense = (f"{name}_{side}_{mode}{index}" for name in ("copy", "array", "sense"))
                lines += [f"let {copy} = replica_{side}",
                          f"let {array} = array_{side}",
                          f"let {sense} = sense_{side}",
                          f"print {copy} {array} {sense}"]
    return "\n".join(lines) + "\n"


def comparator_control(dvdd, code, fixed, low, high, steps):
    """Latched decisions: each sense current in turn, the other at FIXED, searched by bisection
    between LOW and HIGH. Each trial starts from rest and is latched on the first falling clock edge.

    Every analysis opens a plot of its own, so the search keeps its bounds in variables."""
    half = f"{dvdd / 2:g}"
    lines = [code_alters(code, dvdd), f"alter isp dc = {fixed:g}", f"alter isn dc = {fixed:g}"]
    for side, source in (("p", "isp"), ("n", "isn")):
        def trial(value):
            return [f"alter {source} dc = {value}", "tran 10n 1.2u", "meas tran decision find v(cmp) at=1.2u"]
        lines += [*trial(f"{low:g}"), f"let {side}_low_high = decision gt {half}", f"print {side}_low_high",
                  *trial(f"{high:g}"), f"let {side}_high_high = decision gt {half}", f"print {side}_high_high",
                  f'set high_end = "$&{side}_high_high"',
                  f"set lo = {low:g}", f"set hi = {high:g}",
                  f"repeat {steps}", "let middle = ($lo + $hi) / 2", 'set trial = "$&middle"',
                  *trial("$trial"),
                  f"if (decision gt {half}) eq $high_end", "set hi = $trial", "else", "set lo = $trial",
                  "end", "end",
                  f"let {side}_crossing = ($lo + $hi) / 2", f"print {side}_crossing",
                  f"alter {source} dc = {fixed:g}"]
    return "\n".join(lines) + "\n"


def held_control(dvdd, code, points):
    """Mean array current at CODE, unmuted, at each point (name, vdd, temp) in turn, all in one run."""
    lines = [code_alters(code, dvdd), f"alter vunmute dc = {dvdd:g}"]
    for name, vdd, temp in points:
        lines += [f"alter vvdd dc = {vdd:g}", f"alter vmid dc = {vdd / 2:g}", f"option temp = {temp:g}",
                  "op", currents(), f"let iq_{name} = (array_p + array_n) / 2", f"print iq_{name}"]
    return "\n".join(lines) + "\n"


def untrimmed_control(dvdd):
    """Mean array current of the muted core at every code."""
    lines = []
    for code in range(32):
        lines += [code_alters(code, dvdd), "op", currents(),
                  f"let iq_{code} = (array_p + array_n) / 2",
                  f"print iq_{code}"]
    return "\n".join(lines) + "\n"


STARTUP = os.path.join(fixture.ROOT, "benches", "startup.sp")
HARNESS = os.path.join(fixture.ROOT, "benches", "harness.inc")
CORE_INCLUDE = ".include ../circuit/sukha_core.spice"
HARNESS_INCLUDE = ".include harness.inc"
ARRAY_CURRENT = os.path.join(fixture.ROOT, "benches", "array_current.inc")
ARRAY_CURRENT_INCLUDE = ".include array_current.inc"


def driver(header, netlist, probes, root=fixture.ROOT):
    """The startup bench's own deck, harness and array currents, with signoff's header and netlist as
    signoff gives them to it, and the probes of its draws printed at the end."""
    try:
        with open(STARTUP) as handle:
            lines = handle.read().splitlines()
        with open(HARNESS) as handle:
            harness = handle.read().replace("$ROOT", root)
        with open(ARRAY_CURRENT) as handle:
            array_current = handle.read().rstrip("\n")
    except OSError as error:
        raise fixture.FixtureError(f"can't read the startup bench: {error}") from None
    for expected in (CORE_INCLUDE, HARNESS_INCLUDE, ARRAY_CURRENT_INCLUDE, "quit"):
        if lines.count(expected) != 1:
            raise fixture.FixtureError(f"{STARTUP} does not hold the line {expected!r} exactly once")
    body = []
    for line in lines[1:]:
        if line == CORE_INCLUDE:
            line = f".include {os.path.join(root, 'circuit', 'sukha_core.spice')}"
        elif line == HARNESS_INCLUDE:
            line = harness
        elif line == ARRAY_CURRENT_INCLUDE:
            line = array_current
        elif line == "quit":
            line = fixture.probe_lines(probes) + line
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
