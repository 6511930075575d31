import hashlib
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kits


class SpiceError(Exception):
    pass


FATAL = re.compile(r"^(ERROR|Error: (Could not find|unknown subckt|.*not found)|.*fatal error).*$", re.MULTILINE)


def spiceinit_text(kit):
    lines = ["set num_threads=1"] + [kits.expand(line) for line in kit.spiceinit]
    return "\n".join(lines) + "\n"


def deck_key(deck, spiceinit):
    return hashlib.sha256((spiceinit + "\0" + deck).encode()).hexdigest()


class Runner:
    """Runs ngspice decks, one folder and one thread each, cached by the hash of the deck."""

    def __init__(self, build_dir, kit, workers=None):
        self.run_dir = Path(build_dir) / "run"
        self.cache_dir = Path(build_dir) / "cache"
        self.kit = kit
        self.spiceinit = spiceinit_text(kit)
        self.workers = workers or max(1, len(os.sched_getaffinity(0)))
        self.runs = 0
        self.cached = 0
        if not shutil.which("ngspice"):
            raise SpiceError("ngspice is not on the path")

    def run(self, deck):
        key = deck_key(deck, self.spiceinit)
        cached = self.cache_dir / f"{key}.out"
        if cached.exists():
            self.cached += 1
            return cached.read_text()

        folder = self.run_dir / key[:20]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        (folder / ".spiceinit").write_text(self.spiceinit)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        output = result.stdout
        (folder / "ngspice.out").write_text(output)
        self.runs += 1
        fatal = FATAL.search(output)
        if result.returncode != 0 or fatal:
            reason = fatal.group(0) if fatal else f"exit code {result.returncode}"
            raise SpiceError(f"ngspice failed in {folder}: {reason}")

        self.cache_dir.mkdir(parents=True, exist_ok=True)
        partial = cached.with_suffix(".tmp")
        partial.write_text(output)
        partial.rename(cached)
        return output

    def run_all(self, decks):
        """Run every deck in the pool; returns outputs or SpiceError objects, in order."""
        def guarded(deck):
            try:
                return self.run(deck)
            except SpiceError as error:
                return error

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
