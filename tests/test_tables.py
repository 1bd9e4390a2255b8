import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import tables  # noqa: E402

SCRIPT = ROOT / "doc" / "tables.py"


def write_values(spec, figures):
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f'{row},"{where}",{value},u,schematic' for row, where, value in figures]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def every_row(overrides=()):
    figures = []
    for _, _, row, _, _ in tables.CHARACTERISTICS:
        for index, corner in enumerate(tables.ALL_CORNERS):
            figures.append((row, corner, 10.0 + index))
    return [figure for figure in figures if figure[0] not in dict.fromkeys(r for r, _, _ in overrides)] + list(overrides)


def datasheet(path, names=("characteristics",)):
    text = "Title\n=====\n\n"
    for name in names:
        text += f"{tables.BEGIN.format(name=name)}\n\nold\n\n{tables.END}\n\nAfter {name}.\n\n"
    path.write_text(text)
    return path


def run(spec, sheet, *only):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec), "--datasheet", str(sheet), "--only", *only],
                          capture_output=True, text=True, timeout=60)


def cells(text, parameter):
    lines = text.splitlines()
    start = lines.index(f"   * - {parameter}")
    return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start + 1:start + 6]]


def test_least_typical_greatest_over_the_five_corners(tmp_path):
    overrides = [("bandwidth", "tt", 1700.0), ("bandwidth", "ss_hot", 1500.4), ("bandwidth", "ss_cold", 1900.0),
                 ("bandwidth", "ff_hot", 2100.6), ("bandwidth", "ff_cold", 1800.0),
                 ("bandwidth", "ss_hot_poly_low", 900.0)]
    write_values(tmp_path / "spec", every_row(overrides))
    sheet = datasheet(tmp_path / "sheet.rst")
    result = run(tmp_path / "spec", sheet, "characteristics")
    assert result.returncode == 0, result.stderr
    text = sheet.read_text()
    # the crossing corner is not one of the five
    assert cells(text, "-3 dB bandwidth")[1:4] == ["1500", "1700", "2101"]
    assert "old" not in text and "After characteristics." in text


def test_worst_is_found_in_either_order(tmp_path):
    for first, second in ((-2.5, 3.5), (3.5, -2.5)):
        overrides = [("offset", "tt, 3sigma of 30 samples", first), ("offset", "tt, 3sigma of 30 samples", second)]
        overrides += [("offset", f"{corner}, 3sigma of 30 samples", 0.0) for corner in tables.CORNERS[1:]]
        write_values(tmp_path / "spec", every_row(overrides))
        sheet = datasheet(tmp_path / "sheet.rst")
        assert run(tmp_path / "spec", sheet, "characteristics").returncode == 0
        # two figures at tt leave Typ empty
        assert cells(sheet.read_text(), "Output offset after cancellation")[1:4] == ["-2.5", "", "3.5"]


def test_row_of_one_corner(tmp_path):
    overrides = [("noise", "ss_hot", 177.4), ("power", "tt", 23.1)]
    write_values(tmp_path / "spec", every_row(overrides))
    sheet = datasheet(tmp_path / "sheet.rst")
    assert run(tmp_path / "spec", sheet, "characteristics").returncode == 0
    text = sheet.read_text()
    assert cells(text, "Input-referred noise current") == ["10 kHz to 1 GHz, ss_hot", "", "", "177", "nA rms"]
    assert cells(text, "Supply power")[1:4] == ["", "23.1", ""]


def test_model_table_reads_each_corner_log(tmp_path):
    write_values(tmp_path / "spec", every_row())
    for index, corner in enumerate(tables.ALL_CORNERS):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(f"{name} = {100 + index}\n" for _, name, _ in tables.MODEL_COLUMNS))
    sheet = datasheet(tmp_path / "sheet.rst", ("model",))
    result = run(tmp_path / "spec", sheet, "model")
    assert result.returncode == 0, result.stderr
    assert cells(sheet.read_text(), "ff_cold")[0] == "104"


def test_missing_row_fails(tmp_path):
    write_values(tmp_path / "spec", [figure for figure in every_row() if figure[0] != "wakeup"])
    sheet = datasheet(tmp_path / "sheet.rst")
    result = run(tmp_path / "spec", sheet, "characteristics")
    assert result.returncode != 0
    assert "row wakeup has no figure" in result.stderr
    assert "old" in sheet.read_text()


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path / "spec", every_row([("power", "tt", "2x.1")]))
    result = run(tmp_path / "spec", datasheet(tmp_path / "sheet.rst"), "characteristics")
    assert result.returncode != 0
    assert "not a number for power" in result.stderr


