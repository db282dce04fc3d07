"""The cases handed over beside the project (../shared/cases/c-*), run on every `make test`.

Each case is copied verbatim into tests/fixtures/cases/ (files taken from elsewhere), so that a
clone without the shared folder runs it too; where the shared folder lies beside the project,
every case in it must have its verbatim copy here and a runner below: a case handed over and not
run fails CI.  Each case's README says what must come out.
"""
from __future__ import annotations

import filecmp
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bospur.env import ROOT

FIXTURES = ROOT / "tests" / "fixtures" / "cases"
SHARED = ROOT.parent / "shared" / "cases"
# the runner of each case: the test module (or test) that runs it
RUNNERS = {
    "c-brief-and-corners": "tests/test_handed_cases.py::test_brief_and_corners_damage_fails_ci",
    "c-drc-table-stops": "tests/test_drc.py",
    "c-limit-revised": "tests/test_handed_cases.py::test_limit_revised_damage_fails_ci",
    "c-bench-minmax": "tests/test_handed_cases.py::test_bench_minmax_damage_fails_by_the_reduction_test",
    "c-model-pushing": "tests/test_handed_cases.py::test_model_pushing_damage_fails",
}


def test_every_handed_case_is_copied_verbatim_and_run() -> None:
    here = {p.name for p in FIXTURES.iterdir() if p.is_dir()}
    assert here <= set(RUNNERS), f"cases in tests/fixtures/cases without a runner: {sorted(here - set(RUNNERS))}"
    for name in here:
        assert (ROOT / RUNNERS[name].split("::")[0]).is_file(), f"{name}: runner {RUNNERS[name]} missing"
    if not SHARED.is_dir():
        pytest.skip(f"no shared cases beside the project ({SHARED}): the copies here are run alone")
    for case in sorted(p for p in SHARED.glob("c-*") if p.is_dir()):
        mine = FIXTURES / case.name
        assert mine.is_dir(), f"case {case.name} handed over in {SHARED} is not in tests/fixtures/cases (not run)"
        cmp = filecmp.dircmp(case, mine)
        stack, diff = [cmp], []
        while stack:
            d = stack.pop()
            diff += [f"{d.left}/{f}" for f in d.left_only + d.diff_files + d.funny_files]
            _, mism, err = filecmp.cmpfiles(d.left, d.right, d.common_files, shallow=False)
            diff += [f"{d.left}/{f}" for f in mism + err]
            stack += d.subdirs.values()
        assert not diff, f"case {case.name}: the copy differs from the handed-over files: {diff}"


# ------------------------------------------------------------------ c-brief-and-corners
BRIEF_CASE = FIXTURES / "c-brief-and-corners"
# each damage alone must fail CI, naming what differs (the case's README); the clean tree must
# name none of them
DAMAGES = {
    "r04_eased_with_its_brief_figure.patch":
        "spec row R04: check 'i_core' gives the brief's figure as 5 mA (max); the brief says "
        "\"The DCO core draws at most 4 mA.\"",
    "ss_ff_cap_corners_swapped.patch":
        "corners.lib corner ss loads cornerCAP.lib cap_bcs; the spec's definition is cap_wcs",
    "short_monte_carlo_zero.patch":
        "block.yaml short.mc_samples is 0: the short form keeps a fixed-seed Monte Carlo",
}


def _tree_copy(dst: Path) -> Path:
    """The project's tracked files, as they stand in the working tree, copied to dst."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for rel in filter(None, files.decode().split("\0")):
        src = ROOT / rel
        if src.is_file():
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / rel)
    return dst


def _spec_check(tree: Path, results: Path) -> tuple[int, str]:
    env = dict(os.environ, PDK="ihp-sg13g2")
    res = subprocess.run([sys.executable, "-m", "bospur.check", "--results-dir", str(results)], cwd=tree,
                         capture_output=True, text=True, env=env)
    return res.returncode, res.stdout + res.stderr


def _spec_check_of_damage(case: Path, patch: str, tmp_path: Path) -> tuple[int, str]:
    """The spec check on a copy of the tree with one of a case's damages applied."""
    tree = _tree_copy(tmp_path / "tree")
    subprocess.run(["git", "apply", str(case / patch)], cwd=tree, check=True, capture_output=True)
    (tmp_path / "results").mkdir()
    return _spec_check(tree, tmp_path / "results")


