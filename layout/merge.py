#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge.py  Parallel MOSFET fingers of an extraction as one device
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from decimal import Decimal

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_\w+$", re.I)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.I)
SCALE = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "mil": "25.4e-6", "m": "1e-3",
         "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18"}
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


# ---- reading -----------------------------------------------------------------
def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: cannot read the number {text!r}")
    value = Decimal(match.group(1))
    if match.group(2):
        value *= Decimal(SCALE[match.group(2).lower()])
    return value


def text_of(value):
    """Shortest plain text of a value, rounded to 10 significant digits."""
    if not value:
        return "0"
    value = value.quantize(Decimal(1).scaleb(value.adjusted() - 9)).normalize()
    return format(value, "f") if value.adjusted() >= -3 else format(value, "e")


def logical_lines(text, path):
    """Lines with their '+' continuations joined, as (place, text, raw lines)."""
    entries = []
    for index, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not entries or not entries[-1][1].strip() or entries[-1][1].lstrip()[0] == "*":
                raise MergeError(f"{path}:{index}: a continuation with no line to continue")
            place, joined, raws = entries[-1]
            entries[-1] = (place, joined + " " + raw[1:], raws + [raw])
        else:
            entries.append((f"{path}:{index}", raw, [raw]))
    return entries


def split_element(text, where):
    """Name, nets, model (or value) and key=value parameters of one element line."""
    positional = []
    params = []
    for token in text.split():
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or "=" in value:
                raise MergeError(f"{where}: cannot read the parameter {token!r}")
            params.append((key.lower(), value))
        elif params:
            raise MergeError(f"{where}: {token!r} follows the parameters")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise MergeError(f"{where}: too few fields in {text.strip()!r}")
    return positional[0], positional[1:-1], positional[-1], params


class Mosfet:
    def __init__(self, name, nets, model, params, raws, where):
        if len(nets) != 4:
            raise MergeError(f"{where}: {model} {name} has {len(nets)} nets, not 4")
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.model = model
        self.params = params
        self.raws = raws
        self.values = {}
        for key, value in params:
            if key in self.values:
                raise MergeError(f"{where}: {name} gives {key} twice")
            self.values[key] = number(value, where)
        for key in ("w", "l"):
            if key not in self.values:
                raise MergeError(f"{where}: {name} has no {key}")

    def key(self):
        # a device that already carries a multiplier stays as it is
        if "m" in self.values or "mult" in self.values:
            return None
        return (self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source)),
                self.values["w"], self.values["l"], self.values.get("nf"),
                frozenset(self.values))

    def junction(self, drain):
        """ad, as, pd, ps, with the drain side on the given net."""
        values = [self.values.get(key, Decimal(0)) for key in JUNCTION]
        if drain != self.drain:
            values = [values[1], values[0], values[3], values[2]]
        return values


# ---- merging -----------------------------------------------------------------
def merged_line(group):
    """One line for a group: the unit's size, its mean junctions, and m = mult = count."""
    first = group[0]
    count = len(group)
    totals = [Decimal(0)] * len(JUNCTION)
    for device in group:
        totals = [t + v for t, v in zip(totals, device.junction(first.drain))]
    means = {key: text_of(total / count) for key, total in zip(JUNCTION, totals)}

    fields = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    fields += [f"{key}={means.get(key, value)}" for key, value in first.params]
    fields += [f"m={count}", f"mult={count}"]
    return " ".join(fields)


def merge_scope(entries):
    """Merged lines of one subcircuit's body."""
    groups = {}
    capacitors = {}
    slots = []

    for where, text, raws in entries:
        letter = text.lstrip()[:1].upper()
        if not letter.isalpha():
            slots.append(("raw", raws))
            continue
        name, nets, model, params = split_element(text, where)

        # parasitic capacitors, summed per pair of nets
        if letter == "C":
            if len(nets) != 2 or params:
                raise MergeError(f"{where}: cannot read the capacitor {name}")
            pair = frozenset(nets)
            if pair in capacitors:
                capacitors[pair].append((raws, number(model, where)))
            else:
                capacitors[pair] = [(raws, number(model, where))]
                slots.append(("capacitor", pair))
            continue

        # kit MOSFETs, grouped by model, gate, bulk, channel nets and size
        if letter in "XM" and MOSFET.match(model):
            device = Mosfet(name, nets, model, params, raws, where)
            key = device.key()
            if key is None:
                slots.append(("raw", raws))
            elif key in groups:
                groups[key].append(device)
            else:
                groups[key] = [device]
                slots.append(("mosfet", key))
            continue

        # MIM units keep their own instances and mismatch draws
        if MIM.match(model) and len(nets) != 2:
            raise MergeError(f"{where}: {model} {name} has {len(nets)} nets, not 2")
        slots.append(("raw", raws))

    lines = []
    for kind, item in slots:
        if kind == "raw":
            lines += item
        elif kind == "mosfet":
            group = groups[item]
            lines += [merged_line(group)] if len(group) > 1 else group[0].raws
        else:
            parts = capacitors[item]
            if len(parts) == 1:
                lines += parts[0][0]
                continue
            name, first, second = parts[0][0][0].split()[:3]
            total = sum((value for _, value in parts), Decimal(0))
            lines.append(f"{name} {first} {second} {format(total.normalize(), 'e')}")
    return lines


