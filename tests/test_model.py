"""Tests of the SNEL loop model."""

import math
import os
import tomllib

import numpy as np
import pytest

from snel import blocks, model, report

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.logspace(0, 10, 4001)


def two_stage():
    return model.read_params(os.path.join(CASES, "model_two_stage.txt"))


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
    params = two_stage()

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
    params = two_stage()
    frequency = np.array([1e2, 1e4, 1e6])
    s = 2j * math.pi * frequency

    # vout/vsupply = -y_supply / (Y_out (1 + L))
    output = 1e-3 + s * 1e-11
    loop = 0.5 * 1e-4 * 1e-2 / ((1e-7 + s * 1e-11) * output)
    expected = 0.0101 / (output * (1 + loop))
    assert np.allclose(model.supply_gain(params, frequency), expected, rtol=2e-3)


def test_matched_injection_cancels_supply_path():
    params = two_stage()
    plain = model.supply_gain(params, [1e6])[0]

    # Inject 1.01 S into the 1 S gate above 10 kHz, so the 10 mS pass gate cancels its 10.1 mS supply term
    params["buffer.filter_hz"] = 1e4
    params["buffer.feed.out.supply"] = -1.01
    cancelled = model.supply_gain(params, [1e6])[0]

    # 0.0101 / (Y_out (1 + L)) is 1.269 at 1 MHz; the share under the corner, 1 / (1 + j 100), is left
    s = 2j * math.pi * 1e6
    output = 1e-3 + s * 1e-11
    loop = 0.5 * 1e-4 * 1e-2 / ((1e-7 + s * 1e-11) * output)
    expected = 0.0101 / (output * (1 + loop)) / (1 + 1j * 100)
    print(f"matched injection: {abs(plain):.4g} V/V without, {abs(cancelled):.4g} V/V with, expected {abs(expected):.4g}")
    assert abs(plain) == pytest.approx(1.269, rel=2e-3)
    assert cancelled == pytest.approx(expected, rel=2e-3)
    assert cancelled / plain == pytest.approx(1 / (1 + 1j * 100), rel=1e-6)
    assert 20 * math.log10(abs(plain / cancelled)) == pytest.approx(40.0, abs=0.01)


def test_filter_corner_appears_where_set():
    params = two_stage()
    params["buffer.filter_hz"] = 40e3
    params["buffer.feed.out.supply"] = -1e-3

    # At the corner the injection is half in phase and half in quadrature
    entry = model.admittance(params, "buffer", "out", "supply", 2j * math.pi * 40e3)
    assert entry == pytest.approx(-1e-3 * (1 + 1j) / 2, rel=1e-9)

    # Find where the injection reaches 1/sqrt(2) of its full size
    frequency = np.logspace(2, 8, 601)
    magnitude = np.abs(model.admittance(params, "buffer", "out", "supply", 2j * math.pi * frequency)) / 1e-3
    k = int(np.nonzero(magnitude >= 1 / math.sqrt(2))[0][0])
    fraction = (1 / math.sqrt(2) - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    corner = 10 ** (math.log10(frequency[k - 1]) + fraction * (math.log10(frequency[k]) - math.log10(frequency[k - 1])))
    print(f"filter corner: {corner:.5g} Hz, set 40 kHz")
    assert corner == pytest.approx(40e3, rel=2e-3)
    assert magnitude[0] == pytest.approx(100 / 40e3, rel=1e-3)
    assert magnitude[-1] == pytest.approx(1, rel=1e-3)


def buffer_terms():
    return {"buffer.filter_hz": 33e3,
            "buffer.g.out.out": 1.27e-3, "buffer.feed.out.out": 9.7e-6, "buffer.c.out.out": 3.1e-13,
            "buffer.g.out.supply": -7.1e-6, "buffer.feed.out.supply": -1.17e-3, "buffer.c.out.supply": 3.9e-14}


def test_filter_fit_recovers_its_terms():
    frequency = np.logspace(0, 9, 91)
    terms = buffer_terms()
    curves = {entry: model.admittance(terms, "buffer", *entry, 2j * math.pi * frequency) for entry in model.FILTERED}
    fitted = blocks.fit_filter(frequency, curves)
    print(f"filter fit: {fitted['buffer.filter_hz']:.5g} Hz, {100 * fitted['buffer.fit_rms']:.2g} % rms")
    for name, value in terms.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3), name


