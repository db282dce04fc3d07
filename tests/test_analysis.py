"""Hand-analysis checks: the spec rows agree, and the R02 revision is justified."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
import derive_spec as ds  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def spec() -> dict:
    return ds.load_spec(ds.SPEC)


@pytest.fixture(scope="module")
def derived(spec):
    return ds.derive(spec)


def test_cross_checks_hold(derived) -> None:
    _, checks = derived
    failed = [f"{c.name}: {c.detail}" for c in checks if not c.ok]
    assert not failed, failed


def test_every_row_has_a_verdict_matching_its_status(spec, derived) -> None:
    results, _ = derived
    assert sorted(r.rid for r in results) == sorted(r["id"] for r in spec["rows"])
    for r in results:
        assert r.verdict == ds.row(spec, r.rid)["status"], r.rid


def test_brief_pushing_violates_spur_row(spec) -> None:
    s = ds.spur(spec)
    spur_max = ds.lim(spec, "R03", "spur_5mhz", "max")
    assert s["brief@5 MHz (R03)"] > spur_max            # -46.0 dBc at 5 MHz
    assert s["brief@5 MHz (R03)"] == pytest.approx(-46.02, abs=0.01)
    assert s["brief@f_ref/12"] == pytest.approx(-44.44, abs=0.01)
    # The revised limit meets R03 at every ripple frequency the brief names.
    assert all(s[k] <= spur_max for k in s if k.startswith("limit@"))
    assert s["k_lim"] <= s["k_allowed"] < s["k_brief"]


def test_sawtooth_fundamental_below_sinusoid(spec) -> None:
    s = ds.spur(spec)
    assert s["saw_fund"] == pytest.approx(0.05 / 3.141592653589793)
    assert s["saw_fund"] < s["amp"]


def test_planted_faults_fail_their_rows(spec) -> None:
    a, ph = ds.adc(spec), ds.phase(spec)
    assert a["sig_fault"] / a["lsb_v"] > ds.lim(spec, "R08", "offset_sigma", "max")
    assert ph["range"] / 2 < ds.lim(spec, "R06", "phase_range", "min") * 1e-12


def test_malformed_spec_names_the_row() -> None:
    with pytest.raises(ds.SpecError, match=r"spec row R04: check 'i_core' has neither min nor max"):
        ds.load_spec(CASES / "spec_check_without_limit.yaml")
    assert ds.main(["--spec", str(CASES / "spec_check_without_limit.yaml"), "--no-report"]) == 2
