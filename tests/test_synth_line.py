import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import synth_line  # noqa: E402

FREQ = np.logspace(6, 10, 200)
Z_IN = np.full(FREQ.shape, 250.0 + 0j)
Z_T = np.full(FREQ.shape, -1800.0 + 0j)


def test_vanishing_line_is_the_photodiode_and_windings_across_z_in():
    # with no inductance every shunt capacitor sits on the TIA input
    values = [1e-15, 0.0, 0.0, 1e-15, 0.0, 1e-15, 0.0, 0.0]
    shunt = synth_line.PHOTODIODE_F + 6 * synth_line.WINDING_F
    expected = Z_T / (1 + 1j * 2 * math.pi * FREQ * shunt * Z_IN)
    assert np.allclose(synth_line.response(values, FREQ, Z_IN, Z_T), expected, rtol=1e-6)


def test_coil_loss_is_q_of_8_at_1ghz():
    z = synth_line.coil(np.array([2 * math.pi * 1e9]), 10e-9)
    assert z.imag[0] / z.real[0] == pytest.approx(8.0)


def test_long_arm_is_split_into_spirals():
    assert synth_line.series_count(18e-9) == 1
    assert synth_line.series_count(30e-9) == 2
    assert synth_line.series_count(40e-9) == 2
    assert synth_line.series_count(41e-9) == 3


def test_bandwidth_of_a_single_pole():
    # photodiode and windings against 250 ohm: one pole at 1/(2 pi R C)
    values = [1e-15, 0.0, 0.0, 1e-15, 0.0, 1e-15, 0.0, 0.0]
    pole = 1 / (2 * math.pi * 250 * (synth_line.PHOTODIODE_F + 6 * synth_line.WINDING_F))
    freq = np.logspace(6, 10, 4000)
    result = synth_line.figures(values, freq, np.full(freq.shape, 250.0 + 0j), np.full(freq.shape, 1800.0 + 0j))
    assert result["bw_hz"] == pytest.approx(pole, rel=0.01)


def test_image_figures_of_the_middle_section():
    z0, cutoff = synth_line.image_figures([0, 0, 0.5e-12, 20e-9, 0.5e-12, 0, 0, 0])
    assert z0 == pytest.approx(200.0)
    assert cutoff == pytest.approx(1 / (math.pi * math.sqrt(20e-9 * 0.5e-12)))


@pytest.mark.parametrize("content", ["", "1 2 3\n", "1 2 3 4 5 6 7 x\n" * 20])
def test_garbled_input_fails(tmp_path, content):
    path = tmp_path / "zin.txt"
    path.write_text(content)
    with pytest.raises(ValueError):
        synth_line.read_tia(path)


def test_missing_input_fails(tmp_path):
    with pytest.raises(ValueError):
        synth_line.read_tia(tmp_path / "none.txt")


def test_end_m_against_a_cutoff():
    # pole at twice the cutoff gives m = sqrt(3)/2
    inductance, cutoff = 10e-9, 2e9
    bridge = 1 / ((2 * math.pi * 2 * cutoff) ** 2 * inductance)
    assert synth_line.end_m(inductance, bridge, cutoff) == pytest.approx(math.sqrt(3) / 2, rel=1e-9, abs=0)
    assert synth_line.end_m(inductance, 0.0, cutoff) == 1.0


def test_plain_end_costs_more_than_an_m_derived_one():
    freq = np.logspace(6, 10, 401)
    z_in = 250.0 + 0 * freq
    z_t = 2000.0 + 0 * freq
    values = [10e-9, 0.0, 0.3e-12, 10e-9, 0.3e-12, 10e-9, 0.0, 0.05e-12]
    cutoff = synth_line.figures(values, freq, z_in, z_t)["bw_hz"]
    plain = synth_line.cost(values, freq, z_in, z_t)
    bridge = 1 / ((2 * math.pi * 2 * cutoff) ** 2 * 10e-9)
    derived = list(values)
    derived[1] = derived[6] = bridge
    base = -synth_line.figures(values, freq, z_in, z_t)["bw_hz"] / 1e9
    with_bridges = -synth_line.figures(derived, freq, z_in, z_t)["bw_hz"] / 1e9
    # each plain end is charged 10 x (1 - 0.9) = 1, which no bridge change of the bandwidth outweighs here
    assert plain - base > 1.99
    assert synth_line.cost(derived, freq, z_in, z_t) - with_bridges < plain - base
