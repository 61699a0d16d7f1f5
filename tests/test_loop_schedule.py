"""Deck order of the model and loop benches"""

import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402

BLOCKS = ("pulses", "detector", "pump", "force", "filter", "start")


class Recorder:
    """Stand-ins for the decks that log their starts and hold the fitted bands until released."""

    def __init__(self):
        self.started = []
        self.lock = threading.Lock()
        self.release = threading.Event()

    def note(self, name):
        with self.lock:
            self.started.append(name)

    def ring_band(self, corner, band, levels, highest_hz):
        self.note(f"band{band}")
        if band in loop.FIT_BANDS:
            assert self.release.wait(5), "the fitted bands were never released"
        # a band law of f = 3e9 / (1 + 0.04 * band), with band 16 off it by 2 %
        scale = 1.02 if band == 16 else 1.0
        return {level: scale * 3e9 * (1 + level) / (1 + 0.04 * band) for level in levels}

    def block(self, name):
        def step(corner):
            self.note(name)
            return name
        return step


@pytest.fixture
def recorder(monkeypatch):
    recorder = Recorder()
    monkeypatch.setattr(loop, "ring_band", recorder.ring_band)
    for name, function in (("pulses", "pump_pulses"), ("detector", "detector_timing"), ("pump", "pump_currents"),
                           ("force", "force_levels"), ("filter", "filter_values"), ("start", "start_timing")):
        monkeypatch.setattr(loop, function, recorder.block(name))
    return recorder


def wait_for(recorder, names):
    for _ in range(500):
        with recorder.lock:
            if set(names) <= set(recorder.started):
                return
        threading.Event().wait(0.01)
    raise AssertionError(f"never started: {sorted(set(names) - set(recorder.started))}")


def test_model_bench_starts_the_block_decks_while_the_fitted_bands_run(recorder):
    print("model bench: block decks beside the fitted bands")
    with ThreadPoolExecutor(3) as pool, ThreadPoolExecutor(1) as bench:
        characterisation = loop.Characterisation(None, pool)
        fit = bench.submit(characterisation.fit_ring, True)
        wait_for(recorder, ["band0", "band31"] + list(BLOCKS))
        assert not fit.done()
        assert "band8" not in recorder.started and "band16" not in recorder.started
        recorder.release.set()
        fit.result(timeout=5)
        characterisation.submit_rest()
        for band in loop.CHECK_BANDS:
            characterisation.jobs[band].result(timeout=5)
    assert sorted(recorder.started) == sorted(["band0", "band31", "band8", "band16", *BLOCKS])
    assert recorder.started.count("pulses") == 1


def test_model_bench_keeps_the_band_law_error_from_the_check_bands(recorder):
    print("model bench: band law error from bands 8 and 16")
    recorder.release.set()
    with ThreadPoolExecutor(3) as pool:
        characterisation = loop.Characterisation(None, pool)
        characterisation.fit_ring(blocks=True)
        characterisation.submit_rest()
        curves = {band: characterisation.jobs[band].result(timeout=5) for band in loop.CHECK_BANDS}
    error, band, _ = characterisation.fit.worst_error(curves)
    assert band == 16
    assert error == pytest.approx(1 - 1 / 1.02, rel=1e-6)


def test_loop_bench_runs_no_check_band(recorder):
    print("loop bench: fitted bands and block decks only")
    recorder.release.set()
    with ThreadPoolExecutor(2) as pool:
        characterisation = loop.Characterisation(None, pool, check_bands=())
        characterisation.fit_ring()
        assert set(recorder.started) == {"band0", "band31"}
        characterisation.submit_rest()
        for name in BLOCKS:
            characterisation.jobs[name].result(timeout=5)
    assert sorted(recorder.started) == sorted(["band0", "band31", *BLOCKS])


def test_loop_bench_prints_no_band_law_error(recorder, capsys):
    print("loop bench: no band law error without check bands")
    characterisation = loop.Characterisation(None, None, check_bands=())
    characterisation.fit_error = None
    characterisation.values = {"pump": {"leakage_a": 1e-9}, "detector": {"reset_overlap_s": 6e-10, "window_s": 3e-10},
                               "start": {"rail_ok_delay_s": 2.5e-7},
                               "supply": {"rail_ok_share": 0.962, "rail_ok_rise_s": 5.5e-7}}
    characterisation.idle_leakage = 1e-9
    characterisation.pulses = {level: (40e-6, 42e-6, 1e-11) for level in (loop.V_LO, loop.V_MID, loop.V_HI)}
    characterisation.report()
    lines = capsys.readouterr().out
    assert "ring_fit_error_pct" not in lines
    assert "pump_pulsed_up_ua = 40.000" in lines


def test_block_decks_are_queued_once(recorder):
    print("block decks: a second queue call adds nothing")
    recorder.release.set()
    with ThreadPoolExecutor(2) as pool:
        characterisation = loop.Characterisation(None, pool, check_bands=())
        characterisation.fit_ring(blocks=True)
        characterisation.submit_rest()
        for name in BLOCKS:
            characterisation.jobs[name].result(timeout=5)
    assert sorted(recorder.started) == sorted(["band0", "band31", *BLOCKS])


def test_check_bands_need_the_fit(recorder):
    print("check bands: none before the band law is fitted")
    with ThreadPoolExecutor(2) as pool:
        characterisation = loop.Characterisation(None, pool)
        with pytest.raises(AttributeError):
            characterisation.submit_rest()
