"""Run kpex (klayout-pex 0.6.12) with two changes: its extraction summary computed once, and
TICER's degree cap set from our command line (--reduce-max-degree, below).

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

# The second change: `--reduce-max-degree N` (ours, taken off the command line before kpex reads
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
