import subprocess
from pathlib import Path

import pytest

from wastile import device_figures, sizing
from wastile.spice import Failure

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
THREE = (CASES / "device_figures_three_probes.spice").read_text()


def values(name):
    return sizing.read_values((CASES / name).read_text(), ["charges", "currents"])


def rows_of(text):
    parsed = sizing.read_values(text, ["charges", "currents"])
    return device_figures.device_rows(device_figures.probes(THREE), {p: parsed for p in device_figures.POINTS})


# DECKS

def test_deck_puts_library_temperature_supply_and_parameters_after_the_title(kit):
    text = device_figures.deck("a title\nVSUP sup 0 {supply}\n.end\n", ("fs", 1.32, 125), [("switch_w", 4.0)])
    lines = text.splitlines()
    assert lines[0] == "* a title, fs, 1.32 V, 125 C"
    assert lines[1] == f".lib {kit} fs"
    assert lines[2:5] == [".temp 125", ".param supply=1.32", ".param switch_w=4.0"]
    assert lines[5:] == ["VSUP sup 0 {supply}", ".end"]


@pytest.mark.parametrize("template", ["", "\nVSUP sup 0 1\n", ".lib x tt\nVSUP sup 0 1\n", "* x\nVSUP sup 0 1\n"])
def test_deck_without_a_title_line_fails(kit, template):
    with pytest.raises(Failure, match="title"):
        device_figures.deck(template, device_figures.TYPICAL)


def test_committed_decks_open_with_a_title_line():
    for path in (device_figures.DEVICE_DECK, device_figures.PAIR_DECK):
        first = path.read_text().splitlines()[0]
        assert first.strip() and not first.startswith(("*", "."))


