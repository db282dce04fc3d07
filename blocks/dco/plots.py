"""Datasheet plots of the DCO (called by bospur.datasheet during `make signoff BLOCK=dco`).

    dco_tuning.png    frequency of every coarse code at fine words 31 and 0, per corner, at the
                      ripple trough (the tuning bench's staircase), band edges of R01
    dco_pushing.png   K against the replication code: every measurement of the calibrations,
                      per corner and DC point (the pushing bench's traces), R02 limit
    ripple_spectrum_<source>.png  sidebands of the demodulated ripple transient (tb_dco_ripple.py),
                      copied from build/dco when that run exists
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "draft"))

from bospur import results, spec as specmod  # noqa: E402
from bospur.env import BUILD, FlowError  # noqa: E402


def _vec(line: str) -> list[float]:
    return [float(x) for x in line.split()]


def tuning(plt, spec) -> Path | None:
    import benches
    segs, _ = benches.tuning_schedule(False)
    fig, ax = plt.subplots(figsize=(6.5, 4))
    drawn = False
    for source, ls in (("schematic", "-"), ("pex", "--")):
        try:
            runs = results.latest_runs("dco", source, "dco_tuning")
        except FlowError:
            continue
        for cond, rd in runs:
            st = list(rd.glob("*.steps"))
            if not st:
                continue
            fs = _vec(st[0].read_text())
            for fw, mk in ((2 ** benches.NF - 1, "v"), (0, "^")):
                pts = [(n, f / 1e9) for (n, w), f in zip(segs, fs) if w == fw]
                ax.plot(*zip(*pts), ls=ls, marker=mk, ms=3,
                        label=f"{cond['corner']} {source[:3]} fine {fw}")
            drawn = True
    if not drawn:
        plt.close(fig)
        return None
    r01 = spec.row("R01")
    for c in r01.checks:
        for lim in (c.min, c.max):
            if lim is not None:
                ax.axhline(lim, color="red", lw=0.8)
    ax.set_xlabel("frequency code n (coarse word 15 - n)")
    ax.set_ylabel("f (GHz)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    ax.set_title("DCO tuning at the ripple trough (red: band of R01)")
    fig.tight_layout()
    out = HERE / "dco_tuning.png"
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


def pushing(plt, spec) -> Path | None:
    fig, ax = plt.subplots(figsize=(6.5, 4))
    drawn = False
    for source, ls in (("schematic", "-"), ("pex", "--")):
        try:
            runs = results.latest_runs("dco", source, "dco_push")
        except FlowError:
            continue
        for cond, rd in runs:
            cal = list(rd.glob("*.cal"))
            if not cal:
                continue
            lines = cal[0].read_text().splitlines()
            nm = int(_vec(lines[0])[0])
            pts = sorted(zip(_vec(lines[1])[:nm], (k / 1e6 for k in _vec(lines[2])[:nm])))
            ax.plot(*zip(*pts), ls=ls, marker="o", ms=3,
                    label=f"{cond['corner']} {float(cond['vdd']):g} V {source[:3]}")
            drawn = True
    if not drawn:
        plt.close(fig)
        return None
    lim = spec.check("R02", "kpush").max
    for y in (lim, -lim):
        ax.axhline(y, color="red", lw=0.8)
    ax.set_ylim(-15, 15)
    ax.set_xlabel("replication code")
    ax.set_ylabel("K = df/dVDD (MHz/V)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    ax.set_title("Static pushing against the replication code (calibration traces; red: R02)")
    fig.tight_layout()
    out = HERE / "dco_pushing.png"
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


def plots() -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    spec = specmod.load()
    out = [p for p in (tuning(plt, spec), pushing(plt, spec)) if p]
    for source in ("schematic", "pex"):
        rip = BUILD / "dco" / f"ripple_spectrum_{source}.png"
        if rip.is_file():
            shutil.copy(rip, HERE / rip.name)
            out.append(HERE / rip.name)
    return out
