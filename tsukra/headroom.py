"""Drain-source headroom of the preamplifier core's cascodes, run by signoff as a command bench."""

import os
import sys
from pathlib import Path

from tsukra.fit import MeasurementError
from tsukra.ngspice import parse_records, run

CELL = "csa_core"
PORTS = ["inn", "inp", "out", "vdd", "vss", "ib"]

# the four cascodes are judged, the loads and the pair are printed beside them
CASCODES = ["load_cascode_n", "load_cascode_p", "cascode_n", "cascode_p"]
GROUPS = CASCODES + ["load_n", "load_p", "pair_n", "pair_p"]

# the core as the open-loop bench loads it, with the loop closed at DC through rf
BENCH = """
vdd vdd 0 {vdd}
xdetector in 0 detector cdet=40p
xbias vdd 0 ib_csa ib_shaper ib_pd ib_pd_tail ib_comp vin0 vref1 vref2 0 bias
xcore in vin0 outa vdd 0 ib_csa csa_core
xfeedback in outa vdd 0 csa_feedback
xs1 outa s1_out s1_out vref1 vdd 0 ib_shaper shaper_s1
"""


class Mos:
    def __init__(self, name, drain, gate, source, model):
        self.name = name
        self.gate = gate
        self.channel = {drain, source}
        self.model = model
        self.kind = "pfet" if "pfet" in model else "nfet"

    def other(self, net):
        """The channel terminal that is not net (drain and source may come either way round)."""
        rest = self.channel - {net}
        if len(rest) != 1:
            raise MeasurementError(f"{self.name} has {net} on both channel terminals")
        return next(iter(rest))


