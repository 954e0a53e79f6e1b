#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into arrayed devices for simulation.

Magic extracts every finger of a drawn transistor as a device of its own, which multiplies
ngspice's device evaluations by four in the delay core. Fingers of one size on the same nets become
one instance with m and mult for the count and the draw, as the schematics write them. Junction
areas and perimeters are the fingers' mean, so the total junction capacitance stays. Varactors,
capacitors and every other device are kept as extracted, because the kit's varactor multiplies
its draw by vm, which the sign-off's match does not read.
"""

import argparse
import collections
import pathlib
import re
import sys

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """A device line that the merge cannot read."""


def parse_value(text):
    """A SPICE number with Magic's suffixes (k, u, n, p, f, m)."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    scale = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise NetlistError(f"unknown suffix in {text!r}")
    return float(match.group(1)) * scale[suffix]


def split_device(line):
    """Name, nets, model and parameters of an X line."""
    fields = line.split()
    model_at = next((k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__")), None)
    if model_at is None:
        raise NetlistError(f"no kit model in {line!r}")
    parameters = {}
    for field in fields[model_at + 1:]:
        if "=" not in field:
            raise NetlistError(f"unexpected field {field!r} in {line!r}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    return fields[0], fields[1:model_at], fields[model_at], parameters


def transistor_key(nets, model, parameters):
    """Drain and source in a fixed order, since a finger's orientation alternates."""
    drain, gate, source, body = nets
    swapped = source < drain
    if swapped:
        drain, source = source, drain
    return (model, drain, gate, source, body, parameters.get("w"), parameters.get("l")), swapped


def merge(text):
    """The netlist with parallel fingers merged, and the count of devices before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's extraction")
    groups = collections.OrderedDict()
    out = []
    before = after = 0
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        before += 1
        name, nets, model, parameters = split_device(line)
        if "m" in parameters or "mult" in parameters or "vm" in parameters:
            raise NetlistError(f"{name} is already arrayed")
        if TRANSISTOR.fullmatch(model):
            if len(nets) != 4:
                raise NetlistError(f"{name} has {len(nets)} terminals")
            key, swapped = transistor_key(nets, model, parameters)
            junction = [parse_value(parameters.get(k, "0")) for k in JUNCTION]
            if swapped:
                junction = [junction[1], junction[0], junction[3], junction[2]]
        else:
            out.append(line)
            after += 1
            continue
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "junction": [0.0] * 4, "at": len(out)}
            out.append(None)
            after += 1
        group = groups[key]
        group["count"] += 1
        group["junction"] = [total + value for total, value in zip(group["junction"], junction)]

    for key, group in groups.items():
        model, *nets, width, length = key
        count = group["count"]
        size = f"w={width} l={length}"
        ad, as_, pd, ps = (total / count for total in group["junction"])
        device = (f"{group['name']} {' '.join(nets)} {model} ad={ad:.6g} pd={pd:.6g} "
                  f"as={as_:.6g} ps={ps:.6g} {size}")
        if count > 1:
            device += f" m={count} mult={count}"
        out[group["at"]] = device
    return "\n".join(out) + "\n", before, after


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=pathlib.Path, help="Magic's extraction, as signoff extract writes it")
    parser.add_argument("merged", type=pathlib.Path, help="the netlist to simulate")
    args = parser.parse_args()
    try:
        text, before, after = merge(args.extracted.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(f"* generated by tools/merge_fingers.py from {args.extracted}\n" + text)
    print(f"merge_fingers: {before} devices into {after}, every capacitor kept, in {args.merged}")


if __name__ == "__main__":
    main()
