import math
from pathlib import Path

import numpy as np
import pytest

import benches.model
from benches.blockruns import fit_sampler, halves_of, parasitics
from benches.model import excess_noise_factors, input_pair, worst_figures
from benches.slicebench import BenchError, Corner, Lane
from model import HALVES, UNITS, Cdac, Converter, ModelError, Sampler, Slices, printed_values
from model.converter import BOLTZMANN
from gauge.quantizer import ideal_code
from model.figures import linearity, linearity_figures, sndr

CASES = Path(__file__).parent / "cases"
UNIT = 33e-15
VREF = 0.8
LSB = 2 * VREF / 64
CHARGE_NAMES = [f"q{plate}_{side}{k}" for side in ("swp", "swn") for k in range(1, 6) for plate in "pn"]


def ideal(thresholds=(0.0,) * 6, **halves):
    values = {name: UNITS[name] * UNIT for name in HALVES}
    values.update({name: units * UNIT for name, units in halves.items()})
    parasitic = {side: 64 * UNIT - sum(v for k, v in values.items() if k[0] == side) for side in "pn"}
    return Converter(Cdac(VREF, values, parasitic["p"], parasitic["n"]), Slices(thresholds))


def edge(converter, low, high, steps=60):
    """Input where the code of the noiseless converter first changes above low."""
    start = converter.convert([low])[0]
    for _ in range(steps):
        middle = (low + high) / 2
        if converter.convert([middle])[0] == start:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_ideal_converter_gives_the_textbook_sndr():
    figure = sndr(ideal(), points=65536, signal_bin=32749, ripple_vpp=0.0)
    assert figure == pytest.approx(6.02 * 6 + 1.76 - 1, abs=0.3)


def test_ideal_converter_codes_match_the_quantizer():
    centres = -VREF + (np.arange(64) + 0.5) * LSB
    for shift in (-0.45, 0.0, 0.45):
        held = centres + shift * LSB
        assert np.array_equal(ideal().convert(held), ideal_code(held, VREF))


def test_ideal_cdac_has_unity_gain_and_binary_steps():
    cdac = ideal().cdac
    assert cdac.gain() == pytest.approx(1.0)
    assert [cdac.step(k, 1) for k in range(1, 6)] == pytest.approx([-0.4, -0.2, -0.1, -0.05, -0.025])
    assert [cdac.step(k, 0) for k in range(1, 6)] == pytest.approx([0.4, 0.2, 0.1, 0.05, 0.025])


def test_parasitic_raises_the_gain():
    values = {name: UNITS[name] * UNIT for name in HALVES}
    cdac = Cdac(VREF, values, 4 * UNIT, 4 * UNIT)
    assert cdac.gain() == pytest.approx(66 / 64)


@pytest.mark.parametrize("units, wide", [(9, 1.5), (7, 0.5)])
def test_planted_half_gives_its_dnl(units, wide):
    # p2h one unit large (or small) at the same plate total: every code with BIT2 = 1 has its
    # later edges half an LSB higher (lower), so codes 16 and 48 widen (narrow) by half an LSB
    # and code 31 narrows (widens) by as much; DNL is against the mean width of codes 1 to 62
    dnl, _ = linearity(ideal(p2h=units))
    narrow = 2 - wide
    mean = (62 - 3 + 2 * wide + narrow) / 62
    expected = np.full(62, 1 / mean - 1)
    expected[16 - 1] = expected[48 - 1] = wide / mean - 1
    expected[31 - 1] = narrow / mean - 1
    assert dnl == pytest.approx(expected, abs=1e-3)
    assert linearity_figures(ideal(p2h=units))[0] == pytest.approx(max(abs(wide / mean - 1), abs(narrow / mean - 1)),
                                                                    abs=1e-3)


def test_inl_of_a_planted_half():
    _, inl = linearity(ideal(p2h=9))
    mean = 62.5 / 62
    # the lower edge of code 17 lies past codes 1 to 16, one of them 1.5 LSB wide
    assert inl[17 - 1] == pytest.approx(16.5 / mean - 16, abs=2e-3)
    assert inl[1 - 1] == 0.0


def test_ideal_linearity_is_zero():
    dnl, inl = linearity_figures(ideal())
    assert dnl < 1e-3 and inl < 1e-3


