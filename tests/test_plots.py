import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
RAMP = ROOT / "tests/cases/linearity_ramp.csv"

spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts/plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_trip_points_known_answer():
    trips = plots.read_trips(" ".join(f"{code * 2e-3 - 0.064:g}" for code in range(64)) + "\n")
    assert trips.size == 64
    assert trips[0] == pytest.approx(-0.064)
    assert trips[63] == pytest.approx(0.062)
    assert np.diff(trips) == pytest.approx(np.full(63, 2e-3))


@pytest.mark.parametrize("text", ["", " ".join(["0.001"] * 63), " ".join(["0.001"] * 65),
                                  " ".join(["0.001"] * 63 + ["x"]), " ".join(["0.001"] * 63 + ["nan"])])
def test_trip_points_garbled(text):
    with pytest.raises(plots.PlotError):
        plots.read_trips(text)


def test_linearity_known_answer():
    codes, dnl, inl = plots.read_linearity(RAMP.read_text(), last_code=12)
    assert list(codes) == list(range(1, 13))
    assert dnl[0] == pytest.approx(-0.30)
    assert dnl[-1] == pytest.approx(0.25)
    assert inl.min() == pytest.approx(-1.05)
    assert codes[np.argmin(inl)] == 7


def test_linearity_needs_every_code():
    with pytest.raises(plots.PlotError):
        plots.read_linearity(RAMP.read_text())
    text = RAMP.read_text()
    for old, new in [("code,dnl_lsb,inl_lsb", "code,inl_lsb,dnl_lsb"), ("\n7,0.00,-1.05", ""),
                     ("\n7,0.00,-1.05", "\n8,0.00,-1.05"), ("7,0.00,-1.05", "7,0.00"), ("7,0.00", "7,zero"),
                     ("7,0.00", "7,inf")]:
        assert old in text
        with pytest.raises(plots.PlotError):
            plots.read_linearity(text.replace(old, new, 1), last_code=12)
    with pytest.raises(plots.PlotError):
        plots.read_linearity("", last_code=12)


def test_code_from_bits_reads_msb_first():
    high, low = 1.2, 0.0
    bits = [[high, low], [low, low], [high, low], [low, low], [high, high], [high, high]]
    assert list(plots.code_from_bits(bits, 1.2)) == [43, 3]
    assert list(plots.code_from_bits(bits[::-1], 1.2)) == [53, 48]
    assert list(plots.code_from_bits([[0.59], [0.61]], 1.2)) == [1]


def test_run_folder_takes_the_corner_alone(tmp_path):
    for name in ("ss_cold_sample_1", "ss_cold_sample_12", "tt", "tt_tclk_2.5e-07"):
        (tmp_path / name).mkdir()
    assert plots.run_folder(tmp_path, "tt").name == "tt"
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "ss_cold")
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "ff")


def test_linearity_plot_is_small(tmp_path):
    samples = {"sample 1": plots.read_linearity(RAMP.read_text(), last_code=12)}
    path = tmp_path / "linearity.png"
    plots.draw_linearity(samples, path, "test")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < path.stat().st_size < 80000
