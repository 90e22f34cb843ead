"""hoard.plot: stacked PNG traces."""
import os

import numpy as np
import pytest

from hoard.plot import plot_traces
from hoard.wave import MissingWaveError, WaveError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def png_size(path):
    with open(path, "rb") as f:
        head = f.read(24)
    assert head[:8] == PNG_MAGIC
    return int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")


def test_plot_from_waves(tmp_path):
    w = read_wrdata(os.path.join(CASES, "good.txt"))
    out = tmp_path / "sub" / "good.png"
    r = plot_traces(w, ["v(vp)", "i(vteg)"], str(out), title="good", t_unit="us")
    assert r == str(out) and out.exists()
    assert png_size(out) == (800, 900)
    assert out.stat().st_size < 200_000


def test_plot_from_dict_with_labels(tmp_path):
    t = np.linspace(0, 1e-3, 5001)
    d = {"time": t, "a": np.sin(2 * np.pi * 5e3 * t), "b": np.cos(2 * np.pi * 5e3 * t),
         "c": t * 1e3}
    out = tmp_path / "d.png"
    plot_traces(d, ["a", "b", "c"], out, title="dict", labels={"a": "a (V)"}, tlim=(0, 0.5e-3))
    assert png_size(out) == (800, 900)
    assert out.stat().st_size < 200_000


def test_plot_errors(tmp_path):
    w = read_wrdata(os.path.join(CASES, "good.txt"))
    out = tmp_path / "x.png"
    with pytest.raises(MissingWaveError, match="available"):
        plot_traces(w, ["v(nope)"], out)
    with pytest.raises(WaveError, match="labels"):
        plot_traces(w, ["v(vp)"], out, labels=["a", "b"])
    with pytest.raises(WaveError, match="t_unit"):
        plot_traces(w, ["v(vp)"], out, t_unit="min")
    with pytest.raises(WaveError, match="time"):
        plot_traces({"a": np.zeros(3)}, ["a"], out)
    with pytest.raises(WaveError):
        plot_traces(w, [], out)
    assert not out.exists()