@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_first_slice_offset_moves_the_mid_scale_edge(offset):
    thresholds = (offset, 0, 0, 0, 0, 0)
    assert edge(ideal(thresholds), -0.012, 0.012) == pytest.approx(offset, abs=1e-9)
    # the quarter-scale edge belongs to slice 2 and stays
    assert edge(ideal(thresholds), -0.41, -0.39) == pytest.approx(-0.4, abs=1e-9)


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_last_slice_offset_moves_every_odd_edge(offset):
    thresholds = (0, 0, 0, 0, 0, offset)
    converter = ideal(thresholds)
    assert edge(converter, -0.785, -0.765) == pytest.approx(-0.775 + offset, abs=1e-9)
    assert converter.convert([-0.775 + offset / 2])[0] == (0 if offset > 0 else 1)
    assert edge(converter, -0.76, -0.74) == pytest.approx(-0.75, abs=1e-9)


def test_ktc_noise_has_the_power_of_both_plates():
    converter = ideal()
    rng = np.random.default_rng(3)
    held = converter.sample(np.zeros(200000), rng=rng)
    expected = math.sqrt(2 * BOLTZMANN * 300.15 / (64 * UNIT))
    assert converter.ktc_rms() == pytest.approx(expected, rel=1e-9)
    assert np.std(held) == pytest.approx(expected, rel=0.02)


def test_comparator_noise_spreads_the_code_edge():
    noisy = Converter(ideal().cdac, Slices((0.0,) * 6, (1e-3,) * 6))
    rng = np.random.default_rng(4)
    codes = noisy.convert(np.full(100000, 1e-3), rng)
    # P(code 32) = P(1 mV + n > 0) for 1 mV rms is 0.841
    assert np.mean(codes == 32) == pytest.approx(0.841, abs=0.01)


def test_sampler_gain_and_ripple_enter_the_held_value():
    sampler = Sampler(gain=0.99, offset=1e-3, coupling=0.01, mixing=0.1)
    held = sampler.hold(np.array([0.5, -0.5]), np.array([0.01, 0.01]))
    assert held == pytest.approx([1e-3 + 0.495 + 1e-4 + 0.1 * 0.495 * 0.01, 1e-3 - 0.495 + 1e-4 - 0.1 * 0.495 * 0.01])


def test_sampler_fit_recovers_a_known_sampler():
    known = Sampler(gain=0.995, lag=100e-12, offset=0.2e-3, square=0.01, cube=-0.02, coupling=0.05, mixing=0.2)
    frequency = 1983 / 4096 * 40e6
    instants = 25e-9 * (np.arange(32) + 3) + 0.3e-9
    amplitude = 0.713
    source = amplitude * np.sin(2 * np.pi * frequency * (instants - known.lag))
    ripple = 0.015 * np.sin(2 * np.pi * 3.125e6 * instants)
    fitted, residue = fit_sampler(instants, known.hold(source, ripple), amplitude, frequency, True)
    assert residue < 1e-9
    assert fitted.lag == pytest.approx(known.lag, rel=0.05)
    assert fitted.gain == pytest.approx(known.gain, rel=1e-3)
    assert fitted.coupling == pytest.approx(known.coupling, rel=1e-2)
    assert fitted.mixing == pytest.approx(known.mixing, rel=2e-2)


def test_halves_from_the_charges_of_a_cdac_run():
    halves = halves_of(printed_values((CASES / "model_charges.log").read_text(), CHARGE_NAMES), VREF)
    assert set(halves) == set(HALVES)
    for name in HALVES:
        assert halves[name] / UNITS[name] == pytest.approx(32.8e-15, rel=0.01)


def test_parasitics_from_a_known_matrix():
    halves = {name: UNITS[name] * UNIT for name in HALVES}
    matrix = np.array([[66 * UNIT, -0.1 * UNIT], [-0.1 * UNIT, 65 * UNIT]])
    parasitic_p, parasitic_n, cross = parasitics(matrix, halves)
    assert (parasitic_p, parasitic_n, cross) == pytest.approx((4 * UNIT, 3 * UNIT, 0.1 * UNIT))


@pytest.mark.parametrize("name", ["model_charges_garbled.log", "model_charges_missing.log", "model_charges_nan.log"])
def test_garbled_charges_fail(name):
    with pytest.raises(ModelError):
        printed_values((CASES / name).read_text(), CHARGE_NAMES)


def test_value_printed_twice_fails():
    with pytest.raises(ModelError):
        printed_values("a = 1\na = 2\n", ["a"])


def test_missing_half_fails():
    values = {name: UNITS[name] * UNIT for name in HALVES if name != "n3l"}
    with pytest.raises(ModelError):
        Cdac(VREF, values, 2 * UNIT, 2 * UNIT)


