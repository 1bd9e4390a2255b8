#!/usr/bin/env python3
"""Wiring of the drawn pair: extracted capacitance of the critical nets and DC current per via cut.

Cut counts are taken from the drawn GDS, inside the boxes that layout/tia_pair.py names for each
current path. Currents come from the tia_pair bench on the extracted pair: its largest pair_ma over
the five corners is split evenly between the two copies and, within a copy, between its eight units
(the cascode bias string's 30 uA is left in, which overstates the units slightly). The limit of each
cut layer is the kit's average current at 90 C from its technology LEF.
"""
import argparse
import collections
import os
import pathlib
import re
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import tia_pair  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "tia_pair.spice"
SIM_OUT = ROOT / "build" / "wiring"
CORNERS = "tt,ss_hot,ss_cold,ff_hot,ff_cold"
TLEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
ESTIMATES = {"tia_in": 10, "tia_out": 15, "rep_in": 10, "rep_out": 15}   # fF, the schematic's former wire loads
HIGH_MODE_NETS = ["tia_fb", "rep_fb", "main_x", "rep_x", "main_s", "rep_s"]
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


# EXTRACTED CAPACITANCE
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


# CURRENT PER CUT
def cut_limits(path):
    """mA per cut for every cut layer of a technology LEF that states an average current."""
    limits = {}
    layer = None
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "LAYER":
            layer = fields[1]
        elif fields[:2] == ["DCCURRENTDENSITY", "AVERAGE"] and layer and layer.startswith(("mcon", "via")):
            limits[layer] = float(fields[2])
    if not limits:
        raise ValueError(f"{path}: no cut layer with an average current")
    return limits


def pair_current_ma(logs):
    """Largest pair_ma printed by the tia_pair bench over its run logs."""
    values = []
    for log in logs:
        found = re.findall(r"^pair_ma = (\S+)\s*$", pathlib.Path(log).read_text(), re.M)
        if not found:
            raise ValueError(f"{log}: no pair_ma")
        value = float(found[-1])
        if not 0 < value < 100:
            raise ValueError(f"{log}: pair_ma = {value} is no supply current")
        values.append(value)
    if not values:
        raise ValueError("no run log of the tia_pair bench")
    return max(values)


def count_cuts(cell, layer, box):
    number, datatype = tia_pair.LAYER[layer]
    count = 0
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if box[0] <= (x0 + x1) / 2 <= box[2] and box[1] <= (y0 + y1) / 2 <= box[3]:
            count += 1
    return count


def currents_per_cut(cell, pair_ma, paths, units_per_copy):
    """(path, layer, cuts, mA per cut) for each path; a path with no cut fails."""
    copy_ma = pair_ma / 2
    branch_ma = {"copy": copy_ma, "unit": copy_ma / units_per_copy}
    rows = []
    for name, layer, box, branch, share in paths:
        cuts = count_cuts(cell, layer, box)
        if cuts == 0:
            raise ValueError(f"no {layer} cut drawn on the path '{name}'")
        rows.append((name, layer, cuts, branch_ma[branch] * share / cuts))
    return rows


def worst(rows, limits):
    """The row with the largest share of its layer's limit."""
    return max(rows, key=lambda row: row[3] / limits[row[1]])


def simulate():
    """Run the tia_pair bench on the extracted pair at the five corners and return its logs."""
    subprocess.run(["signoff", "sim", "-j", "2", "signoff/tia_pair.toml", "tia_pair", "--corner", CORNERS,
                    "--out", str(SIM_OUT)], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return sorted((SIM_OUT / "spec" / "tia_pair").glob("*/run.log"))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--gds", type=pathlib.Path, default=tia_pair.GDS)
    parser.add_argument("--log", nargs="+", type=pathlib.Path, help="tia_pair bench logs; simulated when left out")
    parser.add_argument("--tlef", type=pathlib.Path, default=pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / TLEF)
    args = parser.parse_args()

    try:
        total = net_capacitance(args.netlist)
        limits = cut_limits(args.tlef)
        cell = gdstk.read_gds(str(args.gds)).top_level()[0]
        pair_ma = pair_current_ma(args.log if args.log else simulate())
        units = tia_pair.ORDER.count("A")
        rows = []
        for copy, label in (("A", "main"), ("B", "replica")):
            rows += [(f"{label} {name}", *rest) for name, *rest in currents_per_cut(cell, pair_ma, tia_pair.current_paths(copy), units)]
        for row in rows:
            if row[1] not in limits:
                raise ValueError(f"the LEF states no current for {row[1]}")
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        sys.exit(f"wiring: {error}")

    print(f"{'net':8s} {'estimate':>9s} {'extracted':>10s}")
    for net, estimate in ESTIMATES.items():
        print(f"{net:8s} {estimate:6.1f} fF {total[net]:7.1f} fF")
    for net in HIGH_MODE_NETS:
        print(f"{net:8s} {'':9s} {total[net]:7.1f} fF")

    print(f"\npair current {pair_ma:.2f} mA, {pair_ma / 2 / units:.3f} mA a unit")
    print(f"{'path':40s} {'layer':5s} {'cuts':>4s} {'mA/cut':>7s} {'limit':>6s}")
    for name, layer, cuts, current in rows:
        print(f"{name:40s} {layer:5s} {cuts:4d} {current:7.3f} {limits[layer]:6.2f}")
    name, layer, cuts, current = worst(rows, limits)
    share = current / limits[layer] * 100
    print(f"worst_ma_per_cut = {current:.3f}")
    print(f"worst_share_of_limit_pct = {share:.1f}")
    print(f"worst_path = {name} ({layer}, {cuts} cuts)")
    if share > 100:
        sys.exit(f"wiring: {name} carries {current:.3f} mA a cut, above the {limits[layer]} mA of {layer}")


if __name__ == "__main__":
    main()