def test_missing_log_and_missing_figure_fail(tmp_path):
    write_values(tmp_path / "spec", every_row())
    sheet = datasheet(tmp_path / "sheet.rst", ("model",))
    result = run(tmp_path / "spec", sheet, "model")
    assert result.returncode != 0 and "cannot read" in result.stderr
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("model bench: ngspice failed\n")
    result = run(tmp_path / "spec", sheet, "model")
    assert result.returncode != 0 and "no transistor_bw_mhz printed" in result.stderr


def test_datasheet_without_its_region_fails(tmp_path):
    write_values(tmp_path / "spec", every_row())
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("no markers\n")
    result = run(tmp_path / "spec", sheet, "characteristics")
    assert result.returncode != 0
    assert "no single region for characteristics" in result.stderr


@pytest.mark.parametrize("where, corner", [("tt", "tt"), ("ss_hot iph_ua=10.0", "ss_hot"),
                                           ("ff_cold, 3sigma of 30 samples", "ff_cold")])
def test_corner_of(where, corner):
    assert tables.corner_of(where) == corner


def test_compliance_from_the_plot_runs(tmp_path):
    write_values(tmp_path / "spec", every_row())
    for index, corner in enumerate(tables.CORNERS):
        folder = tmp_path / "plots" / "rssi_compliance" / "spec" / "rssi_compliance" / f"{corner}_iph_ua_500.0"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"compliance_v = {1.5 + index / 100}\n")
    sheet = datasheet(tmp_path / "sheet.rst", ("compliance",))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "spec"), "--datasheet", str(sheet),
                             "--plots", str(tmp_path / "plots"), "--only", "compliance"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert cells(sheet.read_text(), "rssi compliance at 500 uA, V") == ["1.50", "1.51", "1.52", "1.53", "1.54"]


def write_log(spec, bench, folder, lines, name="run.log"):
    path = spec / bench / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text("".join(f"{key} = {value}\n" for key, value in lines.items()))


def second_phase_runs(spec):
    figures = []
    for index, corner in enumerate(tables.ALL_CORNERS):
        figures.append(("supply_rejection", corner, 27.0 + index))
        for current in (100, 500):
            figures.append(("range_low_cutoff", f"{corner} iph_ua={current}", 400.0 + current + index))
        model = {f"model_rssi_error_ua_{current}ua": 0.01 * current for current in (10, 500)}
        model |= {"model_psrr_100mhz_db": 28.0 + index, "model_psrr_400mhz_db": 16.0}
        model |= {f"model_high_{name}_{current}ua": value + current
                  for current in (100, 500) for name, value in (("zt_dbohm", 50.0), ("f_low_khz", 300.0),
                                                                ("bw_mhz", 1900.0))}
        write_log(spec, "model", corner, model, "command.log")
        for current in (10, 500):
            write_log(spec, "rssi", f"{corner}_iph_ua_{current}", {"rssi_error_ua": -0.02 * current})
        write_log(spec, "psrr", corner, {"psrr_400mhz_db": 15.5})
        for current in (100, 500):
            write_log(spec, "range", f"{corner}_iph_ua_{current}", {"zt_dbohm": 51.0 + current})
    write_values(spec, every_row(figures))


def test_second_phase_beside_its_benches(tmp_path):
    second_phase_runs(tmp_path / "spec")
    sheet = datasheet(tmp_path / "sheet.rst", ("second_phase", "high_mode"))
    result = run(tmp_path / "spec", sheet, "second_phase", "high_mode")
    assert result.returncode == 0, result.stderr
    text = sheet.read_text()
    lines = text.splitlines()
    ff_cold = lines.index("   * - ff_cold")
    assert [line.split("- ")[1] for line in lines[ff_cold + 1:ff_cold + 9]] == \
        ["0.10", "-0.20", "5.00", "-10.00", "32.0", "31.0", "16.0", "15.5"]
    ff_cold = lines.index("   * - ff_cold", ff_cold + 1)
    assert [line.split("- ")[1] for line in lines[ff_cold + 1:ff_cold + 6]] == ["150.0", "151.0", "400", "504", "2000"]


def test_second_phase_without_its_range_run_fails(tmp_path):
    second_phase_runs(tmp_path / "spec")
    (tmp_path / "spec" / "range" / "ss_cold_iph_ua_500" / "run.log").unlink()
    result = run(tmp_path / "spec", datasheet(tmp_path / "sheet.rst", ("high_mode",)), "high_mode")
    assert result.returncode != 0
    assert "ss_cold_iph_ua_500" in result.stderr