def test_brief_and_corners_clean_tree_names_no_damage(tmp_path: Path) -> None:
    tree = _tree_copy(tmp_path / "tree")
    (tmp_path / "results").mkdir()
    _, out = _spec_check(tree, tmp_path / "results")
    assert "Bospur spec check" in out, out[-500:]       # the spec loaded and the table printed
    for why in DAMAGES.values():
        assert why.split(":")[0] not in out, f"the clean tree already reports: {why}"
    assert "Short form (block.yaml short, what make test measures): PASS" in out


@pytest.mark.parametrize("patch", sorted(DAMAGES))
def test_brief_and_corners_damage_fails_ci(patch: str, tmp_path: Path) -> None:
    rc, out = _spec_check_of_damage(BRIEF_CASE, patch, tmp_path)
    assert rc != 0
    assert DAMAGES[patch] in " ".join(out.split()), out[-800:]


# ------------------------------------------------------------------ c-limit-revised
LIMIT_CASE = FIXTURES / "c-limit-revised"
# each limit in force changed after the first milestone must fail CI naming the row, its limit
# now and the limit in force (issue 39; spec/limits_in_force.yaml); the spec check fails at the
# table's load, before any figure or datasheet page is read, so a page rewritten from the build
# cannot make it pass
LIMIT_DAMAGES = {
    "d03_eased.patch": "spec row D03: check 't_start' is <= 6 us; the limit in force is <= 5 us, fixed at the "
                       "first milestone (commit 0293418, issue 2",
    "d05_eased.patch": "spec row D05: check 'swing_diff' is >= 0.38 Vpp; the limit in force is >= 0.4 Vpp, fixed "
                       "at the first milestone (commit 0293418, issue 2",
    "r02_eased_to_1_05.patch": "spec row R02: check 'kpush' is <= 1.05 MHz/V; the limit in force is <= 1 MHz/V, "
                               "fixed at the first milestone (commit 0293418, issue 2",
}


def test_limit_revised_clean_tree_names_no_damage(tmp_path: Path) -> None:
    tree = _tree_copy(tmp_path / "tree")
    (tmp_path / "results").mkdir()
    _, out = _spec_check(tree, tmp_path / "results")
    assert "Bospur spec check" in out, out[-500:]       # the spec loaded and the table printed
    assert "the limit in force" not in out, out[-800:]


@pytest.mark.parametrize("patch", sorted(LIMIT_DAMAGES))
def test_limit_revised_damage_fails_ci(patch: str, tmp_path: Path) -> None:
    rc, out = _spec_check_of_damage(LIMIT_CASE, patch, tmp_path)
    assert rc != 0 and "Bospur spec check" not in out, out[-800:]    # refused at the table's load
    assert LIMIT_DAMAGES[patch] in " ".join(out.split()), out[-800:]

# ------------------------------------------------------------------ c-bench-minmax
MINMAX_CASE = FIXTURES / "c-bench-minmax"


def test_bench_minmax_clean_tree_passes_the_reduction_test(tmp_path: Path) -> None:
    import test_bench_reductions as reductions
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not installed")
    tree = _tree_copy(tmp_path / "tree")
    assert reductions.failures(tree) == []


