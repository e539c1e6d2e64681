import numpy as np
import pytest

from gauge.waveform import WaveformError, conversions, crossings, read_codes, read_wrdata
from synthetic import PERIOD, VDD, VREF, converter_record, write_wrdata


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "record.dat"
    path.write_text("time v(a) b\n0 1.0 2.0\n1e-9 1.5 2.5\n2e-9 1.0 3.0\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)", "b"]
    assert data["b"][2] == 3.0


@pytest.mark.parametrize("text", [
    "time a\n0 1\n1e-9 2 3\n2e-9 1\n",
    "time a\n0 1\n1e-9 x\n2e-9 1\n",
    "time a\n0 1\n1e-9 nan\n2e-9 1\n",
    "time a\n0 1\n2e-9 1\n1e-9 1\n",
    "time a\n0 1\n",
    "",
])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "record.dat"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.dat")


def test_crossings_direction_and_time():
    time = np.linspace(0, 1e-6, 100001)
    wave = np.sin(2 * np.pi * 1e6 * time)
    rising = crossings(time, wave, 0.5, 1)
    falling = crossings(time, wave, 0.5, -1)
    assert rising[0] == pytest.approx(1e-6 / 12, abs=1e-11)
    assert falling[0] == pytest.approx(5e-6 / 12, abs=1e-11)


def test_read_codes_msb_order():
    time = np.array([0.0, 1.0])
    data = {"time": time}
    for bit in range(6):
        data[f"dout{bit}"] = np.full(2, VDD if bit in (5, 0) else 0.0)
    assert list(read_codes(data, [0.5], VDD)) == [33]


def test_read_codes_rejects_undecided_bit():
    time = np.array([0.0, 1.0])
    data = {"time": time}
    for bit in range(6):
        data[f"dout{bit}"] = np.full(2, VDD / 2 if bit == 3 else 0.0)
    with pytest.raises(WaveformError):
        read_codes(data, [0.5], VDD)


def test_conversions_pairs_each_sample_with_its_code(tmp_path):
    amplitude = 0.7

    def vdiff(time):
        return amplitude * np.sin(2 * np.pi * 2.5e6 * (time - PERIOD / 2))

    data = converter_record(vdiff, lambda n: (7 * n + 3) % 64, periods=12)
    path = tmp_path / "record.dat"
    write_wrdata(path, data)
    sampled, inputs, codes = conversions(read_wrdata(path), VDD, skip=2, count=8)

    assert list(codes) == [(7 * n + 3) % 64 for n in range(2, 10)]
    expected_times = [n * PERIOD + PERIOD / 2 + 0.2e-9 + 0.15e-9 for n in range(2, 10)]
    assert sampled == pytest.approx(expected_times, abs=2e-12)
    assert inputs == pytest.approx(vdiff(np.array(expected_times)), abs=1e-4)


def test_conversions_needs_enough_edges():
    data = converter_record(lambda time: 0 * time, lambda n: 0, periods=5)
    with pytest.raises(WaveformError):
        conversions(data, VDD, skip=2, count=8)


def test_conversions_needs_trk_column():
    data = converter_record(lambda time: 0 * time, lambda n: 0, periods=12)
    del data["trk"]
    with pytest.raises(WaveformError):
        conversions(data, VDD, skip=2, count=8)
