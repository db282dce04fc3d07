"""The pure-Python part of blocks/dco/swing_knee.py: the knee finder must place the one sign
change of the K slope against the swing with its bracket, and fail cleanly on data with none
(or with more than one); a deck's points must give K, the K slope, df/dI by both methods and
the null verdict that a known linear model puts in them."""
from __future__ import annotations

import sys

import pytest
import yaml

from bospur.env import ROOT

sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import swing_knee as sk  # noqa: E402

CASES = ROOT / "tests" / "cases" / "swing_knee"
KNEES = yaml.safe_load((CASES / "knee_cases.yaml").read_text())
RUNS = yaml.safe_load((CASES / "runs.yaml").read_text())


@pytest.mark.parametrize("name", [n for n, c in KNEES.items() if "knee" in c])
def test_knee_is_found_with_its_bracket(name: str) -> None:
    c = KNEES[name]
    k = sk.knee(c["swing"], c["k_slope"])
    assert k.x == pytest.approx(c["knee"]["x"], abs=1e-4)
    assert (k.lo, k.hi) == (c["knee"]["lo"], c["knee"]["hi"])
    assert k.minus >= 0 and k.plus >= 0


@pytest.mark.parametrize("name", [n for n, c in KNEES.items() if "error" in c and "k_slope" in c])
def test_knee_fails_cleanly(name: str) -> None:
    c = KNEES[name]
    with pytest.raises(sk.KneeError, match=c["error"]):
        sk.knee(c["swing"], c["k_slope"])


@pytest.mark.parametrize("name", [n for n, c in KNEES.items() if "top" in c])
def test_null_lost_and_back(name: str) -> None:
    """The swing below which no code nulls: the highest crossing of the null margin; lower ones
    (where a null comes back) are reported beside it."""
    c = KNEES[name]
    top, below = sk.top_edge(c["swing"], c["margin"])
    assert (top.lo, top.hi) == (c["top"]["lo"], c["top"]["hi"])
    if "x" in c["top"]:
        assert top.x == pytest.approx(c["top"]["x"], abs=1e-4)
    assert [(k.lo, k.hi) for k in below] == [(b["lo"], b["hi"]) for b in c["below"]]
    assert all(k.x < top.x for k in below)


@pytest.mark.parametrize("name", [n for n, c in KNEES.items() if "error" in c and "margin" in c])
def test_null_edge_fails_cleanly(name: str) -> None:
    c = KNEES[name]
    with pytest.raises(sk.KneeError, match=c["error"]):
        sk.top_edge(c["swing"], c["margin"])


def test_knees_per_corner_report_the_reason_instead_of_a_knee() -> None:
    """knees() keeps going past a corner whose sweep does not reach the knee: the reason is its result."""
    c = KNEES["brief_ss"]
    rows = [{"corner": "ss", "swing": s, "k_slope": k, "null_margin": k} for s, k in zip(c["swing"], c["k_slope"])]
    rows += [{"corner": "ff", "swing": s, "k_slope": 1.0 + s, "null_margin": 1.0} for s in c["swing"]]
    kn = sk.knees(rows)
    assert isinstance(kn["ss"]["null"], sk.Knee) and kn["ss"]["null_below"] == []
    assert isinstance(kn["ff"]["null"], str) and kn["ff"]["null_below"] == []
    assert isinstance(kn["ss"]["slope"], sk.Knee) and kn["ss"]["slope"].x == pytest.approx(0.7224, abs=1e-4)
    assert isinstance(kn["ff"]["slope"], str) and "no sign change" in kn["ff"]["slope"]


@pytest.mark.parametrize("ks, null", [([-4.0, -1.0, 0.8], True), ([-4.0, -3.0, -0.1], False),
                                      ([0.2, -0.5, 0.3], True), ([0.5, 0.1, 0.9], False), ([-1.0, 0.0], True)])
def test_null_margin_sign(ks: list[float], null: bool) -> None:
    assert (sk.null_margin(ks) >= 0) is null


@pytest.mark.parametrize("name", list(RUNS))
def test_summary_of_a_known_linear_model(name: str) -> None:
    case = RUNS[name]
    e = case["expect"]
    r = sk.summarize(case["run"])
    assert r["per_code"][0]["k"] == pytest.approx(e["k0"], rel=1e-6)
    assert r["per_code"][127]["k"] == pytest.approx(e["k127"], rel=1e-6)
    assert r["k_slope"] == pytest.approx(e["k_slope"], rel=1e-6)
    assert r["dfdi_push"] == pytest.approx(e["dfdi"], rel=1e-6)
    assert r["dfdi_iref"] == pytest.approx(e["dfdi"], rel=1e-6)
    assert all(s["dfdi"] == pytest.approx(e["dfdi"], rel=1e-6) for s in r["segments"])
    assert r["s_range"] == pytest.approx([1.9e-3 - 1.8e-5 * 127, 1.9e-3], rel=1e-6)
    assert r["null"] is e["null"]
    assert r["settled"]
