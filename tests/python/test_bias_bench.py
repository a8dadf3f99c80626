import re
import subprocess
import sys
from pathlib import Path

import pytest

from wastile import bias_bench as bench
from wastile.spice import Failure

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "python" / "wastile" / "bias_bench.py"
PORTS = ["IREF", "VDD", "VSS", "OUTP1", "OUTN1", "OUTP2", "OUTN2", "OUTP4", "OUTN4", "OUTP8", "OUTN8",
         "OUTP16", "OUTN16"]
VDD = 1.2
LEAK = 2e-12            # into each OUTN
SUPPLY = 135e-6
IREF = 0.6


# SYNTHETIC CURRENTS

def pins(errors=None, scale=1.0):
    """Currents into OUTP and OUTN by depth, each source off its nominal by errors[depth] %."""
    errors = errors or {}
    total = {depth: nominal * scale * (1 + errors.get(depth, 0.0) / 100) for depth, nominal in bench.NOMINAL.items()}
    return {depth: value - LEAK for depth, value in total.items()}, {depth: LEAK for depth in bench.NOMINAL}


def printed(result):
    """The printed figures, read back as the sign-off tool reads them."""
    values = {}
    for line in bench.printout(result):
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def figures(errors=None, scale=1.0, supply=SUPPLY, iref=IREF):
    return printed(bench.figures(*pins(errors, scale), supply, iref, VDD))


# FIGURES

def test_full_scale_is_the_nominal_sum():
    nominal = bench.UNARY_CELLS * bench.NOMINAL[1] + sum(bench.NOMINAL[depth] for depth in bench.STACKS)
    assert nominal == pytest.approx(bench.FULL_SCALE, rel=1e-12)


def test_nominal_currents():
    result = figures()
    for name in ("unary_error_pct", "stack_error_pct", "fs_error_pct"):
        assert result[name] == pytest.approx(0.0, abs=1e-6)
    assert result["idd_bias_ua"] == pytest.approx(135.0)
    assert result["iref_v"] == pytest.approx(0.6)
    assert [result[f"ratio_{depth}"] for depth in bench.STACKS] == pytest.approx([2, 4, 8, 16])
    assert list(result) == ["unary_error_pct", "stack_error_pct", "stack_worst_depth", "fs_error_pct", "idd_bias_ua",
                            "iref_v", "ratio_2", "ratio_4", "ratio_8", "ratio_16"]


