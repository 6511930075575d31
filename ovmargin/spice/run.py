import hashlib
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kits


class SpiceError(Exception):
    pass


FATAL = re.compile(r"^(ERROR|Error: (Could not find|unknown subckt|.*not found)|.*fatal error"
                   r"|.*Timestep too small|.*\baborted\b).*$", re.MULTILINE)
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.MULTILINE)
STDERR = "\n* STDERR\n"
LOG = "simulated.tsv"    # one line per deck that ngspice ran: folder, analyses, seconds


def failure(output, returncode):
    """The first line that marks a failed run, else the exit code when it is not zero.

    In batch mode ngspice goes on to the next command of the control block after an
    analysis ends in "Timestep too small", and exits with 0 when a later one runs.
    """
    fatal = FATAL.search(output)
    if fatal:
        return fatal.group(0).strip()
    if returncode != 0:
        return f"exit code {returncode}"
    return None


def analyses(output):
    return len(ANALYSIS.findall(output))


def spiceinit_text(kit):
    lines = ["set num_threads=1"] + [kits.expand(line) for line in kit.spiceinit]
    return "\n".join(lines) + "\n"


def deck_key(deck, spiceinit):
    return hashlib.sha256((spiceinit + "\0" + deck).encode()).hexdigest()


def simulated(build_dir):
    """Decks and analyses that ngspice ran under build_dir, from the runner's log."""
    log = Path(build_dir) / "run" / LOG
    if not log.exists():
        return 0, 0
    rows = [line.split("\t") for line in log.read_text().splitlines() if line]
    return len(rows), sum(int(row[1]) for row in rows)


class Runner:
    """Runs ngspice decks, one folder and one thread each, cached by the hash of the deck.

    runs and points count what ngspice simulated here, never a replay from the cache. A point
    is one analysis (a timing point, an FO4 window, a bisection step).
    """

    def __init__(self, build_dir, kit, workers=None):
        self.run_dir = Path(build_dir) / "run"
        self.cache_dir = Path(build_dir) / "cache"
        self.kit = kit
        self.spiceinit = spiceinit_text(kit)
        self.workers = workers or max(1, len(os.sched_getaffinity(0)))
        self.runs = 0
        self.points = 0
        self.cached = 0
        self.lock = threading.Lock()
        if not shutil.which("ngspice"):
            raise SpiceError("ngspice is not on the path")

    def run(self, deck):
        key = deck_key(deck, self.spiceinit)
        cached = self.cache_dir / f"{key}.out"
        folder = self.run_dir / key[:20]
        if cached.exists():
            output = cached.read_text()
            with self.lock:
                self.cached += 1

            # outputs cached before a failure pattern was known are judged again
            reason = failure(output, 0)
            if reason:
                raise SpiceError(f"ngspice failed in {folder} (cached): {reason}")
            return output

        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        (folder / ".spiceinit").write_text(self.spiceinit)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        start = time.monotonic()
        # Kept apart because ngspice's notes on stderr would land inside a long echo line on stdout.
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        seconds = time.monotonic() - start
        output = result.stdout + STDERR + result.stderr
        (folder / "ngspice.out").write_text(output)
        points = analyses(output)
        with self.lock:
            self.runs += 1
            self.points += points
            with open(self.run_dir / LOG, "a") as log:
                log.write(f"{folder.name}\t{points}\t{seconds:.2f}\n")
        reason = failure(output, result.returncode)
        if reason:
            raise SpiceError(f"ngspice failed in {folder}: {reason}")

        self.cache_dir.mkdir(parents=True, exist_ok=True)
        partial = cached.with_suffix(".tmp")
        partial.write_text(output)
        partial.rename(cached)
        return output

    def run_all(self, decks, finished=None):
        """Run every deck in the pool; returns outputs or SpiceError objects, in order.
        finished, when given, is called with no arguments as each deck ends."""
        def guarded(deck):
            try:
                return self.run(deck)
            except SpiceError as error:
                return error
            finally:
                if finished:
                    finished()

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(guarded, decks))


POINT = re.compile(r"^POINT (\S+)(.*)$", re.MULTILINE)


def parse_points(output, names):
    """Read 'POINT id v1 v2 ...' lines; a point with a missing or unparsed value maps to None."""
    points = {}
    for match in POINT.finditer(output):
        fields = match.group(2).split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        points[match.group(1)] = dict(zip(names, values)) if len(values) == len(names) else None
    return points
