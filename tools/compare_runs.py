#!/usr/bin/env python3
"""Compares every figure of every run of two signoff runs, run by run.

BEFORE and AFTER are spec folders of signoff runs (build/signoff/NAME/spec).
Each run folder found in both is read: its "name = value" lines in run.log and
post.log. A figure is compared where its name tells its kind, with the tolerance of
compare_reports.py: _ns a time (within 1 % or 5 ps, whichever is looser), _v
or _mv a voltage (2 mV), _pw, _nw, _uw, _fj or _pj a power or energy (1 %),
_ratio a ratio (1 %), and
errors, flips and lost a count (equal). Other names, such as the raw
measures in seconds and the counts of transients a search took, are counted
as not compared. Prints one line for each bench and figure with runs outside
its tolerance (how many, and the largest change with its run), one for each
bench and figure found on one side only, and a summary line; exits 0 when
nothing is outside, 1 when something is, and 2 when a folder cannot be read.
"""
import argparse
import math
import pathlib
import re
import sys

from compare_reports import within

LINE = re.compile(r"^(\w+) = (\S+)$", re.M)
COUNT = re.compile(r"(^|_)(errors|error|flips|lost)(_|$)")


class Garbled(Exception):
    pass


def kind(name):
    """(kind, unit) of a figure from its name, in compare_reports' terms, or None."""
    if name.endswith("_ns"):
        return "time", "ns"
    if name.endswith("_mv"):
        return "voltage", "mV"
    if name.endswith("_v"):
        return "voltage", "V"
    if re.search(r"_(pw|nw|uw)$", name):
        return "power", ""
    if re.search(r"_(fj|pj)$", name):
        return "energy", ""
    if name.endswith("_ratio"):
        return "ratio", ""
    if COUNT.search(name):
        return "count", ""
    return None


def run_figures(folder):
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            if name == "run.log":
                raise Garbled(f"{folder}: no run.log")
            continue
        for key, text in LINE.findall(path.read_text(errors="replace")):
            try:
                value = float(text)
            except ValueError:
                continue
            if math.isfinite(value):
                figures[key] = value
    return figures


def runs(spec):
    spec = pathlib.Path(spec)
    if not spec.is_dir():
        raise Garbled(f"{spec} is not a folder")
    found = {f"{bench.name}/{run.name}": run
             for bench in spec.iterdir() if bench.is_dir()
             for run in bench.iterdir() if run.is_dir()}
    if not found:
        raise Garbled(f"{spec}: no run folder")
    return found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("before", help="spec folder of the earlier signoff run")
    parser.add_argument("after", help="spec folder of the later signoff run")
    args = parser.parse_args(argv)
    try:
        before, after = runs(args.before), runs(args.after)
        outside = {}
        one_side = {}
        compared = skipped = 0
        for key in sorted(set(before) | set(after)):
            bench = key.split("/")[0]
            if key not in before or key not in after:
                one_side.setdefault((bench, "(run)", "later" if key in after else "earlier"), []).append(key)
                continue
            old, new = run_figures(before[key]), run_figures(after[key])
            for name in sorted(set(old) | set(new)):
                kind_ = kind(name)
                if kind_ is None:
                    skipped += 1
                    continue
                if name not in old or name not in new:
                    one_side.setdefault((bench, name, "later" if name in new else "earlier"), []).append(key)
                    continue
                compared += 1
                if not within(kind_[0], kind_[1], old[name], new[name]):
                    outside.setdefault((bench, name, kind_[0]), []).append((new[name] - old[name], old[name], new[name], key))
    except (Garbled, OSError) as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 2
    for (bench, name, kind_), changes in sorted(outside.items()):
        change, old, new, key = max(changes, key=lambda item: abs(item[0]))
        relative = f" ({100 * change / old:+.2f} %)" if old else ""
        print(f"{bench} {name} ({kind_}): {len(changes)} runs outside, largest {key}: {old:.6g} -> {new:.6g}, "
              f"{change:+.4g}{relative}")
    for (bench, name, side), keys in sorted(one_side.items()):
        print(f"{bench} {name}: only in the {side} run, {len(keys)} runs")
    count = sum(len(changes) for changes in outside.values())
    alone = sum(len(keys) for keys in one_side.values())
    print(f"compare_runs: {compared} figures compared, {count} outside, {alone} on one side only, "
          f"{skipped} of no stated kind")
    return 1 if count or alone else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
