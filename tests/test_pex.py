"""The extracted views must carry wiring resistance and every kit device live (bospur.pex.audit).

The audit holds an extracted netlist against its schematic: each schematic device appears as
a kit instance of the same model and size (counted by type), nothing extra, and the nets
named critical in block.yaml carry wiring resistance.  Cases in tests/cases/pex_audit/ show
it fails each way it should; the built blocks' own extracted netlists must pass it.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest
import yaml

from bospur import pex
from bospur.env import BLOCKS, BUILD, ROOT, FlowError

CASES = ROOT / "tests" / "cases" / "pex_audit"
SCH = CASES / "schematic.spice"
CRITICAL = ["OUT", "VDD", "VSS", "e"]


def test_clean_extraction_passes() -> None:
    assert pex.audit(CASES / "extracted_good.spice", SCH, CRITICAL) == []


@pytest.mark.parametrize("case,expect", [
    ("extracted_cmim_as_plain_c", "cap_cmim 10 10: schematic 2, extracted 0"),
    ("extracted_tail_without_r", "critical net e carries no wiring resistance"),
    ("extracted_mos_half_width", "sg13_lv_nmos l 0.5: schematic 8, extracted 4"),
    ("extracted_hbt_lost", "npn13G2 Nx 1: schematic 1, extracted 0"),
])
def test_dishonest_extraction_fails(case: str, expect: str) -> None:
    problems = pex.audit(CASES / f"{case}.spice", SCH, CRITICAL)
    assert expect in problems, problems


EDITS = yaml.safe_load((CASES / "edits.yaml").read_text())["cases"]


@pytest.mark.parametrize("case", EDITS, ids=[c["name"] for c in EDITS])
def test_audit_one_step_past_its_limits_and_at_them(tmp_path: Path, case: dict) -> None:
    """tests/cases/pex_audit/edits.yaml: a size one 5 nm grid step off either way, one device
    more or fewer, a critical net without its one resistor must fail for that reason alone;
    the same sizes in another notation and a critical net on one resistor must pass."""
    text = (CASES / "extracted_good.spice").read_text()
    for old, new in case["replace"]:
        assert text.count(old) == 1, (case["name"], old)
        text = text.replace(old, new)
    ext = tmp_path / f"{case['name']}.spice"
    ext.write_text(text)
    problems = pex.audit(ext, SCH, CRITICAL)
    if case["expect"] == "pass":
        assert problems == []
    else:
        assert case["expect"] in problems, problems
        # only what the edit damaged: a size moved leaves its old key short, nothing else
        assert len(problems) <= 2, problems


def test_units_of_spice_numbers() -> None:
    assert pex._si("8u") == pytest.approx(8e-6) and pex._si("6.53k") == pytest.approx(6530)
    assert pex._si("1e-06") == pytest.approx(1e-6) and pex._si("2meg") == pytest.approx(2e6)


def _signoff_blocks() -> list[str]:
    return [b.name for b in sorted(BLOCKS.iterdir()) if (b / "block.yaml").is_file()
            and yaml.safe_load((b / "block.yaml").read_text()).get("stage", "signoff") == "signoff"]


@pytest.mark.built
@pytest.mark.parametrize("block", _signoff_blocks())
def test_built_extraction_is_honest(block: str) -> None:
    """make test extracts every laid-out block first; its netlist must pass the audit, have
    every critical net named in block.yaml, and hold more than a token of wiring R."""
    cfg = yaml.safe_load((BLOCKS / block / "block.yaml").read_text())
    ext = BUILD / block / "netlist" / "pex" / f"{block}.spice"
    sch = BUILD / block / "netlist" / "schematic" / f"{block}.spice"
    assert ext.is_file() and sch.is_file(), f"no extracted netlist of {block}: run make test"
    critical = cfg["pex"]["critical"]
    assert len(critical) >= 3
    assert pex.audit(ext, sch, critical) == []
    nres = pex.resistor_nets(ext.read_text())
    assert all(nres[n] >= 2 for n in critical), {n: nres.get(n) for n in critical}


def _caps_by_net_pair(text: str) -> dict:
    out: dict = {}
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][:1] in "cC" and len(f) == 4:
            a, b = sorted((pex._net_of(f[1]), pex._net_of(f[2])))
            out[(a, b)] = out.get((a, b), 0.0) + pex._si(f[3])
    return out


def test_lumping_small_caps_keeps_every_net_pair_total() -> None:
    text = (CASES / "extracted_good.spice").read_text().replace(
        "Cext_1 OUT VSS 1.5f",
        "Cext_1 OUT VSS 1.5f\nCext_2 OUT.$1.Metal5 VSS.$2.Metal5 0.004f\nCext_3 OUT.$4.Metal1 VSS.P0.nSD 0.003f\n"
        "Cext_4 IN VSS.$2.Metal5 0.002f")
    lumped, st = pex.lump_small_caps(text, 0.01e-15)
    assert st["small_caps"] == 3 and st["lumped_into"] == 2
    before, after = _caps_by_net_pair(text), _caps_by_net_pair(lumped)
    assert before.keys() == after.keys()
    assert all(after[k] == pytest.approx(v, rel=1e-5) for k, v in before.items())


def test_merging_fingers_keeps_width_and_joins_their_nodes() -> None:
    text = (CASES / "extracted_good.spice").read_text().replace(
        "X$1 OUT.P0.nSD IN.P0.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=4e-06 l=5e-07 m=2",
        "X$1 OUT.P0.nSD IN.P0.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=4e-06 l=5e-07 as=1e-12 m=1\n"
        "X$9 VSS.P1.nSD IN.P1.GatPoly OUT.P1.nSD VSS sg13_lv_nmos w=4e-06 l=5e-07 ad=3e-12 m=1\n"
        "Rext_11 OUT OUT.P1.nSD 2.0\nRext_12 VSS VSS.P1.nSD 2.0\nRext_13 IN IN.P1.GatPoly 9.0")
    merged, before, after = pex.merge_fingers(text)
    assert (before, after) == (4, 3)       # the two fingers (drain/source swapped) become one
    dev = next(ln for ln in merged.splitlines() if "sg13_lv_nmos" in ln)
    assert "m=2" in dev and "as=2e-12" in dev          # (1e-12 + 3e-12) / 2: totals kept
    assert "OUT.P1.nSD" not in merged                  # its node joined the first finger's
    assert "Rext_11 OUT OUT.P0.nSD 2.0" in merged      # ...and its wiring stays, in parallel


@pytest.mark.parametrize("old,new,expect", [
    # one 5 nm grid step off in a finger's width, in a MIM's side, in a resistor's length
    ("w=4e-06 l=5e-07 m=2", "w=4.005e-06 l=5e-07 m=2", "sg13_lv_nmos l 0.5: schematic 8, extracted 8.01"),
    ("cap_cmim w=1e-05 l=1e-05", "cap_cmim w=1.0005e-05 l=1e-05", "cap_cmim 10 10: schematic 2, extracted 0"),
    ("rppd w=5e-07 l=2e-05", "rppd w=5e-07 l=2.0005e-05", "rppd 0.5 20: schematic 1, extracted 0"),
])
def test_a_size_one_grid_step_off_fails(tmp_path: Path, old: str, new: str, expect: str) -> None:
    text = (CASES / "extracted_good.spice").read_text()
    assert old in text
    case = tmp_path / "extracted.spice"
    case.write_text(text.replace(old, new))
    assert expect in pex.audit(case, SCH, CRITICAL)


# ------------------------------------------------ TICER's degree cap (bospur/kpex_run.py, issue 40)
def _kpex_python(code: str) -> subprocess.CompletedProcess:
    return subprocess.run([str(pex.KPEX_PYTHON), "-c", code], capture_output=True, text=True,
                          cwd=ROOT / "bospur")


@pytest.mark.skipif(not pex.KPEX_PYTHON.is_file(), reason="kpex venv not installed (make venv-kpex)")
def test_kpex_run_sets_ticers_degree_cap_and_nothing_else() -> None:
    res = _kpex_python("import kpex_run as k\n"
                       "rest = k._take_max_degree(['extract', '--reduce-max-degree', '20', '--cell', 'x'])\n"
                       "from klayout_pex.netlist.netlist_reduction import ReductionMode as M\n"
                       "o = M.TICER.options(1e-13)\n"
                       "print(rest, o.ticer_max_degree, o.ticer_tau, M.TICER.options().ticer_max_degree,"
                       " M.NONE.options())")
    assert res.returncode == 0, res.stderr
    assert res.stdout.split("]")[0] + "]" == "['extract', '--cell', 'x']"
    assert res.stdout.split("]")[1].split() == ["20", "1e-13", "20", "None"]
    # without the option kpex's own default stays
    res = _kpex_python("import kpex_run as k\nk._take_max_degree(['extract'])\n"
                       "from klayout_pex.netlist.netlist_reduction import ReductionMode as M\n"
                       "print(M.TICER.options(1e-13).ticer_max_degree)")
    assert res.stdout.strip() == "5", res.stdout + res.stderr


@pytest.mark.skipif(not pex.KPEX_PYTHON.is_file(), reason="kpex venv not installed (make venv-kpex)")
@pytest.mark.parametrize("bad", ["0", "-3", "x", None])
def test_kpex_run_refuses_a_degree_cap_that_is_not_a_count(bad) -> None:
    args = ["extract", "--reduce-max-degree"] + ([bad] if bad is not None else [])
    res = _kpex_python(f"import kpex_run as k\nk._take_max_degree({args!r})")
    assert res.returncode != 0 and "--reduce-max-degree takes a count >= 1" in res.stderr


@pytest.mark.parametrize("bad", [0, -1, 2.5, True, "20"])
def test_extract_refuses_a_degree_cap_that_is_not_a_count(tmp_path: Path, bad) -> None:
    if not pex.KPEX.is_file():
        pytest.skip("kpex venv not installed (make venv-kpex)")
    with pytest.raises(FlowError, match="max_degree must be a count >= 1"):
        pex.extract(tmp_path / "x.gds", tmp_path / "x.cdl", "x", tmp_path / "run", max_degree=bad)


@pytest.mark.skipif(not pex.KPEX_PYTHON.is_file(), reason="kpex venv not installed (make venv-kpex)")
def test_voronoi_cells_nearest_first_cover_the_area_as_kpexs_own() -> None:
    """bospur/kpex_run.py's clipped_to_cell against kpex's own: for random sites over random
    rectangles (fixed seed, a count of cases), every site's part has the same area, and the parts
    add up to the whole."""
    code = """
import random
from klayout_pex.rcx25 import capacitance_distributor as cd
own = cd.Area.clipped_to_cell
import kpex_run
fast = cd.Area.clipped_to_cell
assert fast is not own
class S:
    def __init__(s, x, y): s.x, s.y, s.node_name = x, y, f"n{x}_{y}"
class O:
    x = y = 0
rng = random.Random(12345)
worst = 0.0
for case in range(200):
    w, h = rng.randint(50, 5000), rng.randint(50, 800)
    area = cd.Area([([(0, 0), (w, 0), (w, h), (0, h)], 1.0)])
    sites = [S(rng.randint(-500, w + 500), rng.randint(-300, h + 300)) for _ in range(rng.randint(2, 40))]
    total = 0.0
    for i in range(len(sites)):
        a, b = own(area, sites, i, O).area(), fast(area, sites, i, O).area()
        worst = max(worst, abs(a - b) / (w * h))
        total += b
    assert abs(total - w * h) <= 1e-9 * w * h, (case, total, w * h)
print(worst)
"""
    res = _kpex_python(code)
    assert res.returncode == 0, res.stderr[-2000:]
    assert float(res.stdout.strip()) < 1e-9
