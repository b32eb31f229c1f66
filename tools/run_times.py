#!/usr/bin/env python3
"""Wall time of each bench's runs in a signoff run, from its run folders.

signoff writes run.sp as a run starts and ngspice writes run.log to its end,
so the time between the two files' modification times is the run's wall
time. Where each run had a core of its own, this is close to its CPU time.
Prints one line a bench: its runs, their total and the mean per run, and
the total of all. A run folder without its deck or log, or a log older than
its deck, fails.
"""
import argparse
import pathlib
import sys


def bench_times(spec):
    """{bench: [seconds of each run]} under SPEC (build/signoff/NAME/spec)."""
    spec = pathlib.Path(spec)
    if not spec.is_dir():
        raise ValueError(f"{spec} is not a folder")
    times = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            raise ValueError(f"{bench.name}: no run folder")
        for run in runs:
            deck, log = run / "run.sp", run / "run.log"
            if not deck.is_file() or not log.is_file():
                raise ValueError(f"{bench.name}/{run.name}: no run.sp or no run.log")
            seconds = log.stat().st_mtime - deck.stat().st_mtime
            if seconds < 0:
                raise ValueError(f"{bench.name}/{run.name}: run.log is older than run.sp")
            times.setdefault(bench.name, []).append(seconds)
    if not times:
        raise ValueError(f"{spec}: no bench folder")
    return times


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("spec", help="the spec folder of a signoff run, such as build/signoff/lcsram/spec")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.spec)
    except (OSError, ValueError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | Total (s) | Per run (s) |")
    print("|---|---|---|---|")
    for bench, seconds in sorted(times.items(), key=lambda item: -sum(item[1])):
        print(f"| `{bench}` | {len(seconds)} | {sum(seconds):.0f} | {sum(seconds) / len(seconds):.1f} |")
    total = sum(sum(seconds) for seconds in times.values())
    print(f"| all | {sum(len(seconds) for seconds in times.values())} | {total:.0f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
