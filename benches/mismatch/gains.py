#!/usr/bin/env python3
# Threshold gains of the error budget terms
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trimmed import (PARENTS, UNTRIMMED_END, UNTRIMMED_RAMP, BenchError, falling_threshold_mv,  # noqa: E402
                     folder, monitor, simulate)

MIRROR = "@m.xdut.xbandgap.xcore.xmp{leg}{unit}.msky130_fd_pr__pfet_01v8[id]"
RESISTOR = "@r.xdut.xbandgap.xcore.{unit}.{part}[resistance]"
LEGS = {"va": 1, "vb": 2, "vref": 3}
# Each resistor piece of the core runs between two named nodes, as one or more units
PIECES = {"r1": ("VB", "QE"), "r3at": ("VA", "VAT"), "r3ab": ("VAT", "VSS"), "r3bt": ("VB", "VBT"),
          "r3bb": ("VBT", "VSS"), "r4t": ("VREF", "VCMP"), "r4b": ("VCMP", "VSS")}
CORE = "nectar_bandgap_core"
UNIT = re.compile(r"^(X\S+) (\S+) (\S+) \S+ sky130_fd_pr__res_high_po\b", re.M)


def piece_units():
    # Walk each piece's chain of units from one named node to the other
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    body = re.search(rf"^\.subckt {CORE} .*?^\.ends {CORE}\b", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"the sign-off netlist has no {CORE}")
    units = {match[1]: (match[2], match[3]) for match in UNIT.finditer(body[0])}
    named = {node for ends in PIECES.values() for node in ends}
    def chains(node, end, used):
        # Every path of units from node to end that passes no other named node
        if node == end:
            return [used]
        paths = []
        for name, pins in units.items():
            if node in pins and name not in used:
                other = pins[1] if pins[0] == node else pins[0]
                if other == end or other not in named:
                    paths += chains(other, end, used + [name])
        return paths

    found = {}
    for piece, (start, end) in PIECES.items():
        paths = chains(start, end, [])
        if len(paths) != 1:
            raise BenchError(f"{piece}: {len(paths)} chains of units from {start} to {end} in {CORE}, not one")
        found[piece] = paths[0]
    return found


def scaled(instances, key, share):
    # Scale w= or l= of every matching instance line by 1 + share
    line = re.compile(rf"^((?:{instances}) .* {key}=)([0-9.]+)", re.M)

    def edit(text):
        return line.subn(lambda match: f"{match[1]}{float(match[2]) * (1 + share):.8g}", text)
    return edit


def in_series(instances, node, name, volts):
    # Move the pins of the matching instances from node to a new node volts above it
    line = re.compile(rf"^((?:{instances}) (?:\S+ )*?){node}( .*)$", re.M)

    def edit(text):
        added = []

        def move(match):
            source = "" if added else f"\nV{name} {node}_{name} {node} DC {volts:g}"
            added.append(match[0])
            return f"{match[1]}{node}_{name}{match[2]}{source}"
        return line.subn(move, text)
    return edit


def within(cell, edit):
    # Apply an edit inside one subcircuit only, since instance names repeat across cells
    body = re.compile(rf"^\.subckt {cell} .*?^\.ends {cell}\b", re.M | re.S | re.I)

    def scoped(text):
        hits = []

        def inner(match):
            edited, count = edit(match[0])
            hits.append(count)
            return edited
        return body.sub(inner, text), sum(hits)
    return scoped


def perturbed(tag, edits):
    # Copy the sign-off netlist and the parent cells with the edits applied; every edit must hit
    texts = {Path(os.environ["SIGNOFF_NETLIST"]): None}
    texts.update({path: None for path in PARENTS})
    texts = {path: path.read_text() for path in texts}
    for edit, expected in edits:
        hits = 0
        for path, text in texts.items():
            texts[path], count = edit(text)
            hits += count
        if hits != expected:
            raise BenchError(f"{tag}: an edit hit {hits} lines where {expected} were expected; "
                             "the cells no longer have the devices this bench edits")
    copies = []
    for index, (path, text) in enumerate(texts.items()):
        copy = folder() / f"{tag}_{index}_{path.name}"
        copy.write_text(text)
        copies.append(copy)
    return copies[0], copies[1:]


