import argparse
import subprocess
import sys
import time
from pathlib import Path


def count_runs(builds):
    folders = [Path(build) / "run" for build in builds]
    return sum(sum(1 for _ in folder.iterdir()) for folder in folders if folder.exists())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ovmargin.budget",
                                     description="run a build step and hold it to its budget row")
    parser.add_argument("--seconds", type=float, required=True)
    parser.add_argument("--build", required=True, action="append",
                        help="kit build folder whose run/ counts ngspice runs, once for each kit")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")

    before = count_runs(args.build)
    start = time.monotonic()
    status = subprocess.run(command).returncode
    wall = time.monotonic() - start
    runs = count_runs(args.build) - before
    print(f"budget: {runs} ngspice runs, {wall:.0f} s wall time, budget {args.seconds:.0f} s")
    if status != 0:
        sys.exit(f"budget: the command failed with exit code {status}")
    if wall > args.seconds:
        sys.exit(f"budget: {wall:.0f} s is over the budget of {args.seconds:.0f} s")


if __name__ == "__main__":
    main()
