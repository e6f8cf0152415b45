#!/usr/bin/env python3
"""Append the figures of one proxy run to runs.tsv."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TABLE = HERE / "runs.tsv"
COLUMNS = ["run", "corner", "periods", "settings", "cpu_s", "peak_rss_mb", "accepted_points",
           "sndr_db", "delta_ref_db", "command"]


def settings_text(name):
    with open(HERE / "settings.tsv") as handle:
        for row in csv.DictReader(handle, delimiter="\t"):
            if row["name"] == name:
                return " ".join(f"{key}={value}" for key, value in row.items())
    return name


def figure(pattern, text):
    found = re.search(pattern, text, re.M)
    return found.group(1) if found else ""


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
    accepted = figure(r"Accepted timepoints\s*=\s*(\d+)", log)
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
    existing = rows()
    existing = [item for item in existing if item["run"] != row["run"]] + [row]
    with open(TABLE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, delimiter="\t", lineterminator="\n")
        writer.writeheader()
        writer.writerows(existing)
    print("\t".join(str(row[key]) for key in COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
