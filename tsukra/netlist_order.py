"""Magic's extraction in one stable order: the same layout gives the same netlist, byte for byte."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[afpnumk])?$", re.IGNORECASE)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    suffix = (match.group(3) or "").lower()
    return float(text[: len(text) - len(suffix)]) * SCALE.get(suffix, 1.0)


def device_line(line, number):
    fields = line.split()
    if len(fields) < 4:
        raise NetlistError(f"line {number}: a device needs nodes and a model: {line}")
    return " ".join(fields[1:])


def capacitor_line(line, number):
    fields = line.split()
    if len(fields) != 4:
        raise NetlistError(f"line {number}: a capacitor needs two nodes and a value: {line}")
    first, second, value = fields[1:]
    spice_number(value)
    if second < first:
        first, second = second, first
    return f"{first} {second} {value}"


def capacitor_key(body):
    first, second, value = body.split()
    return (first, second, spice_number(value))


def sort_netlist(text):
    """The netlist with each subcircuit's devices and capacitors sorted and renumbered."""
    head, out = [], []
    devices = capacitors = subckt = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        word = line.split()[0].lower() if line else ""
        if subckt is None:
            if word == ".subckt":
                subckt, devices, capacitors = raw, [], []
            elif not line or line.startswith("*") or word == ".end":
                (out if out else head).append(raw)
            else:
                raise NetlistError(f"line {number}: outside a subcircuit: {raw}")
            continue
        if word == ".ends":
            devices.sort()
            capacitors.sort(key=capacitor_key)
            out.append(subckt)
            out += [f"X{index} {body}" for index, body in enumerate(devices)]
            out += [f"C{index} {body}" for index, body in enumerate(capacitors)]
            out.append(raw)
            subckt = None
        elif word == ".subckt":
            raise NetlistError(f"line {number}: subcircuit inside a subcircuit")
        elif not line or line.startswith("*"):
            continue
        elif word.startswith("x"):
            devices.append(device_line(line, number))
        elif word.startswith("c"):
            capacitors.append(capacitor_line(line, number))
        else:
            raise NetlistError(f"line {number}: not a device or capacitor: {raw}")
    if subckt is not None:
        raise NetlistError("subcircuit has no .ends")
    if not out:
        raise NetlistError("no subcircuit")
    return "\n".join(head + out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        text = sort_netlist(args.source.read_text())
    except (OSError, NetlistError) as error:
        print(f"netlist_order: {args.source}: {error}", file=sys.stderr)
        return 1
    args.target.write_text(text)
    print(f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
