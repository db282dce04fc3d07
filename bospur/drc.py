"""The kit's full KLayout DRC deck on one GDS, results read back from the .lyrdb.

Full deck = run_drc.py's defaults (extra and recommended rules, off-grid and
angle checks on).  Density only on a finished tile: blocks run --no_density.

The kit script runs one `klayout` process per table of its deck (--mp=2); when
one of them fails it logs "<table> generated an exception", merges the reports
that were written and says "Passed": a table that did not run looks clean
(issue 25).  So the gate does not trust the script's exit status or its merged
report alone.  It asks the kit which tables its deck runs with these arguments
(run_drc.py's own argument parser and get_list_of_tables, plus the decks its
runner adds: the extra rules sg13g2_maximal, density when asked, antenna), and
it requires every one of them to have completed: the table's own log
`<gds stem>_<top>_<table>.log` in the run folder must end with the deck's
"KLayout DRC run for ... completed in N seconds" line, and the kit's output must
name no failed table (nor a report it could not merge, nor any other error).  The script
must also reach its verdict and agree with the
report (exit 0 and no violation, or exit 1 and violations).  Anything else -- a
crash, a killed run, a missing log or report -- raises `Incomplete`, one line
naming the tables that did not run, with the violations the other tables found.
"""
from __future__ import annotations

import importlib.util
import re
import subprocess
import sys
import threading
from collections import Counter
from pathlib import Path

from .env import FlowError, fresh_run_dir, kit_path

# the deck's last log line (ihp-sg13g2.drc: "for tables 'metaln'"; sg13g2_maximal.drc:
# "for maximum ruleSet"; density.drc: "for density table")
_COMPLETED = re.compile(r"KLayout DRC run for (.+?) completed in [0-9.]+ seconds\s*$")
# run_drc.py's runner, on a table whose klayout process raised
_EXCEPTION = re.compile(r"\|\s*ERROR\s*\|\s*(\S+) generated an exception: (.*)")
# any other error run_drc.py logs (e.g. "Error parsing '<report>': ... Skipping." while it
# merges: that table's violations would be lost), and the lines of its own failed verdict
_ERROR = re.compile(r"\|\s*ERROR\s*\|\s*(.*)")
_VERDICT_LINES = re.compile(r"^(=+|❌ --- KLayout DRC Check Failed.*|Violated rules are.*)$")
# run_drc.py's two verdicts
_PASSED = "KLayout DRC Check Passed"
_FAILED = "KLayout DRC Check Failed"
# run_drc.py's parser reads sys.argv: held while it is swapped (DRC runs may start in threads)
_ARGV = threading.Lock()


class Incomplete(FlowError):
    """The DRC did not run whole.  `not_run`: table -> why; `found`: the violations of the
    tables that did run (they count, but never make the verdict clean)."""

    def __init__(self, gds: Path, run_dir: Path, not_run: dict[str, str], found: Counter,
                 problems: list[str] | None = None) -> None:
        self.not_run, self.found, self.problems = dict(not_run), Counter(found), list(problems or [])
        parts = []
        if not_run:
            why = "; ".join(f"{t}: {w}" for t, w in list(not_run.items())[:4])
            more = f" (+{len(not_run) - 4} more)" if len(not_run) > 4 else ""
            parts.append(f"table(s) {' '.join(not_run)} did not run ({why}{more})")
        parts += self.problems
        super().__init__(f"DRC on {gds.name} incomplete: {'; '.join(parts)}; violations in the rest: "
                         f"{dict(found) or 'none'}; see {run_dir}")


