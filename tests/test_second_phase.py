import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import modes  # noqa: E402
import receiver  # noqa: E402

PHOTODIODE_F = 0.3e-12
TABLE_HZ = [1e5, 1e6, 10e6, 100e6, 400e6, 1e9]
IPH_UA = [0, 2, 10, 100, 500]


def constant(value):
    return modes.stored_curve(np.full(len(TABLE_HZ), value, dtype=complex))


def capacitor(farads):
    return modes.stored_curve(2j * math.pi * np.array(TABLE_HZ) * farads)


def tia(r_f_ohm=2000.0, c_in_f=0.2e-12):
    return {"gm_s": 0.1, "f_cascode_hz": 1e15, "r_load_ohm": 1000.0, "c_out_f": 0.0, "g_in_s": 0.0,
            "c_in_f": c_in_f, "c_io_f": 0.0, "r_f_ohm": r_f_ohm, "c_f_f": 0.0, "c_in_replica_f": c_in_f + PHOTODIODE_F,
            "noise_amp_a2_hz": 0.0, "noise_amp_corner_hz": 0.0}


def loop(k_s=1.0):
    return {"k_s": k_s, "f_integrator_hz": 10.0, "f_second_pole_hz": 1e15, "t_zero_s": 0.0, "k_fast_s": 0.0, "f_fast_hz": 1e15, "g_sink_s": 0.0, "c_sink_f": 0.0, "g_pedestal_s": 0.0,
            "c_pedestal_f": 0.0, "noise_sink_a2_hz": 0.0, "noise_sink_corner_hz": 0.0,
            "noise_pedestal_a2_hz": 0.0, "noise_pedestal_corner_hz": 0.0}


def record():
    """A short lossless line, a flat amplifier, a driver of gain -1 with one pole at 5 GHz, and a replica whose gate carries
    exactly the photodiode's capacitance more than the main gate, so that both copies are alike."""
    return {
        "corner": {"name": "test", "temp_c": 27.0},
        "photodiode": {"c_f": PHOTODIODE_F},
        "line": {"nodes": ["in", "out"], "shunt_f": {},
                 "links": [{"from": "in", "to": "out", "bridge_f": 0.0,
                            "coils": [{"name": "l1", "l_h": 1e-15, "r_ohm": 0.0, "c_wind_f": 0.0}]}]},
        "tia": tia(),
        "driver": {"gain": -1.0, "f_pole1_hz": 5e9, "f_pole2_hz": 1e16, "g_in_s": 0.0, "c_in_f": 0.0,
                   "noise_v2_hz": 0.0, "noise_corner_hz": 0.0},
        "loop": loop(),
        "offset": {"pairs": [{"block": "tia_pair", "device": "input", "path": "forward", "model": "nfet",
                               "area_um2": 10.0, "avt_v_um": 5e-3, "gain_to_output": 2.0}]},
        "high": {"tia": tia(r_f_ohm=500.0), "loops": {"100": loop(2.0), "500": loop(1.0)}},
        "rssi": {"iph_ua": list(IPH_UA), "rssi_ua": list(IPH_UA)},
        "supply": {"freq_hz": list(TABLE_HZ), "pdbias_per_vdd": constant(0.1),
                   "pair_vdd": {pin: constant(0.0) for pin in modes.PAIR_PINS},
                   "pair_pdbias": {pin: constant(0.0) for pin in modes.PAIR_PINS},
                   "loop_vdd": {pin: constant(0.0) for pin in modes.LOOP_PINS}},
    }


PSRR_HZ = np.array(modes.PSRR_FREQUENCIES_HZ)


