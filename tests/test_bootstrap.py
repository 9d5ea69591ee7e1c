import numpy as np
import pytest

from wancal import measure
from wancal.benches import bootstrap_post

VDD, VREF = 1.2, 1.0
LSB = 2 * VREF / 1024
TIME = np.linspace(0, 160e-9, 3201)
# the clock rises at 40 ns and falls at 140 ns, with 100 ps edges
CLOCK = np.interp(TIME, [0, 40e-9, 40.1e-9, 140e-9, 140.1e-9, 160e-9], [0, 0, VDD, VDD, 0, 0])
EDGE = 140.05e-9


def settling(start, target, tau):
    """A top plate that tracks from start towards target while the clock is high, and holds after."""
    tracked = np.clip(TIME, 40.05e-9, EDGE) - 40.05e-9
    return target + (start - target) * np.exp(-tracked / tau)


def table(up, down):
    header = " ".join(bootstrap_post.COLUMNS)
    rows = np.column_stack([TIME, CLOCK, up, np.full_like(TIME, 1.0), down, np.zeros_like(TIME)])
    return header + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows)


def test_a_settled_switch_reads_below_half_an_lsb():
    found = bootstrap_post.figures(table(settling(0, 1, 3e-9), settling(1, 0, 3e-9)), VDD, VREF)
    assert found["track_error_lsb"] < 0.5


def test_a_switch_that_does_not_settle_reads_far_above():
    # tau 50 ns leaves exp(-2) of a 1 V step, 69 LSB
    found = bootstrap_post.figures(table(settling(0, 1, 3e-9), settling(1, 0, 50e-9)), VDD, VREF)
    assert found["track_error_lsb"] == pytest.approx(np.exp(-2) / LSB, rel=1e-3)


def test_a_switch_that_never_conducts_reads_the_whole_step():
    found = bootstrap_post.figures(table(np.zeros_like(TIME), np.ones_like(TIME)), VDD, VREF)
    assert found["track_error_lsb"] == pytest.approx(1 / LSB, rel=1e-6)


def test_error_is_read_at_the_falling_edge_and_on_both_steps():
    # the up step is 3 mV short at the sampling edge and 30 mV short at the rising one
    up = np.where(TIME < 100e-9, 0.97, 0.997)
    assert measure.track_error_lsb(TIME, CLOCK, [(up, np.ones_like(TIME))], VDD, LSB) == pytest.approx(0.003 / LSB)
    # an overshoot counts as much as a shortfall, and the worse step wins
    down = np.full_like(TIME, 0.004)
    found = measure.track_error_lsb(TIME, CLOCK, [(up, np.ones_like(TIME)), (down, np.zeros_like(TIME))], VDD, LSB)
    assert found == pytest.approx(0.004 / LSB)
    assert measure.track_error_lsb(TIME, CLOCK, [(2 - up, np.ones_like(TIME))], VDD, LSB) == pytest.approx(0.003 / LSB)


def test_a_missing_or_garbled_output_fails():
    good = table(settling(0, 1, 3e-9), settling(1, 0, 3e-9))
    with pytest.raises(measure.MeasureError):
        bootstrap_post.figures(good.replace("v(outb)", "v(outc)"), VDD, VREF)
    with pytest.raises(measure.MeasureError):
        bootstrap_post.figures(good.splitlines()[0], VDD, VREF)
    with pytest.raises(measure.MeasureError):
        bootstrap_post.figures(good.replace("1 0\n", "nan 0\n", 1), VDD, VREF)
    with pytest.raises(measure.MeasureError):
        measure.track_error_lsb(TIME, np.zeros_like(TIME), [(np.ones_like(TIME), np.ones_like(TIME))], VDD, LSB)


def test_the_post_script_fails_without_its_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    with pytest.raises(SystemExit) as stop:
        bootstrap_post.main()
    assert stop.value.code != 0
