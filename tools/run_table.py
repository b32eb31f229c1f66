#!/usr/bin/env python3
"""Per-run figures of the last signoff sim of a bench, one line a run."""
import argparse
import pathlib
import re
import sys

LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_figures(folder):
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            for key, value in LINE.findall(path.read_text(errors="replace")):
                figures[key] = value
    return figures


def sample_key(folder):
    match = re.search(r"_sample_(\d+)$", folder.name)
    return (folder.name[: match.start()] if match else folder.name, int(match.group(1)) if match else -1)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("figures", nargs="+")
    parser.add_argument("--root", default=".", help="project root holding build/signoff")
    parser.add_argument("--config", default="lcsram")
    args = parser.parse_args(argv)

    base = pathlib.Path(args.root) / "build" / "signoff" / f"{args.config}.sim.{args.bench}" / "spec" / args.bench
    folders = sorted((p for p in base.glob("*") if p.is_dir()), key=sample_key)
    if not folders:
        print(f"run_table: no runs under {base}", file=sys.stderr)
        return 1
    missing = 0
    print("run " + " ".join(args.figures))
    for folder in folders:
        figures = run_figures(folder)
        values = []
        for name in args.figures:
            if name not in figures:
                missing += 1
            values.append(figures.get(name, "missing"))
        print(folder.name + " " + " ".join(values))
    if missing:
        print(f"run_table: {missing} figures missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
