"""The spec check must be able to fail: bad input, missing data, values outside limits."""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from bospur import check, results
from bospur import spec as specmod
from bospur.env import ROOT, FlowError

CASES = ROOT / "tests" / "cases"
DATASHEET = yaml.safe_load((ROOT / "blocks" / "bias" / "cace" / "bias.yaml").read_text())


def _run(args: list[str], **env) -> subprocess.CompletedProcess:
    e = dict(os.environ, **env)
    return subprocess.run([sys.executable, "-m", *args], capture_output=True, text=True, cwd=ROOT, env=e)


@pytest.mark.parametrize("pdk", ["sky130A", ""])
def test_wrong_pdk_is_refused_in_one_line(pdk: str) -> None:
    r = _run(["bospur.flow", "sim", "--block", "bias"], PDK=pdk)
    assert r.returncode == 2
    assert r.stderr.strip().count("\n") == 0 and "ihp-sg13g2" in r.stderr


def test_missing_kit_is_refused() -> None:
    r = _run(["bospur.flow", "sim", "--block", "bias"], PDK="ihp-sg13g2", PDK_ROOT="/nonexistent")
    assert r.returncode == 2 and "holds no ihp-sg13g2 kit" in r.stderr


def test_unknown_block_is_refused() -> None:
    r = _run(["bospur.flow", "sim", "--block", "nosuch"], PDK="ihp-sg13g2")
    assert r.returncode == 2 and "no block 'nosuch'" in r.stderr


def test_malformed_spec_names_the_row(tmp_path: Path) -> None:
    data = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
    chk = next(r for r in data["rows"] if r["id"] == "D01")["checks"][0]
    del chk["min"], chk["max"]
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    r = _run(["bospur.check", "--spec", str(p)])
    assert r.returncode == 2
    assert r.stderr.strip() == "error: spec row D01: check 'iout_dco' has neither min nor max"


def test_unparsable_spec_is_refused() -> None:
    r = _run(["bospur.check", "--spec", str(CASES / "spec_check_without_limit.yaml")])
    assert r.returncode == 2 and "spec row R04: check 'i_core' has neither min nor max" in r.stderr


def test_spec_refuses_a_dropped_brief_row(tmp_path: Path) -> None:
    data = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
    data["rows"] = [r for r in data["rows"] if r["id"] != "R07"]
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(FlowError, match="12"):
        specmod.load(p)


def test_bench_that_returns_nothing_fails_its_corner(tmp_path: Path) -> None:
    meas = results.read_cace_run(CASES / "cace_run_nodata", "bias", "schematic", DATASHEET)
    dead = [m for m in meas if m.value is None and m.parameter == "bias_dc"]
    assert dead and all(m.where == "ss 1.055V" for m in dead)
    assert "no convergence" in dead[0].error
    for src in ("schematic", "pex"):
        results.save(meas, tmp_path / "bias" / "results" / f"{src}.json")
    lines, ok = check.judge(specmod.load(), ["bias"], tmp_path)
    assert not ok
    d01 = [ln for ln in lines if ln.row == "D01"]
    assert d01 and all(ln.verdict == "FAIL" and "ss 1.055V" in ln.where for ln in d01)


def _fake(tmp_path: Path, iout: float) -> list:
    m = results.Measurement("bias", "schematic", "bias_dc", "iout_dco", iout, "tt 1.2V")
    for src in ("schematic", "pex"):
        results.save([m], tmp_path / "bias" / "results" / f"{src}.json")
    lines, _ = check.judge(specmod.load(), ["bias"], tmp_path)
    return [ln for ln in lines if ln.row == "D01"]


def test_value_outside_limit_fails_and_inside_passes(tmp_path: Path) -> None:
    c = specmod.load().check("D01", "iout_dco")
    assert all(ln.verdict == "FAIL" for ln in _fake(tmp_path, (c.max + 1) * 1e-6))
    assert all(ln.verdict == "FAIL" for ln in _fake(tmp_path, (c.min - 1) * 1e-6))
    assert all(ln.verdict == "PASS" for ln in _fake(tmp_path, (c.min + c.max) / 2 * 1e-6))


def test_rows_of_unbuilt_blocks_never_pass(tmp_path: Path) -> None:
    lines, ok = check.judge(specmod.load(), [], tmp_path)
    assert all(ln.verdict == "not built" for ln in lines)


def test_unmeasured_row_of_a_built_block_fails(tmp_path: Path) -> None:
    for src in ("schematic", "pex"):
        results.save([], tmp_path / "bias" / "results" / f"{src}.json")
    lines, ok = check.judge(specmod.load(), ["bias"], tmp_path)
    assert not ok and all(ln.verdict == "FAIL" for ln in lines if ln.row.startswith("D0") and ln.row != "D05")


def test_unknown_unit_is_refused() -> None:
    with pytest.raises(FlowError):
        results.to_unit(1.0, "furlongs")
