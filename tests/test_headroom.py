from pathlib import Path

import pytest

from tsukra.fit import MeasurementError
from tsukra.headroom import GROUPS, deck, find_groups, margins_mv, parse_devices

CASES = Path(__file__).parent / "cases" / "headroom"
ROOT = Path(__file__).parent.parent
EXTRACTED = (CASES / "extracted.spice").read_text()

EXPECTED = {
    "load_cascode_n": ["x4", "x5"],
    "load_cascode_p": ["x6"],
    "cascode_n": ["x7", "x8"],
    "cascode_p": ["x9"],
    "load_n": ["x1", "x2"],
    "load_p": ["x3"],
    "pair_n": ["x10", "x11"],
    "pair_p": ["x12"],
}


def names(groups):
    return {group: sorted(device.name for device in fingers) for group, fingers in groups.items()}


def log_for(groups, values):
    """One finger line per device, values[group] is a list of (vds, vdsat) in finger order."""
    lines = []
    for index, group in enumerate(GROUPS):
        for vds, vdsat in values[group]:
            lines.append(f"finger: group={index} vds={vds} vdsat={vdsat}")
    return "\n".join(lines) + "\n"


def test_extracted_fingers_found_by_connection():
    assert names(find_groups(parse_devices(EXTRACTED))) == EXPECTED


def test_schematic_devices_found_by_connection():
    groups = names(find_groups(parse_devices((ROOT / "cells" / "csa_core.spice").read_text())))
    assert groups["load_cascode_n"] == ["xload_cascode_n"]
    assert groups["load_cascode_p"] == ["xload_cascode_p"]
    assert groups["cascode_n"] == ["xcascode_n"]
    assert groups["cascode_p"] == ["xcascode_p"]
    assert groups["pair_n"] == ["xinn_a", "xinn_b"]


def test_deck_probes_every_finger_inside_the_kit_device():
    groups = find_groups(parse_devices(EXTRACTED))
    text = deck("* header\n", "/tmp/core.spice", "/tmp/root", groups)
    assert "@m.xcore.x5.msky130_fd_pr__pfet_01v8_lvt[vdsat]" in text
    assert "@m.xcore.x9.msky130_fd_pr__nfet_01v8_lvt[vds]" in text
    assert text.count('echo "finger:') == 12


def test_margin_is_least_finger_in_millivolts():
    groups = find_groups(parse_devices(EXTRACTED))
    values = {group: [(0.5, 0.2)] * len(groups[group]) for group in GROUPS}
    # pmos values come negative, and the flipped finger is the worse one
    values["load_cascode_n"] = [(-0.30, -0.19), (-0.25, -0.19)]
    values["cascode_n"] = [(0.21, 0.15), (0.31, 0.15)]
    margins = margins_mv(log_for(groups, values), groups)
    assert margins["load_cascode_n"] == pytest.approx(60.0)
    assert margins["cascode_n"] == pytest.approx(60.0)
    assert margins["load_cascode_p"] == pytest.approx(300.0)

    values["load_cascode_n"] = list(reversed(values["load_cascode_n"]))
    values["cascode_n"] = list(reversed(values["cascode_n"]))
    margins = margins_mv(log_for(groups, values), groups)
    assert margins["load_cascode_n"] == pytest.approx(60.0)
    assert margins["cascode_n"] == pytest.approx(60.0)


def test_out_of_saturation_reads_negative():
    groups = find_groups(parse_devices(EXTRACTED))
    values = {group: [(0.5, 0.2)] * len(groups[group]) for group in GROUPS}
    values["load_cascode_p"] = [(-0.174, -0.191)]
    assert margins_mv(log_for(groups, values), groups)["load_cascode_p"] == pytest.approx(-17.0)


def test_missing_finger_fails():
    groups = find_groups(parse_devices(EXTRACTED))
    values = {group: [(0.5, 0.2)] * len(groups[group]) for group in GROUPS}
    values["cascode_p"] = []
    with pytest.raises(MeasurementError):
        margins_mv(log_for(groups, values), groups)


def test_probe_that_found_nothing_fails():
    groups = find_groups(parse_devices(EXTRACTED))
    values = {group: [(0.5, 0.2)] * len(groups[group]) for group in GROUPS}
    values["pair_p"] = [(0, 0)]
    with pytest.raises(MeasurementError):
        margins_mv(log_for(groups, values), groups)


def test_garbled_log_fails():
    groups = find_groups(parse_devices(EXTRACTED))
    values = {group: [(0.5, 0.2)] * len(groups[group]) for group in GROUPS}
    text = log_for(groups, values).replace("vdsat=0.2", "vdsat=", 1)
    with pytest.raises(MeasurementError):
        margins_mv(text, groups)
    with pytest.raises(MeasurementError):
        margins_mv("", groups)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".subckt csa_core", ".subckt other_core"),
    lambda text: text.replace(".ends", ""),
    lambda text: text.replace("inn inp out vdd vss ib", "inn inp out vdd vss"),
    lambda text: text.replace("X6 a_5# a_1# a_6# vdd", "X6 a_5# a_1# a_6#"),
    lambda text: text.replace("X9 a_5#", "X9 a_15#"),
    lambda text: text.replace("X13 out a_5#", "X13 out a_15#"),
    lambda text: text.replace("X8 a_9# a_8# a_3#", "X8 a_9# a_8# a_5#"),
    lambda text: text + text[text.index(".subckt"):],
    lambda text: "",
])
def test_garbled_netlist_fails(edit):
    with pytest.raises(MeasurementError):
        find_groups(parse_devices(edit(EXTRACTED)))
