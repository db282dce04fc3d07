"""Measured figures: read back from CACE run folders, in the spec table's units.

Benches write SI values; CACE's datasheet and the spec table speak in display
units (uA, %/V, GHz ...).  One conversion, here, for both.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import yaml

from .env import FlowError

# SI value -> spec unit: value / scale.  Units outside this table are refused,
# so a typo in the spec cannot silently compare volts with millivolts.
UNIT_SCALE = {
    "A": 1.0, "mA": 1e-3, "uA": 1e-6, "V": 1.0, "mV": 1e-3, "Vpp": 1.0,
    "s": 1.0, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
    "Hz": 1.0, "MHz": 1e6, "GHz": 1e9, "MHz/V": 1e6,
    "%": 1e-2, "%/V": 1e-2, "dBc": 1.0, "LSB": 1.0, "mm^2": 1e-6, "um^2": 1e-12,
}


def to_unit(value_si: float, unit: str) -> float:
    if unit not in UNIT_SCALE:
        raise FlowError(f"unit '{unit}' is not known to bospur.results.UNIT_SCALE")
    return value_si / UNIT_SCALE[unit]


@dataclass
class Measurement:
    block: str
    source: str          # schematic | pex
    parameter: str       # CACE parameter (bench)
    quantity: str
    value: float | None  # SI; None = the bench returned nothing
    where: str           # corner / vdd / sample, for the report: "ss 1.055V", "mc 1.055V seed 12350"
    error: str = ""      # why value is None
    form: str = "full"   # "short": make test's short form; "full": make signoff's


def point(m: Measurement) -> tuple[str, float, int | None]:
    """(corner, vdd, MC seed or None) of a measurement, read from its `where`."""
    parts = m.where.split()
    try:
        vdd = float(parts[1].rstrip("V"))
        seed = int(parts[parts.index("seed") + 1]) if "seed" in parts else None
    except (IndexError, ValueError):
        raise FlowError(f"{m.block} {m.parameter}: measurement point '{m.where}' is not 'corner vddV [seed N]'") from None
    return parts[0], vdd, seed


def _where(cond: dict) -> str:
    corner = cond.get("corner", "?")
    parts = [str(corner)]
    if "vdd" in cond:
        parts.append(f"{float(cond['vdd']):g}V")
    if corner == "mc":
        parts.append(f"seed {int(float(cond.get('seed', 0)) + float(cond.get('iterations', 0)))}")
    return " ".join(parts)


def read_cace_run(run_dir: Path, block: str, source: str, datasheet: dict) -> list[Measurement]:
    out: list[Measurement] = []
    params_dir = run_dir / "parameters"
    for pname, param in datasheet["parameters"].items():
        tool = param.get("tool", {})
        if not isinstance(tool, dict) or "ngspice" not in tool:
            continue
        variables = tool["ngspice"]["variables"]
        pdir = params_dir / pname
        runs = sorted(pdir.glob("run_*")) if pdir.is_dir() else []
        if not runs:
            out += [Measurement(block, source, pname, q, None, "all", "no simulation ran")
                    for q in variables if q]
            continue
        for rd in runs:
            cond = yaml.safe_load((rd / "conditions.yaml").read_text())
            where = _where(cond)
            data = list(rd.glob("*.data"))
            values: list[float] | None = None
            err = ""
            if not data:
                err = "bench returned nothing (no convergence or failed measurement)"
                stderr = rd / "ngspice_stderr.out"
                if stderr.is_file():
                    lines = [ln for ln in stderr.read_text().splitlines() if "rror" in ln]
                    if lines:
                        err += ": " + lines[0].strip()[:120]
            else:
                try:
                    values = [float(x) for x in data[0].read_text().split()]
                except ValueError:
                    err = "bench wrote a non-numeric value"
                if values is not None and len(values) < len([v for v in variables if v]):
                    values, err = None, "bench wrote fewer values than its variables"
            # a control-script error (an invalid expression, a missing vector) leaves stale
            # or partial vectors that still get written: such a run measured nothing
            stderr = rd / "ngspice_stderr.out"
            if values is not None and stderr.is_file():
                bad = [ln.strip() for ln in stderr.read_text().splitlines() if ln.startswith("Error")]
                if bad:
                    values, err = None, f"bench script error: {bad[0][:120]}"
            for i, q in enumerate(variables):
                if not q:
                    continue
                v = values[i] if values is not None else None
                if v is not None and not math.isfinite(v):
                    v, err = None, "bench wrote a non-finite value"
                out.append(Measurement(block, source, pname, q, v, where, err))
    return out


def save(meas: list[Measurement], path: Path, form: str = "full") -> None:
    """`form`: "short" (make test) or "full" (make signoff): the spec check holds a short
    form's figures to the points its block.yaml `short` declares, a full one to the spec's."""
    if form not in ("short", "full"):
        raise FlowError(f"results form '{form}' is neither short nor full")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"form": form, "measurements": [
        {k: v for k, v in asdict(m).items() if k != "form"} for m in meas]}, indent=1))


def load(path: Path) -> list[Measurement]:
    data = json.loads(path.read_text())
    form = data.get("form", "full") if isinstance(data, dict) else "full"
    items = data["measurements"] if isinstance(data, dict) else data
    return [Measurement(**{**d, "form": form}) for d in items]


def latest_runs(block: str, source: str, parameter: str) -> list[tuple[dict, Path]]:
    """(conditions, run folder) of every run of `parameter` in the newest CACE run of the
    block's `source` netlist that has it: for the tables a bench leaves beside its figures."""
    from .env import BUILD
    base = BUILD / block / "cace" / source / "runs"
    runs = sorted(p for p in base.glob("RUN_*") if (p / "parameters" / parameter).is_dir()) if base.is_dir() else []
    if not runs:
        raise FlowError(f"no CACE run of {block}/{parameter} on the {source} netlist under {base}")
    out = []
    for rd in sorted((runs[-1] / "parameters" / parameter).glob("run_*")):
        out.append((yaml.safe_load((rd / "conditions.yaml").read_text()), rd))
    return out
