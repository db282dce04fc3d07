"""Run kpex (klayout-pex 0.6.12) with three changes: its extraction summary computed once, the
Voronoi cells of its capacitance distribution clipped nearest site first (below), and TICER's
degree cap set from our command line (--reduce-max-degree, below).

Run by the kpex venv's Python (3.12), not the project's: `.venv-kpex/bin/python
bospur/kpex_run.py extract ...` takes kpex's own command line.

Why: in --mode RC kpex distributes each coupling capacitance over the nodes of the resistor
networks (ExtractionResults.summarize), and calls that three times on the same results (for
its CSV, for the SPICE netlist, for its consistency check).  Profiled on the bias block
(cProfile, 1371 s in all): the three calls took 1187 s, 395 s each, identical work.  The
results do not change between the calls (run_kpex_2_5d_engine: extract, then CSV, netlist,
check), so the first summary serves all three: the netlist is the same, kpex's check still
runs, and the extraction takes about half the time.
"""
import dataclasses
import sys

from klayout_pex.netlist import netlist_reduction as _nr
from klayout_pex.rcx25 import extraction_results as _er

_summarize = _er.ExtractionResults.summarize


def _summarize_once(self):
    cached = self.__dict__.get("_bospur_summary")
    if cached is None:
        cached = _summarize(self)
        self.__dict__["_bospur_summary"] = cached
    return cached


_er.ExtractionResults.summarize = _summarize_once

# The second change: the Voronoi cell of a site, which distributes an overlap capacitance over
# the nodes of a resistor network (capacitance_distributor.Area.clipped_to_cell), clipped by the
# nearest other sites first and no further than they can reach.  kpex clips the area by the
# bisector of every other candidate in turn (its k candidates, k^2 clips per area): on the DCO
# 73.6 M clips, 576 of kpex's 935 s (cProfile, one core).  A site o farther from s than twice
# the largest distance R from s to the remaining part cannot cut it (every point x of the part
# has |x - o| >= |o - s| - R > R >= |x - s|), and the sites are taken nearest first, so the loop
# stops at the first such site.  The cell is the same polygon; only the order of the clips
# differs, so its vertices may differ in the last bits.  Measured on the DCO (one core): kpex
# 367 CPU-s (was 935 under cProfile, ~700 without); R network identical, every pair of named nets'
# capacitance the same to 4e-8, every node of a named net within 2.4 aF (19 of 27,722 nodes
# differ by more than 1e-4 of their own, all under 2.5 aF).
from klayout_pex.rcx25 import capacitance_distributor as _cd  # noqa: E402


def _clipped_to_cell_nearest_first(self, sites, index, origin):
    sx, sy = sites[index].x - origin.x, sites[index].y - origin.y
    others = sorted((((o.x - origin.x) - sx) ** 2 + ((o.y - origin.y) - sy) ** 2, j)
                    for j, o in enumerate(sites) if j != index)
    contours = self.contours
    r2 = max(((x - sx) ** 2 + (y - sy) ** 2 for contour, _ in contours for x, y in contour), default=0.0)
    for d2, j in others:
        # |o - s| > 2 R, with a margin for rounding: no point of the part is nearer to o
        if d2 > 4.0 * r2 * (1.0 + 1e-6) + 1.0:
            break
        ox, oy = sites[j].x - origin.x, sites[j].y - origin.y
        nx, ny, c = ox - sx, oy - sy, (ox * ox + oy * oy - sx * sx - sy * sy) / 2.0
        contours = [(clipped, sign) for contour, sign in contours
                    if len(clipped := _cd.clip(contour, nx, ny, c)) >= 3]
        if not contours:
            break
        r2 = max((x - sx) ** 2 + (y - sy) ** 2 for contour, _ in contours for x, y in contour)
    return _cd.Area(contours)


_cd.Area.clipped_to_cell = _clipped_to_cell_nearest_first

# The third change: `--reduce-max-degree N` (ours, taken off the command line before kpex reads
# it) sets TICER's ticer_max_degree, which kpex's command line does not reach (its default 5).
# TICER eliminates a node whose time constant is under --reduce-tau whatever its degree; the
# degree cap only keeps the fill down, and the DCO's supply and emitter meshes are of degree 6-9:
# with 5 they all stayed (4362 nodes), with 20 the network keeps 1550 and one extracted pushing
# measurement (two 22 ns transients) takes 136 CPU-s instead of 251, K the same to 0.05 % (issue 40).
_MAX_DEGREE = None
_options = _nr.ReductionMode.options


def _options_with_degree(self, ticer_tau=None):
    opts = _options(self, ticer_tau)
    if opts is None or _MAX_DEGREE is None:
        return opts
    return dataclasses.replace(opts, ticer_max_degree=_MAX_DEGREE)


_nr.ReductionMode.options = _options_with_degree


def _take_max_degree(argv: list[str]) -> list[str]:
    """argv without `--reduce-max-degree N`, whose N goes to _MAX_DEGREE (a count >= 1)."""
    global _MAX_DEGREE
    if "--reduce-max-degree" not in argv:
        return argv
    i = argv.index("--reduce-max-degree")
    try:
        n = int(argv[i + 1])
    except (IndexError, ValueError):
        sys.exit("kpex_run: --reduce-max-degree takes a count >= 1")
    if n < 1:
        sys.exit("kpex_run: --reduce-max-degree takes a count >= 1")
    _MAX_DEGREE = n
    return argv[:i] + argv[i + 2:]


if __name__ == "__main__":
    from klayout_pex.__main__ import main
    sys.argv = ["kpex", *_take_max_degree(sys.argv[1:])]
    main()
