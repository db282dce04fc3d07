"""Run kpex (klayout-pex 0.6.12) with one change: its extraction summary computed once.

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
import sys

from klayout_pex.rcx25 import extraction_results as _er

_summarize = _er.ExtractionResults.summarize


def _summarize_once(self):
    cached = self.__dict__.get("_bospur_summary")
    if cached is None:
        cached = _summarize(self)
        self.__dict__["_bospur_summary"] = cached
    return cached


_er.ExtractionResults.summarize = _summarize_once

if __name__ == "__main__":
    from klayout_pex.__main__ import main
    sys.argv = ["kpex", *sys.argv[1:]]
    main()
