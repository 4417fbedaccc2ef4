#!/usr/bin/env python3
"""Each bench's share of a signoff run, from the spans of its run folders.

Every run folder holds one bench at one corner or sample, and each of its
simulations runs on one thread, so the span from its first file to its last
stands for that run's CPU time. signoff itself reports no time a bench."""

import argparse
import collections
import os
import sys
from pathlib import Path


def span(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if times else None


def shares(build):
    totals = collections.OrderedDict()
    for config in sorted(path for path in build.iterdir() if path.is_dir()):
        spec = config / "spec"
        if spec.is_dir():
            for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
                runs = [span(run) for run in sorted(bench.iterdir()) if run.is_dir()]
                totals[f"{config.name} {bench.name}"] = (sum(filter(None, runs)), len(runs))
        faults = config / "faults"
        if faults.is_dir():
            # A fault runs its row's corners side by side, so its runs are summed one by one
            for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
                runs = [run for bench in sorted((fault / "run" / "spec").glob("*"))
                        if bench.is_dir() for run in sorted(bench.iterdir()) if run.is_dir()]
                seconds = sum(filter(None, (span(run) for run in runs)))
                build_log, patch_log = fault / "build.log", fault / "patch.log"
                if build_log.exists() and patch_log.exists():
                    seconds += build_log.stat().st_mtime - patch_log.stat().st_mtime
                totals[f"{config.name} fault {fault.name}"] = (seconds, len(runs))
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default="build/signoff",
                        help="signoff's build folder (default build/signoff)")
    arguments = parser.parse_args()
    build = Path(arguments.build)
    if not build.is_dir():
        print(f"cpu_shares: {build} is not a folder", file=sys.stderr)
        return 1
    totals = shares(build)
    if not totals:
        print(f"cpu_shares: no run folders under {build}", file=sys.stderr)
        return 1
    print("| Bench | Runs | Seconds |")
    print("|---|---|---|")
    for name, (seconds, runs) in totals.items():
        print(f"| {name} | {runs} | {seconds:.0f} |")
    print(f"| all | {sum(runs for _, runs in totals.values())} | "
          f"{sum(seconds for seconds, _ in totals.values()):.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
