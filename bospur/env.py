"""Project paths and the tool environment.

The machine exports PDK=sky130A; every IHP run must see PDK=ihp-sg13g2 (the
kit's .spiceinit and xschemrc build their paths from $PDK_ROOT/$PDK).  The
Makefile forces it; `require_pdk()` refuses anything else with one clear line.
"""
from __future__ import annotations

import fcntl
import os
import shutil
import sys
import threading
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
BLOCKS = ROOT / "blocks"
SPEC_FILE = ROOT / "spec" / "spec.yaml"
OPEN_FILE = ROOT / "spec" / "open.yaml"
CORNERS_LIB = ROOT / "spice" / "corners.lib"
# the user's brief, copied verbatim from ../shared/BRIEF.md (tests/test_handed_cases.py holds the
# copy to the original where it lies beside the project): the spec's brief rows are read against it
BRIEF_FILE = ROOT / "spec" / "brief.md"
# the limits in force since the first milestone (issue 39): every load of SPEC_FILE is held to it
LIMITS_IN_FORCE_FILE = ROOT / "spec" / "limits_in_force.yaml"
PDK_NAME = "ihp-sg13g2"

# ngspice is built with OpenMP and calls omp_set_num_threads itself (2 threads
# whatever OMP_NUM_THREADS says); with one simulation per core the second,
# spin-waiting thread of each starves the others: a 42 s pushing bench took
# 12 min under CACE's parallel runs.  OMP_THREAD_LIMIT is the one cap it obeys.
os.environ["OMP_THREAD_LIMIT"] = "1"
os.environ.setdefault("OMP_NUM_THREADS", "1")


class FlowError(RuntimeError):
    """A fault in the flow's input: reported as one line, exit status non-zero."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def require_pdk() -> Path:
    """Return the kit folder or raise FlowError naming what is wrong."""
    pdk = os.environ.get("PDK", "")
    if pdk != PDK_NAME:
        raise FlowError(f"PDK is '{pdk or '(unset)'}': Bospur runs only on {PDK_NAME}; "
                        f"run through make, or export PDK={PDK_NAME}")
    kit = pdk_root() / PDK_NAME
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise FlowError(f"PDK_ROOT={pdk_root()} holds no {PDK_NAME} kit "
                        f"(missing {kit}/libs.tech/ngspice/.spiceinit)")
    return kit


def read_yaml(path: Path, what: str):
    """A YAML file's data, or FlowError in one line naming `what` and the problem."""
    import yaml
    try:
        return yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{what} {path} not found") from None
    except yaml.YAMLError as exc:
        raise FlowError(f"{what} {path} is not valid YAML: {str(exc).splitlines()[0]}") from None


def kit_path(*parts: str) -> Path:
    return require_pdk().joinpath(*parts)


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise FlowError(f"tool '{name}' is not on PATH")
    return path


def block_dir(block: str) -> Path:
    d = BLOCKS / block
    if not d.is_dir():
        known = ", ".join(sorted(p.name for p in BLOCKS.iterdir() if p.is_dir()))
        raise FlowError(f"no block '{block}' (blocks: {known})")
    return d


def build_dir(*parts: str) -> Path:
    d = BUILD.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


_HELD: dict[Path, int] = {}
_GUARD = threading.Lock()
_THREAD_LOCKS: dict[Path, threading.RLock] = {}


@contextmanager
def locked(path: Path):
    """Hold an exclusive lock on `path` (a file, created) for the block of code; reentrant in
    one thread, so a locked stage may call another that takes the same lock.  Used where two
    processes may build the same product at once (the blocks run side by side in make test),
    and two threads of one (a block's schematic benches run beside its layout, bospur.flow):
    the file lock (flock) is the process's, so a thread takes the path's own lock first, and
    only its holder counts the nesting."""
    path = Path(path).resolve()
    with _GUARD:
        mine = _THREAD_LOCKS.setdefault(path, threading.RLock())
    with mine:
        if _HELD.get(path):
            _HELD[path] += 1
            try:
                yield
            finally:
                _HELD[path] -= 1
            return
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w") as fh:
            fcntl.flock(fh, fcntl.LOCK_EX)
            _HELD[path] = 1
            try:
                yield
            finally:
                _HELD[path] = 0
                fcntl.flock(fh, fcntl.LOCK_UN)


def fresh_run_dir(layout: Path, run_dir: Path, what: str) -> None:
    """Check the input layout exists and give a tool an empty run folder."""
    if not layout.is_file():
        raise FlowError(f"{what}: no layout {layout}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)


def klayout_python() -> str:
    """Python that can import klayout.db (the project venv has it)."""
    return sys.executable


def run_main(fn) -> None:
    """Run a CLI entry point: FlowError becomes one line on stderr and exit 2."""
    try:
        rc = fn()
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(2)
    sys.exit(rc or 0)
