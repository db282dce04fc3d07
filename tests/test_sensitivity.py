"""The parasitic sensitivity's netlist variants (bospur.sensitivity) change exactly what they say.

On tests/cases/sensitivity/extracted.spice (a tiny extracted view in kpex's naming, every line's
fate written out below by hand): a variant that changes nothing is the netlist byte for byte;
shorting a group sets exactly that group's resistors to 1 mohm and touches no other line;
removing a group's C deletes exactly the capacitors on its nodes; a misspelled group, a net or
port the netlist lacks, or a pattern that matches nothing fails in one line.  The built blocks'
own extracted netlists and block.yaml groups are held to the same rules.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from bospur import sensitivity as sens
from bospur.env import BLOCKS, BUILD, ROOT, FlowError

CASES = ROOT / "tests" / "cases" / "sensitivity"
NETLIST = CASES / "extracted.spice"

# the element names of each group's wiring in extracted.spice, worked out by hand
R_OF = {
    "vss": {"Rred_5", "Rred_6"},
    "out": {"Rred_1", "Rred_2", "Rred_3", "Rred_4"},          # PLATE_MINUS and Q1_C hang on it
    "plate": {"Rred_3", "Rred_4"},                              # the port's own resistors only
    "supply": {"Rred_7", "Rred_8"},                             # CT, named only inside CT|VDD
    "internal": {"Rred_11"},                                    # the unlabelled \$7
    "tail": {"Rred_12"},                                        # the stub port Q1_E on net e
}
C_OF = {
    "vss": {"Cred_1", "Cred_3", "Cred_4"},
    "out": {"Cred_1", "Cred_2", "Cred_3"},
    "plate": {"Cred_3"},
    "supply": {"Cred_4"},
    "internal": {"Cred_2", "Cred_5"},
    "tail": {"Clump_1"},
}
ALL_R = {f"Rred_{k}" for k in range(1, 13)}
ALL_C = {"Cred_1", "Cred_2", "Cred_3", "Cred_4", "Cred_5", "Clump_1"}


def _settings(name: str = "groups.yaml") -> sens.Settings:
    return sens.settings(yaml.safe_load((CASES / name).read_text()), "tiny")


def _variant(slug: str, name: str = "groups.yaml") -> tuple[str, dict]:
    s = _settings(name)
    v = {x.slug: x for x in sens.variants(s)}[slug]
    w = sens.Wiring(NETLIST.read_text())
    return sens.write_variant(w, sens.resolve(w, s), v)


def _diff(before: str, after: str) -> tuple[dict[str, tuple[str, str]], set[str], list[str]]:
    """(changed element lines by element name: (old, new)), removed element names, added lines
    (comment lines by their text))."""
    def split(text):
        el = {ln.split()[0]: ln for ln in text.splitlines() if ln.split() and ln[0] not in "*."}
        other = [ln for ln in text.splitlines() if not (ln.split() and ln[0] not in "*.")]
        return el, other
    (a, ao), (b, bo) = split(before), split(after)
    changed = {k: (a[k], b[k]) for k in a if k in b and a[k] != b[k]}
    removed = set(a) - set(b)
    added = [b[k] for k in b if k not in a] + [ln for ln in bo if ln not in ao]
    return changed, removed, added


def test_a_variant_that_changes_nothing_is_the_netlist_byte_for_byte() -> None:
    text, stats = _variant("extracted")
    assert text.encode() == NETLIST.read_bytes()
    assert stats == {"r_shorted": 0, "c_removed": 0, "c_removed_fF": 0.0}


@pytest.mark.parametrize("group", sorted(R_OF))
def test_shorting_a_group_changes_only_its_resistors(group: str) -> None:
    before = NETLIST.read_text()
    text, stats = _variant(f"{group}_r")
    changed, removed, added = _diff(before, text)
    assert set(changed) == R_OF[group], sorted(changed)
    assert not removed
    assert added == [f"* sensitivity variant: {_settings().groups[group].what}: R shorted: "
                     f"{len(R_OF[group])} wiring R set to 1mohm, 0 wiring C (0 fF) removed"]
    for old, new in changed.values():
        assert old.split()[:3] == new.split()[:3] and new.split()[3:] == ["1m"]
    assert stats["r_shorted"] == len(R_OF[group]) and stats["c_removed"] == 0
    # every other line kept, in its order
    kept = [ln for ln in text.splitlines()[1:] if ln.split()[:1] and ln.split()[0] not in changed]
    assert kept == [ln for ln in before.splitlines() if ln.split()[:1] and ln.split()[0] not in changed]


@pytest.mark.parametrize("group", sorted(C_OF))
def test_removing_a_groups_c_deletes_only_its_capacitors(group: str) -> None:
    before = NETLIST.read_text()
    text, stats = _variant(f"{group}_c")
    changed, removed, added = _diff(before, text)
    assert removed == C_OF[group], sorted(removed)
    assert not changed and len(added) == 1 and added[0].startswith("* sensitivity variant")
    assert stats["c_removed"] == len(C_OF[group]) and stats["r_shorted"] == 0
    assert text.splitlines()[1:] == [ln for ln in before.splitlines()
                                     if not (ln.split()[:1] and ln.split()[0] in C_OF[group])]


def test_cumulative_and_every_wiring_variants() -> None:
    before = NETLIST.read_text()
    changed, removed, _ = _diff(before, _variant("vss_out_r")[0])
    assert set(changed) == R_OF["vss"] | R_OF["out"] and not removed
    changed, removed, _ = _diff(before, _variant("all_r")[0])
    assert set(changed) == ALL_R and not removed          # IN's Rred_9/10 too: no group names it
    changed, removed, _ = _diff(before, _variant("all_c")[0])
    assert removed == ALL_C and not changed


def test_selection_names_the_nets_it_matched() -> None:
    w = sens.Wiring(NETLIST.read_text())
    sel = sens.resolve(w, _settings())
    assert sel["supply"].nets == ["CT"] and sel["internal"].nets == ["$7"] and sel["plate"].nets == ["PLATE_MINUS"]


@pytest.mark.parametrize("case,expect", [
    ("bad_group_in_variant.yaml", "no sensitivity group 'otu' (groups: vss, out, plate, supply, internal, tail)"),
    ("bad_net.yaml", "sensitivity group 'vss': the extracted netlist has no net 'VSSA'"),
    ("bad_port.yaml", "sensitivity group 'plate': the extracted netlist has no node 'PLATE_MINSU'"),
    ("bad_pattern.yaml", "sensitivity group 'internal': the extracted netlist has no net 'X*'"),
    ("bad_empty_variant.yaml", "sensitivity variant vss_out_r shorts no R and removes no C"),
])
def test_a_bad_group_fails_in_one_line(case: str, expect: str) -> None:
    with pytest.raises(FlowError) as exc:
        _variant("extracted", case)
    assert expect in str(exc.value) and "\n" not in str(exc.value)
    res = subprocess.run([sys.executable, "-m", "bospur.sensitivity", "--block", "tiny", "--config", str(CASES / case),
                          "--netlist", str(NETLIST), "--write", "extracted"],
                         capture_output=True, text=True, cwd=ROOT, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert res.returncode == 2 and res.stdout == ""
    assert res.stderr.splitlines() == [res.stderr.strip()] and res.stderr.startswith("error: ") and expect in res.stderr


def test_an_unknown_variant_fails_in_one_line() -> None:
    res = subprocess.run([sys.executable, "-m", "bospur.sensitivity", "--block", "tiny", "--config",
                          str(CASES / "groups.yaml"), "--netlist", str(NETLIST), "--write", "vsss_r"],
                         capture_output=True, text=True, cwd=ROOT, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert res.returncode == 2 and res.stderr.startswith("error: tiny: no sensitivity variant 'vsss_r'")
    assert len(res.stderr.splitlines()) == 1


def test_cli_writes_the_variant(tmp_path: Path) -> None:
    out = tmp_path / "v.spice"
    res = subprocess.run([sys.executable, "-m", "bospur.sensitivity", "--block", "tiny", "--config",
                          str(CASES / "groups.yaml"), "--netlist", str(NETLIST), "--short-r", "plate,tail",
                          "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    assert res.returncode == 0, res.stderr
    changed, removed, _ = _diff(NETLIST.read_text(), out.read_text())
    assert set(changed) == R_OF["plate"] | R_OF["tail"] and not removed


def test_share_of_the_shift() -> None:
    # issue 19's VSS-shorted current: schematic 3.11, extracted 2.44, VSS shorted 2.99 mA
    assert sens.share(3.11, 2.44, 2.99) == pytest.approx(82.09, abs=0.01)
    assert sens.share(3.11, 2.44, 2.44) == 0 and sens.share(3.11, 2.44, 3.11) == pytest.approx(100)
    assert sens.share(1.0, 0.999, 0.5) is None          # a shift under 0.5 %: no share
    assert sens.share(None, 2.44, 2.99) is None


def _blocks_with_sensitivity() -> list[str]:
    return [b.name for b in sorted(BLOCKS.iterdir()) if (b / "block.yaml").is_file()
            and "sensitivity" in yaml.safe_load((b / "block.yaml").read_text())]


def test_every_laid_out_block_declares_its_sensitivity() -> None:
    laid_out = [b.name for b in sorted(BLOCKS.iterdir()) if (b / "block.yaml").is_file()
                and yaml.safe_load((b / "block.yaml").read_text()).get("stage", "signoff") == "signoff"]
    assert laid_out and set(laid_out) <= set(_blocks_with_sensitivity())


@pytest.mark.built
@pytest.mark.parametrize("block", _blocks_with_sensitivity())
def test_built_blocks_groups_resolve_and_variants_touch_only_wiring(block: str) -> None:
    """make test extracts every laid-out block first: each of its groups names nets its
    extracted netlist has, holds wiring R, and each variant changes R values or drops C lines
    and nothing else; the empty variant is the netlist byte for byte."""
    ext = BUILD / block / "netlist" / "pex" / f"{block}.spice"
    assert ext.is_file(), f"no extracted netlist of {block}: run make test"
    s = sens.settings(yaml.safe_load((BLOCKS / block / "block.yaml").read_text()), block)
    text = ext.read_text()
    w = sens.Wiring(text)
    sel = sens.resolve(w, s)
    assert all(x.resistors for x in sel.values()), {g: len(x.resistors) for g, x in sel.items()}
    before = text.splitlines()
    for v in sens.variants(s)[1:]:
        out, stats = sens.write_variant(w, sel, v)
        if v.slug == "extracted":
            assert out == text
            continue
        after = out.splitlines()[1:]            # the first line: the variant's note
        assert len(before) - len(after) == stats["c_removed"], v.slug
        i = 0
        for ln in before:
            if ln != (after[i] if i < len(after) else None):
                f = ln.split()
                if f[0][:1] == "C":
                    continue                    # removed
                assert f[0][:1] == "R" and after[i].split() == [*f[:3], "1m"], (v.slug, ln)
            i += 1
        assert i == len(after)
