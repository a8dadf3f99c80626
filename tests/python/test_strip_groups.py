from pathlib import Path

import numpy as np
import pytest

from wastile import strip_bench as bench
from wastile import strip_groups as groups
from wastile.spice import Failure, run_ngspice

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CELLS = CASES / "strip_groups_cells"
TOP = CASES / "strip_groups_top.spice"
EXTRACTED = CASES / "strip_groups_extracted.spice"
NS = 1e-9
UA = 1e-6
FF = 1e-15
VDD = 1.2
# the resistor of each leaf of the cases from VDD to VSS, and the number of its instances
LOADS = {"clock": (10e3, 1), "flop": (20e3, 1), "decoder": (40e3, 2), "logic": (15e3, 1), "latch": (12e3, 1),
         "delay": (60e3, 1)}
DRIVER = 24e3


def grouped(cells=CELLS):
    top = TOP.read_text()
    leaves = groups.read_leaves(cells, groups.leaf_models(top))
    return groups.grouped_netlist(top, leaves, EXTRACTED.read_text())


# INSTANCE NAMES

@pytest.mark.parametrize("name, group", [("Xlatch12", "latch"), ("Xrow", "decoder"), ("Xcolumn", "decoder"),
                                         ("Xreg3", "flop"), ("Xclock", "clock"), ("xlogic0", "logic"),
                                         ("Xdelay2", "delay")])
def test_instance_names_give_their_groups(name, group):
    assert groups.instance_group(name)[0] == group


@pytest.mark.parametrize("name", ["Xmux3", "Xlatches1", "Xlatch_1", "R1", "Xrow2a"])
def test_unknown_instance_prefix_fails(name):
    with pytest.raises(Failure, match=f"instance {name} of dac8_strip is in no leaf group"):
        groups.instance_group(name)


def test_instance_of_another_leaf_fails():
    top = TOP.read_text().replace("Xlatch12 ON3 ONB3 CKB SWP[0] SWN[0] VDD VSS wastile_latch",
                                  "Xlatch12 ON3 CKB Q0 VDD VSS wastile_flop")
    with pytest.raises(Failure, match="Xlatch12 is of wastile_flop, not of wastile_latch"):
        groups.leaf_models(top)


# GROUPED NETLIST

def test_every_vdd_port_goes_through_its_group():
    text, found = grouped()
    assert found == list(groups.GROUPS)
    lines = text.splitlines()
    # the cell logic's TB input on VDD is a gate, not its supply port
    assert "Xlogic3 T1 VDD VSS ON3 ONB3 vdd_logic VSS wastile_cell_logic" in lines
    assert "Xrow Q0 Q0 T1 T2 T3 vdd_decoder VSS wastile_decoder" in lines
    assert "Xcolumn Q0 VSS C0 C1 C2 vdd_decoder VSS wastile_decoder" in lines
    assert [line for line in lines if line.startswith("Vm_")] == [f"Vm_{group} VDD vdd_{group} 0"
                                                                  for group in groups.GROUPS]


def test_leaves_come_from_the_cells_folder():
    text, _ = grouped()
    assert "Rembedded" not in text
    assert text.count("Rsupply VDD VSS") == 6
    assert text.count(".subckt wastile_decoder ") == 1


def test_wiring_is_lumped_to_vss():
    text, _ = grouped()
    wiring = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cwire")}
    assert wiring["CKB"] == pytest.approx(16 * FF)
    assert wiring["SWP[0]"] == pytest.approx(35 * FF)
    assert all(line.split()[2] == "VSS" for line in text.splitlines() if line.startswith("Cwire"))
    assert len(wiring) == 16


def test_leaf_with_another_port_fails(tmp_path):
    copy = groups.patched_cells(CELLS, CASES / "strip_groups_new_port.patch", tmp_path)
    with pytest.raises(Failure, match="wastile_latch has ports D DB CKB SWP SWN BIAS VDD VSS in its leaf netlist "
                                      "but D DB CKB SWP SWN VDD VSS in the top netlist"):
        grouped(copy)


def test_leaf_that_is_missing_fails(tmp_path):
    copy = groups.patched_cells(CELLS, None, tmp_path)
    (copy / "wastile_delay.spice").unlink()
    with pytest.raises(Failure, match="wastile_delay.spice"):
        grouped(copy)


