"""The ripple transient's deck (blocks/dco/tb_dco_ripple.py): the code pinned, the supply
replaced by the ripple, and the bench's mismatch sample kept (setseed, then reset before the
first analysis), so that a Monte Carlo sample under ripple is the sample its calibration saw."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

from bospur.env import ROOT, FlowError

sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import tb_dco_ripple as rip  # noqa: E402

CASE = ROOT / "tests" / "cases" / "ripple"


def _rundir(tmp_path: Path, seed: str | None) -> Path:
    rd = tmp_path / "run_0"
    rd.mkdir()
    text = (CASE / "tb_dco_push.spice").read_text().replace("RUNDIR", str(rd))
    if seed is None:
        text = "\n".join(ln for ln in text.splitlines() if not ln.startswith("setseed")) + "\n"
    (rd / "tb_dco_push.spice").write_text(text)
    return rd


def test_ripple_deck_pins_the_code_replaces_the_supply_and_keeps_the_sample(tmp_path: Path) -> None:
    rd = _rundir(tmp_path, "12350")
    out = tmp_path / "out"
    text = rip.deck(rd, out, 71, rip.supply("sine", 1.08, 0.025, 4.1667e6), 5e-7, 5e-12)
    assert ".param vddp=1.08 rc=71 " in text
    assert "Vvdd vdd 0 SIN(1.08 0.025 4.1667e+06" in text
    body, control = text.split(".control", 1)
    assert "setseed 12350\nreset\ntran 5e-12 5e-07" in control      # seed, reset, then the analysis
    assert str(rd) not in text                                       # every path into the ripple folder


def test_ripple_deck_without_a_sample_has_no_seed(tmp_path: Path) -> None:
    text = rip.deck(_rundir(tmp_path, None), tmp_path / "out", 0, rip.supply("saw", 1.2, 0.025, 1.6667e7), 2e-7, 5e-12)
    assert "setseed" not in text and "reset" not in text and "PULSE(1.175 1.225" in text


def test_static_deck_stops_after_one_measurement_at_the_code(tmp_path: Path) -> None:
    text = rip.deck(_rundir(tmp_path, "12350"), tmp_path / "out", 90, None, 0, 5e-12)
    assert "let cpin = 90" in text and "let cpin = -1" not in text


def test_a_bench_without_the_code_hook_is_refused(tmp_path: Path) -> None:
    rd = _rundir(tmp_path, "12350")
    (rd / "tb_dco_push.spice").write_text((rd / "tb_dco_push.spice").read_text().replace("let cpin = -1\n", ""))
    with pytest.raises(FlowError, match="no code hook"):
        rip.deck(rd, tmp_path / "out", 90, None, 0, 5e-12)


def test_an_unknown_ripple_shape_is_refused_in_one_line(monkeypatch) -> None:
    monkeypatch.setattr(sys, "argv", ["tb_dco_ripple.py", "--corners", "--shapes", "sine,square"])
    with pytest.raises(FlowError, match="--shapes takes sine and/or saw"):
        rip.main()


# ------------------------------------------------- the pushing figure's noise floor (noise_floor.py)
import noise_floor  # noqa: E402


def _rows(*pairs):
    return [{"where": f"tt {1.08 + 0.01 * i:g}V", "code": 64, "k_bench": kb, "k_ref": kf,
             "diff": None if kb is None or kf is None else abs(kb - kf)} for i, (kb, kf) in enumerate(pairs)]


def test_noise_floor_passes_a_figure_whose_floor_keeps_it_inside_the_limit() -> None:
    ok, worst, _ = noise_floor.judge(_rows((0.1e6, -0.03e6), (-0.85e6, -0.99e6)), 1e6)
    assert ok and worst == pytest.approx(0.14e6)


@pytest.mark.parametrize("pairs,why", [(((0.1e6, -0.03e6), (-0.86e6, -1.01e6)), "> 1"),
                                       (((0.1e6, None),), "K not measured"),
                                       ((), "no calibrated point")],
                         ids=["floor-takes-it-one-count-past", "reference-missing", "nothing-measured"])
def test_noise_floor_fails_just_past_the_limit_or_without_a_measurement(pairs, why) -> None:
    ok, _, text = noise_floor.judge(_rows(*pairs), 1e6)
    assert not ok and why in text


def test_a_ripple_divisor_not_in_the_spec_is_refused_in_one_line(monkeypatch) -> None:
    monkeypatch.setattr(sys, "argv", ["tb_dco_ripple.py", "--corners", "--divisors", "12,5"])
    with pytest.raises(FlowError, match="--divisors takes the spec's ripple divisors"):
        rip.main()


def test_the_divisors_pick_the_spec_frequencies() -> None:
    from bospur import spec as specmod
    amp, freqs = rip.ripple_conditions(specmod.load(), [12])
    assert amp == pytest.approx(0.025) and freqs == [pytest.approx(50e6 / 12)]


# ------------------------------------------------------------------ demodulation (issue 36)
F0, FRIP, DF = 5.0e9, 50e6 / 3, 100e3
LIMIT = -50.0     # R03's limit, dBc (the gate's floor sits under it)


def _fm_wave(path: Path, df: float, tstop: float, tstep: float = 5e-12) -> Path:
    """A differential FM waveform in the bench's wrdata form (t, V(OUTP), t, V(OUTN)): carrier
    F0, deviation df cos(2 pi FRIP t), sampled every tstep as the bench's 5 ps cap does."""
    t = np.arange(0.0, tstop + tstep / 2, tstep)
    f = F0 + df * np.cos(2 * np.pi * FRIP * t)
    ph = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    v = 0.3 * np.sin(ph + 0.3)
    path.mkdir(parents=True, exist_ok=True)
    np.savetxt(path / "vd.txt", np.column_stack([t, v, t, -v]))
    return path / "vd.txt"


