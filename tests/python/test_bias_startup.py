import math

import numpy as np
import pytest

from wastile import bias_startup
from wastile.bias_bench import NOMINAL
from wastile.spice import Failure

STEP = 10e-9


def record(path, time, currents, iref=0.4):
    """A wrdata file: time, then OUTP and OUTN currents of each source (negative where the pin takes
    current in), then V(IREF)."""
    lines = ["time " + " ".join(f"i(vout{side}{depth})" for depth in NOMINAL for side in "pn") + " v(iref)"]
    for k, t in enumerate(time):
        fields = [f"{t:.9e}"]
        for depth in NOMINAL:
            fields += [f"{-currents[depth][k]:.9e}", "1e-12"]
        fields.append(f"{iref:.6f}")
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def rising(tau, scale=1.0, stop=20e-6):
    time = np.arange(0, stop + STEP / 2, STEP)
    currents = {depth: scale * NOMINAL[depth] * (1 - np.exp(-time / tau)) for depth in NOMINAL}
    return time, currents


def test_a_known_settling_time(tmp_path):
    time, currents = rising(1e-6)
    t, c, iref = bias_startup.read_record(record(tmp_path / "r.txt", time, currents))
    # within 1 % of the end value once exp(-t / tau) < 0.01, after tau ln(100)
    assert bias_startup.settle_time(t, c[1]) == pytest.approx(1e-6 * math.log(100), abs=2 * STEP)


def test_the_figures_of_a_good_start(tmp_path):
    time, currents = rising(1e-6)
    result = bias_startup.figures(*bias_startup.read_record(record(tmp_path / "r.txt", time, currents)))
    assert result["startup_min_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert result["startup_us"] == pytest.approx(4.61, abs=0.02)
    assert result["startup_iref_v"] == pytest.approx(0.4)


def test_a_block_that_never_starts_gives_a_low_ratio(tmp_path):
    time, currents = rising(1e-6, scale=1e-6)
    result = bias_startup.figures(*bias_startup.read_record(record(tmp_path / "r.txt", time, currents)))
    assert result["startup_min_ratio"] < 1e-5


def test_a_current_still_rising_at_the_end_has_not_settled(tmp_path):
    time = np.arange(0, 20e-6 + STEP / 2, STEP)
    currents = {depth: NOMINAL[depth] * time / 20e-6 for depth in NOMINAL}
    result = bias_startup.figures(*bias_startup.read_record(record(tmp_path / "r.txt", time, currents)))
    assert result["startup_us"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("low", [4, 16])
def test_the_lowest_source_is_picked_in_both_orders(tmp_path, low):
    time, currents = rising(1e-6)
    other = 16 if low == 4 else 4
    currents[low] = currents[low] * 0.97
    currents[other] = currents[other] * 0.98
    result = bias_startup.figures(*bias_startup.read_record(record(tmp_path / "r.txt", time, currents)))
    assert result["startup_min_depth"] == low
    assert result["startup_min_ratio"] == pytest.approx(0.97, abs=1e-6)


def test_a_record_that_ends_early_fails(tmp_path):
    time, currents = rising(1e-6, stop=10e-6)
    with pytest.raises(Failure, match="ends at"):
        bias_startup.figures(*bias_startup.read_record(record(tmp_path / "r.txt", time, currents)))


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(Failure, match="cannot be read"):
        bias_startup.read_record(tmp_path / "none.txt")


def test_an_empty_record_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("")
    with pytest.raises(Failure, match="no samples"):
        bias_startup.read_record(path)


def test_a_short_line_fails(tmp_path):
    time, currents = rising(1e-6)
    path = record(tmp_path / "r.txt", time, currents)
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(Failure, match="columns"):
        bias_startup.read_record(path)


def test_a_garbled_value_fails(tmp_path):
    time, currents = rising(1e-6)
    path = record(tmp_path / "r.txt", time, currents)
    path.write_text(path.read_text().replace("1e-12", "1e-1x", 1))
    with pytest.raises(Failure, match="garbled"):
        bias_startup.read_record(path)


def test_a_value_that_is_not_finite_fails(tmp_path):
    time, currents = rising(1e-6)
    path = record(tmp_path / "r.txt", time, currents)
    path.write_text(path.read_text().replace("1e-12", "nan", 1))
    with pytest.raises(Failure, match="not finite"):
        bias_startup.read_record(path)


def test_time_that_does_not_rise_fails(tmp_path):
    time, currents = rising(1e-6)
    time[10] = time[9]
    with pytest.raises(Failure, match="does not rise"):
        bias_startup.read_record(record(tmp_path / "r.txt", time, currents))


def test_the_deck_ramps_the_supply_and_limits_the_sink():
    ports = ["IREF", "VDD", "VSS"] + [f"OUT{side}{depth}" for depth in NOMINAL for side in "PN"]
    text = bias_startup.deck("header.spice", "cell.spice", ports, 1.08)
    assert "Vdd vdd 0 pwl(0 0 2e-06 1.08)" in text
    assert "Bsink iref 0 i = 1e-05 * (1 - exp(-max(v(iref), 0) / 0.03))" in text
    assert "Voutp16 outp16 vdd dc -0.255" in text