def test_probes_of_the_committed_deck():
    sizes = device_figures.probes(device_figures.DEVICE_DECK.read_text())
    assert list(sizes) == list(range(1, 16))
    assert sizes[1] == ("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15, 1)
    lengths = {(model, l) for model, w, l, _ in sizes.values() if w == 1}
    for model in ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8"):
        assert {("sky130_fd_pr__" + model, l) for l in (0.15, 0.35, 0.5)} <= lengths
    # the kit's pfet_01v8_lvt starts at L = 0.35 um
    assert {l for model, _, l, _ in sizes.values() if model == "sky130_fd_pr__pfet_01v8_lvt"} == {0.35, 0.5}


def test_probes_read_fingers():
    assert device_figures.probes(THREE)[2] == ("sky130_fd_pr__pfet_01v8_lvt", 3.0, 0.35, 2)


@pytest.mark.parametrize("old, new, message", [
    ("XOFF2 doff2 sup sup sup sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 m=2\n", "", "probe 2 has no OFF"),
    ("XGATE3 sup g3 sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5", "XGATE3 sup g3 sup sup sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35",
     "probe 3 has no GATE"),
    ("XON1 don1 sup 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15", "XON1 don1 sup 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15",
     "no readable"),
    ("XON1 don1 sup 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15", "XON1 don1 sup 0 0 sky130_fd_pr__nfet_01v8_lvt W=1x L=0.15",
     "no readable"),
    ("XON1 don1 sup 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15", "XON1 don1 sup 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15",
     "garbled"),
    ("XON1 don1 sup 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15", "XON1 don1 sup 0 0 sky130_fd_pr__nfet_01v8_lvt W=0 L=0.15",
     "not positive"),
    ("XON3 don3", "XON2 don3", "twice"),
])
def test_a_broken_probe_fails(old, new, message):
    assert THREE.count(old) == 1
    with pytest.raises(Failure, match=message):
        device_figures.probes(THREE.replace(old, new))


def test_a_deck_without_probes_fails():
    with pytest.raises(Failure, match="no probe"):
        device_figures.probes("title\nVSUP sup 0 1\n.end\n")


# DEVICE FIGURES

def test_figures_are_divided_by_the_total_width_and_gate_area():
    rows = rows_of((CASES / "device_figures_tt.out").read_text())
    nfet, pfet, long_pfet = rows
    assert nfet["on_tt"] == pytest.approx(2.190696e-04 / 1.0)
    assert pfet["on_tt"] == pytest.approx(3.806352e-04 / 6.0)
    assert pfet["off_tt"] == pytest.approx(1.885336e-08 / 6.0)
    assert long_pfet["off_tt"] == pytest.approx(2.626766e-10 / 1.0)
    assert nfet["gate_tt"] == pytest.approx(1.340697e-15 / 1.2 / (1.0 * 0.15))
    assert pfet["gate_tt"] == pytest.approx(1.461537e-14 / 1.2 / (6.0 * 0.35))


def test_each_point_divides_by_its_own_supply():
    rows = rows_of((CASES / "device_figures_tt.out").read_text())
    assert rows[0]["gate_ss"] == pytest.approx(1.340697e-15 / 1.08 / 0.15)
    assert rows[0]["gate_fs"] == pytest.approx(1.340697e-15 / 1.32 / 0.15)


@pytest.mark.parametrize("name, message", [
    ("device_figures_tt_missing.out", r"i\(voff2\)"),
    ("device_figures_tt_garbled.out", "garbled"),
    ("device_figures_tt_nan.out", "not finite"),
    ("device_figures_empty.out", "no run"),
])
def test_a_broken_output_fails(name, message):
    with pytest.raises(Failure, match=message):
        rows_of((CASES / name).read_text())


@pytest.mark.parametrize("old, new", [("i(voff1) = 1.552036e-12", "i(voff1) = 0.000000e+00"),
                                      ("i(von2) = 3.806352e-04", "i(von2) = -3.806352e-04"),
                                      ("charge3 = 3.277494e-15", "charge3 = -3.277494e-15")])
def test_a_current_or_charge_that_is_not_positive_fails(old, new):
    text = (CASES / "device_figures_tt.out").read_text()
    assert text.count(old) == 1
    with pytest.raises(Failure, match="not a positive number"):
        rows_of(text.replace(old, new))


def test_a_tiny_positive_current_passes():
    text = (CASES / "device_figures_tt.out").read_text().replace("i(voff1) = 1.552036e-12", "i(voff1) = 1e-30")
    assert rows_of(text)[0]["off_tt"] == pytest.approx(1e-30)


# PICKS

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_and_greatest_pick_the_right_row_in_either_order(order):
    rows = [{"point": "a", "on_ss": 2e-6, "off_fs": 5e-7}, {"point": "b", "on_ss": 3e-6, "off_fs": 4e-7}]
    rows = [rows[i] for i in order]
    assert sizing.least(rows, "on_ss")["point"] == "a"
    assert device_figures.greatest(rows, "off_fs")["point"] == "a"
    assert device_figures.greatest(rows, "on_ss")["point"] == "b"


def test_a_pick_over_no_rows_or_a_missing_value_fails():
    with pytest.raises(Failure):
        device_figures.greatest([], "off_fs")
    with pytest.raises(Failure):
        device_figures.greatest([{"point": "a", "off_fs": float("nan")}], "off_fs")


@pytest.mark.parametrize("share, expected", [(0.0299, True), (0.0301, False), (-0.0299, True), (-0.0301, False)])
def test_agreement_just_inside_and_just_past_its_limit(share, expected):
    assert device_figures.agrees(10.0, 10.0 * (1 + share)) is expected


def test_a_quote_without_a_probe_of_its_model_and_length_fails():
    rows = [{"model": "sky130_fd_pr__pfet_01v8_lvt", "l": 0.35, "w": 1.0, "on_ss": 1e-5, "off_fs": 1e-6}]
    with pytest.raises(Failure, match="L = 0.5"):
        device_figures.quoted_devices(rows)


# PAIR

def pair(name):
    return sizing.read_values((CASES / name).read_text(), ["pair"])["pair"]


def test_pair_figures_from_the_case():
    figures = device_figures.pair_figures(pair("device_figures_pair_tt.out"), 1.2)
    assert figures["low"]["capacitance"] == pytest.approx(9.002508e-15 / 1.2)
    assert figures["low"]["start"] == pytest.approx(0.3)
    assert figures["ideal"]["start"] < 0
    assert figures["held"]["start"] == pytest.approx(figures["held"]["stop"])


def test_a_pair_output_with_a_missing_line_fails():
    with pytest.raises(Failure, match="stop_switch"):
        device_figures.pair_figures(pair("device_figures_pair_tt_missing.out"), 1.2)


def test_a_pair_output_that_is_empty_fails():
    with pytest.raises(Failure, match="no run pair"):
        pair("device_figures_empty.out")


def test_the_pair_deck_takes_the_unit_cells_sizes():
    unit, parameters = device_figures.unit_parameters()
    assert dict(parameters) == {"tail_current": pytest.approx(64e-6), "switch_w": 4.0, "switch_l": 0.15,
                                "switch_fingers": 2, "source_w": 8.0, "source_l": 3.0, "source_fingers": 4}
    device_figures.check_pair_models(device_figures.PAIR_DECK.read_text(), unit)


def test_a_cell_whose_switch_model_differs_from_the_pair_deck_fails(edited_cells):
    root = edited_cells("sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4", "sky130_fd_pr__nfet_01v8 L=0.15 W=4")
    unit, _ = device_figures.unit_parameters(root / "cells" / "wastile_unit.spice")
    with pytest.raises(Failure, match="switch model"):
        device_figures.check_pair_models(device_figures.PAIR_DECK.read_text(), unit)


def test_a_pair_deck_without_the_source_fails():
    unit, _ = device_figures.unit_parameters()
    text = "\n".join(line for line in device_figures.PAIR_DECK.read_text().splitlines() if "{source_w}" not in line)
    with pytest.raises(Failure, match="no instance of the unit's source"):
        device_figures.check_pair_models(text, unit)


# DOCUMENT

def test_document_names_its_command_and_commit():
    rows = rows_of((CASES / "device_figures_tt.out").read_text())
    figures = device_figures.pair_figures(pair("device_figures_pair_tt.out"), 1.2)
    tail = {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 4.0, "l": 0.15, "fingers": 2, "current": 64e-6,
            "source": "4 fingers of nfet_01v8"}
    text = device_figures.document(rows, figures, tail, "abc1234")
    assert "Generated by `make device-figures`" in text and "at commit abc1234" in text
    # gate of probe 1 in fF/um2
    assert f"| {1.340697e-15 / 1.2 / 0.15 * 1e15:.2f} |" in text
    assert "| with its source held | 7.5 | source at 0.30 V |" in text


def test_make_target_runs_the_driver():
    result = subprocess.run(["make", "-n", "device-figures"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "python/wastile/device_figures.py --folder build/device-figures --doc doc/device_figures.md" in result.stdout
