from pathlib import Path

import numpy as np
import pytest

from wiltune.measure import MeasurementError
from wiltune.spicedata import read_ac, read_ac_per_volt, read_tran, read_wrdata

CASES = Path(__file__).parent.parent / "build" / "cases"


def cascade(first, second):
    a, b, c, d = first
    e, f, g, h = second
    return (a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h)


def ladder_response(freq, edge=4e6, resistance=1e3):
    """Vout/Vsource of one half of the Butterworth deck, from its ABCD chain."""
    s = 2j * np.pi * freq
    capacitance = 1 / (2 * np.pi * edge * resistance)
    inductance = 2 * resistance / (2 * np.pi * edge)
    one, zero = np.ones_like(s), np.zeros_like(s)
    chain = (one, resistance * one, zero, one)
    for section in [
        (one, zero, s * capacitance, one),
        (one, s * inductance, zero, one),
        (one, zero, s * capacitance + 1 / resistance, one),
    ]:
        chain = cascade(chain, section)
    return 1 / chain[0]


def write(path, text):
    path.write_text(text)
    return path


def test_complex_columns_are_real_then_imaginary():
    freq, h = read_ac(CASES / "tune_ac" / "ac_dm.txt", "h")
    assert len(freq) == 431
    assert freq[0] == pytest.approx(10e3) and freq[-1] == pytest.approx(200e6)
    assert h == pytest.approx(ladder_response(freq), rel=1e-6, abs=1e-9)


def test_response_per_volt_of_its_drive():
    # The deck drives 0.5 V on each side in phase; the negative half sees it through a
    # 400 MHz pole, so per volt of common-mode input the output difference is
    # L(f) * (1 - 1/(1 + j f/400 MHz)), twice what the file's h_cm holds.
    freq, h_cm = read_ac_per_volt(CASES / "tune_ac" / "ac_cm.txt", "h_cm", "drive_cm")
    _, raw = read_ac(CASES / "tune_ac" / "ac_cm.txt", "h_cm")
    expected = ladder_response(freq) * (1 - 1 / (1 + 1j * freq / 400e6))
    assert h_cm == pytest.approx(expected, rel=1e-5, abs=1e-12)
    assert raw == pytest.approx(expected / 2, rel=1e-5, abs=1e-12)


def test_zero_drive_fails(tmp_path):
    path = write(tmp_path / "ac.txt", " frequency h h drive drive\n"
                 " 1e4 1 0 0 0\n 2e4 1 0 1 0\n")
    with pytest.raises(MeasurementError, match="the drive 'drive' is zero"):
        read_ac_per_volt(path, "h", "drive")


def test_header_values_and_scale():
    data = read_wrdata(CASES / "settle" / "step.txt")
    assert data.scale_name == "time"
    assert data.values == {"step_us": 60.0}
    assert list(data.vectors) == ["vctrl"]
    time, v, header = read_tran(CASES / "settle" / "step.txt")
    assert time[0] == 0 and v[0] == pytest.approx(0.9)
    assert header["step_us"] == 60.0


def test_several_vectors(tmp_path):
    path = write(tmp_path / "two.txt", " frequency a a b\n 1 2 3 4\n 2 5 6 7\n")
    data = read_wrdata(path)
    assert data.vectors["a"] == pytest.approx([2 + 3j, 5 + 6j])
    assert data.vectors["b"] == pytest.approx([4, 7])
    with pytest.raises(MeasurementError, match="2 vectors, expected one"):
        read_ac(path)
    assert read_ac(path, name="a")[1] == pytest.approx([2 + 3j, 5 + 6j])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" 0 1\n 1 2\n", "data before a header"),
    (" time v\n 0 1\n 1 2 3\n", "line 3: 3 fields, the header has 2"),
    (" time v\n 0 1\n 1 abc\n", "line 3: 'abc' is not a number"),
    (" time v\n 0 1\n 1 nan\n", "line 3: value is not finite"),
    (" time v\n 0 1\n 1 -inf\n", "line 3: value is not finite"),
    (" time v\n 0 1\n", "1 data points, at least 2"),
    (" time v time w\n 0 1 0 2\n 1 1 1 2\n", "set wr_singlescale"),
    (" time\n 0\n 1\n", "names no vector"),
])
def test_bad_files_fail(tmp_path, text, message):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(MeasurementError, match=message) as error:
        read_wrdata(path)
    assert str(error.value).startswith("bad.txt: ")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="nothing.txt: missing"):
        read_wrdata(tmp_path / "nothing.txt")


def test_wrong_kind_of_vector_fails(tmp_path):
    with pytest.raises(MeasurementError, match="vector is real"):
        read_ac(write(tmp_path / "real.txt", " frequency g\n 1 2\n 2 3\n"))
    with pytest.raises(MeasurementError, match="vector is complex"):
        read_tran(write(tmp_path / "complex.txt", " time v v\n 0 1 0\n 1 2 0\n"))
    with pytest.raises(MeasurementError, match="scale is 'time', expected 'frequency'"):
        read_ac(CASES / "im3" / "im3_on.txt")
