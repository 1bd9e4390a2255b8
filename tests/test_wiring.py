import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

NETLIST = """* tia_pair, extracted by Magic
.subckt tia_pair tia_in tia_out vss
X0 main_x tia_in vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
C0 tia_in vss 4.5f
C1 tia_out tia_in 2.0f
C2 tia_out vss 0.012p
C3 vss main_x 800a
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "tia_pair.spice"
    path.write_text(text)
    return path


def test_capacitors_add_on_both_of_their_nets(tmp_path):
    total = wiring.net_capacitance(write(tmp_path, NETLIST))
    assert total["tia_in"] == pytest.approx(6.5)
    assert total["tia_out"] == pytest.approx(14.0)
    assert total["main_x"] == pytest.approx(0.8)


def test_devices_are_not_counted(tmp_path):
    total = wiring.net_capacitance(write(tmp_path, NETLIST))
    assert "main_x" in total and total["main_x"] < 1.0


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        wiring.net_capacitance(write(tmp_path, NETLIST.replace("4.5f", "four")))


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "wiring.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


# CURRENT PER CUT
TLEF = """LAYER mcon
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.36 ; # mA per via Iavg_max at Tj = 90oC
END mcon
LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um Iavg_max at Tj = 90oC
END met1
LAYER via
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.29 ; # mA per via Iavg_max at Tj = 90oC
END via
"""


def cell_with_cuts(inside, outside=1):
    """Via cuts of 0.15 um, inside of them in the box (0, 0, 2, 2) and outside of them beyond it."""
    cell = gdstk.Cell("cuts")
    layer, datatype = wiring.tia_pair.LAYER["via"]
    for index in range(inside):
        x = 0.1 + 0.32 * index
        cell.add(gdstk.rectangle((x, 0.5), (x + 0.15, 0.65), layer=layer, datatype=datatype))
    for index in range(outside):
        x = 3.0 + 0.32 * index
        cell.add(gdstk.rectangle((x, 0.5), (x + 0.15, 0.65), layer=layer, datatype=datatype))
    return cell


def log(tmp_path, name, text):
    path = tmp_path / f"{name}.log"
    path.write_text(text)
    return path


def test_current_per_cut_of_a_unit_and_of_a_copy():
    # 6.4 mA for the pair: 3.2 mA a copy, 0.4 mA for each of 8 units, over 4 cuts
    paths = [("unit path", "via", (0, 0, 2, 2), "unit", 1.0),
             ("source column", "via", (0, 0, 2, 2), "unit", 0.5),
             ("copy path", "via", (0, 0, 2, 2), "copy", 1.0)]
    rows = wiring.currents_per_cut(cell_with_cuts(4), 6.4, paths, 8)
    assert [row[2] for row in rows] == [4, 4, 4]
    assert [row[3] for row in rows] == pytest.approx([0.1, 0.05, 0.8])


def test_cuts_outside_the_box_do_not_count():
    rows = wiring.currents_per_cut(cell_with_cuts(2, outside=3), 6.4, [("p", "via", (0, 0, 2, 2), "unit", 1.0)], 8)
    assert rows[0][2] == 2
    assert rows[0][3] == pytest.approx(0.2)


def test_path_with_no_cut_fails():
    with pytest.raises(ValueError):
        wiring.currents_per_cut(cell_with_cuts(0), 6.4, [("p", "via", (0, 0, 2, 2), "unit", 1.0)], 8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_share_of_its_limit(order):
    limits = {"mcon": 0.36, "via": 0.29}
    rows = [("a", "mcon", 4, 0.30), ("b", "via", 4, 0.25)][::order]
    # 0.30 mA is the larger current, but 0.25 of 0.29 is the larger share
    assert wiring.worst(rows, limits)[0] == "b"


@pytest.mark.parametrize("order", [1, -1])
def test_pair_current_is_the_largest_over_the_corners(tmp_path, order):
    logs = [log(tmp_path, "tt", "headroom_mv = 1018\npair_ma = 6.3007\n"),
            log(tmp_path, "ff_cold", "pair_ma = 8.2146\nsleep_ua = 0.0001\n")][::order]
    assert wiring.pair_current_ma(logs) == pytest.approx(8.2146)


@pytest.mark.parametrize("text", ["", "pair_ma = \n", "pair_ma = nan\n", "pair_ma = -6.3\n", "pair_ma = six\n"])
def test_garbled_log_fails(tmp_path, text):
    with pytest.raises(ValueError):
        wiring.pair_current_ma([log(tmp_path, "tt", text)])


def test_no_log_fails():
    with pytest.raises(ValueError):
        wiring.pair_current_ma([])


def test_cut_limits_from_the_lef(tmp_path):
    path = tmp_path / "tech.tlef"
    path.write_text(TLEF)
    assert wiring.cut_limits(path) == {"mcon": pytest.approx(0.36), "via": pytest.approx(0.29)}


def test_lef_without_cut_currents_fails(tmp_path):
    path = tmp_path / "tech.tlef"
    path.write_text(TLEF.replace("DCCURRENTDENSITY", "RESISTANCE"))
    with pytest.raises(ValueError):
        wiring.cut_limits(path)


def test_every_drawn_path_has_cuts():
    cell = wiring.tia_pair.build()
    for copy in "AB":
        for name, layer, box, branch, share in wiring.tia_pair.current_paths(copy):
            assert wiring.count_cuts(cell, layer, box) > 0, (copy, name)


def test_missing_log_fails_and_prints_no_figure(tmp_path):
    netlist = write(tmp_path, NETLIST)
    tlef = tmp_path / "tech.tlef"
    tlef.write_text(TLEF)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "wiring.py"), str(netlist), "--tlef", str(tlef),
                             "--log", str(tmp_path / "none.log")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "worst_ma_per_cut" not in result.stdout
