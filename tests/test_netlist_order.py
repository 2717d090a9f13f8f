import random
from pathlib import Path

import pytest

from tsukra.netlist_order import NetlistError, main, sort_netlist, spice_number

CASES = Path(__file__).parent / "cases" / "netlist_order"
EXTRACTED = (CASES / "extracted.spice").read_text()


def shuffled(text, seed):
    """The same elements in another order, with new names and some capacitors' nodes swapped."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt")) + 1
    end = lines.index(".ends")
    body = lines[start:end]
    shuffle = random.Random(seed)
    shuffle.shuffle(body)
    renamed = []
    for index, line in enumerate(body):
        fields = line.split()
        fields[0] = f"{fields[0][0]}{len(body) - index}"
        if fields[0].startswith("C") and shuffle.random() < 0.5:
            fields[1], fields[2] = fields[2], fields[1]
        renamed.append(" ".join(fields))
    return "\n".join(lines[:start] + renamed + lines[end:]) + "\n"


def test_shuffled_netlists_sort_to_the_same_bytes():
    expected = sort_netlist(EXTRACTED)
    for seed in (1, 2, 3):
        other = shuffled(EXTRACTED, seed)
        assert other != EXTRACTED
        assert sort_netlist(other) == expected


def test_sorted_order_and_names():
    lines = sort_netlist(EXTRACTED).splitlines()
    devices = [line for line in lines if line.startswith("X")]
    capacitors = [line for line in lines if line.startswith("C")]
    assert [line.split()[0] for line in devices] == [f"X{index}" for index in range(6)]
    assert devices[0] == "X0 m1_10960_8960# out sky130_fd_pr__cap_mim_m3_1 l=10.9 w=10.9"
    assert "C0 ib inp 1.56926f" in capacitors
    assert "C1 inn inp 10.97826f" in capacitors
    assert "C2 m1_n15796_4228# m1_n15954_1914# 0.21669p" in capacitors
    assert lines[0].startswith("* NGSPICE")
    assert lines[-1] == ".ends"


def test_nothing_lost_or_changed():
    before = sorted(" ".join(line.split()[1:]) for line in EXTRACTED.splitlines() if line[:1] in "XC")
    after = sorted(" ".join(line.split()[1:]) for line in sort_netlist(EXTRACTED).splitlines() if line[:1] in "XC")
    assert after == before


def test_capacitor_values_order_numerically():
    text = ".subckt a x y\nC0 x y 2f\nC1 y x 0.3p\nC2 x y 900a\n.ends\n"
    assert sort_netlist(text).splitlines()[1:4] == ["C0 x y 900a", "C1 x y 2f", "C2 x y 0.3p"]


def test_spice_numbers():
    assert spice_number("0.21669p") == pytest.approx(2.1669e-13)
    assert spice_number("26.59862f") == pytest.approx(2.659862e-14)
    assert spice_number("0") == 0
    assert spice_number("1meg") == pytest.approx(1e6)


@pytest.mark.parametrize("case", sorted((CASES / "garbled").glob("*.spice")), ids=lambda path: path.stem)
def test_garbled_netlist_fails(case, tmp_path):
    with pytest.raises(NetlistError):
        sort_netlist(case.read_text())
    assert main([str(case), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1


def test_command_writes_the_sorted_netlist(tmp_path):
    source = tmp_path / "magic.spice"
    source.write_text(shuffled(EXTRACTED, 7))
    assert main([str(source), str(tmp_path / "out.spice")]) == 0
    assert (tmp_path / "out.spice").read_text() == sort_netlist(EXTRACTED)
