"""Planted faults: each must fail the check that should catch it, for the right reason.

A fault is declared in blocks/<b>/block.yaml:
    kind: schematic  -- a device property changed in a copy of the schematic;
                        the spec check must FAIL the rows in `expect`.  Optional
                        `sections` (CACE parameters) and `conditions` ({corner: [tt]})
                        narrow the run to the benches that own those rows.
    kind: layout     -- the layout script drawn with -rd fault=<name>;
                        `catch: lvs` must report a mismatch that names every net
                        of `expect: {nets: [...]}` (bospur.lvs.Verdict.nets), so that
                        a mismatch elsewhere does not count; `catch: drc` must
                        report a violation of one of the rules in `expect`;
                        `catch: layout_rule` must fail one of the block's own
                        layout rules in `expect` (bospur.layout_rules), with
                        the text `reason` in its failure when one is named.
    kind: cdl        -- one device's size changed in the schematic netlist LVS compares
                        against (`instance`, `set: {w: 7.995u}`: the CDL line of that
                        instance, the layout unchanged): `catch: lvs` must report a
                        mismatch naming it (`expect: {devices: [...]}`, and/or nets).
                        The damage issue 31 names: a W or L one 5 nm grid step off.
The clean design passing is checked separately (make test's spec check and
sign-off); here only the faulty variants run, each in build/<b>/fault_<name>/.
"""
from __future__ import annotations

import json
import re
import shutil

from . import flow, lvs, results
from . import spec as specmod
from .env import FlowError, block_dir, build_dir


def _missize(sch_text: str, instance: str, props: dict) -> str:
    pat = re.compile(r"^(C \{[^}]*\} [^{]*\{name=" + re.escape(instance) + r"\b)([^}]*)(\})", re.M)
    m = pat.search(sch_text)
    if not m:
        raise FlowError(f"fault: instance {instance} not found in the schematic")
    body = m.group(2)
    for k, v in props.items():
        body, n = re.subn(r"\b" + re.escape(k) + r"=\S+", f"{k}={v}", body)
        if n != 1:
            raise FlowError(f"fault: {instance} has no property {k}")
    return sch_text[:m.start()] + m.group(1) + body + m.group(3) + sch_text[m.end():]


def plant_and_check(block: str, f: dict) -> tuple[bool, str]:
    """Plant the fault and run its check; the verdict is also written to
    build/<b>/faults/<name>.json, the evidence spec/inventory.yaml reads for the brief's faults."""
    path = build_dir(block, "faults") / f"{f['name']}.json"
    path.unlink(missing_ok=True)          # a stale verdict never stands for this run's
    caught, why = _plant_and_check(block, f)
    path.write_text(json.dumps({"fault": f["name"], "catch": f["catch"], "expect": f.get("expect"),
                                "caught": caught, "why": why}, indent=1))
    return caught, why


def layout_rule_verdict(rules: dict[str, str], f: dict) -> tuple[bool, str]:
    """Caught when a rule of `expect` fails with the fault's `reason` (if named) in its text;
    a rule failing for another reason does not catch it.  rules: signoff's layout_rules."""
    want, reason = list(f["expect"]), f.get("reason", "")
    missing = [r for r in want if r not in rules]
    if missing:
        raise FlowError(f"fault {f['name']}: expects layout rule(s) {missing} the block does not run "
                        f"(block.yaml layout_rules: {sorted(rules)})")
    failed = {r: v for r, v in rules.items() if v != "pass"}
    caught = any(r in failed and reason in failed[r] for r in want)
    return caught, (f"layout rules failing: {failed or 'none'}; expected one of {want}"
                    + (f" with '{reason}'" if reason else ""))


def lvs_caught(f: dict, v: lvs.Verdict) -> tuple[bool, str]:
    """A fault caught by LVS: a mismatch whose nets (the mismatching layout and schematic nets
    and pins) include every net the fault names in `expect: {nets: [...]}`, and whose devices
    (unpaired, or paired with another size: bospur.lvs.Verdict.devices) every device it names in
    `expect: {devices: [...]}`.  Names compare without case (the kit reads the CDL's names in
    upper case)."""
    expect = f.get("expect")
    want = {k: list(expect.get(k) or []) for k in ("nets", "devices")} if isinstance(expect, dict) else {}
    if not any(want.values()):
        raise FlowError(f"fault {f['name']}: catch lvs needs expect: {{nets: [...]}} or {{devices: [...]}}, "
                        "what the mismatch must name")
    wanted = " ".join(f"{k} {' '.join(n)}" for k, n in want.items() if n)
    if v.match:
        return False, f"LVS match; expected a mismatch naming {wanted}"
    got = {"nets": v.nets, "devices": v.devices}
    missing = [n for k, names in want.items() for n in names if n.upper() not in {x.upper() for x in got[k]}]
    return not missing, (f"LVS mismatch naming nets {' '.join(v.nets) or '(none)'}, devices "
                         f"{' '.join(v.devices) or '(none)'}; expected {wanted}"
                         + (f", not named: {' '.join(missing)}" if missing else "") + f" - {v.reason}")