def test_element_that_is_no_instance_fails():
    top = TOP.read_text().replace("Xdelay0 Q0", "Rstray VDD VSS 1k\nXdelay0 Q0")
    with pytest.raises(Failure, match="element Rstray of dac8_strip is not an instance of a leaf"):
        groups.grouped_netlist(top, groups.read_leaves(CELLS, groups.leaf_models(TOP.read_text())),
                               EXTRACTED.read_text())


# WIRE CAPACITANCE

def wiring(text=None):
    top = TOP.read_text()
    names = [fields[0] for fields, _, _ in groups.instances(top)]
    return groups.wire_capacitance(text or EXTRACTED.read_text(), groups.top_nets(top), names)


def test_coupling_counts_at_both_ends():
    found = wiring()
    # CLK-CKB, CKB-VSS, VDD-CKB and CKB to a net inside Xlatch12
    assert found["ckb"] == pytest.approx(16 * FF)
    assert found["clk"] == pytest.approx(22 * FF)
    assert found["on3"] == pytest.approx(2.5 * FF)
    assert found["onb3"] == pytest.approx(2.7 * FF)


def test_rails_and_nets_inside_leaves_are_skipped():
    found = wiring()
    assert not {"vdd", "vss", "0", "xlatch12_s", "xreg0_m", "xreg0_mb"} & set(found)
    assert sum(found.values()) == pytest.approx(157.6 * FF)


def test_net_outside_the_top_netlist_fails():
    text = EXTRACTED.read_text().replace("Cw5 xreg0_m xreg0_mb", "Cw5 a_120_40# xreg0_mb")
    with pytest.raises(Failure, match="net a_120_40# of the extracted strip is neither"):
        wiring(text)


def test_net_of_an_instance_with_a_longer_name_is_not_inside():
    # xlatch1_s is inside no instance of the case, whose latch is Xlatch12
    text = EXTRACTED.read_text().replace("Cw4 xlatch12_s VSS", "Cw4 xlatch1_s VSS")
    with pytest.raises(Failure, match="net xlatch1_s of the extracted strip is neither"):
        wiring(text)


def test_net_without_wiring_fails():
    text = EXTRACTED.read_text().replace("Cw7 D[0] VSS 1.5e-15\n", "")
    with pytest.raises(Failure, match=r"no capacitor of the extracted strip has an end on net d\[0\]"):
        wiring(text)


def test_garbled_capacitor_line_fails():
    with pytest.raises(Failure, match="capacitor line is garbled: 'Cw1 ckb VSS'"):
        wiring((CASES / "strip_groups_extracted_garbled.spice").read_text())


# GROUP CURRENTS

def synthetic_record(currents, driver):
    """Columns of a record with a constant current into each group and the driver, and a spike on
    every column before the window of idd."""
    time = np.arange(0, 601) * 0.1 * NS
    spike = np.where(np.abs(time - 10 * NS) < 0.5 * NS, 1e-3, 0.0)
    columns = {"time": time, "i(vdd)": -(sum(currents.values()) + driver) - spike}
    for group, current in currents.items():
        columns[groups.probe(group)] = current + spike
    return columns


def test_group_currents_of_a_synthetic_record():
    wanted = {"clock": 81 * UA, "flop": 23 * UA, "decoder": 17 * UA, "logic": 9 * UA, "latch": 104 * UA,
              "delay": 4 * UA}
    found = groups.group_currents(synthetic_record(wanted, 31 * UA), list(wanted))
    for group, current in wanted.items():
        assert found[group] == pytest.approx(current, rel=1e-9)
    assert found["driver"] == pytest.approx(31 * UA, rel=1e-9)


@pytest.mark.parametrize("first, second", [(70 * UA, 20 * UA), (20 * UA, 70 * UA)])
def test_driver_is_idd_less_the_groups(first, second):
    columns = synthetic_record({"clock": first, "latch": second}, 5 * UA)
    found = groups.group_currents(columns, ["clock", "latch"])
    idd = bench.supply_current(columns)
    assert found["driver"] == pytest.approx(idd - first - second, rel=1e-9)
    assert (found["clock"], found["latch"]) == pytest.approx((first, second), rel=1e-9)


