import numpy as np
import pytest

from tq import div2bench, measure


def divider_waves(lo_hz, q_lag_deg, split_deg=0.0, stop=12e-9, step=1e-12, clock_ratio=2):
    """Clock and divider outputs in which Q lags I by q_lag_deg. An offset on qp alone moves Q's
    rising crossing split_deg / 2 earlier and its falling one as much later."""
    t = np.arange(0.0, stop, step)
    turns = lo_hz * t + 0.13
    offset = 0.6 * np.sin(np.radians(split_deg / 2))
    waves = {
        "ckp": 0.9 + 0.3 * np.sin(2 * np.pi * clock_ratio * turns + 0.4),
        "ip": 0.9 + 0.3 * np.sin(2 * np.pi * turns),
        "qp": 0.9 + 0.3 * np.sin(2 * np.pi * (turns - q_lag_deg / 360)),
    }
    for name in ("ck", "i", "q"):
        waves[name + "n"] = 1.8 - waves[name + "p"]
    waves["qp"] = waves["qp"] + offset
    return t, waves


@pytest.mark.parametrize("lag", [90.0, 93.0, 86.5])
@pytest.mark.parametrize("lo_hz", [2.400e9, 2.4835e9])
def test_segment_reads_a_known_skew_either_way(lo_hz, lag):
    t, waves = divider_waves(lo_hz, lag)
    rise, fall = div2bench.segment(t, waves, 2e-9, 2e-9 + div2bench.WINDOW)
    assert rise == pytest.approx(lag - 90, abs=0.02)
    assert fall == pytest.approx(lag - 90, abs=0.02)


def test_segment_parts_rising_and_falling_crossings():
    t, waves = divider_waves(2.4e9, 91.0, split_deg=2.0)
    rise, fall = div2bench.segment(t, waves, 2e-9, 2e-9 + div2bench.WINDOW)
    assert rise == pytest.approx(0.0, abs=0.02)
    assert fall == pytest.approx(2.0, abs=0.02)


def test_segment_fails_where_the_block_does_not_divide_by_two():
    t, waves = divider_waves(2.4e9, 90.0, clock_ratio=3)
    with pytest.raises(measure.MeasureError, match="does not divide by two"):
        div2bench.segment(t, waves, 2e-9, 2e-9 + div2bench.WINDOW)
