from pathlib import Path

import pytest

from wastile import bias_variants
from wastile.spice import Failure

ROOT = Path(__file__).resolve().parents[2]
POINT = ("tt", 1.2, 27)


def copy_lines(text):
    # the study's copies and diode units, XDIODE<n>F<k> and XC<n>F<k>; XCC is the mirror's capacitor
    return [line for line in text.splitlines() if line.startswith(("XDIODE", "XC")) and not line.startswith("XCC ")]


@pytest.fixture(autouse=True)
def every_test_has_the_kit(kit):
    return kit


def test_the_diode_variant_keeps_the_study_deck():
    lines = copy_lines(bias_variants.deck(POINT, "diode", ROOT))
    assert len(lines) == 5 + 32 + 16 + 8 + 4 + 2
    assert lines[0].startswith("XDIODE0F0 iref iref vdd vdd")


def test_the_self_cascode_puts_a_cascode_under_every_unit():
    lines = copy_lines(bias_variants.deck(POINT, "self_cascode", ROOT))
    assert len(lines) == 2 * 67
    assert "XDIODE0F0K iref iref XDIODE0F0m vdd sky130_fd_pr__pfet_01v8_lvt W=64 L=1" in lines


def test_the_drawn_variant_uses_the_mirror_netlist_and_drops_the_study_copies():
    text = bias_variants.deck(POINT, "drawn", ROOT)
    assert copy_lines(text) == []
    assert "XMIRROR iref vb1 vb2 vb4 vb8 vb16 vdd 0 wastile_bias_mirror" in text
    assert ".subckt wastile_bias_mirror" in text
    assert "@m.xc" not in text


def test_the_drawn_variant_keeps_the_amplifier_and_the_copies_on_g():
    text = bias_variants.deck(POINT, "drawn", ROOT)
    assert text.count(" G VCAS VDD wastile_copy_unit") == 67
    assert "XA2 G VB4 TAIL VSS" in text
    assert "XCC G IREF G G" in text


def test_the_cascode_variant_takes_the_amplifier_out_and_makes_the_reference_a_diode_again():
    text = bias_variants.mirror_text(ROOT, "cascode")
    assert text.count(" IREF VCAS VDD wastile_copy_unit") == 67
    assert " G VCAS " not in text
    assert [line for line in text.splitlines() if line.startswith(("XA", "XCC", "XSG"))] == []
    assert "XSN START VB1 VSS VSS" in text


def test_the_cascode_variant_refuses_a_mirror_it_does_not_know(edited_cells):
    root = edited_cells("XSG G START", "XSX G START")
    with pytest.raises(Failure, match="cascode variant"):
        bias_variants.deck(POINT, "cascode", root)


def test_the_wide_variant_changes_only_the_cascode_and_the_vcas_diode():
    drawn = bias_variants.deck(POINT, "cascode", ROOT).splitlines()
    wide = bias_variants.deck(POINT, "wide_cascode", ROOT).splitlines()
    changed = [(a, b) for a, b in zip(drawn, wide) if a != b]
    assert len(drawn) == len(wide)
    assert [b for a, b in changed] == ["XMK D GC mid VDD sky130_fd_pr__pfet_01v8_lvt L=1.5 W=32",
                                       "XMB VCAS VCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1.5"]


def test_the_wide_variant_refuses_a_mirror_it_does_not_know(edited_cells):
    root = edited_cells("L=1 W=16", "L=1 W=20")
    with pytest.raises(Failure, match="wide variant"):
        bias_variants.deck(POINT, "wide_cascode", root)


def test_the_amplifier_holds_the_reference_drain_at_vb1():
    text = bias_variants.deck(POINT, "amplifier", ROOT)
    assert "BAMP gate 0 v = max(0, min(v(vdd), 0.5 * v(vdd) + 1000 * (v(iref) - v(vb1))))" in text
    assert all(" gate vdd vdd " in line for line in copy_lines(text))


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_largest_magnitude_is_picked_in_both_orders(order):
    values = {1: {1: -1.2, 2: 0.5}, 2: {1: 0.9, 2: -0.3}}
    rows = {("tt", 1.08, -40): values[order[0]], ("ss", 1.08, 125): values[order[1]]}
    value, point, name = bias_variants.worst(rows, [1, 2])
    assert value == -1.2
    assert point == (("tt", 1.08, -40) if order[0] == 1 else ("ss", 1.08, 125))


def test_missing_currents_fail():
    with pytest.raises(Failure, match="printed no"):
        bias_variants.figures({"base": {"i(vp1)": -64e-6}})


def test_the_figures_of_exact_currents_are_zero():
    base = {"i(vp1)": -64e-6, "i(vp2)": -32e-6, "i(vp4)": -16e-6, "i(vp8)": -8e-6, "i(vp16)": -4e-6, "v(iref)": 0.5}
    result = bias_variants.figures({"base": base})
    assert all(result[d] == pytest.approx(0, abs=1e-9) for d in (1, 2, 4, 8, 16))
    assert result["full_scale"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("iref, ok", [(-1.5, False), (0.5, True), (1.21, False)])
def test_an_operating_point_outside_the_supply_is_not_valid(iref, ok):
    assert bias_variants.valid({"iref_v": iref}, ("tt", 1.2, 27)) is ok


def test_a_variant_with_lost_points_reports_them():
    good = {1: 0.1, 2: 0.1, 4: 0.1, 8: 0.1, 16: 0.1, "full_scale": 0.1, "iref_v": 0.5}
    lost = dict(good, iref_v=-1.5)
    results = {}
    for variant in bias_variants.VARIANTS:
        for k, point in enumerate(bias_variants.POINTS):
            results[(variant, point)] = lost if variant == "amplifier" and k < 3 else good
    row = next(line for line in bias_variants.summary(results) if line.startswith("| amplifier"))
    assert row.endswith("| 0 of 17 | 3 |")
