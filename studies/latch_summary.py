#!/usr/bin/env python3
"""One table row a pair of MN2 width and MW size from the tables of studies/latch_study.sh."""
import pathlib
import re
import statistics
import sys

from mw_summary import runs

LIMIT_NS = 2.0
PITCH = re.compile(r"^make_layout: lcsram_bit \S+ \S+ (\S+) (\S+) um")


def split(rows, samples):
    nominal = [run for run in rows if "_sample_" not in run]
    drawn = [rows[run] for run in rows if "_sample_" in run]
    if len(nominal) != 1 or len(drawn) != samples:
        raise ValueError(f"{len(nominal)} nominal runs and {len(drawn)} samples, expected 1 and {samples}")
    return rows[nominal[0]], drawn


def drawn_only(path, samples):
    rows = runs(path)
    drawn = [rows[run] for run in rows if "_sample_" in run]
    if len(drawn) != samples:
        raise ValueError(f"{path}: {len(drawn)} samples, expected {samples}")
    return [sample["write_ns"] for sample in drawn]


# write_mc runs the samples alone, so the nominal figure is the write bench's
def spread(path, nominal, samples):
    values = drawn_only(path, samples)
    over = sum(value > LIMIT_NS for value in values)
    return (f"{nominal:.3f}; {min(values):.3f} to {max(values):.3f}, "
            f"sigma {statistics.stdev(values):.3f}, {over} over")


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: latch_summary.py STUDY_FOLDER [SAMPLES]", file=sys.stderr)
        return 2
    samples = int(argv[1]) if len(argv) == 2 else 40
    folders = sorted(p for p in pathlib.Path(argv[0]).iterdir() if (p / "tables").is_dir())
    if not folders:
        print(f"latch_summary: no pairs under {argv[0]}", file=sys.stderr)
        return 1
    print("| MN2 W | MW W/L | Commit | Cell (um) | Area (um2) | Write of 1 after a read, ss -40 C: nominal; samples (ns)"
          " | Mixed word after a read, the same | write_time_mc, mixed word after a write, ss and sf: worst, over 2.0 ns"
          " | write_cell_mc worst, ss and sf (ns) | Slowest nominal write, ss -40 C | Retention fs 125 C 1.32 V, nominal, worst (V)"
          " | Stored-0 lobe at 0.27 V: nominal, sigma (mV), sigmas | Standby ratio, stored 0 | Read SNM, worst corner (mV) |")
    print("|" + "---|" * 13)
    for folder in folders:
        tables = folder / "tables"
        rev, pair = (tables / "source.txt").read_text().split()
        mn2, mw_w, mw_l = pair.split("/")
        match = PITCH.match((tables / "pitch.txt").read_text())
        if not match:
            raise ValueError(f"{folder}: no pitch")
        width, height = float(match.group(1)), float(match.group(2))

        nominal_ss = next(iter(runs(tables / "write_ss.txt").values()))
        read = spread(tables / "read.txt", nominal_ss["write1_after_read_ns"], samples)
        mixed = spread(tables / "mixed_read.txt", nominal_ss["write1_mixed_after_read_ns"], samples)
        row = []
        for corner in ("ss", "sf"):
            row += drawn_only(tables / f"row_{corner}.txt", samples)
        row_text = f"{max(row):.3f}, {sum(value > LIMIT_NS for value in row)} of {len(row)}"

        cell = []
        for corner in ("ss", "sf"):
            cell += drawn_only(tables / f"write_cell_{corner}.txt", samples)

        slowest = max((value, name) for name, value in nominal_ss.items() if name != "write_ns")
        if abs(slowest[0] - nominal_ss["write_ns"]) > 1e-6:
            raise ValueError(f"{folder}: write_ns {nominal_ss['write_ns']} is not the slowest of the nine writes")

        drv_nominal, drv = split(runs(tables / "drv.txt"), samples)
        worst_retention = max(sample["retention_v"] for sample in drv)
        lobes = [sample["lobe0_270_mv"] for sample in drv]
        sigma = statistics.stdev(lobes)
        lobe = drv_nominal["lobe0_270_mv"]

        leak = next(iter(runs(tables / "leak.txt").values()))
        snm = runs(tables / "snm.txt")
        snm_run = min(snm, key=lambda run: snm[run]["read_snm_mv"])
        corner = " ".join(snm_run.replace("_temp_", " ").replace("_vdd_", " C ").split()[:2]) + " C"

        print(f"| {mn2} | {mw_w}/{mw_l} | {rev} | {width:.2f} x {height:.2f} | {width * height:.2f} | {read} | {mixed}"
              f" | {row_text} | {max(cell):.3f} | {slowest[0]:.3f} ({slowest[1].replace('_ns', '')})"
              f" | {drv_nominal['retention_v']:.3f}, {worst_retention:.3f}"
              f" | {lobe:.1f}, {sigma:.1f}, {lobe / sigma:.1f} | {leak['ratio_0']:.2f}"
              f" | {snm[snm_run]['read_snm_mv']:.1f} ({corner}) |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