@pytest.mark.parametrize("df", [DF, 2 * DF, DF / 2])
def test_both_demodulations_read_a_known_deviation(tmp_path: Path, df: float) -> None:
    """Over the bench's window (T_SETTLE + 2 periods), the frequency and the phase demodulation
    each give the deviation within 0.05 dB: a factor of 2 (6 dB) or a swapped sense could not pass."""
    p = _fm_wave(tmp_path / "w", df, rip.T_SETTLE + 2 / FRIP)
    got, *_ = rip.demodulate(p, FRIP, 2, "sine", LIMIT)
    assert abs(rip.spur_dbc(got, FRIP) - rip.spur_dbc(df, FRIP)) < 0.05
    a = np.loadtxt(p)
    ph = rip.demod_phase(a[:, 0], a[:, 1] - a[:, 3], FRIP, rip.T_SETTLE, rip.T_SETTLE + 2 / FRIP)
    assert abs(rip.spur_dbc(ph, FRIP) - rip.spur_dbc(df, FRIP)) < 0.05


@pytest.mark.parametrize("gap_db, ok", [(rip.DEMOD_AGREE_DB * 0.95, True), (rip.DEMOD_AGREE_DB * 1.05, False),
                                        (-rip.DEMOD_AGREE_DB * 0.95, True), (-rip.DEMOD_AGREE_DB * 1.05, False)])
def test_the_demodulations_must_agree_on_a_sine_or_no_figure(tmp_path: Path, monkeypatch, gap_db: float,
                                                               ok: bool) -> None:
    """The gate of the two demodulations, just inside and just past DEMOD_AGREE_DB on each side
    (the phase reading placed at that gap, floor included); a sawtooth is not gated."""
    p = _fm_wave(tmp_path / "w", DF, rip.T_SETTLE + 2 / FRIP)
    freq = rip.demod_frequency
    floor = 2 * FRIP * 10 ** ((LIMIT - rip.DEMOD_FLOOR_DB) / 20)
    monkeypatch.setattr(rip, "demod_phase",
                        lambda *a: (freq(*a)[0] + floor) * 10 ** (gap_db / 20) - floor)
    if ok:
        assert rip.demodulate(p, FRIP, 2, "sine", LIMIT)[0] > 0
    else:
        with pytest.raises(FlowError, match=r"demodulations read .* dB apart \(over"):
            rip.demodulate(p, FRIP, 2, "sine", LIMIT)
    assert rip.demodulate(p, FRIP, 2, "saw", LIMIT)[0] > 0


def test_the_demodulation_gap_catches_a_factor_of_two_above_its_floor() -> None:
    """Twice the deviation is 4.9 dB apart at the limit (the floor added), 3.5 dB at 10 dB under it; the fits'
    own noise at -63 dBc (measured: -63.0 against -61.9 dBc at f_ref/12) is not."""
    f = 50e6 / 12
    dev = lambda dbc: 2 * f * 10 ** (dbc / 20)
    assert rip.demod_gap(dev(-50), 2 * dev(-50), f, LIMIT) > 4.5
    assert rip.demod_gap(dev(-60), 2 * dev(-60), f, LIMIT) > rip.DEMOD_AGREE_DB
    assert rip.demod_gap(2 * dev(-60), dev(-60), f, LIMIT) == pytest.approx(rip.demod_gap(dev(-60), 2 * dev(-60), f, LIMIT))
    assert rip.demod_gap(dev(-63.0), dev(-61.9), f, LIMIT) < rip.DEMOD_AGREE_DB


def test_a_run_that_ends_before_its_window_gives_no_figure(tmp_path: Path) -> None:
    p = _fm_wave(tmp_path / "w", DF, rip.T_SETTLE + 1.5 / FRIP)
    with pytest.raises(FlowError, match="before its window"):
        rip.demodulate(p, FRIP, 2, "sine", LIMIT)


def test_the_ripple_runs_from_the_start_and_the_window_opens_after_the_onset() -> None:
    """Issue 36: the ripple starts at t = 0 (not at the end of the start-up wait), so the fit
    window from T_SETTLE holds the settled response, not the onset."""
    assert rip.supply("sine", 1.2, 0.025, FRIP).startswith("SIN(1.2 0.025 ") and rip.supply("sine", 1.2, 0.025, FRIP).endswith(" 0)")
    saw = rip.supply("saw", 1.2, 0.025, FRIP)[len("PULSE("):-1].split()
    assert float(saw[2]) == 0.0
    assert rip.T_SETTLE >= 30e-9   # the measured onset (30 ns) of the schematic's slow nodes