def run(tag, edits, pieces):
    # Run the spread ramp on the edited monitor; return its threshold and probes
    netlist, parents = perturbed(tag, edits)
    ramp = folder() / f"{tag}.txt"
    probes = {"vat": "v(xdut.vat)", "vbt": "v(xdut.vbt)", "tap": "v(xdut.vtap)", "rail": "v(rail)"}
    # Each leg's current leaves through its two lower units, C and D
    probes.update({f"leg_{leg}_{unit}": MIRROR.format(leg=index, unit=unit) for leg, index in LEGS.items()
                   for unit in "cd"})
    lines = [f"save v(nrst) {' '.join(probes.values())}", f"tran 2u {UNTRIMMED_END}"]
    lines += [f"meas tran probe_{name} find {vector} at=400u" for name, vector in probes.items()]
    for piece, units in pieces.items():
        lines.append(f"let ohm_{piece} = 0")
        for unit in units:
            body, head = (RESISTOR.format(unit=unit.lower(), part=part) for part in ("rbody", "rhead"))
            lines.append(f"let ohm_{piece} = ohm_{piece} + {body} + {head}")
        lines.append(f"print ohm_{piece}")
    lines += ["let vdd = v(rail)", f"wrdata {ramp} vdd v(nrst)"]
    circuit = f"Vrail RAIL 0 {UNTRIMMED_RAMP}\n" + monitor("RAIL", 16)
    figures = simulate(tag, circuit, "\n".join(lines), netlist, parents)
    figures["threshold_mv"] = falling_threshold_mv(ramp)
    return figures


def leg_pct(figures, leg):
    # Current of one mirror leg against the mean of the other two, log in percent
    logs = {name: math.log(figures[f"probe_leg_{name}_c"] + figures[f"probe_leg_{name}_d"]) for name in LEGS}
    others = [logs[name] for name in LEGS if name != leg]
    return 100 * (logs[leg] - sum(others) / len(others))


def terms(pieces):
    # Each term: its edit for one sign, the lines it must hit, the figure it moves and its unit
    core, comp, divider = CORE, "nectar_comp", "nectar_divider"
    table = {
        "ota": (lambda sign: [(within(core, in_series("XMN7", "VBT", "ota", sign * 1e-3)), 1)],
                lambda figures, sign: 1000 * (figures["probe_vbt"] - figures["probe_vat"]), "mV"),
        "pnp_one": (lambda sign: [(within(core, in_series("XQ1", "VA", "pnp", sign * 1e-3)), 1)],
                    lambda figures, sign: -sign * 1.0, "mV"),
        "pnp_eight": (lambda sign: [(within(core, in_series("XQ2[a-h]", "QE", "pnp", sign * 1e-3)), 8)],
                      lambda figures, sign: sign * 1.0, "mV"),
        "divider": (lambda sign: [(within(divider, scaled(r"XRB\d+", "l", sign * 0.01)), 7)],
                    lambda figures, sign: 100 * math.log(figures["probe_tap"] / figures["probe_rail"]), "%"),
        "comp": (lambda sign: [(within(comp, in_series("XM1", "INP", "comp", sign * 2e-3)), 1)],
                 lambda figures, sign: -sign * 2.0, "mV"),
    }
    for leg, index in LEGS.items():
        table[f"leg_{leg}"] = (lambda sign, index=index: [(within(core, scaled(f"XMP{index}[A-D]", "w", sign * 0.01)), 4)],
                               lambda figures, sign, leg=leg: leg_pct(figures, leg), "%")
    for piece, units in pieces.items():
        table[piece] = (lambda sign, units=units: [(within(core, scaled("|".join(units), "l", sign * 0.01)),
                                                    len(units))],
                        lambda figures, sign, piece=piece: 100 * math.log(figures[f"ohm_{piece}"]), "%")
    return table


def main():
    # Put each offset in with both signs and read the threshold change
    pieces = piece_units()
    for name, (edits, moved, unit) in terms(pieces).items():
        results = {sign: run(f"{name}_{'plus' if sign > 0 else 'minus'}", edits(sign), pieces) for sign in (-1, 1)}
        change = moved(results[1], 1) - moved(results[-1], -1)
        if abs(change) < 1e-9:
            raise BenchError(f"{name}: the edit did not move its figure")
        threshold = [results[sign]["threshold_mv"] for sign in (-1, 1)]
        gain = (threshold[1] - threshold[0]) / change
        print(f"  {name}: {change:+.4f} {unit} moves the threshold from {threshold[0]:.2f} to {threshold[1]:.2f} mV")
        print(f"gain_{name} = {gain:.4f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
