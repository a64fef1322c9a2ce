#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet.py    Electrical table of the datasheet from a sign-off run
# -----------------------------------------------------------------------------
# python3 tools/datasheet.py VALUES_CSV "RUN NAME"
# Rewrites the table between the markers of doc/datasheet.md from signoff's
# spec/values.csv and the rows of signoff/alongcal.toml and its locked limits.
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "doc" / "datasheet.md"
BEGIN = "<!-- electrical table: written by tools/datasheet.py -->"
END = "<!-- end of electrical table -->"

# rows of the datasheet, in its order: row name, parameter, condition
ROWS = [
    ("sndr", "SNDR", "hs 1, -3 dBFS, 20 kHz band, calibrated"),
    ("sfdr", "SFDR", "hs 1, -3 dBFS, 20 kHz band, calibrated"),
    ("sfdr_uncal", "SFDR, uncalibrated", "hs 1, -3 dBFS, 20 kHz band"),
    ("sndr_ls", "SNDR", "hs 0, -3 dBFS, 5 kHz band, calibrated"),
    ("sfdr_90_ls", "SFDR", "hs 0, -3 dBFS, 5 kHz band, calibrated"),
    ("sfdr_uncal_ls", "SFDR, uncalibrated", "hs 0, -3 dBFS, 5 kHz band"),
    ("mod_dc", "DC error, 200 codes", "DC input -0.5, 0, +0.5 FS, both speeds"),
    ("mod_dc_short", "DC error, 48 codes", "as above, typical only"),
    ("power_hs", "Power", "hs 1, typical, supply and references"),
    ("power_ls", "Power", "hs 0, typical, supply and references"),
    ("mod_dc_short_power", "Power, 48 periods", "both speeds, typical"),
    ("cal_tone", "fs/2 estimate against the model", "hs 1, element under calibration 5 % large"),
    ("ota1_gain", "OTA1 DC gain", "both speeds, Cf1 and DAC1 load"),
    ("int1_settle_hs", "First integrator settling to 0.05 %", "hs 1, full-scale DAC step"),
    ("int1_settle_ls", "First integrator settling to 0.05 %", "hs 0, full-scale DAC step"),
    ("pm_ota1", "OTA1 phase margin", "both speeds, ph1 and ph2"),
    ("pm_ota2", "OTA2 phase margin", "both speeds, ph1 and ph2"),
    ("pm_cm1", "OTA1 output common-mode loop phase margin", "both speeds, ph1 and ph2"),
    ("pm_cm2", "OTA2 output common-mode loop phase margin", "both speeds, ph1 and ph2"),
    ("bias_start", "Bias start-up ratio", "1 us and 1 ms supply ramps"),
]


def limits():
    """Every row of the configuration and its includes, by name."""
    rows = {}
    for name in ("alongcal.limits.toml", "alongcal.toml"):
        with open(ROOT / "signoff" / name, "rb") as f:
            for spec in tomllib.load(f).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def read_values(path):
    """Values by row: a list of (where, value, netlist)."""
    values = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            try:
                value = float(rec["value"])
            except ValueError:
                continue
            values.setdefault(rec["row"], []).append((rec["where"], value, rec["netlist"]))
    return values


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f"at least {lo:g}"
    if hi is not None:
        return f"at most {hi:g}"
    return "printed"


def source(spec, netlists):
    """Every transistor bench simulates the first integrator's drawn cells (ota, dac1, cf1)
    from their extracted layouts and the other cells from their schematics."""
    if spec["figure"].startswith("model."):
        return "model"
    return "transistors, ota, dac1 and cf1 extracted"


def table(run):
    specs, lines = limits(), []
    values = read_values(sys.argv[1])
    lines.append("| Parameter | Condition | Min | Typ | Max | Limit | Unit | Source |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for name, parameter, condition in ROWS:
        spec = specs.get(name)
        if spec is None:
            continue
        got = values.get(name, [])
        if got:
            numbers = [v for _, v, _ in got]
            typical = [v for where, v, _ in got if where.startswith("tt")]
            typ = f"{sum(typical) / len(typical):.5g}" if typical else ""
            low, high = f"{min(numbers):.5g}", f"{max(numbers):.5g}"
            netlists = {n for _, _, n in got}
        else:
            low = typ = high = "not measured"
            netlists = set()
        lines.append(f"| {parameter} | {condition} | {low} | {typ} | {high} "
                     f"| {limit_text(spec)} | {spec.get('unit', '')} | {source(spec, netlists)} |")
    lines.append("")
    lines.append(f"Figures from {run}; min and max over every corner, speed and input the row names, "
                 "typ the mean at tt. A figure marked not measured stands on the pending list "
                 "with its reason.")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: tools/datasheet.py VALUES_CSV 'RUN NAME'")
    text = SHEET.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{SHEET} has no table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    SHEET.write_text(head + BEGIN + "\n" + table(sys.argv[2]) + "\n" + END + tail)


if __name__ == "__main__":
    main()
