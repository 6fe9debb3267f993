#!/usr/bin/env python3
"""Prints the datasheet's tables in markdown from the folder of one `signoff run` of
signoff/murrep.toml: the electrical characteristics at each corner (spec/values.csv for the rows
and their samples, spec/model/CORNER/model_results.json for the model), and with --failures the
model's read failures per macro against supply."""

import csv
import json
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")


def failures(run):
    results = {corner: json.loads((run / "spec" / "model" / corner / "model_results.json").read_text())["predictions"]
               for corner in CORNERS}
    supplies = sorted({round(entry["supply"], 3) for entries in results.values() for entry in entries})
    lines = ["| Supply (V) | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for supply in supplies:
        cells = []
        for corner in CORNERS:
            found = [entry for entry in results[corner] if abs(entry["supply"] - supply) < 1e-6]
            cells.append(f"{found[0]['macro_failure']:.1g}" if found else "")
        lines.append(f"| {supply:.2f} | " + " | ".join(cells) + " |")
    print("\n".join(lines))


def main():
    if sys.argv[1] == "--failures":
        failures(Path(sys.argv[2]))
        return
    run = Path(sys.argv[1])
    rows = {}
    with open(run / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split(" ")[0].rstrip(",")
            rows.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
    model = {corner: json.loads((run / "spec" / "model" / corner / "model_results.json").read_text())["figures"]
             for corner in CORNERS}

    def row(label, source, values):
        cells = [values.get(corner, "") for corner in CORNERS]
        return f"| {label} | " + " | ".join(cells) + f" | {source} |"

    def from_rows(name, pick, digits):
        return {corner: f"{pick(values):.{digits}f}" for corner, values in rows.get(name, {}).items()}

    def from_model(name, digits):
        return {corner: f"{model[corner][name]:.{digits}f}" for corner in CORNERS}

    def probability(name):
        return {corner: f"{model[corner][name]:.2g}" for corner in CORNERS}

    lines = ["| Figure | " + " | ".join(CORNERS) + " | Source |", "|---" * (len(CORNERS) + 2) + "|"]
    lines.append(row("Bitline split at sae, worst of 30 samples (mV)", "extracted column, read", from_rows("split", min, 0)))
    lines.append(row("Bitline split at sae, mean of 30 samples (mV)", "extracted column, read", from_rows("split", statistics.mean, 0)))
    # the mismatch rows give mean - 3 sigma and mean + 3 sigma, the smaller first
    lines.append(row("Read SNM at 1.08 V, mean - 3 sigma (mV)", "schematic bitcell, snm", from_rows("read_snm", min, 1)))
    lines.append(row("Write margin at 1.08 V, mean - 3 sigma (mV)", "schematic bitcell, write", from_rows("write_margin", min, 1)))
    lines.append(row("Data retention voltage, mean + 3 sigma (mV)", "schematic bitcell, drv", from_rows("drv", max, 0)))
    lines.append(row("Wake to first correct read (ns)", "extracted columns, wake", from_rows("wake", max, 2)))
    lines.append(row("Read access, CLK to Q (ns)", "extracted column, access", from_rows("read_access", max, 2)))
    lines.append(row("Supply current, 50 MHz reads and writes, murrep_critical, so the whole macro draws more (uA)", "extracted column, macro", from_rows("supply_current", max, 1)))
    lines.append(row("Retention current (uA)", "extracted columns, sleep", from_rows("retention_current", max, 2)))
    lines.append(row("Split at sae, nominal devices (mV)", "extracted column, read inside the model bench", from_model("split_transistor_mv", 0)))
    lines.append(row("Split at sae, model (mV)", "model", from_model("split_model_mv", 0)))
    lines.append(row("Model against transistors (%)", "model", from_model("split_error_pct", 1)))
    lines.append(row("Split sigma over cell and replica mismatch (mV)", "model", from_model("split_sigma_mv", 1)))
    lines.append(row("Sense offset sigma (mV)", "model, 16 sampled amplifiers", from_model("offset_sigma_mv", 1)))
    lines.append(row("Sense input noise, estimate (mV rms)", "model, .noise", from_model("noise_estimate_mv", 1)))
    lines.append(row("Read failure per macro at the corner's supply", "model", probability("macro_failure")))
    lines.append(row("Read failure per macro at 0.6 V", "model", probability("macro_failure_0v60")))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
