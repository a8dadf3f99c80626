import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from wastile.mesh_reduction import collapse_nets, main, reduce_resistors  # noqa: E402
from wastile.spice import Failure  # noqa: E402


def names(text):
    return sorted(line.split()[0] for line in text.split("\n") if line.startswith("R"))


def solve(text, source, current):
    """Node voltages of a resistor net with `current` into `source` and node 0 grounded."""
    resistors = [line.split() for line in text.split("\n") if line.startswith("R")]
    nodes = sorted({n for r in resistors for n in r[1:3]} - {"0"})
    index = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for _, a, b, ohms in resistors:
        c = 1 / float(ohms)
        for x, y in ((a, b), (b, a)):
            if x != "0":
                g[index[x], index[x]] += c
                if y != "0":
                    g[index[x], index[y]] -= c
    rhs = np.zeros(len(nodes))
    rhs[index[source]] = current
    return dict(zip(nodes, np.linalg.solve(g, rhs)))


MESH = "\n".join([
    "* a strong rail with weak side paths",
    "R1 a b 1",
    "R2 b c 1",
    "R3 c 0 1",
    "R4 a c 1e6",
    "R5 a 0 1e7",
    "X1 a b c 0 model",
])


def test_weak_parallel_resistors_are_dropped_and_the_rail_kept():
    reduced, before, after = reduce_resistors(MESH, 1e-3)
    assert names(reduced) == ["R1", "R2", "R3"]
    assert (before, after) == (5, 3)
    assert "X1 a b c 0 model" in reduced


def test_node_voltages_move_less_than_the_ratio():
    reduced, _, _ = reduce_resistors(MESH, 1e-3)
    full = solve(MESH, "a", 1e-3)
    thin = solve(reduced, "a", 1e-3)
    for node in full:
        assert abs(thin[node] - full[node]) <= 1e-3 * abs(full[node])


def test_a_resistor_just_at_the_ratio_stays_and_one_just_below_goes():
    # at a and at 0 the total is 1 + g, so Rt goes when g < 1e-3 / (1 - 1e-3) = 1.001001e-3 S
    at = "R1 a b 1\nR2 b 0 1\nRt a 0 {}"
    kept, _, _ = reduce_resistors(at.format(1 / 1.0011e-3), 1e-3)
    assert "Rt" in names(kept)
    gone, _, _ = reduce_resistors(at.format(1 / 1.0009e-3), 1e-3)
    assert "Rt" not in names(gone)


def test_a_weak_resistor_that_alone_joins_two_pieces_is_kept():
    text = "R1 a b 1\nR2 c d 1\nR3 b c 1e9\nR4 a 0 1"
    reduced, _, _ = reduce_resistors(text, 1e-3)
    assert names(reduced) == ["R1", "R2", "R3", "R4"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_stronger_of_two_bridges_is_kept_in_either_order(order):
    bridges = ["Rx b c 1e8", "Ry b c 1e9"]
    text = "\n".join(["R1 a b 1", "R2 c d 1"] + [bridges[i] for i in order])
    reduced, _, _ = reduce_resistors(text, 1e-3)
    assert names(reduced) == ["R1", "R2", "Rx"]


@pytest.mark.parametrize("line", ["R1 a b", "R1 a b ohm", "R1 a b nan", "R1 a b inf", "R1 a b -5", "R1 a b 0"])
def test_a_garbled_resistor_fails(line):
    with pytest.raises(Failure):
        reduce_resistors("R0 a 0 1\n" + line)


def test_a_netlist_without_resistors_fails():
    with pytest.raises(Failure, match="no resistor"):
        reduce_resistors("X1 a b c 0 model\nC1 a 0 1f")


def test_continued_lines_fail():
    with pytest.raises(Failure, match="continues lines"):
        reduce_resistors("R1 a b 1\nX1 a b\n+ c 0 model")


@pytest.mark.parametrize("ratio", [0, 1, -1e-3])
def test_a_ratio_outside_zero_to_one_fails(ratio):
    with pytest.raises(Failure, match="ratio"):
        reduce_resistors(MESH, ratio)


def test_the_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert "mesh_reduction:" in capsys.readouterr().err


def test_the_command_writes_the_reduced_netlist(tmp_path, capsys):
    source = tmp_path / "in.spice"
    source.write_text(MESH)
    assert main([str(source), str(tmp_path / "out.spice")]) == 0
    assert names((tmp_path / "out.spice").read_text()) == ["R1", "R2", "R3"]
    assert "resistors = 5 before, 3 after" in capsys.readouterr().out


RAILS = "\n".join([
    "R1 VSS VSS__label1xn2 3",
    "R2 VSS__label1xn2 VSS__label1xt7 4",
    "R3 OUTP OUTP__label2xn1 5",
    "R4 VSSX VSSX__n1 6",
    "X1 OUTP__label2xn1 g VSS__label1xt7 VSS__label1xn2 model",
    "C1 VDD__label3xn4 VSS__label1xn2 1f",
])


def test_collapsed_nets_lose_their_pieces_and_inner_resistors_only():
    text, dropped = collapse_nets(RAILS, ["VSS", "VDD"])
    assert dropped == 2
    assert names(text) == ["R3", "R4"]
    assert "X1 OUTP__label2xn1 g VSS VSS model" in text
    assert "C1 VDD VSS 1f" in text
    assert "R4 VSSX VSSX__n1 6" in text


def test_collapsing_a_garbled_resistor_fails():
    with pytest.raises(Failure):
        collapse_nets("R1 VSS VSS__a", ["VSS"])
