"""hoard.wave: reading ngspice wrdata (wr_singlescale + wr_vecnames) files."""
import os

import numpy as np
import pytest

from hoard.wave import MissingWaveError, WaveError, Waves, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_good_file_values():
    w = read_wrdata(case("good.txt"))
    assert isinstance(w, Waves)
    assert w.names == ["time", "v(vp)", "i(vteg)"]
    assert w.scale_name == "time"
    np.testing.assert_array_equal(w.t, [0, 1e-6, 2e-6, 2e-6, 3.5e-6, 5e-6])
    np.testing.assert_array_equal(w["time"], w.t)
    assert w["v(vp)"][0] == 0.1
    assert w["v(vp)"][4] == pytest.approx(0.105)
    # sign of the current is kept
    assert w["i(vteg)"][4] == pytest.approx(-3e-4)
    assert len(w) == 3 and list(w) == w.names
    assert "v(vp)" in w and "v(nope)" not in w


def test_repeated_time_point_is_allowed():
    w = read_wrdata(case("good.txt"))
    assert np.count_nonzero(np.diff(w.t) == 0) == 1


def test_case_insensitive_lookup():
    w = read_wrdata(case("good.txt"))
    np.testing.assert_array_equal(w["V(VP)"], w["v(vp)"])


def test_missing_name_lists_available():
    w = read_wrdata(case("good.txt"))
    with pytest.raises(KeyError) as e:
        w["v(vn)"]
    assert isinstance(e.value, WaveError) and isinstance(e.value, MissingWaveError)
    msg = str(e.value)
    assert "v(vn)" in msg and "v(vp)" in msg and "i(vteg)" in msg


def test_missing_file():
    with pytest.raises(WaveError, match="not found"):
        read_wrdata(case("no_such_file.txt"))


@pytest.mark.parametrize("name, match", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("garbled.txt", "not a number"),
    ("truncated.txt", "columns"),
    ("nan.txt", "non-finite"),
    ("decreasing.txt", "decreases"),
    ("no_header.txt", "header expected"),
    ("multiscale.txt", "repeated"),
    ("complex.txt", "columns"),
])
def test_bad_files_raise(name, match):
    with pytest.raises(WaveError, match=match):
        read_wrdata(case(name))


def test_bad_files_are_value_errors():
    with pytest.raises(ValueError):
        read_wrdata(case("nan.txt"))


def test_error_names_the_line():
    with pytest.raises(WaveError, match=r"decreasing\.txt:4"):
        read_wrdata(case("decreasing.txt"))
    with pytest.raises(WaveError, match=r"garbled\.txt:3"):
        read_wrdata(case("garbled.txt"))


@pytest.mark.parametrize("field", ["inf", "-inf", "NaN", "1_0", "0.1.2", "--"])
def test_other_garbage_fields(tmp_path, field):
    p = tmp_path / "w.txt"
    p.write_text("time v(a)\n0 1\n1e-6 %s\n2e-6 3\n" % field)
    with pytest.raises(WaveError):
        read_wrdata(p)


def test_whitespace_only_file_is_empty(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("\n   \n\n")
    with pytest.raises(WaveError, match="empty"):
        read_wrdata(p)


def test_scale_only_header_rejected(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time\n0\n1\n")
    with pytest.raises(WaveError, match="no vectors"):
        read_wrdata(p)


def test_extra_column_rejected(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time v(a)\n0 1\n1e-6 2 3\n")
    with pytest.raises(WaveError, match="3 columns, header has 2"):
        read_wrdata(p)


def test_blank_lines_skipped(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time v(a)\n\n0 1\n1e-6 2\n\n")
    w = read_wrdata(p)
    np.testing.assert_array_equal(w["v(a)"], [1.0, 2.0])


def test_restart_after_blank_line_is_decreasing(tmp_path):
    # two sweeps written one after the other: time restarts, which is an error
    p = tmp_path / "w.txt"
    p.write_text("time v(a)\n0 1\n1e-6 2\n\n0 1\n1e-6 2\n")
    with pytest.raises(WaveError, match="decreases"):
        read_wrdata(p)
