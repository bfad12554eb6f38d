#!/usr/bin/env python3
"""Results table of a sign-off run, from signoff's reports"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# where each row's figure comes from
EXTRACTED = "transistors, extracted INT1 with the other blocks as schematics"
SOURCE = {
    "convert": EXTRACTED, "convert_corners": EXTRACTED, "settle": EXTRACTED, "power_fast": EXTRACTED,
    "power_slow": EXTRACTED, "wake_fast": EXTRACTED, "wake_slow": EXTRACTED, "pd_current": EXTRACTED,
    "pd_current_hot": EXTRACTED, "pd_dvdd": EXTRACTED, "pd_dvdd_powerup": EXTRACTED,
    "pd_avdd_powerup": EXTRACTED, "resonator": EXTRACTED, "offset": EXTRACTED,
    "pm_int1": "schematic", "pm_int1_cm": "schematic", "pm_int2": "schematic", "pm_int2_cm": "schematic",
    "startup": "schematic", "settle2": "schematic", "dac_middle": EXTRACTED,
    "sndr_fast": "model, parameters from extracted INT1 and schematics",
    "sndr_slow": "model, parameters from extracted INT1 and schematics",
    "sndr_fast_stretch": "model, parameters from extracted INT1 and schematics",
    "model_loss_fast": "model against the ideal loop", "model_loss_slow": "model against the ideal loop",
    "model_agreement": "model against extracted-INT1 transistors",
    "logic_bench": "RTL with the model (Verilator)", "logic_reset": "RTL (Icarus)",
    "flow_violations": "routed logic (OpenROAD)", "flow_setup": "routed logic (OpenROAD)",
    "flow_hold": "routed logic (OpenROAD)", "area_int1": "INT1 layout",
}
WHERE = re.compile(r"\) at ([^;]+?)(?:;|$)")


class TableError(Exception):
    pass


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle) if str(path).endswith(".toml") else json.load(handle)
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read {path}: {error}") from None


def rows(config):
    """Every [[spec]] row of a configuration and its includes, in order."""
    data = load(ROOT / config)
    found = []
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        found += rows(path)
    return found + data.get("spec", [])


def number(value):
    if value is None:
        return ""
    magnitude = abs(value)
    if magnitude == 0 or 0.01 <= magnitude < 1e5:
        return f"{value:.4g}" if magnitude < 1000 else f"{value:,.0f}"
    return f"{value:.3g}"


def table(config, report):
    data = load(report)
    figures = data.get("figures", {})
    items = {item["name"]: item for check in data["checks"].values() for item in check.get("items", [])}

    # stretch rows are reported in the notes, and gate nothing
    for note in data["checks"].get("spec", {}).get("notes", []):
        stretch = re.match(r"stretch row (\w+), ([^:]+): (.*)", note)
        if stretch:
            items.setdefault(stretch.group(1), {"status": stretch.group(2), "text": stretch.group(3)})
    lines = ["| row | limit | worst | where | margin | from | status |", "|---|---|---|---|---|---|---|"]
    for row in rows(config):
        name = row["name"]
        if name not in items:
            raise TableError(f"row {name} is not in {report}")
        item, unit = items[name], row.get("unit", "")
        worst = figures.get(f"spec.{name}")
        limits = [f"at least {number(row['min'])}" if "min" in row else "",
                  f"at most {number(row['max'])}" if "max" in row else ""]
        limit = " and ".join(part for part in limits if part)
        limit = f"{limit} {unit}".rstrip() if limit else "reported"
        margin = ""
        if worst is not None and ("min" in row or "max" in row):
            room = [worst - row["min"]] if "min" in row else []
            room += [row["max"] - worst] if "max" in row else []
            margin = number(min(room))
        where = WHERE.search(item.get("text", ""))
        status = "reported" if row.get("stretch") and "min" not in row and "max" not in row else item["status"]
        status += " (pending)" if "pending" in item else ""
        lines.append(f"| {name} | {limit}" + f" | {number(worst)} {unit}".rstrip()
                     + f" | {where.group(1) if where else ''} | {margin} | {SOURCE.get(name, '')} | {status} |")
    return lines


def faults(report):
    """Each planted fault and what caught it."""
    found = load(report)["checks"].get("faults", {}).get("items", [])
    lines = ["| planted fault | status | what caught it |", "|---|---|---|"]
    for item in found:
        text = item.get("text", "").split("; see ")[0].replace("|", "/")
        lines.append(f"| {item['name']} | {item['status']} | {text} |")
    return lines if found else []


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="words naming the run, for the heading")
    parser.add_argument("--build", default="build", help="the build folder of that run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "results.md"))
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    try:
        text = ["# Results", "",
                f"Generated by scripts/results_table.py from signoff's reports of {arguments.run}.", ""]
        for config in ("signoff/pecan_notch.toml", "signoff/int1.toml"):
            name = Path(config).stem
            report = build / "signoff" / name / "report.json"
            verdict = load(report).get("verdict", "")
            text += [f"## {config}: {verdict}", ""] + table(config, report) + [""]
            planted = faults(report)
            text += planted + [""] if planted else []
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text("\n".join(text))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