def subcircuit_lines(text, cell=CELL):
    """The body of one .subckt, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)

    body = None
    closed = False
    for line in joined:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1:2] == [cell]:
            if body is not None:
                raise MeasurementError(f"the netlist defines {cell} twice")
            if words[2:] != PORTS:
                raise MeasurementError(f"{cell} has ports {' '.join(words[2:])}, expected {' '.join(PORTS)}")
            body = []
        elif body is not None and not closed:
            if words[0] == ".ends":
                closed = True
            else:
                body.append(line)
    if body is None:
        raise MeasurementError(f"the netlist has no .subckt {cell}")
    if not closed:
        raise MeasurementError(f"the .subckt {cell} has no .ends")
    return body


def parse_devices(text):
    """Every MOS of the core, as Mos records, from a schematic or an extracted netlist."""
    devices = []
    for line in subcircuit_lines(text):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            raise MeasurementError(f"unparsed device line: {line}")
        model = nodes[-1].lower()
        if "fet" not in model:
            continue
        if not model.startswith("sky130_fd_pr__") or len(nodes) != 5:
            raise MeasurementError(f"unparsed MOS line: {line}")
        drain, gate, source = (node.lower() for node in nodes[:3])
        devices.append(Mos(words[0].lower(), drain, gate, source, model))
    if not devices:
        raise MeasurementError(f"{CELL} has no MOS devices")
    return devices


def one_net(devices, what, pick):
    nets = {pick(device) for device in devices}
    if len(nets) != 1:
        raise MeasurementError(f"{what} is {len(nets)} nets, expected one")
    return next(iter(nets))


def select(devices, what, test):
    chosen = [device for device in devices if test(device)]
    if not chosen:
        raise MeasurementError(f"no device found for {what}")
    return chosen


def find_groups(devices):
    """The fingers of each group, found by their connections, not by their names.

    stage 2 drives out from vdd, so its gate is stage1, and the stage-1 cascodes are the two
    devices that reach stage1. The load under the pmos cascode has the mirror net on its gate,
    and the mirror-side cascodes are the ones that reach that net.
    """
    pmos = [device for device in devices if device.kind == "pfet"]
    nmos = [device for device in devices if device.kind == "nfet"]

    driver = select(pmos, "the output driver", lambda d: d.channel == {"out", "vdd"} and d.gate != "vdd")
    stage1 = one_net(driver, "the driver's gate", lambda d: d.gate)

    groups = {}
    groups["load_cascode_p"] = select(pmos, "the stage-1 load cascode", lambda d: stage1 in d.channel)
    groups["cascode_p"] = select(nmos, "the stage-1 nmos cascode", lambda d: stage1 in d.channel)
    pcascode = one_net(groups["load_cascode_p"], "the pmos cascode gate", lambda d: d.gate)
    ncascode = one_net(groups["cascode_p"], "the nmos cascode gate", lambda d: d.gate)
    top_p = one_net(groups["load_cascode_p"], "the stage-1 cascode source", lambda d: d.other(stage1))
    drain_p = one_net(groups["cascode_p"], "the stage-1 pair drain", lambda d: d.other(stage1))

    groups["load_p"] = select(pmos, "the stage-1 load", lambda d: top_p in d.channel and stage1 not in d.channel)
    mirror = one_net(groups["load_p"], "the load gate", lambda d: d.gate)
    if mirror in (stage1, pcascode, "vdd"):
        raise MeasurementError(f"the load gate is {mirror}, not a mirror net of its own")

    groups["load_cascode_n"] = select(pmos, "the mirror-side load cascode",
                                      lambda d: mirror in d.channel and d.gate == pcascode)
    groups["cascode_n"] = select(nmos, "the mirror-side nmos cascode",
                                 lambda d: mirror in d.channel and d.gate == ncascode)
    top_n = one_net(groups["load_cascode_n"], "the mirror-side cascode source", lambda d: d.other(mirror))
    drain_n = one_net(groups["cascode_n"], "the mirror-side pair drain", lambda d: d.other(mirror))
    groups["load_n"] = select(pmos, "the mirror-side load",
                              lambda d: top_n in d.channel and d.gate == mirror and mirror not in d.channel)

    groups["pair_n"] = select(nmos, "the inn half of the pair", lambda d: d.gate == "inn" and drain_n in d.channel)
    groups["pair_p"] = select(nmos, "the inp half of the pair", lambda d: d.gate == "inp" and drain_p in d.channel)

    for group, fingers in groups.items():
        one_net(fingers, f"the channel of {group}", lambda d: frozenset(d.channel))
    named = [device.name for fingers in groups.values() for device in fingers]
    if len(named) != len(set(named)):
        raise MeasurementError("a device falls in two groups")
    return {group: groups[group] for group in GROUPS}


def probe(device, instance="xcore"):
    return f"@m.{instance}.{device.name}.m{device.model}"


def deck(header, netlist, root, groups):
    # a probe of a missing device is silently skipped, so both values start at zero for each finger
    control = ["op"]
    for index, group in enumerate(GROUPS):
        for device in groups[group]:
            control += [
                "let vds = 0",
                "let vdsat = 0",
                f"let vds = {probe(device)}[vds]",
                f"let vdsat = {probe(device)}[vdsat]",
                f'echo "finger: group={index} vds=$&vds vdsat=$&vdsat"',
            ]
    return (
        "tsukra core cascode headroom\n"
        + header
        + f".include {netlist}\n"
        + "".join(f".include {root}/{path}\n" for path in
                  ["benches/fixture.spice", "cells/bias.spice", "cells/csa_feedback.spice", "cells/shaper_s1.spice"])
        + BENCH
        + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    )


def margins_mv(log, groups):
    """Least |vds| - |vdsat| over the fingers of each group, in mV."""
    expected = [index for index, group in enumerate(GROUPS) for _ in groups[group]]
    records = parse_records(log, "finger", ["group", "vds", "vdsat"])
    if [int(record["group"]) for record in records] != expected:
        raise MeasurementError(f"expected {len(expected)} fingers in order, parsed {len(records)}")
    margins = {}
    for record in records:
        if record["vds"] == 0 or record["vdsat"] == 0:
            raise MeasurementError("a finger reports no vds or vdsat, so its probe found no device")
        group = GROUPS[int(record["group"])]
        margin = 1000.0 * (abs(record["vds"]) - abs(record["vdsat"]))
        margins[group] = min(margins.get(group, margin), margin)
    return margins


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    groups = find_groups(parse_devices(netlist.read_text()))
    margins = margins_mv(run(deck(header, netlist, root, groups), folder, "headroom"), groups)

    for group in GROUPS:
        print(f"{group}_mv = {margins[group]:.2f}")
    print(f"cascode_margin_mv = {min(margins[group] for group in CASCODES):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError) as error:
        print(f"headroom bench failed: {error}", file=sys.stderr)
        sys.exit(1)