def test_outn_current_counts_in_the_source():
    outp, outn = pins()
    outp[1] -= 0.64e-6
    outn[1] += 0.64e-6
    assert printed(bench.figures(outp, outn, SUPPLY, IREF, VDD))["unary_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_ratios_follow_the_currents():
    result = figures({1: 1.0, 2: -1.0, 8: 0.5})
    # six digits printed
    assert result["ratio_2"] == pytest.approx(2 * 1.01 / 0.99, rel=1e-5)
    assert result["ratio_4"] == pytest.approx(4 * 1.01, rel=1e-5)
    assert result["ratio_8"] == pytest.approx(8 * 1.01 / 1.005, rel=1e-5)
    assert result["ratio_16"] == pytest.approx(16 * 1.01, rel=1e-5)


@pytest.mark.parametrize("error, past", [(0.99, False), (-0.99, False), (1.01, True), (-1.01, True)])
def test_unary_error_at_the_limit(error, past):
    result = figures({1: error})
    assert result["unary_error_pct"] == pytest.approx(error, abs=1e-5)
    assert (abs(result["unary_error_pct"]) > 1) == past


@pytest.mark.parametrize("depth", bench.STACKS)
@pytest.mark.parametrize("error, past", [(0.99, False), (-0.99, False), (1.01, True), (-1.01, True)])
def test_stack_error_at_the_limit(depth, error, past):
    result = figures({depth: error})
    assert result["stack_error_pct"] == pytest.approx(error, abs=1e-5)
    assert result["stack_worst_depth"] == depth
    assert (abs(result["stack_error_pct"]) > 1) == past


@pytest.mark.parametrize("error, past", [(4.99, False), (-4.99, False), (5.01, True), (-5.01, True)])
def test_full_scale_error_at_the_limit(error, past):
    result = figures(scale=1 + error / 100)
    assert result["fs_error_pct"] == pytest.approx(error, abs=1e-5)
    assert (abs(result["fs_error_pct"]) > 5) == past


def test_full_scale_weighs_the_unary_source_fifteen_times():
    # 1 % on the unary source is 9.6 uA of full scale, 1 % on the 2-deep stack 0.32 uA
    assert figures({1: 1.0})["fs_error_pct"] == pytest.approx(100 * 9.6e-6 / 1.02e-3, abs=1e-5)
    assert figures({2: 1.0})["fs_error_pct"] == pytest.approx(100 * 0.32e-6 / 1.02e-3, abs=1e-5)


@pytest.mark.parametrize("supply, past", [(149.9e-6, False), (150.1e-6, True)])
def test_supply_current_at_the_limit(supply, past):
    result = figures(supply=supply)
    assert result["idd_bias_ua"] == pytest.approx(supply * 1e6, abs=1e-6)
    assert (result["idd_bias_ua"] > 150) == past


@pytest.mark.parametrize("errors, depth, worst", [
    ({4: -0.8, 16: 0.9}, 16, 0.9),
    ({4: 0.9, 16: -0.8}, 4, 0.9),
    ({4: 0.8, 16: -0.9}, 16, -0.9),
    ({4: -0.9, 16: 0.8}, 4, -0.9),
    ({2: -1.2, 8: 0.3, 16: 1.1}, 2, -1.2),
    ({2: 0.3, 8: -1.1, 16: 1.05}, 8, -1.1),
])
def test_worst_stack_over_unequal_errors(errors, depth, worst):
    result = figures(errors)
    assert result["stack_worst_depth"] == depth
    assert result["stack_error_pct"] == pytest.approx(worst, abs=1e-5)


def test_unary_error_is_not_a_stack_error():
    result = figures({1: 3.0, 8: -0.2})
    assert result["stack_worst_depth"] == 8
    assert result["stack_error_pct"] == pytest.approx(-0.2, abs=1e-5)


@pytest.mark.parametrize("depth", list(bench.NOMINAL))
def test_source_pushing_current_out_of_outp_fails(depth):
    outp, outn = pins()
    outp[depth] = -outp[depth]
    with pytest.raises(Failure, match=f"OUTP{depth} gives out"):
        bench.figures(outp, outn, SUPPLY, IREF, VDD)


def test_source_with_no_current_in_fails():
    outp, outn = pins()
    outn[4] = -2 * outp[4]
    with pytest.raises(Failure, match="source of depth 4 draws no current in"):
        bench.figures(outp, outn, SUPPLY, IREF, VDD)


@pytest.mark.parametrize("supply", [0.0, -135e-6])
def test_supply_taking_current_in_fails(supply):
    with pytest.raises(Failure, match="VDD source takes in"):
        bench.figures(*pins(), supply, IREF, VDD)


@pytest.mark.parametrize("iref", [-104.27, 0.0, 1.2, 1.5])
def test_reference_outside_the_supply_fails(iref):
    with pytest.raises(Failure, match="IREF sits at"):
        bench.figures(*pins(), SUPPLY, iref, VDD)


@pytest.mark.parametrize("side, value", [("P", float("nan")), ("N", float("inf")), ("P", None)])
def test_missing_or_non_finite_current_fails(side, value):
    outp, outn = pins()
    currents = outp if side == "P" else outn
    if value is None:
        del currents[8]
    else:
        currents[8] = value
    with pytest.raises(Failure, match=f"OUT{side}8 current is missing or not finite"):
        bench.figures(outp, outn, SUPPLY, IREF, VDD)


@pytest.mark.parametrize("supply, iref", [(float("nan"), IREF), (SUPPLY, float("-inf"))])
def test_non_finite_supply_or_reference_fails(supply, iref):
    with pytest.raises(Failure, match="missing or not finite"):
        bench.figures(*pins(), supply, iref, VDD)


# NGSPICE OUTPUT

def output():
    return (CASES / "bias_tt.txt").read_text()


def test_printout_of_ngspice():
    # the schematic stand-in of build/bias_try at tt, 27 C, 1.2 V
    result = printed(bench.figures(*bench.pin_currents(bench.read_values(output())), VDD))
    assert result["unary_error_pct"] == pytest.approx(100 * (63.978644e-6 + 1.9099861e-12) / 64e-6 - 100, abs=1e-5)
    assert result["stack_worst_depth"] == 16
    assert result["stack_error_pct"] == pytest.approx(100 * (3.9947839e-6 + 1.9099861e-12) / 4e-6 - 100, abs=1e-5)
    assert result["idd_bias_ua"] == pytest.approx(135.39446, rel=1e-5)
    assert result["iref_v"] == pytest.approx(0.600131932, rel=1e-5)
    assert result["ratio_2"] == pytest.approx(63.978644 / 31.972566, rel=1e-5)


def test_pin_currents_turn_the_branch_currents_round():
    outp, outn, supply, iref = bench.pin_currents(bench.read_values(output()))
    assert outp[1] == pytest.approx(63.978644e-6)
    assert outn[16] == pytest.approx(1.9099861e-12)
    assert supply == pytest.approx(135.39446e-6)
    assert iref == pytest.approx(0.600131932)


@pytest.mark.parametrize("name", ["i(voutn8)", "i(vdd)", "v(iref)", "i(voutp1)"])
def test_missing_value_fails(name):
    text = re.sub(rf"^{re.escape(name)} = .*\n", "", output(), flags=re.M)
    with pytest.raises(Failure, match=re.escape(f"gives no {name} (1 values missing)")):
        bench.read_values(text)


@pytest.mark.parametrize("value, message", [
    ("-3.1972566e-05A", "garbled"), ("", "garbled"), ("-3.19.72e-05", "garbled"), ("-3.2e-05 -3.2e-05", "garbled"),
    ("nan", "not finite"), ("inf", "not finite"), ("-inf", "not finite"),
])
def test_bad_value_fails(value, message):
    text = output().replace("i(voutp2) = -3.1972566e-05", f"i(voutp2) = {value}")
    with pytest.raises(Failure, match=message):
        bench.read_values(text)


def test_garbled_value_name_fails():
    text = output().replace("i(voutp2) = ", "i(voutp2 = ")
    with pytest.raises(Failure, match="gives no i\\(voutp2\\)"):
        bench.read_values(text)


def test_repeated_value_fails():
    text = output().replace("v(iref) = 6.00131932e-01\n", "v(iref) = 6.00131932e-01\nv(iref) = 6.1e-01\n")
    with pytest.raises(Failure, match="gives v\\(iref\\) twice"):
        bench.read_values(text)


@pytest.mark.parametrize("text", ["", "\n\n", "Note: Compatibility modes selected: hs\n"])
def test_empty_ngspice_output_fails(text):
    with pytest.raises(Failure, match="no operating point"):
        bench.read_values(text)


def test_values_before_the_run_line_do_not_count():
    text = output()
    start = text.index("run bias op1\n")
    end = text.index("Note: Simulation executed")
    text = text[:start] + text[start + len("run bias op1\n"):end] + "run bias op1\n" + text[end:]
    with pytest.raises(Failure, match="gives no i\\(vdd\\)"):
        bench.read_values(text)


# NETLIST AND DECK

def instance_nodes(deck):
    words = re.search(r"^X1 (.*) bias_check$", deck, re.M).group(1).split()
    assert len(words) == len(PORTS)
    return words


def test_deck_drives_every_pin():
    deck = bench.deck("header.spice", "bias.spice", PORTS, VDD)
    nodes = dict(zip(PORTS, instance_nodes(deck)))
    assert nodes["VSS"] == "0"
    assert re.search(rf"^Vdd {nodes['VDD']} 0 1\.2$", deck, re.M)
    # a current source draws from its first node
    assert re.search(rf"^Iref {nodes['IREF']} 0 10u$", deck, re.M)
    for port in PORTS[3:]:
        assert re.search(rf"^V{nodes[port]} {nodes[port]} 0 0\.945$", deck, re.M)
    assert ".include header.spice" in deck.splitlines()
    assert ".include bias.spice" in deck.splitlines()
    assert re.search(r"^\.nodeset v\(iref\)=0\.6$", deck, re.M)
    assert deck.count("\nop\n") == 1
    printed_line = re.search(r"^print (.*)$", deck, re.M).group(1).split()
    assert sorted(printed_line) == sorted(bench.printed_names())
    assert sorted(f"i(v{nodes[port]})" for port in PORTS[3:]) == sorted(printed_line[2:])


@pytest.mark.parametrize("vdd, level", [(1.08, "0.825"), (1.32, "1.065")])
def test_outputs_sit_the_drop_below_the_supply(vdd, level):
    deck = bench.deck("header.spice", "bias.spice", PORTS, vdd)
    assert re.search(rf"^Voutp16 outp16 0 {re.escape(level)}$", deck, re.M)
    assert re.search(rf"^Vdd vdd 0 {vdd}$", deck, re.M)


def test_ports_in_another_order():
    ports = list(reversed(PORTS))
    nodes = dict(zip(ports, instance_nodes(bench.deck("h", "n", ports, VDD))))
    assert nodes["OUTN16"] == "outn16"
    assert nodes["IREF"] == "iref"
    assert nodes["VSS"] == "0"


@pytest.mark.parametrize("ports, message", [
    (PORTS[:-1], r"no port OUTN16 \(1 ports missing\)"),
    (PORTS + ["VB1"], "port VB1 of bias_check is not one"),
    (PORTS[:3] + ["OUTP32"] + PORTS[4:], "port OUTP32 of bias_check is not one"),
    (["iref"] + PORTS[1:], "port iref of bias_check is not one"),
    (PORTS[:3] + ["OUTP2"] + PORTS[4:], "no port OUTP1"),
    (PORTS + ["VDD"], "names a port twice"),
    ([], r"no port IREF \(13 ports missing\)"),
])
def test_wrong_ports_fail(ports, message):
    with pytest.raises(Failure, match=message):
        bench.instance_line(ports)


def test_subcircuit_line_with_continuations():
    text = "* bias\n.subckt bias_check " + " ".join(PORTS[:5]) + "\n+ " + " ".join(PORTS[5:]) + "\nX1 a b c\n.ends\n"
    assert bench.cell_ports(text) == PORTS


def test_subcircuit_parameters_are_not_ports():
    assert bench.cell_ports(".SUBCKT bias_check " + " ".join(PORTS) + " w=1\n.ends\n") == PORTS


def test_netlist_without_the_cell_fails():
    with pytest.raises(Failure, match="no subcircuit bias_check"):
        bench.cell_ports(".subckt bias_check_other IREF VDD\n.ends\n")


# COMMAND

def run_command(tmp_path, ngspice_output=None, **environment):
    """The bench as signoff starts it; with ngspice_output, a stand-in ngspice prints that text."""
    path = "/usr/bin:/bin"
    if ngspice_output is not None:
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        (tmp_path / "ngspice_output.txt").write_text(ngspice_output)
        fake = folder / "ngspice"
        fake.write_text(f"#!/bin/sh\ncat '{tmp_path / 'ngspice_output.txt'}'\n")
        fake.chmod(0o755)
        path = f"{folder}:{path}"
    env = {"PATH": path, "HOME": str(tmp_path)}
    env.update({key: str(value) for key, value in environment.items()})
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def signoff_settings(tmp_path, vdd="1.2"):
    netlist = tmp_path / "bias.spice"
    netlist.write_text(".subckt bias_check " + " ".join(PORTS) + "\nR1 VDD VSS 1k\n.ends\n")
    return {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": tmp_path / "header.spice",
            "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": vdd}


def test_command_prints_the_figures(tmp_path):
    result = run_command(tmp_path, output(), **signoff_settings(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(bench.figures(*pins(), SUPPLY, IREF, VDD))
    assert "stack_worst_depth = 16" in lines
    assert "iref_v = 0.600132" in lines
    assert (tmp_path / "run" / "bias_check.sp").is_file()


@pytest.mark.parametrize("change", ["empty", "missing", "garbled", "nan", "outp sign", "error line"])
def test_command_fails_on_bad_ngspice_output(tmp_path, change):
    text = output()
    if change == "empty":
        text = ""
    elif change == "missing":
        text = text.replace("i(voutn4) = -1.9099999e-12\n", "")
    elif change == "garbled":
        text = text.replace("i(voutp4) = -1.5982275e-05", "i(voutp4) = -1.59822#75e-05")
    elif change == "nan":
        text = text.replace("i(vdd) = -1.3539446e-04", "i(vdd) = nan")
    elif change == "outp sign":
        text = text.replace("i(voutp8) = -7.9901157e-06", "i(voutp8) = 7.9901157e-06")
    else:
        text = text.replace("Note: Simulation executed", "Error: no convergence\nNote: Simulation executed")
    result = run_command(tmp_path, text, **signoff_settings(tmp_path))
    assert result.returncode != 0
    assert result.stderr.startswith("bias_bench: ")
    assert " = " not in result.stdout


def test_command_outside_signoff_fails(tmp_path):
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert result.stderr.strip() == "bias_bench: SIGNOFF_DIR is not set; the bench runs under signoff"
    assert " = " not in result.stdout


def test_command_with_missing_netlist_fails(tmp_path):
    settings = signoff_settings(tmp_path)
    settings["SIGNOFF_NETLIST"] = tmp_path / "none.spice"
    result = run_command(tmp_path, output(), **settings)
    assert result.returncode != 0
    assert "none.spice" in result.stderr
    assert " = " not in result.stdout


def test_command_with_wrong_ports_fails(tmp_path):
    settings = signoff_settings(tmp_path)
    settings["SIGNOFF_NETLIST"].write_text(".subckt bias_check " + " ".join(PORTS[:-1]) + "\n.ends\n")
    result = run_command(tmp_path, output(), **settings)
    assert result.returncode != 0
    assert "no port OUTN16" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("vdd", ["", "1.2V", "-1.2", "nan", "0.2"])
def test_command_with_bad_supply_fails(tmp_path, vdd):
    result = run_command(tmp_path, output(), **signoff_settings(tmp_path, vdd))
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
    assert " = " not in result.stdout
