#!/usr/bin/env python3
"""Folds the finger-by-finger MOS devices of a Magic extraction back into one device per group."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUM_KEYS = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def value(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text, re.I)
    if not found:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        key, _, text = field.partition("=")
        if not text:
            raise NetlistError(f"parameter without a value in {line!r}")
        params[key] = text
    for key in SUM_KEYS + ("l",):
        if key not in params:
            raise NetlistError(f"no {key} in {line!r}")
    drain, gate, source, bulk = fields[1:5]

    # Fingers come in either orientation: put the lower-named net on the drain side, with
    # the drain and source diffusions swapped along with it.
    if source < drain:
        drain, source = source, drain
        params["ad"], params["as"] = params["as"], params["ad"]
        params["pd"], params["ps"] = params["ps"], params["pd"]
    return {"nets": (drain, gate, source, bulk), "model": fields[5], "params": params}


def merge(lines):
    """The subcircuit with every group of parallel fingers as one device and shorted dummies dropped."""
    groups = {}
    order = []
    others = []
    dropped = 0
    for line in lines:
        device = parse_mos(line) if line[:1] in "Xx" else None
        if device is None:
            others.append(line)
            continue
        if len(set(device["nets"])) == 1:
            dropped += 1
            continue
        extra = tuple(sorted((key, text) for key, text in device["params"].items()
                             if key not in SUM_KEYS + ("l", "ng")))
        key = (device["nets"], device["model"], value(device["params"]["l"]), extra)
        if key not in groups:
            groups[key] = {name: 0.0 for name in SUM_KEYS} | {"ng": 0, "l": device["params"]["l"]}
            order.append(key)
        group = groups[key]
        for name in SUM_KEYS:
            group[name] += value(device["params"][name])
        group["ng"] += int(device["params"].get("ng", "1"))

    ends = [index for index, line in enumerate(others) if line.lower().startswith(".ends")]
    if len(ends) != 1 or not any(line.lower().startswith(".subckt") for line in others):
        raise NetlistError("expected exactly one .subckt and one .ends")
    devices = []
    for number, key in enumerate(order):
        nets, model, _, extra = key
        group = groups[key]
        sums = " ".join(f"{name}={group[name]:.6g}" for name in ("ad", "pd", "as", "ps"))
        tail = "".join(f" {name}={text}" for name, text in extra)
        devices.append(f"XM{number} {' '.join(nets)} {model} {sums} w={group['w']:.6g} l={group['l']}"
                       f" ng={group['ng']}{tail}")
    head = others[:ends[0]]
    body = head[:1 + next(i for i, line in enumerate(head) if line.lower().startswith(".subckt"))]
    rest = head[len(body):]
    return body + devices + rest + others[ends[0]:], len(order), dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted subcircuit, as signoff extract writes it")
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    try:
        lines, kept, dropped = merge(args.netlist.read_text().splitlines())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.output.write_text("* fingers merged by layout/merge_fingers.py\n" + "\n".join(lines) + "\n")
    print(f"merge_fingers: {args.netlist} -> {args.output}: {kept} devices, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
