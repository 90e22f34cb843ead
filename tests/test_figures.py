"""The cold-start plot: a known record draws a PNG; a missing or garbled record fails."""
import os

import pytest

from hoard.figures import burst_plot, coldstart_plot, main
from hoard.measure import MeasureError
from hoard.wave import WaveError

HEADER = "time vin vp en gb il imacro vout\n"


def write(path, rows):
    with open(path, "w") as f:
        f.write(HEADER)
        for r in rows:
            f.write(" ".join("%g" % x for x in r) + "\n")


def test_coldstart_plot_draws_png(tmp_path):
    src = tmp_path / "coldstart.txt"
    write(src, [(k * 1e-3, 0.1, 0.01 * k, 0, 0, 0, 3e-7, 0.03) for k in range(20)])
    out = tmp_path / "p.png"
    assert coldstart_plot(str(src), str(out)) == str(out)
    with open(out, "rb") as f:
        assert f.read(8) == b"\x89PNG\r\n\x1a\n"


def test_missing_record_fails(tmp_path):
    with pytest.raises(WaveError):
        coldstart_plot(str(tmp_path / "none.txt"), str(tmp_path / "p.png"))
    assert main(["coldstart", str(tmp_path / "none.txt"), str(tmp_path / "p.png")]) == 1
    assert not os.path.exists(tmp_path / "p.png")


def test_record_without_a_trace_fails(tmp_path):
    src = tmp_path / "short.txt"
    with open(src, "w") as f:
        f.write("time vin vp\n0 0.1 0\n1e-3 0.1 0.01\n2e-3 0.1 0.02\n")
    with pytest.raises(WaveError):
        coldstart_plot(str(src), str(tmp_path / "p.png"))


def test_bad_arguments():
    assert main(["race", "a", "b"]) == 2


def test_burst_plot_draws_png(tmp_path):
    src = tmp_path / "coldstart.txt"
    rows = [(k * 1e-5, 0.1, 0.5, 0.5 if k >= 50 else 0.0, 0, 0, 3e-7, 0.03) for k in range(100)]
    write(src, rows)
    out = tmp_path / "b.png"
    assert burst_plot(str(src), str(out)) == str(out)
    with open(out, "rb") as f:
        assert f.read(8) == b"\x89PNG\r\n\x1a\n"
    assert main(["burst", str(src), str(tmp_path / "c.png")]) == 0


def test_burst_plot_without_en_fails(tmp_path):
    src = tmp_path / "coldstart.txt"
    write(src, [(k * 1e-5, 0.1, 0.5, 0.0, 0, 0, 3e-7, 0.03) for k in range(100)])
    with pytest.raises(MeasureError):
        burst_plot(str(src), str(tmp_path / "b.png"))
    assert main(["burst", str(src), str(tmp_path / "b.png")]) == 1
    assert not os.path.exists(tmp_path / "b.png")


def test_burst_plot_ignores_power_up_glitch(tmp_path):
    src = tmp_path / "coldstart.txt"
    # EN above VP/2 at power-up (VP 10 mV) is no detection
    write(src, [(k * 1e-5, 0.1, 0.01, 0.01 if k >= 50 else 0.0, 0, 0, 3e-7, 0.03) for k in range(100)])
    with pytest.raises(MeasureError):
        burst_plot(str(src), str(tmp_path / "b.png"))