def deck_args(gds: Path, top: str, run_dir: Path, density: bool = False,
              only: tuple[str, ...] = ()) -> list[str]:
    """run_drc.py's arguments for the project's DRC: the full deck, in parallel (one klayout
    process per table: each table then writes its own log, which is what `not_run` reads).
    `only` names tables of the main deck to run alone (the kit's --table; its runner then adds
    no extra deck): a test of one rule's limits, never a sign-off."""
    args = [f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--mp=2"]
    if not density:
        args.append("--no_density")
    args += [f"--table={t}" for t in only]
    return args


def _kit_runner():
    """The kit's run_drc.py as a module (its main body is behind __name__ == '__main__')."""
    deck = kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    spec = importlib.util.spec_from_file_location("_kit_run_drc", deck)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod, deck


def kit_switches(args: list[str]):
    """(the kit module, its parsed arguments, the switches it passes to klayout) for `args`, as
    run_drc.py computes them (its own parser and generate_klayout_switches: among them the rule
    values file `drc_json` the deck reads)."""
    mod, deck = _kit_runner()
    with _ARGV:
        saved = sys.argv
        sys.argv = [str(deck), *args]
        try:
            ns = mod.parse_args()
        finally:
            sys.argv = saved
    if ns.mp <= 1 or ns.antenna_only or ns.density_only:
        raise FlowError("bospur.drc runs the kit deck's parallel runner only (--mp=2): each table's own log")
    return mod, ns, mod.generate_klayout_switches(ns, str(Path(ns.path).resolve()))


def tables(args: list[str]) -> list[str]:
    """Every table (and extra deck) run_drc.py runs with `args`, as the kit computes it: its own
    argument parser and switches, get_list_of_tables on its rule decks, and the decks its
    parallel runner adds (run_parallel_run: antenna when asked, density unless --no_density,
    sg13g2_maximal unless --disable_extra_rules; none with --table).  Never a typed list: a kit
    that adds a table adds it here."""
    mod, ns, switches = kit_switches(args)
    deck = Path(mod.__file__)
    out = []
    if not ns.table:
        out += ["antenna"] if ns.antenna else []
        out += [] if ns.no_density else ["density"]
        out += [] if ns.disable_extra_rules else ["sg13g2_maximal"]
    out += list(ns.table) if ns.table else mod.get_list_of_tables(str(deck.parent), switches)
    return list(dict.fromkeys(out))


def run(gds: Path, top: str, run_dir: Path, *, density: bool = False, only: tuple[str, ...] = ()) -> Counter:
    """Return violations per rule name (empty Counter = clean); raise Incomplete when any table
    of the deck did not run to its end.  `only`: see deck_args (tests of a rule's limits)."""
    fresh_run_dir(gds, run_dir, "DRC")
    args = deck_args(gds, top, run_dir, density, tuple(only))
    want = tables(args)
    deck = kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    res = subprocess.run([sys.executable, str(deck), *args], capture_output=True, text=True)
    (run_dir / "run_drc.stdout").write_text(res.stdout + res.stderr)
    return judge(gds, top, run_dir, want, res.stdout + res.stderr, res.returncode)


def table_log(gds: Path, top: str, run_dir: Path, table: str) -> Path:
    """The table's own log, named as run_drc.py's run_check names it."""
    return run_dir / f"{Path(gds).stem}_{top}_{table}.log"


def not_run(gds: Path, top: str, run_dir: Path, want: list[str], output: str) -> dict[str, str]:
    """table -> why it did not run to its end ({} when every table completed)."""
    out: dict[str, str] = {}
    for m in _EXCEPTION.finditer(output):
        out[m.group(1)] = "the kit: " + re.sub(r"Command '.*' returned", "klayout returned", m.group(2)).strip()[:120]
    stem = f"{Path(gds).stem}_{top}_"
    for m in re.finditer(r"Error parsing '([^']*)'", output):   # its report not merged
        name = Path(m.group(1)).stem
        t = name[len(stem):] if name.startswith(stem) else name
        out.setdefault(t, "the kit could not read its report (not merged)")
    for t in want:
        if t in out:
            continue
        log = table_log(gds, top, run_dir, t)
        if not log.is_file():
            out[t] = "no log"
            continue
        lines = [ln for ln in log.read_text(errors="replace").splitlines() if ln.strip()]
        m = _COMPLETED.search(lines[-1]) if lines else None
        if not m:
            out[t] = "its log stops before the deck's 'completed' line"
        elif m.group(1).startswith("tables ") and m.group(1) != f"tables '{t}'":
            out[t] = f"its log completes {m.group(1)}, not this table"
    return out


def judge(gds: Path, top: str, run_dir: Path, want: list[str], output: str, returncode: int) -> Counter:
    """The verdict of a finished run_drc.py run in run_dir (its output and exit status):
    the violations, or Incomplete."""
    missing = not_run(gds, top, run_dir, want, output)
    problems = []
    dbs = sorted(run_dir.glob("*.lyrdb"))
    found: Counter = Counter()
    if not dbs:
        problems.append(f"no report written (exit {returncode})")
    else:
        try:
            found = count(dbs)
        except Exception as exc:   # an unreadable report is no verdict
            problems.append(f"report unreadable ({type(exc).__name__}: {str(exc)[:80]})")
    other = [e.strip() for e in _ERROR.findall(output) if not _EXCEPTION.search(f"| ERROR | {e}")
             and "Error parsing" not in e and not _VERDICT_LINES.match(e.strip())]
    problems += [f"the kit logged: {e[:100]}" for e in other[:2]]
    verdict = _PASSED if _PASSED in output else _FAILED if _FAILED in output else None
    if verdict is None:
        problems.append(f"run_drc.py reached no verdict (exit {returncode})")
    elif returncode not in (0, 1) or (returncode == 0) != (verdict == _PASSED):
        problems.append(f"run_drc.py said '{verdict}' with exit {returncode}")
    elif not problems and (returncode == 1) != bool(found):
        problems.append(f"run_drc.py exit {returncode} with {sum(found.values())} violation(s) in the report")
    if missing or problems:
        raise Incomplete(gds, run_dir, missing, found, problems)
    return found


def count(dbs: list[Path]) -> Counter:
    import klayout.rdb as rdb
    found: Counter = Counter()
    for path in dbs:
        db = rdb.ReportDatabase("drc")
        db.load(str(path))
        for item in db.each_item():
            found[db.category_by_id(item.category_id()).name()] += 1
    return found