# HIGH MODE
def test_fit_of_a_gain_step_across_rf_gives_the_parallel_value():
    r_f, r_step, c_f, c_in, c_rep, c_io = 2000.0, 600.0, 20e-15, 150e-15, 450e-15, 5e-15
    freq = np.logspace(6, 10, 81)
    s = 2j * math.pi * freq
    feedback = 1 / r_f + 1 / r_step + s * c_f
    y21 = 0.03 / (1 + s / (2 * math.pi * 30e9)) - s * c_io
    fitted = bench.fit_tia(freq, s * c_in, y21, -s * c_io, feedback + 1 / 300.0, feedback,
                           s * c_rep, feedback + s * 10e-15, feedback + s * 10e-15, feedback)
    assert fitted["r_f_ohm"] == pytest.approx(r_f * r_step / (r_f + r_step), rel=1e-6, abs=0)
    assert fitted["c_f_f"] == pytest.approx(c_f, rel=1e-6, abs=0)
    assert fitted["r_load_ohm"] == pytest.approx(300.0, rel=1e-6, abs=0)
    assert fitted["c_in_f"] == pytest.approx(c_in + 10e-15, rel=1e-6, abs=0)


def test_high_mode_transimpedance_follows_its_own_feedback():
    gm, load = 0.1, 1e-3
    for r_f, figures in [(2000.0, receiver.Receiver(record()).figures()),
                         (500.0, modes.high_figures(record())["100"])]:
        feedback = 1 / r_f
        zt = (gm - feedback) / (feedback * (load + gm))
        assert 10 ** (figures["zt_dbohm"] / 20) == pytest.approx(zt, rel=1e-3, abs=0)


def test_high_mode_takes_the_loop_of_its_current():
    # the low cutoff follows k Zt f_i, so halving k halves it
    high = modes.high_figures(record())
    assert high["100"]["f_low_khz"] / high["500"]["f_low_khz"] == pytest.approx(2.0, rel=0.02, abs=0)



# HIGH-MODE CURVE
CURVE_HZ = np.logspace(3, 10, 281)


def own_curves(base=None, scales=(1.0, 1.0)):
    """The model's own high-mode |Zt| at each current, each scaled."""
    base = base or record()
    return {current: (CURVE_HZ, scale * np.abs(receiver.Receiver(modes.high_record(base, current))
                                               .transimpedance(CURVE_HZ)))
            for current, scale in zip(modes.HIGH_CURRENTS_UA, scales)}


@pytest.mark.parametrize("scales, expected", [((2.0, 1.0), (-20 * math.log10(2), 0.0)),
                                              ((1.0, 0.5), (0.0, 20 * math.log10(2)))])
def test_high_curve_error_is_signed_and_named_by_current(scales, expected):
    printed = modes.high_curve_errors(record(), own_curves(scales=scales))
    for current, worst in zip(modes.HIGH_CURRENTS_UA, expected):
        assert printed[f"model_high_zt_curve_worst_db_{current}ua"] == pytest.approx(worst, rel=0, abs=1e-9)
        assert printed[f"model_high_zt_curve_error_db_{current}ua"] == pytest.approx(abs(worst), rel=0, abs=1e-9)


def test_high_curve_error_says_where_in_megahertz():
    curves = own_curves()
    freq, zt = curves["500"]
    bumped = zt.copy()
    bumped[np.argmin(np.abs(freq - 1e9))] *= 10 ** (0.5 / 20)
    curves["500"] = (freq, bumped)
    printed = modes.high_curve_errors(record(), curves)
    assert printed["model_high_zt_curve_worst_db_500ua"] == pytest.approx(-0.5, rel=1e-9, abs=0)
    assert printed["model_high_zt_curve_worst_mhz_500ua"] == pytest.approx(1000.0, rel=0.01, abs=0)
    assert printed["model_high_zt_curve_error_db_100ua"] < 1e-9


def test_high_curve_takes_the_loop_of_its_current():
    # a loop 1000 times stronger at 500 uA lifts the low cutoff there to a few MHz
    changed = record()
    changed["high"]["loops"]["500"]["k_s"] = 1000.0
    curves = own_curves(changed)
    printed = modes.high_curve_errors(changed, curves)
    assert max(printed[f"model_high_zt_curve_error_db_{current}ua"] for current in modes.HIGH_CURRENTS_UA) < 1e-9
    swapped = modes.high_curve_errors(changed, {"100": curves["500"], "500": curves["100"]})
    assert swapped["model_high_zt_curve_error_db_100ua"] > 1
    assert swapped["model_high_zt_curve_error_db_500ua"] > 1


