#!/usr/bin/env python3
"""Append the figures of one proxy run to runs.tsv."""

import argparse
import csv
import fcntl
import json
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TABLE = HERE / "runs.tsv"
COLUMNS = ["run", "corner", "periods", "settings", "cpu_s", "peak_rss_mb", "accepted_points",
           "sndr_db", "delta_ref_db", "command",
           "variant", "rejected_points", "iterations", "points_per_period", "iterations_per_period",
           "iterations_per_point", "cpu_ms_per_period", "projected_4160_min", "toggle_share", "mid_rail_samples",
           "x1_diff_v", "x2_diff_v", "x2_cm_v"]
TICKS = 100                # clock ticks a second in /proc/PID/stat


def settings_text(name):
    with open(HERE / "settings.tsv") as handle:
        for row in csv.DictReader(handle, delimiter="\t"):
            if row["name"] == name:
                return " ".join(f"{key}={value}" for key, value in row.items())
    return name


def figure(pattern, text):
    found = re.search(pattern, text, re.M)
    return found.group(1) if found else ""


def last(pattern, text):
    found = re.findall(pattern, text, re.M)
    return found[-1] if found else ""


def cost_figures(summary, log, cpu, run):
    """Counts per period over the whole run, and the CPU time per period after the first checkpoint."""
    periods = summary.get("simulated_periods") or summary["periods"] - 1 + summary.get("sample_at", 0)
    accepted = last(r"^Accepted timepoints\s*=\s*(\d+)", log)
    iterations = last(r"^Transient iterations\s*=\s*(\d+)", log)
    row = {"rejected_points": last(r"^Rejected timepoints\s*=\s*(\d+)", log), "iterations": iterations}
    if accepted and iterations:
        row["points_per_period"] = f"{int(accepted) / periods:.1f}"
        row["iterations_per_period"] = f"{int(iterations) / periods:.1f}"
        row["iterations_per_point"] = f"{int(iterations) / int(accepted):.2f}"

    ticks = {}
    if (run / "checkpoints.txt").is_file():
        for line in (run / "checkpoints.txt").read_text().splitlines():
            mark, user, system = line.split()
            ticks[mark] = (int(user) + int(system)) / TICKS
    marks = [int(mark) for mark in ticks if mark != "end"]
    if marks and "end" in ticks:
        first = min(marks)
        span = periods - (first + summary.get("checkpoint_at", 0.3))
        per_period = (ticks["end"] - ticks[str(first)]) / span
        row["cpu_ms_per_period"] = f"{1000 * per_period:.1f}"
        row["projected_4160_min"] = f"{(cpu + per_period * (4160 - summary['periods'])) / 60:.1f}"
    return row


def loop_figures(log, run):
    row = {}
    if (run / "bitstream.txt").is_file():
        samples = []
        for line in (run / "bitstream.txt").read_text().splitlines():
            fields = line.split()
            if len(fields) >= 2:
                samples.append(float(fields[1]))
        if samples:
            vdd = max(samples)
            bits = [value > vdd / 2 for value in samples]
            row["toggle_share"] = f"{sum(a != b for a, b in zip(bits, bits[1:])) / max(1, len(bits) - 1):.3f}"
            row["mid_rail_samples"] = str(sum(0.1 * vdd < value < 0.9 * vdd for value in samples))
    for name, vector in (("x1_diff_v", "x1_diff"), ("x2_diff_v", "x2_diff"), ("x2_cm_v", "x2_cm")):
        low = last(rf"^{vector}_min\s*=\s*(\S+)", log)
        high = last(rf"^{vector}_max\s*=\s*(\S+)", log)
        if low and high:
            row[name] = f"{float(low):.3f} to {float(high):.3f}"
    return row


def rows():
    if not TABLE.is_file():
        return []
    with open(TABLE) as handle:
        return list(csv.DictReader(handle, delimiter="\t"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir")
    parser.add_argument("--command", default="")
    parser.add_argument("--reference", default="ref_tt", help="run whose SNDR the delta is taken against")
    args = parser.parse_args(argv)

    run = Path(args.run_dir)
    summary = json.loads((run / "proxy.json").read_text())
    timing = (run / "time.txt").read_text() if (run / "time.txt").is_file() else ""
    log = (run / "run.log").read_text(errors="replace") if (run / "run.log").is_file() else ""
    fft = (run / "fft.txt").read_text() if (run / "fft.txt").is_file() else ""

    cpu = sum(float(figure(rf"{kind} time \(seconds\): (\S+)", timing) or 0) for kind in ("User", "System"))
    rss = float(figure(r"Maximum resident set size \(kbytes\): (\d+)", timing) or 0) / 1024
    accepted = last(r"Accepted timepoints\s*=\s*(\d+)", log)
    sndr = figure(r"^sndr_db = (\S+)", fft)
    if not sndr and "Timestep too small" in log:
        sndr = "stopped"
    elif not sndr and fft:
        sndr = "error"

    delta = ""
    reference = [row for row in rows() if row["run"] == args.reference]
    if sndr and reference and re.fullmatch(r"[-+.\de]+", sndr) and re.fullmatch(r"[-+.\de]+", reference[-1]["sndr_db"]):
        delta = f"{float(sndr) - float(reference[-1]['sndr_db']):.2f}"

    row = {"run": run.name, "corner": summary["corner"], "periods": summary["periods"],
           "settings": settings_text(summary["settings"]), "cpu_s": f"{cpu:.1f}", "peak_rss_mb": f"{rss:.0f}",
           "accepted_points": accepted, "sndr_db": sndr, "delta_ref_db": delta, "command": args.command}
    if "variant" in summary:
        row["variant"] = summary["variant"]
        row.update(cost_figures(summary, log, cpu, run))
        row.update(loop_figures(log, run))
        if "Timestep too small" in log:
            row["sndr_db"] = "stopped"
    # Runs side by side finish together, so the table is rewritten under a lock
    folder = os.open(HERE, os.O_RDONLY)
    try:
        fcntl.flock(folder, fcntl.LOCK_EX)
        existing = rows()
        existing = [item for item in existing if item["run"] != row["run"]] + [row]
        with open(TABLE, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=COLUMNS, delimiter="\t", lineterminator="\n", restval="")
            writer.writeheader()
            writer.writerows(existing)
    finally:
        os.close(folder)
    print("\t".join(str(row.get(key, "")) for key in COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
