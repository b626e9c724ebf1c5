"""Tests of the SNEL loop model."""

import math
import os
import tomllib

import numpy as np
import pytest

from snel import model, report
from snel.sweep import SweepError

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.logspace(0, 10, 4001)


def poles_case(name):
    with open(os.path.join(CASES, "model_poles.toml"), "rb") as handle:
        case = tomllib.load(handle)[name]
    return case["gain"], [2 * math.pi * pole for pole in case["poles_hz"]]


def response(gain, poles, frequency):
    s = 2j * math.pi * np.asarray(frequency)
    value = gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / pole)
    return value


def test_one_pole_crossing():
    gain, (pole,) = poles_case("one_pole")
    ugf, margin = model.crossing(FREQUENCY, response(gain, [pole], FREQUENCY))
    print(f"one pole: {ugf:.4g} Hz, {margin:.3f} deg")
    assert ugf == pytest.approx(pole * math.sqrt(gain**2 - 1) / (2 * math.pi), rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(gain**2 - 1))), abs=0.05)


def test_two_pole_crossing():
    gain, (first, second) = poles_case("two_pole")

    # Solve (1 + x/p1^2)(1 + x/p2^2) = A^2 for x = w^2
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(omega / first) + math.atan(omega / second))
    ugf, margin = model.crossing(FREQUENCY, response(gain, [first, second], FREQUENCY))
    print(f"two poles: {ugf:.4g} Hz, {margin:.3f} deg, expected {expected:.3f} deg")
    assert ugf == pytest.approx(omega / (2 * math.pi), rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)
    assert 30 < expected < 70


def test_three_pole_crossing():
    gain, poles = poles_case("three_pole")

    # Find the crossover by bisection on the closed-form magnitude
    low, high = poles[0], poles[-1] * 10
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.prod(math.hypot(1, middle / pole) for pole in poles)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    expected = 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles)
    ugf, margin = model.crossing(FREQUENCY, response(gain, poles, FREQUENCY))
    print(f"three poles: {ugf:.4g} Hz, {margin:.3f} deg, expected {expected:.3f} deg")
    assert ugf == pytest.approx(low / (2 * math.pi), rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)


def test_no_crossing_fails():
    with pytest.raises(model.ModelError, match="never falls through 0 dB"):
        model.crossing(FREQUENCY, 0.5 * response(1.0, [1e3], FREQUENCY))


def test_nodal_loop_matches_two_stages():
    params = model.read_params(os.path.join(CASES, "model_two_stage.txt"))

    # beta gm_a Ro_a / (1 + s Ro_a C_a) times gm_p Ro_p / (1 + s Ro_p C_out)
    gain = 0.5 * 1e-4 * 1e7 * 1e-2 * 1e3
    poles = [1e-7 / 1e-11, 1e-3 / 1e-11]
    frequency = np.logspace(0, 9, 181)
    computed = model.loop_gain(params, frequency)
    expected = response(gain, poles, frequency)
    print(f"two stages: dc gain {abs(computed[0]):.5g}, expected {gain:.5g}")
    assert np.allclose(computed, expected, rtol=2e-3)

    figures, _ = model.predict(params, frequency)
    expected_ugf, expected_margin = model.crossing(frequency, expected)
    assert figures["pm_deg"] == pytest.approx(expected_margin, abs=0.1)
    assert figures["ugf_hz"] == pytest.approx(expected_ugf, rel=2e-3)


def test_supply_gain_matches_two_stages():
    params = model.read_params(os.path.join(CASES, "model_two_stage.txt"))
    frequency = np.array([1e2, 1e4, 1e6])
    s = 2j * math.pi * frequency

    # vout/vsupply = -y_supply / (Y_out (1 + L))
    output = 1e-3 + s * 1e-11
    loop = 0.5 * 1e-4 * 1e-2 / ((1e-7 + s * 1e-11) * output)
    expected = 0.0101 / (output * (1 + loop))
    assert np.allclose(model.supply_gain(params, frequency), expected, rtol=2e-3)


def test_singularities_follow_their_formulas():
    params = model.read_params(os.path.join(CASES, "model_two_stage.txt"))
    poles = model.singularities(params)
    gm_p, ro_p, ro_a, cc, cout = 1e-2, 1e3, 1e7, 1e-18, 1e-11
    assert poles["p1_hz"] == pytest.approx(1 / (2 * math.pi * gm_p * ro_p * ro_a * cc))
    assert poles["p2_hz"] == pytest.approx(gm_p / (2 * math.pi * cout))
    assert poles["p3_hz"] == pytest.approx(1.0 / (2 * math.pi * 1e-15))
    assert poles["z_hz"] == pytest.approx(gm_p / (2 * math.pi * cc))


def test_static_output_follows_divider_and_offset():
    params = model.read_params(os.path.join(CASES, "model_two_stage.txt"))
    assert model.static_output(params) == pytest.approx(1.2)

    # 1 nA out of balance over 100 uS is 10 uV at fb, 20 uV at the output
    params["ota.i0"] = 1e-9
    assert model.static_output(params) == pytest.approx(1.2 + 2e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_in_both_orders(order):
    runs = [{"corner": "tt", "figures": {"pm_deg": 65.9, "pm_error_deg": 0.34}},
            {"corner": "ff_hot", "figures": {"pm_deg": 58.2, "pm_error_deg": 0.20}},
            {"corner": "fs_hot", "figures": {"pm_deg": 62.8, "pm_error_deg": 0.36}}][::order]
    assert report.worst_run(runs, "pm_deg", low=45)["corner"] == "ff_hot"
    assert report.worst_run(runs, "pm_error_deg", high=5)["corner"] == "fs_hot"


def test_worst_run_of_nothing_fails():
    with pytest.raises(SweepError):
        report.worst_run([], "pm_deg", low=45)


def test_missing_file_fails():
    with pytest.raises(model.ModelError, match="cannot read operating-point file"):
        model.read_params(os.path.join(CASES, "op_missing.txt"))


def test_empty_file_fails():
    with pytest.raises(model.ModelError, match="is empty"):
        model.read_params(os.path.join(CASES, "op_empty.txt"))


def test_garbled_file_fails():
    with pytest.raises(model.ModelError, match="line 3: expected 'name = number'"):
        model.read_params(os.path.join(CASES, "op_garbled.txt"))


def test_incomplete_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("cc = 3e-12\nota.i0 = 5e-9\n")
    with pytest.raises(model.ModelError, match="lacks"):
        model.read_params(str(path))