def test_nan_half_fails():
    values = {name: UNITS[name] * UNIT for name in HALVES}
    values["p5h"] = float("nan")
    with pytest.raises(ModelError):
        Cdac(VREF, values, 2 * UNIT, 2 * UNIT)


@pytest.mark.parametrize("thresholds", [(0.0,) * 5, (0.0,) * 7, (0.0, 0.0, float("nan"), 0.0, 0.0, 0.0),
                                        (0.0, "x", 0.0, 0.0, 0.0, 0.0)])
def test_bad_thresholds_fail(thresholds):
    with pytest.raises(ModelError):
        Slices(thresholds)


def test_negative_noise_fails():
    with pytest.raises(ModelError):
        Slices((0.0,) * 6, (1e-3, 1e-3, -1e-3, 1e-3, 1e-3, 1e-3))


def test_nan_input_fails():
    with pytest.raises(ModelError):
        ideal().convert([0.1, float("nan")])


@pytest.mark.parametrize("results, reported", [([(35.0, 0.10, 0.30), (33.0, 0.40, 0.20)], 1),
                                               ([(33.0, 0.40, 0.20), (35.0, 0.10, 0.30)], 0)])
def test_worst_draw_in_either_order(results, reported):
    assert worst_figures(results) == (33.0, 0.40, 0.30, reported)


def test_no_draws_fails():
    with pytest.raises(BenchError):
        worst_figures([])


def test_input_pair_found_in_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sar_slice VTP VTN VSS\n"
                       "X3 xn VTN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15\n"
                       "X11 tail VTP xp VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15\n"
                       "X25 tail gcp xp VSS sky130_fd_pr__nfet_01v8_lvt w=0.56 l=0.2\n"
                       ".ends sar_slice\n")
    assert input_pair(netlist) == {"p": ["x11.msky130_fd_pr__nfet_01v8_lvt"], "n": ["x3.msky130_fd_pr__nfet_01v8_lvt"]}


def test_netlist_without_the_pair_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sar_slice VTP VTN VSS\nX3 xn VTN tail VSS sky130_fd_pr__nfet_01v8_lvt\n.ends\n")
    with pytest.raises(BenchError):
        input_pair(netlist)


# channel noise of the input pair

NOISE_CORNER = Corner(header=Path("header.spice"), netlist=Path("cells.spice"), folder=None, vdd=1.8, vref=0.8,
                      vcm=0.9, rsrc=50, rpkg=0.5, lpkg=2e-9)
NOISE_LANES = [Lane("a", "A", 0.9), Lane("b", "B", 1.1)]


def noise_log(gamma_a, gamma_b, gm=4e-4, temperature=27.0):
    kt = BOLTZMANN * (temperature + 273.15)
    return (f"gm_a = {gm:.6e}\ngm_b = {2 * gm:.6e}\n"
            f"drain_noise_a = {4 * kt * gamma_a * gm:.6e}\ndrain_noise_b = {4 * kt * gamma_b * 2 * gm:.6e}\n")


@pytest.mark.parametrize("gamma_a, gamma_b", [(1.3, 2.6), (2.6, 1.3)])
def test_excess_noise_factor_of_each_lane(monkeypatch, gamma_a, gamma_b):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(benches.model, "simulate", lambda corner, name, text: noise_log(gamma_a, gamma_b))
    found = excess_noise_factors(NOISE_CORNER, NOISE_LANES)
    assert found["a"] == pytest.approx(gamma_a, rel=1e-4)
    assert found["b"] == pytest.approx(gamma_b, rel=1e-4)


def test_excess_noise_factor_follows_the_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setattr(benches.model, "simulate", lambda corner, name, text: noise_log(1.3, 1.3, temperature=27.0))
    assert excess_noise_factors(NOISE_CORNER, NOISE_LANES)["a"] == pytest.approx(1.3 * 300.15 / 233.15, rel=1e-4)


@pytest.mark.parametrize("text", [noise_log(1.3, 1.4).replace("drain_noise_b", "drain_b"),
                                  noise_log(1.3, 1.4).replace("gm_a = ", "gm_a = x"),
                                  noise_log(1.3, 1.4).replace("gm_a = 4", "gm_a = -4"),
                                  ""])
def test_missing_or_garbled_noise_run_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(benches.model, "simulate", lambda corner, name, run: text)
    with pytest.raises((BenchError, ModelError)):
        excess_noise_factors(NOISE_CORNER, NOISE_LANES)