def test_bench_minmax_damage_fails_by_the_reduction_test(tmp_path: Path) -> None:
    """The case's damage (tuning_control keeps the largest swing and the smallest current; the
    templates regenerated) on a tree copy: the templates are still the draft script's output
    (tests/test_push_gate.py passes), and the reduction test fails, naming swing_diff and i_core
    in both benches the damage wrote, and nothing else."""
    import test_bench_reductions as reductions
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not installed")
    tree = _tree_copy(tmp_path / "tree")
    subprocess.run(["git", "apply", str(MINMAX_CASE / "swing_max_current_min.patch")], cwd=tree, check=True,
                   capture_output=True)
    drafted = tmp_path / "drafted"
    r = subprocess.run([sys.executable, str(tree / "blocks" / "dco" / "draft" / "draft_tb_dco.py"), "--out", str(drafted)],
                       capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert r.returncode == 0, r.stderr
    for name in ("tb_dco_tuning.sch", "tb_dco_band.sch"):
        assert (drafted / name).read_bytes() == (tree / "blocks" / "dco" / "cace" / "templates" / name).read_bytes()
    fails = reductions.failures(tree)
    text = "\n".join(fails)
    for tpl in ("tb_dco_tuning.sch", "tb_dco_band.sch"):
        for name in ("swing_diff", "i_core"):
            assert re.search(rf"^{tpl}:\d+: reduction {name} \('{name} = ", text, re.M), text
    assert all(re.match(r"^tb_dco_(tuning|band)\.sch:\d+: reduction (swing_diff|i_core) ", f) for f in fails), text


# ------------------------------------------------------------------ c-model-pushing
PUSH_CASE = FIXTURES / "c-model-pushing"
# the case's tolerance (its README): the block's sign and within 30 %, or within 0.25 MHz/V
# where the block's |K| is under 1 MHz/V
CASE_REL, CASE_SMALL, CASE_ABS = 0.30, 1e6, 0.25e6


def _fit_model():
    sys.path.insert(0, str(ROOT / "blocks" / "dco" / "model"))
    import fit_model
    return fit_model


def _push_case_off(dco_va: str, tmp: Path) -> list[str]:
    """The DCO model (text dco_va) fed by the bias model, compiled with OpenVAF, K from
    ngspice operating points at each point's supply -/+ 25 mV (@<instance>[freq]): the points of
    points.yaml where it is off the block's K by more than the case's tolerance."""
    fm = _fit_model()
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed (make test installs and checks them)")
    (tmp / "dco.va").write_text(dco_va)
    osdi = {}
    for name, va in (("dco", tmp / "dco.va"), ("bias", ROOT / "blocks" / "bias" / "model" / "bias.va")):
        osdi[name] = tmp / f"{name}.osdi"
        res = subprocess.run(["openvaf", str(va), "-o", str(osdi[name])], capture_output=True, text=True)
        assert res.returncode == 0 and osdi[name].is_file(), res.stdout + res.stderr
    case = __import__("yaml").safe_load((PUSH_CASE / "points.yaml").read_text())
    assert case["corner"] == "tt" and (case["words"]["coarse"], case["words"]["fine"]) == fm.WORDS
    pts = [(float(p["vdd"]), int(p["code"]), float(p["k_mhz_per_v"]) * 1e6) for p in case["points"]]
    km = fm.model_k([(v, c) for v, c, _ in pts], osdi["dco"], osdi["bias"])
    off = []
    for (v, c, kb), m in zip(pts, km):
        ok = abs(m - kb) <= CASE_ABS if abs(kb) < CASE_SMALL else abs(m / kb - 1) <= CASE_REL
        if not ok:
            off.append(f"{v:g} V code {c}: model {m / 1e6:+.3f}, block {kb / 1e6:+.3f} MHz/V")
    return off


def test_model_pushing_clean_model_holds_the_case(tmp_path: Path) -> None:
    off = _push_case_off((ROOT / "blocks" / "dco" / "model" / "dco.va").read_text(), tmp_path)
    assert not off, f"the DCO model's pushing is off the block's: {off}"


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_model_pushing_damage_fails(factor: float, tmp_path: Path) -> None:
    """Every pushing coefficient doubled (the case's patch where it still applies, else the same
    edit on the refitted table), halved, of the wrong sense: points off, each named."""
    fm = _fit_model()
    va = ROOT / "blocks" / "dco" / "model" / "dco.va"
    tree = tmp_path / "tree"
    (tree / "blocks" / "dco" / "model").mkdir(parents=True)
    shutil.copy2(va, tree / "blocks" / "dco" / "model" / "dco.va")
    patched = factor == 2.0 and subprocess.run(
        ["git", "apply", str(PUSH_CASE / "pushing_doubled.patch")], cwd=tree, capture_output=True).returncode == 0
    text = (tree / "blocks" / "dco" / "model" / "dco.va").read_text()
    if not patched:
        text = fm.scale_pushing(va.read_text(), factor)
    assert text != va.read_text()
    off = _push_case_off(text, tmp_path)
    assert off, f"pushing x{factor:g}: every point of c-model-pushing still within the case's tolerance"
    assert all(" V code " in o and "model " in o and "block " in o for o in off), off
