"""Crossings script"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

PRINTOUT = """\
pump slow temp=-40.0: updown_mismatch_pct=1.432, icp_ua=40.89, cpu_s=26.12, retries=0
row pump_match, met on the schematic: 1.432 % (at most 4) at slow temp=-40.0
Not a sign-off. Schematic of pll_bias, pll_pump, pll_filter; runs in build/crossings/slow_cold/pump/spec
"""
VALUES = "row,where,value,unit,netlist\npump_match,slow temp=-40.0,1.432,%,schematic\n"

DIVIDER = """\
divider: corner slow, -40 C, pll_ring extracted
divider slow temp=-40.0: count_error=2, sensitivity_margin=1.31, cpu_s=480.5
row divider_count, missed on the extracted layout: 2 (at most 0) at slow temp=-40.0
row divider_sensitivity, met on the extracted layout: 1.31 (at least 1.5) at slow temp=-40.0
"""


def crossing(name):
    return next(entry for entry in crossings.CROSSINGS if entry[0] == name)


def test_reads_figures_and_row():
    print("crossings: known pump printout")
    figures, rows = crossings.read_run("pump", PRINTOUT, VALUES)
    assert figures["slow temp=-40.0"]["updown_mismatch_pct"] == 1.432
    assert figures["slow temp=-40.0"]["cpu_s"] == 26.12
    assert rows == [{"row": "pump_match", "status": "met on the schematic", "value": 1.432, "unit": "%",
                     "limit": "at most 4", "where": "slow temp=-40.0", "view": "schematic", "result": "pass"}]


def test_keeps_signoff_words_not_own_judgement():
    print("crossings: a row's result follows signoff's words, even where the figure looks met")
    _, rows = crossings.read_run("divider", DIVIDER, "")
    assert [(row["row"], row["result"]) for row in rows] == [("divider_count", "miss"), ("divider_sensitivity", "pass")]
    assert rows[0]["value"] == 2
    assert rows[1]["limit"] == "at least 1.5"


def test_progress_lines_are_not_figures():
    print("crossings: the bench's progress lines stay out of the figures")
    figures, _ = crossings.read_run("divider", DIVIDER, "")
    assert set(figures["slow temp=-40.0"]) == {"count_error", "sensitivity_margin", "cpu_s"}


def test_conditions_and_mismatch_summary():
    print("crossings: each condition keeps its own figures, and a mismatch summary stays text")
    printout = ("spur fast temp=85.0: f_lo_mhz=1439.3, cpu_s=120\n"
                "spur fast temp=85.0 mismatch: f_lo_mhz=1416.2..1455.1(sigma 14.8), spur_lo_dbc=-68.68..-65.83(sigma 1.01)\n"
                "row reference_spur, met on the schematic: -67.01 dBc (at most -35) at fast temp=85.0\n")
    figures, rows = crossings.read_run("spur", printout, "")
    assert figures["fast temp=85.0"] == {"f_lo_mhz": 1439.3, "cpu_s": 120}
    assert figures["fast temp=85.0 mismatch"]["spur_lo_dbc"] == "-68.68..-65.83(sigma 1.01)"
    assert rows[0]["value"] == -67.01


def test_view_from_the_bench_logs(tmp_path):
    print("crossings: a bench that says it simulated the drawn ring is entered as extracted, whatever values.csv says")
    log = tmp_path / "spec" / "divider" / "slow"
    log.mkdir(parents=True)
    (log / "command.log").write_text("divider: corner slow, 85 C, pll_ring extracted, other blocks schematic with estimated wires\n")
    assert crossings.drawn_blocks(tmp_path) == ["pll_ring"]
    _, rows = crossings.read_run("divider", DIVIDER, "row,where,value,unit,netlist\n", crossings.drawn_blocks(tmp_path))
    assert {row["view"] for row in rows} == {"layout"}
    assert crossings.drawn_blocks(tmp_path / "none") == []


def test_merge_keeps_the_later_run(tmp_path):
    print("crossings: merged files keep every run once, the later file's where both hold it")
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    crossings.save(first, [{"crossing": "slow_cold", "bench": "pump", "verdict": "failed"},
                           {"crossing": "slow_cold", "bench": "regulator", "verdict": "pass"}])
    crossings.save(second, [{"crossing": "slow_cold", "bench": "pump", "verdict": "miss"}])
    records = crossings.merged([first, second])
    assert sorted((record["bench"], record["verdict"]) for record in records) == [("pump", "miss"), ("regulator", "pass")]
    with pytest.raises(crossings.RunError):
        crossings.merged([tmp_path / "missing.json"])


def test_a_miss_wins_in_either_order():
    print("crossings: a miss sets the run's verdict wherever it stands")
    passed = {"result": "pass"}
    missed = {"result": "miss"}
    assert crossings.verdict(0, [passed, missed]) == "miss"
    assert crossings.verdict(0, [missed, passed]) == "miss"
    assert crossings.verdict(0, [passed, passed]) == "pass"
    assert crossings.verdict(1, [passed]) == "failed"


@pytest.mark.parametrize("printout", [
    "",
    "pump slow: updown_mismatch_pct=1.432, cpu_s=26.1\n",
    "row pump_match, met on the schematic: 1.432 % (at most 4) at slow\n",
    "pump slow: updown_mismatch_pct=1.4x2\nrow pump_match, met on the schematic: 1.432 % (at most 4) at slow\n",
    "pump slow: updown_mismatch_pct=1.4\nrow pump_match, met on the schematic: n/a % (at most 4) at slow\n",
    "pump slow: updown_mismatch_pct=1.4\nrow pump_match, met on the schematic: 1.4 % (at most 4) at slow\n"
    "row pump_other, not judged\n",
])
def test_missing_or_garbled_printout_fails(printout):
    print("crossings: a printout without its figures or rows, or with a garbled number, raises")
    with pytest.raises(ValueError):
        crossings.read_run("pump", printout, "")


def test_commands_of_each_crossing():
    print("crossings: commands carry the corner, the off-corner settings and the right configuration")
    out = Path("build/x")
    cold = crossings.command(crossing("slow_cold"), "pump", out)
    assert cold[:6] == ["signoff", "sim", "signoff/pll.toml", "pump", "--corner", "slow"]
    assert cold[6:8] == ["--at", "temp=-40"]
    hot = crossings.command(crossing("fast_hot_low"), "divider", out)
    assert hot[5] == "fast"
    assert [hot[i + 1] for i, word in enumerate(hot) if word == "--at"] == ["temp=85", "vdd=1.14", "vdd33=3.135"]
    ring = crossings.command(crossing("fast_wcs_passives"), "ring_reach", out)
    assert ring[2] == "tests/cases/crossings_ring.toml" and ring[5] == "fast_wcs_passives" and "--at" not in ring
    pump = crossings.command(crossing("slow_bcs_passives"), "pump", out)
    assert pump[2] == "tests/cases/crossings.toml" and pump[5] == "slow_bcs_passives"


def test_passive_corners_cross_passives_against_transistors():
    print("crossings: the added corners pair fast transistors with wcs passives and slow with bcs")
    import tomllib
    corners = {entry["name"]: entry for entry in tomllib.loads((ROOT / "tests/cases/crossings.toml").read_text())["corner"]}
    assert (corners["fast_wcs_passives"]["process"], corners["fast_wcs_passives"]["res"], corners["fast_wcs_passives"]["cap"],
            corners["fast_wcs_passives"]["hbt"]) == ("ff", "wcs", "wcs", "bcs")
    assert (corners["slow_bcs_passives"]["process"], corners["slow_bcs_passives"]["res"], corners["slow_bcs_passives"]["cap"],
            corners["slow_bcs_passives"]["hbt"]) == ("ss", "bcs", "bcs", "wcs")
    ring = (ROOT / "tests/cases/crossings_ring.toml").read_text()
    assert ring.replace("signoff/ring.toml", "signoff/pll.toml").replace("drawn ring", "PLL benches") == \
        (ROOT / "tests/cases/crossings.toml").read_text()


def test_benches_through_includes():
    print("crossings: bench names are read through the configuration's includes")
    assert {"pump", "regulator", "detector", "divider", "supply"} <= set(crossings.benches_of("tests/cases/crossings.toml"))
    assert crossings.benches_of("tests/cases/crossings_ring.toml") == ["ring"]
    with pytest.raises(crossings.RunError):
        crossings.benches_of("tests/cases/missing.toml")


def test_table_keeps_failures_and_runs_not_made():
    print("crossings: failed and not-run benches stay in the table")
    records = [{"crossing": "slow_cold", "bench": "supply", "command": "signoff sim signoff/pll.toml supply --corner slow",
                "verdict": "failed"},
               {"crossing": "slow_cold", "bench": "spur", "command": "signoff sim signoff/pll.toml spur --corner slow",
                "verdict": "not run"}]
    text = crossings.table(records)
    assert "- not run" in text and "- failed" in text
    assert text.count("   * - ") == len(crossings.BENCHES) * len(crossings.CROSSINGS), "every run has a line"
    assert "signoff sim tests/cases/crossings_ring.toml ring --corner slow_bcs_passives``" in text
    assert text.index("spur") < text.index("supply"), "rows follow the order of the runs, not of the records"


def test_table_of_some_benches():
    print("crossings: a table of named benches holds their runs alone, in the order of the runs")
    records = [{"crossing": "slow_cold", "bench": "supply", "command": "signoff sim signoff/pll.toml supply --corner slow",
                "verdict": "failed"}]
    text = crossings.table(records, ["spur", "supply"])
    assert text.count("   * - ") == 2 * len(crossings.CROSSINGS)
    assert "pump" not in text and text.index("spur") < text.index("supply")
    runs = crossings.runs_table(records, ["supply"])
    assert runs.count("   * - ") == len(crossings.CROSSINGS) and "- failed" in runs


def test_ring_runs_pick_their_configuration():
    print("crossings: the reach deck runs from the ring's configuration and the sweep from the PLL's")
    out = Path("build/x")
    reach = crossings.command(crossing("slow_cold"), "ring_reach", out)
    sweep = crossings.command(crossing("slow_cold"), "ring_sweep", out)
    assert reach[2:4] == ["signoff/ring.toml", "ring"]
    assert sweep[2:4] == ["signoff/pll.toml", "ring"]


def test_runs_table_takes_the_command_cpu():
    print("crossings: the CPU column is the whole command's, over every condition and sample")
    records = [{"crossing": "slow_cold", "bench": "pump", "verdict": "pass",
                "figures": {"slow temp=-40.0": {"cpu_s": 26.12}, "slow temp=-40.0 vdd=1.14": {"cpu_s": 12.0}},
                "cpu_s": 40.0, "wall_s": 41.5},
               {"crossing": "slow_cold", "bench": "ring_reach", "verdict": "pass", "figures": {"slow temp=-40.0": {"f_max_mhz": 2079.7}},
                "cpu_s": 61.0, "wall_s": 70.0}]
    text = crossings.runs_table(records)
    assert "- 40\n" in text and "- 26.12" not in text and "- 61" in text
    assert "no run has been made" in text


def test_failed_reason_is_short_in_the_table():
    print("crossings: a failed run's reason drops signoff's printout but keeps the logs it names")
    reason = ("spur: no row was printed; exit code 1; last lines: row reference_spur, not measured: 1 of 1 runs gave no value: "
              "at slow, the command of bench spur exited with 1: retries = 0; see build/crossings/slow_cold/spur/spec/spur/slow/command.log")
    assert crossings.short_reason(reason) == \
        "spur: no row was printed; exit code 1; see ``build/crossings/slow_cold/spur/spec/spur/slow/command.log``"
    assert crossings.short_reason("") == ""
