#!/usr/bin/env python3
import collections
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "tia_pair.spice"
ESTIMATES = {"tia_in": 10, "tia_out": 15, "rep_in": 10, "rep_out": 15}   # fF, the schematic's former wire loads
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


def farads(text):
    text = text.lower()
    return float(text[:-1]) * UNITS[text[-1]] if text[-1] in UNITS else float(text)


def net_capacitance(path):
    """Sum of the capacitors on each net of an extracted netlist, in fF."""
    total = collections.Counter()
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc":
            for net in fields[1:3]:
                total[net] += farads(fields[3]) * 1e15
    return total


if __name__ == "__main__":
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else NETLIST
    total = net_capacitance(path)
    print(f"{'net':8s} {'estimate':>9s} {'extracted':>10s}")
    for net, estimate in ESTIMATES.items():
        print(f"{net:8s} {estimate:6.1f} fF {total[net]:7.1f} fF")
