#!/usr/bin/env python3
"""Write the README's results tables from the last whole signoff run"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/vesper-rail"
START, END = "<!-- results: written by doc/results.py -->", "<!-- end of results -->"


def rows():
    """Every [[spec]] row of the configuration and the limits it includes, in order."""
    config = tomllib.loads((ROOT / "signoff/vesper-rail.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits.get("spec", []) + config.get("spec", [])


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def row_table(values, label):
    lines = [
        "| Row | Limit | Unit | At tt | Worst | Where | Kind |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows():
        found = values.get(row["name"], [])
        typical = [value for where, value in found if where.split()[0] == "tt" and "sample" not in where]
        if found:
            if "min" in row and "max" in row:
                middle = (row["min"] + row["max"]) / 2
                worst = max(found, key=lambda item: abs(item[1] - middle))
            elif "max" in row:
                worst = max(found, key=lambda item: item[1])
            else:
                worst = min(found, key=lambda item: item[1])
            worst_text, where = f"{worst[1]:.4g}", worst[0]
        else:
            worst_text, where = "no judged value", "signoff/pending"
        tt_text = ", ".join(f"{value:.4g}" for value in typical) or "-"
        kind = "stretch" if row.get("stretch") else "binding"
        lines.append(f"| {row['about']} | {bound(row)} | {row.get('unit', '-')} | {tt_text} | {worst_text} | {where} | {kind} |")
    lines.append("")
    lines.append(f"Source: simulation of vr_core extracted from its layout, with the other blocks as schematics, {label}. Worst is over every corner, load and mismatch sample that the row names.")
    return lines


def bench_table():
    """Every figure that a bench prints at tt, read from its run logs and, for a command bench, its own log."""
    lines = ["| Bench | Condition | Figures at tt |", "|---|---|---|"]
    for bench in sorted((RUN / "spec").iterdir()):
        if not bench.is_dir():
            continue
        for folder in sorted(bench.glob("tt*")):
            if "sample" in folder.name:
                continue
            figures = []
            for log in ("run.log", "post.log", "command.log"):
                path = folder / log
                if path.is_file():
                    figures += re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", path.read_text(errors="replace"), re.M)
            condition = folder.name[3:].replace("_", " ").replace("iload ", "iload=") or "-"
            text = ", ".join(f"{name} {float(value):.4g}" for name, value in figures) or "no figure (see its log)"
            lines.append(f"| {bench.name} | {condition} | {text} |")
    return lines


def main():
    values_path = RUN / "spec/values.csv"
    if not values_path.is_file():
        print(f"no {values_path}: run `signoff run signoff/vesper-rail.toml` first", file=sys.stderr)
        return 1
    values = {}
    with values_path.open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    label = sys.argv[1] if len(sys.argv) > 1 else "last signoff run"
    block = [START, "", *row_table(values, label), "", *bench_table(), "", END]
    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text or END not in text:
        print("README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(START, 1)
    tail = rest.split(END, 1)[1]
    readme.write_text(head + "\n".join(block) + tail)
    print(f"wrote the results tables into {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