@pytest.mark.parametrize("change, message", [
    (lambda curves: curves.pop("500"), "no high-mode curve of the transistors at 500 uA"),
    (lambda curves: curves.update({"100": (CURVE_HZ[:80], curves["100"][1][:80])}), "fewer than 5 points"),
    (lambda curves: curves["100"][1].__setitem__(150, 0.0), "zero or not finite"),
])
def test_high_curve_missing_or_short_fails(change, message):
    curves = own_curves()
    change(curves)
    with pytest.raises(ValueError, match=message):
        modes.high_curve_errors(record(), curves)


# RSSI
def test_perfect_copy_has_no_error():
    assert all(error == 0 for error in modes.rssi_errors(record()).values())


def test_half_copy_loses_half_the_current():
    changed = record()
    changed["rssi"]["rssi_ua"] = [current / 2 for current in IPH_UA]
    errors = modes.rssi_errors(changed)
    assert [errors[current] for current in IPH_UA] == pytest.approx([-current / 2 for current in IPH_UA],
                                                                    rel=1e-12, abs=0)


def test_rssi_figures_are_named_by_current():
    changed = record()
    changed["rssi"]["rssi_ua"] = [current + 0.1 * index for index, current in enumerate(IPH_UA)]
    printed = modes.figures(changed)
    assert printed["model_rssi_error_ua_0ua"] == 0
    assert printed["model_rssi_error_ua_500ua"] == pytest.approx(0.4, rel=1e-9, abs=0)


# SUPPLY PATH
def test_pdbias_through_the_photodiode_acts_as_a_photocurrent():
    model = receiver.Receiver(record())
    expected = model.transimpedance(PSRR_HZ) * 0.1 * 2j * math.pi * PSRR_HZ * PHOTODIODE_F
    output = modes.supply_output(record(), PSRR_HZ)
    assert np.abs(output / expected - 1).max() < 1e-9


def test_twice_the_pdbias_ripple_is_six_db_less_rejection():
    changed = record()
    changed["supply"]["pdbias_per_vdd"] = constant(0.2)
    before, after = modes.supply_rejection(record()), modes.supply_rejection(changed)
    for freq in before:
        assert before[freq] - after[freq] == pytest.approx(20 * math.log10(2), rel=1e-9, abs=0)


def test_equal_paths_into_main_and_replica_reject_the_supply():
    alone = modes.supply_rejection(record())
    equal = record()
    equal["supply"]["pair_pdbias"]["rep_in"] = capacitor(PHOTODIODE_F)
    for pin in modes.PAIR_PINS:
        equal["supply"]["pair_vdd"][pin] = constant(1e-3 if pin.endswith("in") else 2e-3)
    rejected = modes.supply_rejection(equal)
    for freq in alone:
        assert rejected[freq] - alone[freq] > 120


def test_replica_path_alone_has_the_opposite_sign():
    main, replica = record(), record()
    main["supply"]["pair_vdd"]["out"] = constant(1e-3)
    replica["supply"]["pair_vdd"]["rep_out"] = constant(1e-3)
    main["supply"]["pdbias_per_vdd"] = replica["supply"]["pdbias_per_vdd"] = constant(0.0)
    ratio = modes.supply_output(replica, PSRR_HZ) / modes.supply_output(main, PSRR_HZ)
    assert np.abs(ratio + 1).max() < 1e-6


def test_loop_currents_enter_at_the_gates():
    through_pair, through_loop = record(), record()
    through_pair["supply"]["pair_vdd"]["in"] = constant(1e-6)
    through_loop["supply"]["loop_vdd"]["in"] = constant(1e-6)
    assert np.allclose(modes.supply_output(through_loop, PSRR_HZ), modes.supply_output(through_pair, PSRR_HZ),
                       rtol=1e-12, atol=0)
    through_loop["supply"]["loop_vdd"]["rep_in"] = constant(1e-6)
    through_loop["supply"]["pair_pdbias"]["rep_in"] = capacitor(PHOTODIODE_F)
    assert modes.supply_rejection(through_loop)[1e6] > modes.supply_rejection(through_pair)[1e6] + 60


