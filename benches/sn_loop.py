#!/usr/bin/env python3
"""Loop gain of the comparator's sn regulation loop, by Tian's double injection."""

import math
import os
import re
import subprocess
import sys

# The loop closes inside sukha_icmp, from sn through the error amplifier and the regulated source back
# to sn. We open it at the amplifier's gate, which only this bench does: the copy of the block's netlist
# that signoff hands us gets one more port, sn_amp, and xamp_p's gate moves onto it.
CELL = "sukha_icmp"
AMPLIFIER = "xamp_p"
OPENED = "sukha_icmp_open"

BENCH = """Sukha-drive sn loop of the comparator, opened at the error amplifier's gate
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}

* bias and reference
iiref vdd iref 10u
rrefpar vdd iref 100meg
xbias vdd 0 iref vbn vbng vbnc vbp vbpc ibc sukha_bias
vmid mid 0 {{vdd/2}}
rvcm mid vcm 25k
cvcm vcm 0 1u

* standby block released, the output stage's nets that it holds parked where it would hold them
vrel reldrive 0 {{dvdd}}
rrel reldrive rel 1k
xsby vdd dvdd 0 vdd 0 rel vbn vbng vbnd vbp vdd 0 vdd 0 holdb live sukha_sby
clive live 0 10f

* sense units of the output arrays at the quiescent point, 1 mA / 100
isp_ref pgate 0 10u
xsp_ref pgate pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1 ad=12.5 as=12.5 pd=51 ps=51
xsp sp pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1 ad=12.5 as=12.5 pd=51 ps=51
isn_ref vdd ngate 10u
xsn_ref ngate ngate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1 ad=4.5 as=4.5 pd=19 ps=19
xsn sn ngate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1 ad=4.5 as=4.5 pd=19 ps=19

* clock parked low, logic input on cmp
vclk clkdrive 0 0
rclk clkdrive clk 1k
ccmp cmp 0 10f

xdut vdd dvdd 0 vcm sp sn ibc clk cmp sn_amp {opened}

* probe: series source from sn to the gate, shunt current into sn
vprobe sn_amp sn dc 0 ac 0
iprobe 0 sn dc 0 ac 0

.control
set num_threads=1
op
print v(sn) v(vcm) v(sp)

alter vprobe acmag=1
ac dec 40 10 1g
let vinj = v(sn)
let iinj = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let vshunt = v(sn)
let ishunt = i(vprobe)

* Tian's loop gain, with the voltage on the driving side and the current through the series source
let loop = -1 / (1 - 1 / (2 * (ac1.iinj * vshunt - ac1.vinj * ishunt) - ac1.vinj - ishunt))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
let dc_gain_db = loop_db[0]
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_deg
print dc_gain_db ugf_mhz pm_deg
quit
.endc
.end
"""

FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg")


class BenchError(Exception):
    pass


def opened_netlist(text):
    """The netlist with the loop of sukha_icmp opened at the amplifier's gate, as a new subcircuit."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{CELL}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise BenchError(f"no subcircuit {CELL} in the netlist")
    stop = next((index for index in range(start, len(lines))
                 if re.match(r"\.ends\b", lines[index], re.IGNORECASE)), None)
    if stop is None:
        raise BenchError(f"subcircuit {CELL} has no .ends")

    body = lines[start:stop + 1]
    body[0] = re.sub(rf"\.subckt\s+{CELL}\b", f".subckt {OPENED}", body[0], flags=re.IGNORECASE) + " sn_amp"
    found = 0
    for index, line in enumerate(body):
        fields = line.split()
        if fields and fields[0].lower() == AMPLIFIER:
            if fields[2].lower() != "sn":
                raise BenchError(f"{AMPLIFIER}'s gate is {fields[2]}, not sn")
            fields[2] = "sn_amp"
            body[index] = " ".join(fields)
            found += 1
    if found != 1:
        raise BenchError(f"{CELL} holds {found} devices named {AMPLIFIER}, not one")
    return "\n".join(lines + [""] + body) + "\n"


def figures(output):
    values = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
        if match is None:
            raise BenchError(f"ngspice printed no {name}")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        values[name] = value
    return values


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"sn_loop.py: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        with open(netlist) as handle:
            text = opened_netlist(handle.read())
        opened = os.path.join(folder, "cells_open.spice")
        with open(opened, "w") as handle:
            handle.write(text)
        deck = os.path.join(folder, "sn_loop.sp")
        with open(deck, "w") as handle:
            handle.write(BENCH.format(header=header, netlist=opened, opened=OPENED))
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "sn_loop.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BenchError(f"ngspice exited with {run.returncode}")
        values = figures(run.stdout)
    except (BenchError, OSError, ValueError) as error:
        print(f"sn_loop.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
