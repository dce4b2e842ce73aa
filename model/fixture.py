"""The driver's core as the model's block decks hold it."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "circuit", "sukha_core.spice")
NAME = "model_core"
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")


class FixtureError(Exception):
    pass


def subcircuits(text):
    """Instance lines and voltage sources of each subcircuit in TEXT, by lower-case name, in their
    order."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = {"ports": [word.lower() for word in words[2:]], "instances": [], "sources": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            # parameters such as w=1 follow the model name
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            found[current]["instances"].append((keyword, nodes[:-1], nodes[-1]))
        elif current and keyword.startswith("v"):
            found[current]["sources"].append((keyword, [word.lower() for word in words[1:3]], words[3:]))
    return found


def core_instances(path=CORE):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FixtureError(f"can't read {path}: {error.strerror}") from None
    core = subcircuits(text).get("sukha_core")
    if not core or not core["instances"]:
        raise FixtureError(f"{path} holds no subcircuit sukha_core")
    for name, _, value in core["sources"]:
        if value != ["0"]:
            raise FixtureError(f"{name} in the core of {path} is not a zero-volt ammeter")
    return core


def core(exposed=(), cut=None, path=CORE):
    """The core as subcircuit model_core, with inner nets EXPOSED as extra ports, and the pins of some
    leaves CUT from their nets: cut maps a leaf's instance name to {net: new net}. New nets are
    exposed too. The core's ammeters come along unchanged, after the leaves. Returns the
    subcircuit's text and its ports.

    ngspice draws each device's mismatch from one seeded sequence as it expands the netlist, so a
    block alone in a deck would get other draws than in the driver. The leaves therefore keep the
    core's order, and a deck must place this core ahead of any other kit device."""
    cut = cut or {}
    original = core_instances(path)
    ports = list(original["ports"])
    inner = {net for _, nodes, _ in original["instances"] for net in nodes}
    inner |= {net for _, nodes, _ in original["sources"] for net in nodes}
    for net in exposed:
        if net not in inner:
            raise FixtureError(f"the core has no net {net}")
    names = {name for name, _, _ in original["instances"]}
    for name, renames in cut.items():
        if name not in names:
            raise FixtureError(f"the core has no leaf {name}")
    extra = [net for net in exposed if net not in ports]
    lines = []
    for name, nodes, cell in original["instances"]:
        renames = cut.get(name, {})
        for net in renames:
            if net not in nodes:
                raise FixtureError(f"leaf {name} has no net {net}")
        wired = [renames.get(net, net) for net in nodes]
        extra += [net for net in renames.values() if net not in extra and net not in ports]
        lines.append(" ".join([name] + wired + [cell]))
    lines += [" ".join([name] + nodes + ["0"]) for name, nodes, _ in original["sources"]]
    ports += extra
    text = "\n".join([f".subckt {NAME} " + " ".join(ports)] + lines + [f".ends {NAME}"])
    return text + "\n", ports


def draw_probes(netlist_text, instance="xdut", path=CORE):
    """For every leaf of the core, a probe of the mismatch draw (delvto) of its last transistor.

    Draws are made in expansion order, so if any deck made one more or one less draw ahead of a leaf,
    that leaf's last transistor and every one after it would read differently."""
    cells = subcircuits(netlist_text)
    cells.update({name: body for name, body in subcircuits(open(path).read()).items()
                  if name not in cells})
    probes = {}
    for leaf, _, cell in core_instances(path)["instances"]:
        body = cells.get(cell)
        if body is None:
            raise FixtureError(f"the netlist has no subcircuit {cell}")
        devices = [(name, model) for name, _, model in body["instances"] if TRANSISTOR.match(model)]
        if not devices:
            raise FixtureError(f"{cell} holds no g5v0d10v5 transistor")
        device, model = devices[-1]
        probes[f"draw_{leaf}"] = f"@m.{instance}.{leaf}.{device}.m{model}[delvto]"
    return probes


def probe_lines(probes):
    """Control lines that print every probe under its own name."""
    lines = []
    for name, vector in probes.items():
        lines += [f"let {name} = {vector}", f"print {name}"]
    return "\n".join(lines) + "\n"