def test_supply_block_rejection_is_read_from_its_curve():
    assert modes.pdbias_rejection(record())[100e6] == pytest.approx(20.0, rel=1e-12, abs=0)


def test_frequency_outside_the_curves_fails():
    with pytest.raises(ValueError, match="span"):
        modes.supply_output(record(), np.array([2e9]))


# RECORD
@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("rssi"), "no group rssi"),
    (lambda r: r.pop("supply"), "no group supply"),
    (lambda r: r["high"]["loops"].pop("500"), "no loop at 500 uA"),
    (lambda r: r["high"]["tia"].pop("gm_s"), "high mode at 100 uA: .*tia.gm_s"),
    (lambda r: r["high"]["loops"]["100"].update(k_s="fast"), "high mode at 100 uA: .*loop.k_s"),
    (lambda r: r["rssi"].update(rssi_ua=[1.0, 2.0]), "rssi.rssi_ua"),
    (lambda r: r["rssi"].update(rssi_ua=[0, 2, "10", 100, 500]), "rssi.rssi_ua"),
    (lambda r: r["rssi"].update(iph_ua=[0, -2, 10, 100, 500]), "negative"),
    (lambda r: r["supply"].update(freq_hz=TABLE_HZ[::-1]), "must rise"),
    (lambda r: r["supply"].update(pdbias_per_vdd=constant(0.1)[:-1]), "supply.pdbias_per_vdd"),
    (lambda r: r["supply"]["pair_vdd"].pop("rep_out"), "supply.pair_vdd.rep_out"),
    (lambda r: r["supply"]["pair_pdbias"]["in"][2].append(0.0), "supply.pair_pdbias.in"),
    (lambda r: r["supply"]["loop_vdd"]["rep_in"].__setitem__(0, [float("nan"), 0.0]), "loop_vdd.rep_in"),
    (lambda r: r["supply"].pop("loop_vdd"), "no loop_vdd"),
])
def test_garbled_record_fails(change, message):
    changed = copy.deepcopy(record())
    change(changed)
    with pytest.raises(ValueError, match=message):
        modes.check_record(changed)


def test_whole_record_passes():
    assert modes.check_record(record())


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "model_record.json"
    path.write_text(json.dumps(record()))
    assert modes.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) >= {"model_high_zt_dbohm_100ua", "model_high_bw_mhz_500ua", "model_rssi_error_ua_2ua",
                            "model_psrr_400mhz_db", "model_pdbias_rejection_1mhz_db"}


@pytest.mark.parametrize("text", ['{"corner": ', json.dumps({k: v for k, v in record().items() if k != "high"})])
def test_command_refuses_a_garbled_record(tmp_path, capsys, text):
    path = tmp_path / "model_record.json"
    path.write_text(text)
    assert modes.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("model: ")
    assert "Traceback" not in error


def test_command_refuses_a_missing_record(tmp_path, capsys):
    assert modes.main([str(tmp_path / "none.json")]) == 1
    assert capsys.readouterr().err.startswith("model: cannot read parameter record")


# BENCH STEPS
def fake_decks(monkeypatch, files):
    """run_deck that writes the given files in place of ngspice."""
    def run_deck(name, folder, header, netlist, params=None, source=None):
        for file, text in files.get(name, {}).items():
            (folder / file).write_text(text)
        return ""
    monkeypatch.setattr(bench, "run_deck", run_deck)


def curve_text(count):
    return "\n".join(" ".join(f"{value:.6e}" for value in [f, 1e-3, 1e-4] * count) for f in np.logspace(5, 9, 20))


def test_bench_refuses_an_rssi_current_not_printed(tmp_path, monkeypatch):
    fake_decks(monkeypatch, {"supply": {"supply_rssi.txt": "rssi_0ua = 0\nrssi_2ua = 2\nrssi_10ua = 10\n"
                                                           "rssi_100ua = 100\n", "supply_ac.txt": curve_text(1)}})
    with pytest.raises(bench.BenchError, match="supply printed no rssi_500ua"):
        bench.supply_record(tmp_path, "header", "netlist")


