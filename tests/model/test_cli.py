"""Command line of the loop model"""

import csv
import json
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "model" / "pll_model"
PARAMETERS = ROOT / "tests" / "cases" / "params_tt.json"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run(*args):
    if not MODEL.is_file():
        pytest.fail(f"{MODEL} is missing; run make model")
    return subprocess.run([str(MODEL), *map(str, args)], capture_output=True, text=True, timeout=120)


def figures(text):
    """The name = value lines, numbers as floats and names as text."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = value
    return found


def test_loopgain_prints_its_figures():
    result = run(PARAMETERS, "loopgain", 32, 11, 18, 0.6)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert 1.5 < found["bandwidth_mhz"] < 3.5
    assert found["phase_margin_deg"] > 50
    assert found["crossover_mhz"] < found["bandwidth_mhz"]


def test_loopgain_doubles_with_the_pump():
    low = figures(run(PARAMETERS, "loopgain", 32, 11, 9, 0.6).stdout)
    high = figures(run(PARAMETERS, "loopgain", 32, 11, 18, 0.6).stdout)
    assert high["icp_ua"] == pytest.approx(2 * low["icp_ua"], rel=0.01)
    assert high["crossover_mhz"] > 1.3 * low["crossover_mhz"]


def test_step_writes_one_row_per_reference_edge(tmp_path):
    out = tmp_path / "step.csv"
    result = run(PARAMETERS, "step", 32, 11, 18, 0.6, 1e-9, 1e-6, out)
    assert result.returncode == 0, result.stderr
    with open(out, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert list(rows[0]) == ["time_s", "error_s", "vctrl_v"]
    assert len(rows) == int(figures(result.stdout)["rows"]) == 48
    assert float(rows[0]["error_s"]) == pytest.approx(1e-9, abs=1e-15)
    assert float(rows[1]["vctrl_v"]) > 0.6


def test_trace_keeps_the_figures_of_cold_and_dropout(tmp_path):
    out = tmp_path / "trace.csv"
    traced = figures(run(PARAMETERS, "trace", 32, out).stdout)
    cold = figures(run(PARAMETERS, "cold", 32).stdout)
    dropout = figures(run(PARAMETERS, "dropout", 32).stdout)
    assert traced["locked"] == 1
    assert traced["cold_lock_us"] == cold["cold_lock_us"]
    assert traced["relock_us"] == dropout["relock_us"]
    assert traced["reference_return_us"] - traced["dropout_start_us"] == pytest.approx(2.0, abs=0.03)
    assert traced["cold_lock_at_us"] == pytest.approx(traced["regulator_start_us"] + traced["cold_lock_us"], abs=2e-3)


def test_trace_rows_follow_the_runs(tmp_path):
    out = tmp_path / "trace.csv"
    result = run(PARAMETERS, "trace", 32, out)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    with open(out, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == found["rows"]
    cold = [row for row in rows if row["run"] == "cold"]
    relock = [row for row in rows if row["run"] == "relock"]
    assert len(cold) + len(relock) == len(rows)

    # cold rows end before the dropout, and no error is given while the pump is off
    assert float(cold[-1]["time_s"]) * 1e6 < found["dropout_start_us"]
    assert all(row["error_s"] == "" for row in cold if row["pump_en"] == "0")
    assert float(cold[-1]["ring_hz"]) == pytest.approx(32 * 48e6, rel=0.01)

    # the dropout is sampled with the pump stopped, and vctrl ends near its value before it
    lost = [row for row in relock if row["ref_lost"] == "1"]
    span = float(lost[-1]["time_s"]) - float(lost[0]["time_s"])
    assert 1.9e-6 < span < 2.05e-6
    before = [row for row in relock if float(row["time_s"]) < float(lost[0]["time_s"])]
    assert abs(float(lost[-1]["vctrl_v"]) - float(before[-1]["vctrl_v"])) < 0.015
    times = [float(row["time_s"]) for row in relock]
    assert times == sorted(times)


@pytest.mark.parametrize("args", [
    ["cold"],
    ["trace", 32],
    ["trace", 30, "out.csv"],
    ["cold", 30],
    ["cold", "32x"],
    ["loopgain", 32, 11, 18],
    ["loopgain", 32, 40, 18, 0.6],
    ["loopgain", 32, 11, 0, 0.6],
    ["loopgain", 32, 11, 18, "nan"],
    ["step", 32, 11, 18, 0.6, 20e-9, 1e-6, "out.csv"],
    ["step", 32, 11, 18, 0.6, 1e-9, 1e-6],
    ["noise", 32, 11, 18],
    ["noise", 32, 11, 40, 0.6],
    ["unknown"],
])
def test_bad_arguments_fail(args, tmp_path):
    result = run(PARAMETERS, *args)
    assert result.returncode != 0
    assert "pll_model:" in result.stderr


def test_missing_parameter_file_fails(tmp_path):
    result = run(tmp_path / "none.json", "loopgain", 32, 11, 18, 0.6)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("damage", ["truncate", "drop_filter", "short_row", "text_value"])
def test_garbled_parameter_file_fails(damage, tmp_path):
    text = PARAMETERS.read_text()
    if damage == "truncate":
        text = text[: len(text) // 3]
    else:
        data = json.loads(text)
        if damage == "drop_filter":
            del data["filter"]
        elif damage == "short_row":
            data["ring"]["frequency_hz"][5].pop()
        else:
            data["pump"]["leakage_a"] = "small"
        text = json.dumps(data)
    path = tmp_path / "params.json"
    path.write_text(text)
    result = run(path, "loopgain", 32, 11, 18, 0.6)
    assert result.returncode != 0
    assert "pll_model:" in result.stderr


@pytest.mark.parametrize("command", [["step", 32, 11, 18, 0.6, 1e-9, 1e-6], ["trace", 32]])
def test_unwritable_output_fails(command, tmp_path):
    result = run(PARAMETERS, *command, tmp_path / "missing" / "out.csv")
    assert result.returncode != 0


def test_dropout_low_without_a_band_in_the_forced_window_reports_no_lock(tmp_path):
    data = json.loads(PARAMETERS.read_text())
    data["ring"]["frequency_hz"] = [[3 * hertz for hertz in row] for row in data["ring"]["frequency_hz"]]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    result = run(path, "dropout_low", 24)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["locked"] == 0
    assert "no band reaches" in result.stdout


GROUPS = {"tail_diodes", "ring_tails", "ring_stages", "split_pair", "reference_mirror", "bias_cell", "sampled_gate",
          "rail", "pump", "r1", "other"}


def test_noise_prints_the_estimate_and_its_groups(tmp_path):
    out = tmp_path / "noise.csv"
    result = run(PARAMETERS, "noise", 32, 11, 18, 0.6, out)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert 0.1 < found["random_jitter_ps"] < 50
    shares = {name[len("share_"):-len("_pct")]: value for name, value in found.items() if name.startswith("share_")}
    assert set(shares) <= GROUPS and {"ring_stages", "tail_diodes", "pump", "r1"} <= set(shares)
    assert sum(shares.values()) == pytest.approx(100, abs=0.1)
    assert all(f"dbc_1mhz_{group}" in found and f"dbc_100khz_{group}" in found for group in shares)
    devices = [found[f"device_{rank}_pct"] for rank in range(1, 6)]
    assert devices == sorted(devices, reverse=True) and all(isinstance(found[f"device_{rank}"], str) for rank in range(1, 6))
    assert "estimate" in result.stdout
    with open(out, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == int(found["rows"])
    assert float(rows[0]["frequency_hz"]) == pytest.approx(1e4)
    assert float(rows[-1]["frequency_hz"]) == pytest.approx(2e7)
    assert all(float(row["total_dbc_hz"]) >= float(row["ring_stages_dbc_hz"]) for row in rows)


def test_noise_grows_with_the_ring_density(tmp_path):
    data = json.loads(PARAMETERS.read_text())
    table = data["noise"]["32"]
    table["ring"] = {name: [4 * value for value in values] for name, values in table["ring"].items()}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    quiet = figures(run(PARAMETERS, "noise", 32, 11, 18, 0.6).stdout)
    loud = figures(run(path, "noise", 32, 11, 18, 0.6).stdout)
    assert loud["random_jitter_ps"] > quiet["random_jitter_ps"]
    assert loud["share_ring_stages_pct"] > quiet["share_ring_stages_pct"]
    assert loud["share_pump_pct"] < quiet["share_pump_pct"]


def test_noise_taken_in_another_band_or_missing_fails(tmp_path):
    result = run(PARAMETERS, "noise", 32, 12, 18, 0.6)
    assert result.returncode != 0
    assert "taken in band 11" in result.stderr
    data = json.loads(PARAMETERS.read_text())
    del data["noise"]["28"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    result = run(path, "noise", 28, 15, 18, 0.6)
    assert result.returncode != 0
    assert "no noise densities for N 28" in result.stderr


def test_noise_without_densities_fails(tmp_path):
    data = json.loads(PARAMETERS.read_text())
    del data["noise"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    result = run(path, "noise", 32, 11, 18, 0.6)
    assert result.returncode != 0
    assert "no noise densities" in result.stderr
    assert run(path, "loopgain", 32, 11, 18, 0.6).returncode == 0


def test_step_supply_keeps_the_old_figures(tmp_path):
    """A vdd33 step with rail_ok at 0.9 of the setpoint and no rise delay, as the model had before
    the supply ramp, gives the figures of that model (cold 32 and dropout 32 on this file)."""
    data = json.loads(PARAMETERS.read_text())
    data["supply"] = {"rail_ok_share": 0.9, "rail_ok_rise_s": 0.0}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    cold = figures(run(path, "cold", 32).stdout)
    assert (cold["cold_lock_us"], cold["band"], cold["trim"], cold["vlock_v"]) == (8.479, 11, 18, 0.6054)
    dropout = figures(run(path, "dropout", 32).stdout)
    assert (dropout["relock_lagging_us"], dropout["relock_leading_us"], dropout["relock_code_changes"]) == (1.5, 1.75, 0)


def test_later_rail_ok_delays_the_cold_start(tmp_path):
    data = json.loads(PARAMETERS.read_text())
    data["supply"] = {"rail_ok_share": 0.9, "rail_ok_rise_s": 0.0}
    early = tmp_path / "early.json"
    early.write_text(json.dumps(data))
    data["supply"]["rail_ok_rise_s"] = 2e-6
    late = tmp_path / "late.json"
    late.write_text(json.dumps(data))
    first = figures(run(early, "cold", 32).stdout)
    second = figures(run(late, "cold", 32).stdout)
    assert second["cold_lock_us"] == pytest.approx(first["cold_lock_us"] + 2.0, abs=0.06)
    assert (second["band"], second["trim"]) == (first["band"], first["trim"])


@pytest.mark.parametrize("supply", [{"rail_ok_share": 1.5}, {"rail_ok_rise_s": "slow"}, {"vdd33_v": 2.0}, [3.3]])
def test_garbled_supply_section_fails(supply, tmp_path):
    data = json.loads(PARAMETERS.read_text())
    data["supply"] = supply
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    result = run(path, "cold", 32)
    assert result.returncode != 0
    assert "supply" in result.stderr
