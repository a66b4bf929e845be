"""Run ngspice decks in a pool, one process a deck on one thread, and read back their measures."""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .decks import spiceinit

MEASURE = re.compile(r"^(?P<name>[a-z]\w*)\s*=\s*(?P<value>\S+)(?P<rest>.*)$")
FAILURE = re.compile(r"error|failed|abort|timestep too small|singular|no convergence|unable|not found|cannot", re.IGNORECASE)


class RunError(Exception):
    pass


def cores():
    return max(1, len(os.sched_getaffinity(0)))


def simulate(deck, folder):
    """Run one deck in its own folder and return the log's text; any ngspice complaint fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, HOME=str(folder), SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    text = done.stdout + done.stderr
    (folder / "deck.log").write_text(text)
    complaints = [line.strip() for line in text.splitlines() if FAILURE.search(line) and not line.lstrip().startswith("*")]
    if done.returncode != 0 or complaints:
        shown = "; ".join(complaints[:3]) or f"exit code {done.returncode}"
        raise RunError(f"ngspice failed in {folder}: {shown}")
    return text


def measures(text, expected):
    """{name: value} for exactly the expected names, each printed once as a number."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if not match or match["name"] not in expected:
            continue
        if match["name"] in found:
            raise RunError(f"measure {match['name']} printed twice")
        try:
            found[match["name"]] = float(match["value"])
        except ValueError:
            raise RunError(f"unparsed measure line {line.strip()!r}") from None
    missing = [name for name in expected if name not in found]
    if missing:
        raise RunError(f"ngspice printed no value for {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return found


def pool(jobs, workers=None):
    """Run (deck, folder) pairs on a pool of one worker a core; the texts in order, or the first failure."""
    with ThreadPoolExecutor(max_workers=workers or cores()) as executor:
        futures = [executor.submit(simulate, deck, folder) for deck, folder in jobs]
        return [future.result() for future in futures]