def test_bench_refuses_supply_decks_on_different_sweeps(tmp_path, monkeypatch):
    rssi = "\n".join(f"rssi_{current}ua = {current}" for current in IPH_UA)
    fake_decks(monkeypatch, {"supply": {"supply_rssi.txt": rssi, "supply_ac.txt": curve_text(1)},
                             "pair_supply": {"pair_supply.txt": curve_text(8)},
                             "loop_supply": {"loop_supply.txt": curve_text(2).replace("1.000000e+09", "2.000000e+09")}})
    with pytest.raises(bench.BenchError, match="different frequencies"):
        bench.supply_record(tmp_path, "header", "netlist")


def test_bench_record_of_the_supply_passes_the_model_check(tmp_path, monkeypatch):
    rssi = "\n".join(f"rssi_{current}ua = {current}" for current in IPH_UA)
    fake_decks(monkeypatch, {"supply": {"supply_rssi.txt": rssi, "supply_ac.txt": curve_text(1)},
                             "pair_supply": {"pair_supply.txt": curve_text(8)},
                             "loop_supply": {"loop_supply.txt": curve_text(2)}})
    changed = record() | bench.supply_record(tmp_path, "header", "netlist")
    assert modes.check_record(json.loads(json.dumps(changed)))


@pytest.mark.parametrize("log, message", [
    ("in_rms_na = 170.6\n", None),
    ("noise: no such plot\n", "receiver noise: the log prints in_rms_na 0 times"),
    ("in_rms_na = 170.6\nin_rms_na = 171.0\n", "2 times"),
])
def test_bench_reads_the_noise_deck_once(tmp_path, monkeypatch, log, message):
    monkeypatch.setattr(bench, "run_deck", lambda *args, **keywords: log)
    if message is None:
        assert bench.noise_figure(tmp_path, "header", "netlist") == pytest.approx(170.6, rel=1e-12, abs=0)
    else:
        with pytest.raises(bench.BenchError, match=message):
            bench.noise_figure(tmp_path, "header", "netlist")


@pytest.mark.parametrize("operating, message", [
    ("sink_ua = 210\nped_ua = 113\nhold_na = 25\nhigh_v = 1.8\nvdd_v = 1.8\n", "hold carries 25"),
    ("sink_ua = 210\nped_ua = 113\nhold_na = 0.01\nhigh_v = 0.9\nvdd_v = 1.8\n", "not set"),
    ("sink_ua = 210\nped_ua = 113\nhigh_v = 1.8\nvdd_v = 1.8\n", "hold carries None"),
])
def test_bench_refuses_a_high_mode_loop_off_its_mode(tmp_path, monkeypatch, operating, message):
    freq = np.logspace(6, 10, 81)
    s = 2j * math.pi * freq
    feedback = 1 / 500.0 + s * 20e-15
    pair_y = np.column_stack([part for column in (
        s * 150e-15, 0.03 / (1 + s / 2e11) - s * 5e-15, -s * 5e-15, feedback + 1 / 300.0, feedback, s * 450e-15,
        feedback + s * 10e-15, feedback + s * 10e-15, feedback) for part in (freq, column.real, column.imag)])
    noise = "\n".join(f"{f:.6e} {3e-11:.6e}" for f in np.logspace(6, 9, 31))
    files = {"pair_high": {"pair_high_y.txt": "\n".join(" ".join(f"{v:.9e}" for v in row) for row in pair_y),
                           "pair_high_noise.txt": noise,
                           "pair_high_op.txt": "tia_in_dc = 0.78\ntia_out_dc = 0.78\nrep_out_dc = 0.78\n"}}
    files |= {f"loop_high_{current}ua": {"loop_high_op.txt": operating, "loop_high_ac.txt": curve_text(3),
                                         "loop_high_sink_noise.txt": noise, "loop_high_ped_noise.txt": noise}
              for current in modes.HIGH_CURRENTS_UA}
    fake_decks(monkeypatch, files)
    with pytest.raises(bench.BenchError, match=message):
        bench.high_mode_record(tmp_path, "header", "netlist", 27.0)


