"""Running a block's CACE datasheet.

The committed datasheet `blocks/<b>/cace/<b>.yaml` names spec rows instead of
numbers (`spec: D01`).  `resolve()` writes a runnable copy to
build/<b>/cace/<b>.yaml with each such entry replaced by the row's limits from
spec/spec.yaml, so the table stays the single source of limits.
"""
from __future__ import annotations

import copy
import os
import subprocess
import sys
from pathlib import Path

import yaml

from . import spec as specmod
from .env import FlowError, block_dir, build_dir


def resolve(block: str, *, sections: list[str] | None = None, mc_samples: int | None = None,
            netlist_dir: Path | None = None, layout_dir: Path | None = None,
            schematic_dir: Path | None = None, tag: str = "schematic",
            only: dict[str, list] | None = None, conditions: dict[str, str] | None = None) -> Path:
    """`sections` keeps only those parameters; `only` narrows their conditions
    (e.g. {"corner": ["tt"], "vdd": [1.2]}: a planted fault needs one point that
    shows it, not the whole corner table), for all of them or per section
    ({"dco_push": {"vdd": [1.08]}}).  `conditions` sets default conditions the flow
    decides (the netlists a bench instances beside its DUT: bospur.flow.feeds); each
    must be declared in the datasheet's default_conditions."""
    src = block_dir(block) / "cace" / f"{block}.yaml"
    ds = yaml.safe_load(src.read_text())
    spec = specmod.load()
    out = copy.deepcopy(ds)
    out["paths"]["root"] = str(block_dir(block))
    # build products live under build/, never in the block's source folder
    out["paths"]["netlist"] = str(netlist_dir or build_dir(block, "netlist"))
    out["paths"]["layout"] = str(layout_dir or build_dir(block, "layout"))
    if schematic_dir is not None:
        out["paths"]["schematic"] = str(schematic_dir)
    for name, value in (conditions or {}).items():
        if name not in out.get("default_conditions", {}):
            raise FlowError(f"{block}: the datasheet declares no default condition '{name}'")
        out["default_conditions"][name]["typical"] = value
    for pname, param in list(out.get("parameters", {}).items()):
        if sections is not None and pname not in sections:
            del out["parameters"][pname]
            continue
        for qname, q in param.get("spec", {}).items():
            if isinstance(q, dict) and "spec" in q:
                c = spec.check(q.pop("spec"), qname)
                q["minimum"] = {"value": c.min if c.min is not None else "any"}
                q["typical"] = {"value": "any"}
                q["maximum"] = {"value": c.max if c.max is not None else "any"}
        conds = param.get("conditions", {})
        # corner and supply lists come from the spec table when marked `spec`
        for name, key in (("vdd", "vdd"), ("corner", "corners")):
            if conds.get(name, {}).get("enumerate") == "spec":
                conds[name]["enumerate"] = list(spec.conditions[key])
        mcond = spec.conditions["monte_carlo"]
        if conds.get("vdd", {}).get("enumerate") == "spec_extremes":
            conds["vdd"]["enumerate"] = [min(spec.conditions["vdd"]), max(spec.conditions["vdd"])]
        if conds.get("vdd", {}).get("enumerate") == "spec_mc":
            conds["vdd"]["enumerate"] = [mcond["vdd"]]
        # spec_min: the ripple trough only; spec_static: the DC operating points (all but the trough)
        if conds.get("vdd", {}).get("enumerate") == "spec_min":
            conds["vdd"]["enumerate"] = [min(spec.conditions["vdd"])]
        if conds.get("vdd", {}).get("enumerate") == "spec_static":
            conds["vdd"]["enumerate"] = [v for v in spec.conditions["vdd"] if v != min(spec.conditions["vdd"])]
        # `only` narrows conditions for every section ({corner: [tt]}), or per section
        # ({dco_push: {vdd: [1.08]}}: a section not named keeps its own conditions)
        narrow = (only or {}).get(pname, {}) if any(k in ds.get("parameters", {}) for k in (only or {})) \
            else (only or {})
        for name, values in narrow.items():
            if name in conds:
                conds[name] = {"enumerate": list(values)}
        it = conds.get("iterations")
        if it is not None:
            it["maximum"] = mc_samples or mcond["samples_signoff"]
            conds["seed"] = {"typical": mcond["seed"]}
    dst = build_dir(block, "cace", tag) / f"{block}.yaml"
    dst.write_text(yaml.safe_dump(out, sort_keys=False, allow_unicode=True))
    return dst


def run(block: str, source: str = "schematic", sections: list[str] | None = None,
        mc_samples: int | None = None, jobs: int | None = None, tag: str = "schematic",
        **where) -> Path:
    """Run CACE on the block; returns the run folder."""
    ds = resolve(block, sections=sections, mc_samples=mc_samples, tag=tag, **where)
    runs = build_dir(block, "cace", tag, "runs")
    cmd = [sys.executable, "-m", "cace", str(ds), "--source", source, "--run-path", str(runs),
           "--no-progress-bar", "--nofail", "--no-plot"]
    # as many simulations at once as this process may use cores (taskset, a 2-core CI), not
    # as many as the machine has (CACE's default would start 8 on 2 cores), but never fewer
    # than a corner section's 3 runs: on 2 cores the third extracted calibration ran alone for
    # ~9 minutes with the other core idle (issue 29: the stage used 84 % of its 2 cores)
    cmd += ["-j", str(jobs or max(3, len(os.sched_getaffinity(0))))]
    before = set(runs.iterdir())
    res = subprocess.run(cmd, capture_output=True, text=True, env=dict(os.environ))
    new = sorted(set(runs.iterdir()) - before)
    if res.returncode != 0 or not new:
        tail = (res.stdout + res.stderr).strip().splitlines()[-5:]
        raise FlowError(f"CACE failed on {block}: {' | '.join(tail)}")
    return new[-1]
