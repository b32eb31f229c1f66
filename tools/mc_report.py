#!/usr/bin/env python3
"""Mismatch runs of the drv and snm benches at tt and fs, and their report.

Runs `signoff sim signoff/lcsram.toml BENCH --corner CORNER --samples N` for
each bench and corner, reads every sample's figures from its run.log, and
writes the report (Markdown) and one histogram per figure (PNG).
"""

import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys

FIGURES = {
    "drv": ["retention_v", "lobe0_270_mv", "lobe1_270_mv"],
    "snm": ["read_snm_mv", "hold_snm_vcc_mv"],
}
# worst is the greatest retention voltage and the smallest margin
GREATEST_IS_WORST = {"retention_v"}
LIMITS = {"retention_v": ("at most", 0.27), "read_snm_mv": ("at least", 250.0)}
SAMPLE = re.compile(r"_sample_(\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class ReportError(Exception):
    pass


def run_bench(root, bench, corner, samples):
    command = ["signoff", "sim", "signoff/lcsram.toml", bench, "--corner", corner, "--samples", str(samples)]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    # a missed row gives exit 1, which is a result here; a run that gave no value is not
    if done.returncode not in (0, 1) or "gave no value" in done.stdout:
        raise ReportError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    folder = root / "build" / "signoff" / f"lcsram.sim.{bench}" / "spec" / bench
    return " ".join(command), read_samples(folder, corner, bench)


def read_samples(folder, corner, bench):
    """Figures of each mismatch sample of CORNER, keyed by sample number."""
    samples = {}
    for run in folder.glob(f"{corner}*_sample_*"):
        number = int(SAMPLE.search(run.name).group(1))
        log = run / "run.log"
        if not log.is_file():
            raise ReportError(f"{log} is missing")
        figures = {}
        for name, value in FIGURE.findall(log.read_text()):
            try:
                figures[name] = float(value)
            except ValueError:
                raise ReportError(f"{log}: {name} = {value} is not a number")
        missing = [name for name in FIGURES[bench] if name not in figures]
        if missing:
            raise ReportError(f"{log} has no {' '.join(missing)}")
        samples[number] = figures
    if not samples:
        raise ReportError(f"no mismatch sample of {corner} under {folder}")
    return samples


def worst(name, values):
    """Index of the worst value: the greatest for a voltage to stay under, else the least."""
    pick = max if name in GREATEST_IS_WORST else min
    return values.index(pick(values))


def statistics(name, values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    return {"count": count, "mean": mean, "sigma": sigma, "worst": worst(name, values)}


def outside(name, values):
    if name not in LIMITS:
        return ""
    sense, limit = LIMITS[name]
    bad = [value for value in values if (value > limit if sense == "at most" else value < limit)]
    return f"{len(bad)} ({sense} {limit:g})"


def plot(path, title, name, values):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(4.5, 2.8), dpi=100)
    axes.hist(values, bins=30, color="0.35")
    if name in LIMITS:
        axes.axvline(LIMITS[name][1], color="red", linewidth=1)
    axes.set_xlabel(name)
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--corners", default="tt,fs")
    parser.add_argument("--out", default="doc/mc")
    options = parser.parse_args(arguments)
    root = pathlib.Path(__file__).resolve().parent.parent
    out = root / options.out
    out.mkdir(parents=True, exist_ok=True)

    lines = []
    table = []
    try:
        for bench in ("drv", "snm"):
            for corner in options.corners.split(","):
                command, samples = run_bench(root, bench, corner, options.samples)
                if len(samples) != options.samples:
                    raise ReportError(f"{bench} {corner}: {len(samples)} samples, {options.samples} asked for")
                numbers = sorted(samples)
                with open(out / f"{bench}_{corner}.csv", "w", newline="") as handle:
                    writer = csv.writer(handle)
                    writer.writerow(["sample"] + FIGURES[bench])
                    for number in numbers:
                        writer.writerow([number] + [samples[number][name] for name in FIGURES[bench]])
                for name in FIGURES[bench]:
                    values = [samples[number][name] for number in numbers]
                    stats = statistics(name, values)
                    image = f"{bench}_{corner}_{name}.png"
                    plot(out / image, f"{bench} {corner}, {len(values)} samples", name, values)
                    table.append((bench, corner, name, stats, numbers[stats["worst"]], values, image, command))
    except ReportError as error:
        print(f"mc_report: {error}", file=sys.stderr)
        return 1

    lines.append("# Mismatch runs of the drv and snm benches")
    lines.append("")
    lines.append(f"Made by `make mc` (`tools/mc_report.py --samples {options.samples}`), which ran the commands")
    lines.append("below on the extracted `lcsram_bit` and read each sample's figures from its run log.")
    lines.append("Each sample has its own fixed seed, so a rerun gives the same figures. The drv bench")
    lines.append("runs at the corner's own supply and temperature (tt 1.2 V 27 C, fs 1.32 V 125 C), and the")
    lines.append("snm bench at the 1.08 V of the read_snm rows and the corner's temperature. The same run")
    lines.append("writes the per-sample tables (BENCH_CORNER.csv) and the histograms in this folder.")
    lines.append("")
    for command in dict.fromkeys(entry[7] for entry in table):
        lines.append(f"    {command}")
    lines.append("")
    lines.append("| Bench | Corner | Figure | Samples | Mean | Sigma | Mean - 3 sigma | Worst (sample) | Outside the limit | Histogram |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|")
    for bench, corner, name, stats, sample, values, image, command in table:
        lines.append(
            f"| {bench} | {corner} | {name} | {stats['count']} | {stats['mean']:.4g} | {stats['sigma']:.3g} "
            f"| {stats['mean'] - 3 * stats['sigma']:.4g} | {values[stats['worst']]:.4g} ({sample}) "
            f"| {outside(name, values)} | [plot]({image}) |"
        )
    lines.append("")
    (out / "report.md").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