def test_group_that_draws_from_vdd_shows_positive(tmp_path):
    text, found = grouped()
    (tmp_path / "strip.spice").write_text(text)
    names = ["i(vdd)"] + [groups.probe(group) for group in found]
    deck = ["* strip groups sign case", ".include strip.spice", f"Vdd vdd 0 {VDD}", "Vclk clk 0 0", "Vd0 d0 0 0",
            "X1 d0 clk swp0 swn0 vdd 0 dac8_strip", f"Rdriver vdd 0 {DRIVER:g}",
            ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(names), "tran 0.5n 40n",
            "wrdata record.txt " + " ".join(names), ".endc", ".end", ""]
    (tmp_path / "sign.sp").write_text("\n".join(deck))
    run_ngspice(tmp_path, "sign.sp")
    columns = bench.read_record(tmp_path / "record.txt", ["time"] + names, 10)
    currents = groups.group_currents(columns, found)
    for group, (resistance, count) in LOADS.items():
        assert currents[group] == pytest.approx(count * VDD / resistance, rel=1e-6)
    assert currents["driver"] == pytest.approx(VDD / DRIVER, rel=1e-6)


def test_missing_record_column_fails(tmp_path):
    wanted = {"clock": 81 * UA, "latch": 104 * UA}
    columns = synthetic_record(wanted, 31 * UA)
    del columns[groups.probe("latch")]
    with pytest.raises(Failure, match=r"the record has no column i\(v.x1.vm_latch\)"):
        groups.group_currents(columns, list(wanted))
    names = list(columns)
    rows = [" ".join(f"{columns[name][k]:.6e}" for name in names) for k in range(len(columns["time"]))]
    (tmp_path / "record.txt").write_text("\n".join([" ".join(names)] + rows) + "\n")
    with pytest.raises(Failure, match=r"has no column i\(v.x1.vm_latch\)"):
        bench.read_record(tmp_path / "record.txt", ["time", "i(vdd)"] + [groups.probe(group) for group in wanted], 10)


# PATCHES

def test_patch_that_applies_changes_the_copy_only(tmp_path):
    copy = groups.patched_cells(CELLS, CASES / "strip_groups_good.patch", tmp_path)
    assert "Rsupply VDD VSS 24k" in (copy / "wastile_latch.spice").read_text()
    assert "Rsupply VDD VSS 12k" in (CELLS / "wastile_latch.spice").read_text()
    assert groups.patch_title(CASES / "strip_groups_good.patch") == "latch resistor doubled"


@pytest.mark.parametrize("case", ["strip_groups_stale.patch", "strip_groups_offset.patch"])
def test_patch_that_does_not_apply_cleanly_fails(tmp_path, case):
    with pytest.raises(Failure, match=f"patch .*{case} does not apply cleanly"):
        groups.patched_cells(CELLS, CASES / case, tmp_path)


def test_patch_applied_twice_fails(tmp_path):
    copy = groups.patched_cells(CELLS, CASES / "strip_groups_good.patch", tmp_path / "first")
    with pytest.raises(Failure, match="does not apply cleanly"):
        groups.patched_cells(copy, CASES / "strip_groups_good.patch", tmp_path / "second")


def test_patch_without_a_title_fails():
    with pytest.raises(Failure, match="does not open with a comment line"):
        groups.patch_title(CASES / "strip_groups_untitled.patch")


def test_missing_patch_fails(tmp_path):
    with pytest.raises(Failure, match="strip_groups_none.patch"):
        groups.patch_title(CASES / "strip_groups_none.patch")


# POINTS

@pytest.mark.parametrize("text, point", [("ss,1.08,-40", ("ss", 1.08, -40)), ("fs,1.32,125", ("fs", 1.32, 125)),
                                         ("tt,1.2,27", ("tt", 1.2, 27))])
def test_point_at_the_limits_passes(text, point):
    assert groups.parse_point(text) == point


@pytest.mark.parametrize("text, problem", [("ss,1.079,-40", "VDD 1.079 V is not in"),
                                           ("fs,1.321,125", "VDD 1.321 V is not in"),
                                           ("ss,1.08,-40.1", "-40.1 C is not in"),
                                           ("fs,1.32,125.1", "125.1 C is not in"),
                                           ("nokit,1.2,27", "process nokit is not one of"),
                                           ("tt,1.2", "is not process,vdd,temp"),
                                           ("tt,1.2V,27", "must be numbers"),
                                           ("tt,nan,27", "VDD nan V is not in")])
def test_point_past_a_limit_or_garbled_fails(text, problem):
    with pytest.raises(Failure, match=problem):
        groups.parse_point(text)
