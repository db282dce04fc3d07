"""The LVS verdict is read whole (bospur.lvs.verdict), and a layout fault counts as caught
only when the mismatch names its nets (bospur.faults.lvs_caught).

Inputs: two kit cmim PCells on nets A/B and C/D compared by the kit's LVS deck, and copies of
the clean comparison with a log entry added or the circuit pair removed: built here, once per
run, by tests/cases/lvs/make_cases.py (a database is a build product, never committed).
"""
from __future__ import annotations

import functools
import importlib.util
import os
import tempfile
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from bospur import faults, lvs
from bospur.env import BLOCKS, ROOT, FlowError

CASES = ROOT / "tests" / "cases" / "lvs"


@functools.lru_cache(maxsize=None)
def _dbs() -> dict[str, Path]:
    """Every case's .lvsdb, built once per run (seconds: three flat kit LVS runs)."""
    os.environ["PDK"] = "ihp-sg13g2"
    return _make_cases().build(Path(tempfile.mkdtemp(prefix="lvs_cases_")))


def _db(name: str) -> Path:
    return _dbs()[name]


def _verdict(name: str) -> lvs.Verdict:
    return lvs.verdict(_db(name))


def _pairs_all_match(path: Path) -> bool:
    """What the circuit, net, device and pin pairs alone say (the verdict before the log was read)."""
    db = kdb.LayoutVsSchematic()
    db.read(str(path))
    x = db.xref()
    ok = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    cps = list(x.each_circuit_pair())
    return all(cp.status() == kdb.NetlistCrossReference.Match
               and all(p.status() in ok for it in (x.each_net_pair(cp), x.each_device_pair(cp),
                                                   x.each_pin_pair(cp)) for p in it) for cp in cps)


# ------------------------------------------------------------------ the verdict
def test_clean_comparison_is_a_match() -> None:
    v = _verdict("match")
    assert v.match and v.reason == "match" and v.nets == () and v.log == ()


def test_port_mismatch_in_the_log_is_not_a_match() -> None:
    """The issue's case: every pair says Match, the log holds the kit's port-mismatch error
    (a second label X on net A: the layout net is 'A,X', the schematic port 'A')."""
    path = _db("port")
    assert _pairs_all_match(path)          # the pairs alone would call it a match
    v = lvs.verdict(path)
    assert not v.match
    assert "Port mismatch 'A,X' vs. 'A'" in v.reason
    assert {"A", "X"} <= set(v.nets)


def test_warning_in_the_log_is_not_a_match_info_is() -> None:
    assert _pairs_all_match(_db("log_warning"))
    v = _verdict("log_warning")
    assert not v.match and "warning in caps vs. CAPS: Matching nets A vs. A" in v.reason
    assert _verdict("log_info").match


def test_no_circuit_pair_compared_is_not_a_match() -> None:
    v = _verdict("no_pair")
    assert not v.match and "no circuit pair compared" in v.reason


def test_log_is_read_in_the_long_key_form_too(tmp_path: Path) -> None:
    """KLayout writes the same database with long keys (xref/circuit/log/entry/description)."""
    db = kdb.LayoutVsSchematic()
    db.read(str(_db("port")))
    long_form = tmp_path / "caps_port_long.lvsdb"
    db.write(str(long_form), False)
    assert "entry(error description(" in long_form.read_text()
    v = lvs.verdict(long_form)
    assert not v.match and {"A", "X"} <= set(v.nets)


def test_short_names_both_shorted_nets() -> None:
    v = _verdict("short_b_d")
    assert not v.match and {"B", "D"} <= set(v.nets)
    assert not {"A", "C"} & set(v.nets)


# --------------------------------------------------------- planted-fault judge
SHORT = {"name": "short", "kind": "layout", "catch": "lvs"}


def test_fault_caught_when_the_mismatch_names_its_nets() -> None:
    caught, why = faults.lvs_caught({**SHORT, "expect": {"nets": ["B", "D"]}}, _verdict("short_b_d"))
    assert caught, why


def test_fault_not_caught_when_the_mismatch_names_other_nets() -> None:
    """A mismatch for another reason (here the B-D short, for a fault that bridges A and C)."""
    caught, why = faults.lvs_caught({**SHORT, "expect": {"nets": ["A", "C"]}}, _verdict("short_b_d"))
    assert not caught and "not named: A C" in why
    caught, why = faults.lvs_caught({**SHORT, "expect": {"nets": ["B", "C"]}}, _verdict("short_b_d"))
    assert not caught and "not named: C" in why


def test_fault_not_caught_by_a_match_and_needs_its_nets() -> None:
    caught, _ = faults.lvs_caught({**SHORT, "expect": {"nets": ["A", "C"]}}, _verdict("match"))
    assert not caught
    with pytest.raises(FlowError, match="expect: {nets"):
        faults.lvs_caught({**SHORT, "expect": "mismatch"}, _verdict("short_b_d"))


def test_every_lvs_fault_names_pins_of_its_block() -> None:
    found = 0
    for b in sorted(BLOCKS.iterdir()):
        if not (b / "block.yaml").is_file():
            continue
        cfg = yaml.safe_load((b / "block.yaml").read_text())
        for f in cfg.get("faults", []):
            if f["catch"] == "lvs" and f["kind"] == "layout":
                nets = f["expect"]["nets"]
                assert len(nets) >= 2 and set(nets) <= set(cfg["pins"]), f"{b.name} {f['name']}: {nets}"
                found += 1
            elif f["catch"] == "lvs":      # a device size fault names the device it damages
                assert f["kind"] == "cdl" and f["expect"] == {"devices": [f["instance"]]}, f
    assert found >= 2


# ------------------------------------------------------------ the kit, live
@pytest.mark.parametrize("case,match,nets", [("match", True, set()), ("port", False, {"A", "X"})])
def test_kit_flat_mode_on_the_tiny_cases(case: str, match: bool, nets: set) -> None:
    """The kit's deck in its default (flat) mode on the cases' layouts gives these verdicts
    (the databases the other tests read, written by the kit in this run)."""
    v = _verdict(case)
    assert v.match is match and nets <= set(v.nets), v.reason


def _make_cases():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("case", ["c1_w_wide", "c1_l_short"])
def test_kit_deep_mode_fails_a_device_one_grid_step_off(tmp_path: Path, case: str) -> None:
    """The kit's deck as the flow runs it (deep mode) on the tiny cell against a CDL whose C1 is
    one 5 nm grid step wider, or shorter, than drawn (issue 31): the verdict must fail, naming C1
    and not C2 (here the comparer leaves C1 unpaired; on the DCO it pairs such a device as
    MatchWithWarning, which the planted cdl faults hold).  The same layout against its own CDL
    (exactly at the limit, the next test) matches."""
    os.environ["PDK"] = "ihp-sg13g2"
    v = lvs.verdict(_make_cases().run(case, tmp_path, mode="deep"))
    assert not v.match and "C1" in v.devices and "C2" not in v.devices, v.reason
    caught, why = faults.lvs_caught({"name": case, "kind": "cdl", "catch": "lvs",
                                     "expect": {"devices": ["C1"]}}, v)
    assert caught, why
    assert not faults.lvs_caught({"name": case, "kind": "cdl", "catch": "lvs",
                                  "expect": {"devices": ["C2"]}}, v)[0]


def test_kit_deep_mode_matches_the_tiny_cell_as_drawn(tmp_path: Path) -> None:
    os.environ["PDK"] = "ihp-sg13g2"
    v = lvs.verdict(_make_cases().run("match", tmp_path, mode="deep"))
    assert v.match, v.reason
