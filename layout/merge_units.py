#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_units.py : parallel units of the extracted pump as one instance
# ---------------------------------------------------------------------------
"""Merge the parallel units of Magic's flat extraction, for simulation.

The drawn pump has 437 devices where the schematic has 111, because every
mirror and pair is drawn as unit devices and fingers, with dummies. Units of
one model, width and length on the same gate, bulk and pair of source and
drain nets are written as one instance with m (ngspice's multiplier) and mult
(the kit's mismatch normalisation, so that the merged instance draws the
mismatch of its N units together). Its junction areas and perimeters are the
units' mean, with source and drain taken in the first unit's orientation, so
the totals are kept. A dummy with all four terminals on one net carries no
current and no charge, and is left out. Every capacitor and other element is
copied as it is.
"""

import argparse
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
       "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}
JUNCTION = ("ad", "as", "pd", "ps")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix (1.25k, 3meg, 2.5u)."""
    lower = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * SCALE[suffix]
    return float(lower)


def parse_mos(line, index):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"line {index}: a MOS device needs four nets and a model: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for item in fields[6:]:
        key, sep, value = item.partition("=")
        if not sep:
            raise NetlistError(f"line {index}: parameter without a value: {item!r}")
        try:
            params[key.lower()] = number(value)
        except ValueError:
            raise NetlistError(f"line {index}: parameter {key} is not a number: {value!r}") from None
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"line {index}: {name} has no {key}")
    if "m" in params or "mult" in params:
        raise NetlistError(f"line {index}: {name} is already multiplied")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    """Merged lines of a flat netlist, and the counts (devices in, instances out, dummies dropped)."""
    out = []
    groups = OrderedDict()
    devices = dummies = 0
    inside = False
    for index, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = True
        if fields and fields[0].lower().startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {index}: .ends without .subckt")
            for key, units in groups.items():
                out.append(write(key, units))
            groups.clear()
            inside = False
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS:
            name, drain, gate, source, bulk, model, params = parse_mos(line, index)
            devices += 1
            if drain == gate == source == bulk:
                dummies += 1
                continue
            pair = tuple(sorted((drain, source)))
            key = (model, gate, bulk, pair, params["w"], params["l"])
            units = groups.setdefault(key, [])
            if units and drain != units[0][1]:
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            units.append((name, drain, source, params))
            continue
        out.append(line.rstrip("\n"))
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    instances = sum(1 for line in out if line[:1] in "Xx" and len(line.split()) >= 6 and line.split()[5] in MOS)
    if devices == 0:
        raise NetlistError("no MOS device found")
    return out, (devices, instances, dummies)


def write(key, units):
    model, gate, bulk, _pair, width, length = key
    name, drain, source, first = units[0]
    count = len(units)
    mean = {k: sum(unit[3][k] for unit in units) / count for k in JUNCTION}
    text = (f"{name} {drain} {gate} {source} {bulk} {model} "
            f"ad={mean['ad']:.6g} pd={mean['pd']:.6g} as={mean['as']:.6g} ps={mean['ps']:.6g} "
            f"w={width:g} l={length:g}")
    extra = [f"{k}={v:g}" for k, v in first.items() if k not in ("w", "l") + JUNCTION]
    if extra:
        text += " " + " ".join(extra)
    if count > 1:
        text += f" m={count} mult={count}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        lines, (devices, instances, dummies) = merge(text.replace("\n+", " ").splitlines())
    except (OSError, NetlistError) as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1
    header = (f"* merged by layout/merge_units.py from {args.extracted}: "
              f"{devices} MOS units as {instances} instances, {dummies} dummies left out")
    args.merged.write_text("\n".join([header] + lines) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