def merge_text(text, path):
    """The merged netlist; every element inside a subcircuit is merged with its own scope."""
    output = []
    body = None
    subckts = 0
    for where, line, raws in logical_lines(text, path):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if body is not None:
                raise MergeError(f"{where}: .subckt inside a subcircuit")
            output += raws
            body = []
            subckts += 1
            name = line.split()[1] if len(line.split()) > 1 else "?"
        elif word == ".ends":
            if body is None:
                raise MergeError(f"{where}: .ends without .subckt")
            if not any(entry[1].lstrip()[:1].isalpha() for entry in body):
                raise MergeError(f"{where}: subcircuit {name} is empty")
            output += merge_scope(body)
            output += raws
            body = None
        elif body is not None:
            body.append((where, line, raws))
        elif word[:1].isalpha():
            raise MergeError(f"{where}: an element outside a subcircuit")
        else:
            output += raws
    if body is not None:
        raise MergeError(f"{path}: subcircuit {name} has no .ends")
    if not subckts:
        raise MergeError(f"{path}: no subcircuit")
    return "\n".join(output) + "\n"


# ---- counting ----------------------------------------------------------------
def tally(text, path):
    """Devices, MIM units, capacitors, wiring capacitance and channel width per connection."""
    devices = 0
    mims = 0
    capacitors = 0
    wiring = Decimal(0)
    width = {}
    for where, line, _ in logical_lines(text, path):
        letter = line.lstrip()[:1].upper()
        if not letter.isalpha():
            continue
        name, nets, model, params = split_element(line, where)
        if letter == "C":
            capacitors += 1
            wiring += number(model, where)
            continue
        devices += 1
        mims += bool(MIM.match(model))
        if MOSFET.match(model):
            values = {key: number(value, where) for key, value in params}
            key = (model.lower(), nets[1], nets[3], frozenset((nets[0], nets[2])), values["l"])
            width[key] = width.get(key, 0) + values["w"] * values.get("m", 1)
    return devices, mims, capacitors, wiring, width


def merge_file(source, target, cell):
    if not os.path.isfile(source):
        raise MergeError(f"{cell}: no extraction at {source}")
    with open(source) as f:
        text = f.read()
    merged = merge_text(text, source)

    # the merged netlist must hold the same channel width on every connection
    devices, mims, capacitors, wiring, width = tally(text, source)
    devices_after, mims_after, capacitors_after, wiring_after, width_after = tally(merged, target)
    if mims_after != mims:
        raise MergeError(f"{cell}: {mims} MIM units became {mims_after}")
    if wiring_after != wiring:
        raise MergeError(f"{cell}: wiring capacitance {wiring} F became {wiring_after} F")
    if width_after != width:
        raise MergeError(f"{cell}: channel widths differ after merging")

    with open(target + ".tmp", "w") as f:
        f.write(merged)
    os.replace(target + ".tmp", target)
    femto = Decimal("1e15")
    print(f"{cell}: devices {devices} -> {devices_after} (MIM units {mims}), capacitors "
          f"{capacitors} -> {capacitors_after}, wiring {wiring * femto:.4f} fF -> "
          f"{wiring_after * femto:.4f} fF")


def main(argv):
    parser = argparse.ArgumentParser(description="Merges parallel MOSFET fingers of extractions.")
    parser.add_argument("--source", default="build/extracted", help="folder of CELL.spice from Magic")
    parser.add_argument("--target", default="build/merged", help="folder for the merged CELL.spice")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    options = parser.parse_args(argv[1:])
    os.makedirs(options.target, exist_ok=True)

    # stale outputs go first, so that a cell that fails leaves none behind
    for cell in options.cells:
        stale = os.path.join(options.target, cell + ".spice")
        if os.path.exists(stale):
            os.remove(stale)

    try:
        for cell in options.cells:
            merge_file(os.path.join(options.source, cell + ".spice"),
                       os.path.join(options.target, cell + ".spice"), cell)
    except (MergeError, OSError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
