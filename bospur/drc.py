"""The kit's full KLayout DRC deck on one GDS, results read back from the .lyrdb.

Full deck = run_drc.py's defaults (every rule table of its main deck, the extra rules
sg13g2_maximal, recommended rules, off-grid and angle checks on) and its antenna deck
(--antenna: rule 7.1, Ant.a-Ant.i; run_drc.py leaves it out unless asked, issue 37).  Left
out: density only (--no_density), a finished tile's (the brief: density and fill only on a
finished tile; no fill is drawn, and the *filler tables, which check fill shapes, run).  No
other switch of run_drc.py drops a rule the defaults run: --precheck_drc and the --no_* switches
only leave rules out, --density_sanity and --density_thr belong to the density deck.  One run:
the kit's parallel runner takes the antenna deck as one more table.  Its rules count as
violations under their own names (Ant.b_Metal4, ...) like every other rule.

The kit script runs one `klayout` process per table of its deck (--mp=2); when
one of them fails it logs "<table> generated an exception", merges the reports
that were written and says "Passed": a table that did not run looks clean
(issue 25).  So the gate does not trust the script's exit status or its merged
report alone.  It asks the kit which tables its deck runs with these arguments
(run_drc.py's own argument parser and get_list_of_tables, plus the decks its
runner adds: the extra rules sg13g2_maximal, density when asked, antenna), and
it requires every one of them to have completed: the table's own log
`<gds stem>_<top>_<table>.log` in the run folder must end with the deck's
"KLayout DRC run for ... completed in N seconds" line (the antenna deck writes no such
line: its log must end with its last step's line, read from the kit's deck file: end_step),
and the kit's output must
name no failed table (nor a report it could not merge, nor any other error).  The script
must also reach its verdict and agree with the
report (exit 0 and no violation, or exit 1 and violations).  Anything else -- a
crash, a killed run, a missing log or report -- raises `Incomplete`, one line
naming the tables that did not run, with the violations the other tables found.
"""
from __future__ import annotations

import functools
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
# in a kit deck's source: its logger.info calls (each writes a log line "<time>: Memory Usage
# (<n>K) : <message>"), and the "completed" line the main deck, the extra rules and density log
_LOG_CALL = re.compile(r"""logger\.info\(\s*(['"])(.*?)\1\s*\)""")
_DECK_COMPLETES = re.compile(r"KLayout DRC run for .* completed in")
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
    """run_drc.py's arguments for the project's DRC: the full deck with the antenna deck, in
    parallel (one klayout process per table: each table then writes its own log, which is what
    `not_run` reads).  `only` names tables of the main deck to run alone (the kit's --table; its
    runner then adds no extra deck), or is ("antenna",): the antenna deck alone (the kit's
    --antenna_only): a test of one rule's limits, never a sign-off."""
    args = [f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--mp=2"]
    if not density:
        args.append("--no_density")
    if tuple(only) == ("antenna",):
        args.append("--antenna_only")
    elif only:
        if "antenna" in only:
            raise FlowError("bospur.drc: the antenna deck runs alone (only=('antenna',)) or in the full deck, "
                            "not beside --table (the kit's runner drops it there)")
        args += [f"--table={t}" for t in only]
    else:
        args.append("--antenna")
    return args


def scope(density: bool = False) -> str:
    """What the full deck runs, for the sign-off's record and the datasheet's Layout line
    (no ';': the line's separator), from the kit's own list (tables)."""
    got = tables(deck_args(Path("scope.gds"), "scope", Path("."), density))
    main = [t for t in got if t not in ("antenna", "density", "sg13g2_maximal")]
    parts = [f"{len(main)} tables"] + [name for t, name in (("sg13g2_maximal", "extra rules"), ("antenna", "antenna"),
                                                            ("density", "density")) if t in got]
    return "kit deck, full: " + ", ".join(parts) + ("" if "density" in got else ", no density")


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
    # (--antenna_only goes to the kit's single runner, which writes the antenna table's own log
    # through the same run_check)
    if ns.mp <= 1 or ns.density_only:
        raise FlowError("bospur.drc runs the kit deck's parallel runner only (--mp=2): each table's own log")
    return mod, ns, mod.generate_klayout_switches(ns, str(Path(ns.path).resolve()))


def tables(args: list[str]) -> list[str]:
    """Every table (and extra deck) run_drc.py runs with `args`, as the kit computes it: its own
    argument parser and switches, get_list_of_tables on its rule decks, and the decks its
    parallel runner adds (run_parallel_run: antenna when asked, density unless --no_density,
    sg13g2_maximal unless --disable_extra_rules; none with --table; the antenna deck alone with
    --antenna_only).  Never a typed list: a kit that adds a table adds it here."""
    mod, ns, switches = kit_switches(args)
    deck = Path(mod.__file__)
    if ns.antenna_only:
        return ["antenna"]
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


def deck_file(table: str) -> Path:
    """The kit deck file run_drc.py runs for `table`: rule_decks/<table>.drc for the decks its
    runner adds (antenna, density, sg13g2_maximal), the main deck ihp-sg13g2.drc for a table."""
    drc_dir = kit_path("libs.tech", "klayout", "tech", "drc")
    extra = drc_dir / "rule_decks" / f"{table}.drc"
    return extra if extra.is_file() else drc_dir / "ihp-sg13g2.drc"


@functools.lru_cache(maxsize=None)
def end_step(deck: Path) -> str | None:
    """None for a deck that logs its own "KLayout DRC run for ... completed" line (the main deck,
    the extra rules, density); else the message of its last logger.info call (the antenna
    deck: "Executing rule Ant.i"), the line its log must end with: read from the kit's deck
    file, never typed here, so a kit that adds a rule moves it."""
    src = Path(deck).read_text(errors="replace")
    if _DECK_COMPLETES.search(src):
        return None
    calls = [m.group(2) for m in _LOG_CALL.finditer(src)]
    if not calls:
        raise FlowError(f"the kit deck {deck} logs neither a 'completed' line nor any step: "
                        "bospur.drc cannot tell that it ran to its end")
    return calls[-1]


def ends_with_step(line: str, step: str) -> bool:
    """Whether a log line ("<time>: Memory Usage (<n>K) : <message>") is the step's (Ruby's
    #{...} interpolation in the deck's message matches any text)."""
    parts = re.split(r"#\{[^}]*\}", step)
    return re.search(r":\s" + ".*".join(re.escape(p) for p in parts) + r"\s*$", line) is not None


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
        step = end_step(deck_file(t))
        if step is not None:
            if not (lines and ends_with_step(lines[-1], step)):
                out[t] = f"its log stops before the deck's last step '{step}'"
            continue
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