def test_filter_fit_of_two_poles_fails():
    frequency = np.logspace(0, 9, 91)
    terms = buffer_terms()
    curves = {entry: model.admittance(terms, "buffer", *entry, 2j * math.pi * frequency) for entry in model.FILTERED}

    # Pass the supply's injection through the filter twice, which one corner cannot follow
    s = 2j * math.pi * frequency
    curves[("out", "supply")] = curves[("out", "supply")] + terms["buffer.feed.out.supply"] * (
        model.gate_filter(terms, s) ** 2 - model.gate_filter(terms, s))
    with pytest.raises(blocks.BlockError, match="gate filter fit missed"):
        blocks.fit_filter(frequency, curves)


def test_singularities_follow_their_formulas():
    params = two_stage()
    poles = model.singularities(params)
    gm_p, ro_p, ro_a, cc, cout = 1e-2, 1e3, 1e7, 1e-18, 1e-11
    assert poles["p1_hz"] == pytest.approx(1 / (2 * math.pi * gm_p * ro_p * ro_a * cc))
    assert poles["p2_hz"] == pytest.approx(gm_p / (2 * math.pi * cout))
    assert poles["p3_hz"] == pytest.approx(1.0 / (2 * math.pi * 1e-15))
    assert poles["z_hz"] == pytest.approx(gm_p / (2 * math.pi * cc))


def test_static_output_follows_divider_and_offset():
    params = two_stage()
    assert model.static_output(params) == pytest.approx(1.2)

    # 1 nA out of balance over 100 uS is 10 uV at fb, 20 uV at the output
    params["ota.i0"] = 1e-9
    assert model.static_output(params) == pytest.approx(1.2 + 2e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_extreme_run_in_both_orders(order):
    runs = [{"corner": "tt", "figures": {"pm_deg": 65.9, "pm_error_deg": 0.34}},
            {"corner": "ff_hot", "figures": {"pm_deg": 58.2, "pm_error_deg": 0.20}},
            {"corner": "fs_hot", "figures": {"pm_deg": 62.8, "pm_error_deg": 0.36}}][::order]
    assert report.extreme_run(runs, "pm_deg", largest=False)["corner"] == "ff_hot"
    assert report.extreme_run(runs, "pm_error_deg", largest=True)["corner"] == "fs_hot"


def test_extreme_run_of_nothing_fails():
    with pytest.raises(model.ModelError):
        report.extreme_run([], "pm_deg", largest=False)


def test_missing_file_fails():
    with pytest.raises(model.ModelError, match="cannot read operating-point file"):
        model.read_params(os.path.join(CASES, "op_missing.txt"))


def test_empty_file_fails():
    with pytest.raises(model.ModelError, match="is empty"):
        model.read_params(os.path.join(CASES, "op_empty.txt"))


def test_garbled_file_fails():
    with pytest.raises(model.ModelError, match="line 3: expected 'name = number'"):
        model.read_params(os.path.join(CASES, "op_garbled.txt"))


def test_file_without_filter_terms_fails(tmp_path):
    with open(os.path.join(CASES, "model_two_stage.txt")) as handle:
        lines = [line for line in handle if not line.startswith(("buffer.feed.", "buffer.filter_hz"))]
    path = tmp_path / "params.txt"
    path.write_text("".join(lines))
    with pytest.raises(model.ModelError, match=r"lacks buffer\.filter_hz, buffer\.feed\.out\.out, buffer\.feed\.out\.supply$"):
        model.read_params(str(path))


def test_incomplete_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("cc = 3e-12\nota.i0 = 5e-9\n")
    with pytest.raises(model.ModelError, match="lacks"):
        model.read_params(str(path))


def test_record_quotes_the_rows_limits():
    assert report.row_limit("signoff/snel.toml", "model_pm")[1] == "deg"
    assert report.row_limit("signoff/snel.toml", "model_psrr") == (3, "dB")
    with pytest.raises(model.ModelError, match="no row absent_row"):
        report.row_limit("signoff/snel.toml", "absent_row")