def test_replica_gate_holds_the_pedestal_with_its_branch():
    base = record()
    base["loop"] |= {"g_pedestal_s": 2e-6, "c_pedestal_f": 14e-15, "c_pedestal_branch_f": 68e-15,
                     "tau_pedestal_s": 23e-12}
    s = 2j * math.pi * np.array([1e9])
    gate = modes.replica_nodes(s, base)[0, 0]
    y11 = receiver.tia_admittances(s, base["tia"])[0]
    expected = (y11 + s * (base["tia"]["c_in_replica_f"] - base["tia"]["c_in_f"])
                + 2e-6 + s * 14e-15 + s * 68e-15 / (1 + s * 23e-12))
    assert gate[0] == pytest.approx(expected[0], rel=1e-12, abs=0)


# HIGH-MODE AC DECK
HIGH_LOG = "zt_dbohm = 55.88\nstep_db = 12.2\npeaking_db = 0\nbw_mhz = 1796\n"


def curve_file(value):
    return "frequency zt\n" + "\n".join(f" {f:.8e}  {value:.8e}" for f in CURVE_HZ) + "\n"


def fake_ac_high(monkeypatch, logs, curves):
    """run_deck that answers the high-mode ac deck at each current with its log and, where given, its curve."""
    def run_deck(name, folder, header, netlist, params=None, source=None):
        current = f"{params['iph_ua']:g}"
        assert source.name == "ac_high.sp" and name == f"receiver_ac_high_{current}ua"
        if curves.get(current) is not None:
            (folder / "zt_high_curve.txt").write_text(curves[current])
        return logs[current]
    monkeypatch.setattr(bench, "run_deck", run_deck)


def test_bench_keeps_each_currents_curve(tmp_path, monkeypatch):
    fake_ac_high(monkeypatch, {"100": HIGH_LOG, "500": HIGH_LOG}, {"100": curve_file(620.0), "500": curve_file(600.0)})
    curves = bench.high_curves(tmp_path, "header", "netlist")
    assert set(curves) == set(modes.HIGH_CURRENTS_UA)
    assert np.all(curves["100"][1] == 620.0) and np.all(curves["500"][1] == 600.0)
    assert np.all(curves["500"][0] == pytest.approx(CURVE_HZ, rel=1e-8, abs=0))


@pytest.mark.parametrize("logs, curves, message", [
    ({"100": HIGH_LOG, "500": "ac_high: the operating point is not the high mode's (hold 25 nA, flag at vdd)\n"},
     {"100": curve_file(620.0), "500": curve_file(600.0)}, "receiver_ac_high_500ua: ac_high: the operating point"),
    ({"100": "", "500": HIGH_LOG}, {"100": curve_file(620.0), "500": curve_file(600.0)},
     "receiver_ac_high_100ua: the log prints zt_dbohm 0 times"),
    ({"100": HIGH_LOG, "500": HIGH_LOG}, {"100": curve_file(620.0), "500": None},
     "receiver_ac_high_500ua: .*zt_high_curve"),
    ({"100": HIGH_LOG, "500": HIGH_LOG}, {"100": curve_file(620.0), "500": curve_file(-600.0)},
     "receiver_ac_high_500ua: .*magnitude be positive"),
])
def test_bench_refuses_a_high_mode_curve_it_cannot_trust(tmp_path, monkeypatch, logs, curves, message):
    fake_ac_high(monkeypatch, logs, curves)
    with pytest.raises(bench.BenchError, match=message):
        bench.high_curves(tmp_path, "header", "netlist")


def test_bench_never_reads_an_old_curve(tmp_path, monkeypatch):
    (tmp_path / "zt_high_curve.txt").write_text(curve_file(600.0))
    fake_ac_high(monkeypatch, {"100": HIGH_LOG, "500": HIGH_LOG}, {"100": None, "500": curve_file(600.0)})
    with pytest.raises(bench.BenchError, match="receiver_ac_high_100ua"):
        bench.high_curves(tmp_path, "header", "netlist")
