import numpy as np
import pytest

from wendle_meas.raw import read_raw


def test_ac_sweep(cases):
    waves = read_raw(cases / "rc_ac.raw")
    assert waves["_scale"] == "frequency"
    assert set(waves) == {"_scale", "frequency", "v(in)", "v(out)"}

    freq = waves["frequency"]
    assert freq.dtype == float
    assert freq.size == 16
    assert freq[0] == pytest.approx(10.0)
    assert freq[-1] == pytest.approx(10e3)

    # 1 kHz corner, so the output lags by 45 degrees at half the input's power
    corner = np.argmin(np.abs(freq - 1e3))
    assert np.iscomplexobj(waves["v(out)"])
    assert waves["v(out)"][corner] == pytest.approx(0.5 - 0.5j, abs=1e-4)
    assert np.allclose(waves["v(in)"], 1.0)

    expected = 1.0 / (1.0 + 1j * freq / 1e3)
    assert np.allclose(waves["v(out)"], expected, atol=1e-4)


def test_transient(cases):
    waves = read_raw(cases / "rc_tran.raw")
    assert waves["_scale"] == "time"
    time, v_in, v_out = waves["time"], waves["v(in)"], waves["v(out)"]
    assert time.dtype == float and v_out.dtype == float
    assert time.size == 122
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(10e-6)

    # 1 us time constant after the step at 1 us
    assert np.interp(3e-6, time, v_out) == pytest.approx(1 - np.exp(-2), abs=2e-3)
    assert waves["i(v1)"] == pytest.approx(-(v_in - v_out) / 1e3, abs=1e-9)


def test_small_hand_written_file(cases):
    waves = read_raw(cases / "tiny_tran.raw")
    assert waves["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert waves["v(out)"] == pytest.approx([0.0, 0.5, 1.0])


def test_string_path(cases):
    assert read_raw(str(cases / "tiny_tran.raw"))["_scale"] == "time"


@pytest.mark.parametrize(
    "name, message",
    [
        ("does_not_exist.raw", "no such raw file"),
        ("truncated_tran.raw", "truncated"),
        ("garbled_number.raw", "non-numeric"),
        ("nan_value.raw", "NaN"),
        ("extra_points.raw", "more than"),
        ("no_variables.raw", "no variables"),
        ("binary_marker.raw", "binary"),
    ],
)
def test_bad_files_fail(name, message, cases):
    with pytest.raises(ValueError, match=message):
        read_raw(cases / name)


def test_short_point_count(tmp_path, cases):
    text = (cases / "tiny_tran.raw").read_text().replace("No. Points: 3", "No. Points: 4")
    path = tmp_path / "short.raw"
    path.write_text(text)
    with pytest.raises(ValueError, match="truncated"):
        read_raw(path)


def test_garbled_complex_entry(tmp_path, cases):
    text = (cases / "attenuator_p1.raw").read_text()
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace("3.539728921977714e-01,0.0", "3.539728921977714e-01;0.0", 1))
    with pytest.raises(ValueError, match="non-numeric"):
        read_raw(path)