def resize_cdl(text: str, instance: str, props: dict) -> str:
    """The CDL with one device line's properties changed: the line whose element name is a
    device letter + `instance` (xschem writes the schematic's MT as MMT), each property present
    once and changed."""
    lines = text.splitlines(keepends=True)
    hits = [i for i, ln in enumerate(lines) if ln.split() and ln.split()[0][:1].upper() in "MQRCLD"
            and ln.split()[0][1:] == instance]
    if len(hits) != 1:
        raise FlowError(f"fault: {len(hits)} CDL lines for instance {instance} (want one)")
    ln = lines[hits[0]]
    for k, v in props.items():
        new, n = re.subn(r"(?<=\s)" + re.escape(k) + r"=\S+", f"{k}={v}", ln)
        if n != 1:
            raise FlowError(f"fault: the CDL line of {instance} has no property {k}")
        if new == ln:
            raise FlowError(f"fault: {instance} already has {k}={v}: the fault would plant nothing")
        ln = new
    lines[hits[0]] = ln
    return "".join(lines)


def drc_caught(f: dict, so: dict) -> tuple[bool, str]:
    """A layout fault caught by DRC: one of the rules in `expect` fired, on a DRC that ran whole.
    A DRC with a table that did not run (so["drc_error"]) catches nothing, even where an
    expected rule fired in the tables that ran: the gate itself is broken, which the verdict says."""
    fired, want = set(so.get("drc_rules") or {}), set(f["expect"])
    why = f"DRC rules fired: {sorted(fired) or 'none'}; expected one of {sorted(want)}"
    if so.get("drc_error"):
        return False, f"DRC did not run whole: {so['drc_error']} ({why})"
    return bool(fired & want), why


def _plant_and_check(block: str, f: dict) -> tuple[bool, str]:
    variant = f"fault_{f['name']}"
    if f["kind"] == "schematic":
        src = block_dir(block) / "xschem"
        dst = build_dir(block, variant, "xschem")
        for item in src.iterdir():
            shutil.copy(item, dst / item.name)
        sch = dst / f"{block}.sch"
        sch.write_text(_missize(sch.read_text(), f["instance"], f["set"]))
        # only the benches (and conditions) that own the expected rows: a fault needs one
        # point that shows it, and the clean design's full table is make test's job
        out = flow.sim(block, "schematic", short=True, sch_dir=dst, variant=variant,
                       sections=f.get("sections"), only=f.get("conditions"))
        spec = specmod.load()
        failed = set()
        for m in results.load(out):
            for row in spec.rows_of(block):
                for chk in row.checks:
                    if chk.quantity == m.quantity and (
                            m.value is None or not chk.passes(results.to_unit(m.value, chk.unit))):
                        failed.add(row.id)
        want = set(f["expect"])
        return bool(want & failed), f"spec rows failing: {sorted(failed) or 'none'}; expected {sorted(want)}"
    if f["kind"] in ("layout", "cdl"):
        p = flow.netlists(block, variant=variant)
        if f["kind"] == "cdl":           # the schematic netlist damaged, the layout drawn clean
            if f["catch"] != "lvs":
                raise FlowError(f"fault {f['name']}: a cdl fault is caught by lvs, not {f['catch']}")
            p["cdl"].write_text(resize_cdl(p["cdl"].read_text(), f["instance"], f["set"]))
        so = flow.signoff_layout(block, variant=variant, fault=f["name"] if f["kind"] == "layout" else None,
                                 checks=(f["catch"],))
        if f["catch"] == "lvs":
            return lvs_caught(f, lvs.Verdict(so["lvs"] == "match", so["lvs"], tuple(so["lvs_nets"]),
                                             tuple(so.get("lvs_devices", ()))))
        if f["catch"] == "drc":
            return drc_caught(f, so)
        if f["catch"] == "layout_rule":
            return layout_rule_verdict(so["layout_rules"], f)
    raise FlowError(f"fault {f['name']}: unknown kind/catch {f['kind']}/{f['catch']}")
