# -----------------------------------------------------------------------------
# engine_flow.py    Figures of the engine's routed block from the flow's reports
# -----------------------------------------------------------------------------
"""Reads what `make flow` left under build/flow, and the netlist of its layout ($SIGNOFF_NETLIST,
or the flow's CDL outside signoff); runs no tool itself."""
import hashlib
import json
import os
import re
import sys

BASE = "ihp-sg13g2/alongcal_engine/base"
LOGS = os.path.join("build/flow/logs", BASE)
REPORTS = os.path.join("build/flow/reports", BASE)
RESULTS = os.path.join("build/flow/results", BASE)
RTL = "rtl/alongcal_engine.sv"
PORTS = {"clk": 1, "rst_n": 1, "d": 15, "par_q": 1, "len": 5, "cal_sel": 16, "y_corr": 22,
         "y_raw": 5, "tbl_addr": 4, "tbl_data": 18, "done": 1, "ovl": 1}

FAILING = {"violations": 1000000, "setup_slack_ns": -1000000, "hold_slack_ns": -1000000,
           "cells": 0, "area_um2": 0, "devices": 0}


def metric(path, key):
    with open(path) as f:
        return json.load(f)[key]


def netlist_devices(path):
    """Devices of the engine's subcircuit; ValueError unless its pins are the engine's."""
    want = {f"{name}[{i}]" if width > 1 else name for name, width in PORTS.items()
            for i in range(width)}
    pins, devices, inside = None, 0, False
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt" and words[1] == "alongcal_engine":
                pins, inside = set(words[2:]), True
            elif inside and head == "+" and devices == 0:
                pins.update(words[1:])
            elif inside and head in (".ends", ".subckt"):
                inside = False
            elif inside and head[0] in "xm":
                devices += 1
    if pins is None:
        raise ValueError(f"{path} holds no alongcal_engine")
    pins = {p for p in pins if p.upper() not in ("VDD", "VSS")}
    if pins != want or devices == 0:
        raise ValueError(f"{path}: the pins or devices are not the engine's")
    return devices


def figures():
    with open("build/flow/sources.sha256") as f:
        recorded = [line.split() for line in f if line.strip()]
    if not any(name == RTL for _, name in recorded):
        raise ValueError(f"the flow's record does not name {RTL}")
    for digest, name in recorded:
        with open(name, "rb") as source:
            if hashlib.sha256(source.read()).hexdigest() != digest:
                raise ValueError(f"the flow ran on another {name}; run make flow")
    for name in ("6_final.gds", "6_final.cdl"):
        if not os.path.getsize(os.path.join(RESULTS, name)):
            raise ValueError(f"{name} is empty")

    route = os.path.join(LOGS, "5_2_route.json")
    final = os.path.join(LOGS, "6_report.json")
    out = {"violations": int(metric(route, "detailedroute__route__drc_errors"))}
    with open(os.path.join(REPORTS, "6_engine_slack.txt")) as f:
        slack = dict(re.findall(r"^(\w+) = (\S+)$", f.read(), re.M))
    out["setup_slack_ns"] = float(slack["setup_slack_ns"])
    out["hold_slack_ns"] = float(slack["hold_slack_ns"])
    out["cells"] = int(metric(final, "finish__design__instance__count__stdcell"))
    out["area_um2"] = float(metric(final, "finish__design__instance__area__stdcell"))
    netlist = os.environ.get("SIGNOFF_NETLIST", os.path.join(RESULTS, "6_final.cdl"))
    out["devices"] = netlist_devices(netlist)
    return out


def main():
    try:
        out = figures()
    except (OSError, KeyError, ValueError) as error:
        print(f"flow reports incomplete: {error}")
        out, status = FAILING, 1
    else:
        status = 0
    for name, value in out.items():
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
