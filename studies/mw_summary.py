#!/usr/bin/env python3
"""One line a write device size from the tables of studies/mw_study.sh."""
import pathlib
import statistics
import sys

WINDOW_END = 4.575


# {run: {figure: value}} of a table that tools/run_table.py wrote
def runs(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()[1:]
    rows = {}
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise ValueError(f"{path}: garbled line '{line}'")
        rows[fields[0]] = {name: float(value) for name, value in zip(names, fields[1:])}
    if not rows:
        raise ValueError(f"{path}: no runs")
    return rows


def table(path):
    rows = runs(path)
    nominal = [run for run in rows if "_sample_" not in run]
    if len(nominal) != 1:
        raise ValueError(f"{path}: {len(nominal)} nominal runs")
    samples = [rows[run] for run in rows if "_sample_" in run]
    return rows[nominal[0]], samples


def write_text(nominal, samples):
    standby = nominal["write1_standby_ns"]
    access = max(nominal["write1_after_read_ns"], nominal["write1_after_write_ns"])
    worst = max(sample["write_ns"] for sample in samples) if samples else float("nan")
    failed = sum(sample["write_ns"] > 2.0 for sample in samples)
    return f"{standby:6.3f} {access:6.3f} {worst:6.3f} {failed:3d}"


def main(argv):
    if len(argv) != 1:
        print("usage: mw_summary.py STUDY_FOLDER", file=sys.stderr)
        return 2
    folders = sorted(p for p in pathlib.Path(argv[0]).iterdir() if (p / "tables").is_dir())
    if not folders:
        print(f"mw_summary: no sizes under {argv[0]}", file=sys.stderr)
        return 1
    print("# MW W/L | ss -40 C write of 1: standby, after access, worst of samples (slowest of six), samples over 2 ns"
          " | sf -40 C the same | fs 125 C 1.32 V: retention nominal, worst; lobe0 at 0.27 V nominal, sigma, lobe/sigma"
          " | WBL held at 0: survive_us, kept in DC | tt 27 C standby ratio of a stored 0, of a stored 1")
    for folder in folders:
        w, l = folder.name.split("_")
        tables = folder / "tables"
        ss = write_text(*table(tables / "write_ss.txt"))
        sf = write_text(*table(tables / "write_sf.txt"))
        drv_nominal, drv_samples = table(tables / "drv.txt")
        worst_retention = max(sample["retention_v"] for sample in drv_samples)
        lobes = [sample["lobe0_270_mv"] for sample in drv_samples]
        sigma = statistics.stdev(lobes) if len(lobes) > 1 else float("nan")
        lobe = drv_nominal["lobe0_270_mv"]
        hold, _ = table(tables / "wbl_hold.txt")
        leak, _ = table(tables / "leak.txt")
        print(f"{w}/{l} | {ss} | {sf} | {drv_nominal['retention_v']:.3f} {worst_retention:.3f}"
              f" {lobe:6.2f} {sigma:5.2f} {lobe / sigma:5.2f} | {hold['survive_us']:7.3f} {int(hold['kept_dc'])}"
              f" | {leak['ratio_0']:6.2f} {leak['ratio_1']:6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
