import re
from pathlib import Path

import numpy as np
import pytest

from benches import convert, power, ripple, timing
from gauge.quantizer import ideal_code, quiet_phase
from gauge.waveform import WaveformError
from synthetic import PERIOD, STEP, VDD, VREF, clock_edges, converter_record, ramp_wave

ROOT = Path(__file__).resolve().parent.parent
AMPLITUDE = VREF * 10 ** (-1 / 20)


def sine_record(frequency, periods, phase_deg=0.0, code_shift=None):
    def vdiff(time):
        return AMPLITUDE * np.sin(2 * np.pi * frequency * (time - PERIOD / 2) + np.radians(phase_deg))

    sample_times = [n * PERIOD + PERIOD / 2 + 0.35e-9 for n in range(periods)]
    ideal = ideal_code(vdiff(np.array(sample_times)), VREF)

    def code(n):
        shift = code_shift(n) if code_shift else 0
        return int(np.clip(ideal[n] + shift, 0, 63))

    return converter_record(vdiff, code, periods)


def test_convert_ideal_record_has_no_error():
    codes, errors, worst = convert.figures(sine_record(2.53125e6, 67), VDD, VREF)
    assert len(codes) == 64
    assert worst == 0


def test_convert_reports_largest_error_of_either_sign():
    plus = convert.figures(sine_record(2.53125e6, 67, code_shift=lambda n: 2 if n == 5 else 0), VDD, VREF)
    minus = convert.figures(sine_record(2.53125e6, 67, code_shift=lambda n: -3 if n == 16 else 0), VDD, VREF)
    assert plus[2] == 2
    assert minus[2] == 3
    assert list(minus[1]).index(-3) == 14


def test_convert_skips_the_first_two_conversions():
    shifted = sine_record(2.53125e6, 67, code_shift=lambda n: 5 if n < 2 else 0)
    assert convert.figures(shifted, VDD, VREF)[2] == 0


def test_convert_rejects_short_record():
    with pytest.raises(WaveformError):
        convert.figures(sine_record(2.53125e6, 66), VDD, VREF)


def timing_record(decision_delays):
    """Code-centre inputs of the timing bench with slice 6 deciding at the given delays."""
    codes = [32] + timing.CODES
    periods = len(codes) + 1

    def vdiff(time):
        index = np.clip((time // PERIOD).astype(int), 0, len(codes) - 1)
        return VREF * ((2 * np.array(codes)[index] + 1) / 64 - 1)

    data = converter_record(vdiff, lambda n: codes[n] if n < len(codes) else 0, periods)
    time = data["time"]
    positive = np.zeros_like(time)
    negative = np.zeros_like(time)
    for n, delay in enumerate([8e-9] + decision_delays):
        wave = ramp_wave(time, [n * PERIOD + PERIOD / 2 + delay, (n + 1) * PERIOD + 0.3e-9],
                         [0.0, VDD, 0.0], rise=0.1e-9)
        if codes[n] % 2:
            positive += wave
        else:
            negative += wave
    data["swp6"], data["swn6"] = positive, negative
    return data


def test_timing_margins_and_codes():
    delays = [9e-9, 8e-9, 7e-9, 10e-9, 9.5e-9, 8e-9, 8e-9, 8e-9]
    codes, margins, errors = timing.figures(timing_record(delays), VDD, VREF)
    assert list(codes) == timing.CODES
    assert not any(errors)
    assert min(margins) == pytest.approx(12.6e-9 - 10e-9, abs=1e-12)


def test_timing_worst_margin_in_either_order():
    forward = [7e-9] * 7 + [10.2e-9]
    backward = [10.2e-9] + [7e-9] * 7
    for delays in (forward, backward):
        assert min(timing.figures(timing_record(delays), VDD, VREF)[1]) == pytest.approx(2.4e-9, abs=1e-12)


def power_record(supply_amps, reference_amps, periods=20):
    time = np.arange(0, periods * PERIOD + STEP / 2, STEP)
    edges, levels = clock_edges(periods)
    return {"time": time, "clk": ramp_wave(time, edges, levels),
            "vddb": np.full_like(time, VDD), "vrefb": np.full_like(time, VREF),
            "iddb": np.where(time < 2 * PERIOD, -5e-3, -supply_amps),
            "irefb": np.full_like(time, -reference_amps)}


def test_power_of_known_currents_after_settling():
    supply, reference = power.figures(power_record(200e-6, 50e-6), VDD)
    assert supply == pytest.approx(360e-6, rel=1e-3)
    assert reference == pytest.approx(40e-6, rel=1e-3)


def test_power_needs_eighteen_periods():
    with pytest.raises(WaveformError):
        power.figures(power_record(200e-6, 50e-6, periods=12), VDD)


def test_ripple_spur_reads_a_planted_tone():
    frequency = 7 / 64 / PERIOD
    # record index 0 is conversion 4, sampled 0.35 ns after its clock edge
    phase = 10.0 - 360 * frequency * (4 * PERIOD + 0.35e-9)
    clean = ripple.figures(sine_record(frequency, 69, phase_deg=phase), VDD, VREF)
    assert clean[1] < -52
    assert clean[3] == pytest.approx(clean[1], abs=1e-9)

    tone = np.round(3 * np.sin(2 * np.pi * 5 * np.arange(69) / 64)).astype(int)
    spurred = sine_record(frequency, 69, phase_deg=phase, code_shift=lambda n: tone[(n - 4) % 64])
    codes, ideal_spur, sndr, spur = ripple.figures(spurred, VDD, VREF)
    assert spur == pytest.approx(20 * np.log10(3 / 32), abs=1.5)
    assert sndr < clean[2] - 6


def test_ripple_deck_phase_is_the_quiet_phase():
    deck = (ROOT / "benches" / "ripple.sp").read_text()
    phase = float(re.search(r"phase=([0-9.]+)", deck).group(1))
    quiet, worst = quiet_phase()
    assert worst < -52
    settling = 360 * 4.375e6 * 4 * 25e-9
    delay = 360 * 4.375e6 * 0.4e-9
    assert phase == pytest.approx((quiet - settling - delay) % 360, abs=0.1)
