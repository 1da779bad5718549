import numpy as np
import pytest

from tq import iqbench, measure
from tq.iqbench import seed_summary, summary_main

VDD = 1.2


def quadrature_waves(lo_hz, q_lag_deg, duty_pct, kick_deg=0.0, stop=30e-9, step=1e-12):
    """Divider and LO waves of one trim code: Q lags I by q_lag_deg, every LO phase is high for
    duty_pct of its cycle, and lo_qp alternates kick_deg either way from one cycle to the next."""
    t = np.arange(0.0, stop, step)
    turns = lo_hz * t + 0.13
    alternate = np.where(np.floor(turns) % 2 == 0, kick_deg, -kick_deg) / 360

    def square(lag, shift=0.0):
        level = np.cos(np.pi * duty_pct / 100)
        return VDD / 2 * (1 + np.tanh(20 * (np.sin(2 * np.pi * (turns - lag - shift)) - level)))

    waves = {
        "outp": 0.9 + 0.3 * np.sin(2 * np.pi * 2 * turns + 0.4),
        "ip": 0.9 + 0.3 * np.sin(2 * np.pi * turns),
        "qp": 0.9 + 0.3 * np.sin(2 * np.pi * (turns - q_lag_deg / 360)),
        "lo_ip": square(0.0),
        "lo_in": square(0.5),
        "lo_qp": square(q_lag_deg / 360, alternate),
        "lo_qn": square(q_lag_deg / 360 + 0.5),
        "iquad": np.full_like(t, -5e-3),
    }
    for name in ("out", "i", "q"):
        waves[name + "n"] = 1.8 - waves[name + "p"]
    return t, waves


def sample(untrimmed_p, untrimmed_n, best, residual):
    return {"err_ip_qp_untrimmed_deg": untrimmed_p, "err_in_qn_untrimmed_deg": untrimmed_n,
            "best_code": best, "phase_err_best_deg": residual, "cpu_s": 100.0}


def test_spread_pools_both_pairs():
    runs = {1: sample(1.0, 0.0, 10, 0.5), 2: sample(-1.0, -2.0, 20, 0.7), 3: sample(0.0, 2.0, 16, 1.0)}
    lines, out = seed_summary(runs)
    pooled = np.array([1.0, 0.0, -1.0, -2.0, 0.0, 2.0])
    assert out["samples"] == 3
    assert out["untrimmed_mean_deg"] == pytest.approx(0.0)
    assert out["untrimmed_3sigma_deg"] == pytest.approx(3 * pooled.std(ddof=1))
    assert out["pair_split_mean_deg"] == pytest.approx(0.0)
    assert out["residual_mean_deg"] == pytest.approx(2.2 / 3)
    assert out["residual_max_deg"] == 1.0
    assert (out["best_code_min"], out["best_code_max"]) == (10, 20)
    assert len(lines) == 4 and lines[1].split()[0] == "1"


def test_missing_figure_fails():
    runs = {1: sample(1.0, 0.0, 10, 0.5), 2: sample(-1.0, -2.0, 20, 0.7)}
    del runs[2]["best_code"]
    with pytest.raises(measure.MeasureError, match="seed 2"):
        seed_summary(runs)


def test_one_sample_fails():
    with pytest.raises(measure.MeasureError):
        seed_summary({1: sample(1.0, 0.0, 10, 0.5)})


def test_seed_from_log_name(tmp_path):
    logs = []
    for seed, values in ((1001, sample(1.0, 0.5, 12, 0.3)), (1002, sample(-1.0, -0.5, 20, 0.4))):
        log = tmp_path / f"seed_{seed}.log"
        log.write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
        logs.append(log)
    assert summary_main(logs, tmp_path / "summary.txt") == 0
    text = (tmp_path / "summary.txt").read_text()
    assert "1001" in text and "1002" in text and "residual_3sigma_deg = " in text


def test_nan_figure_fails(tmp_path):
    log = tmp_path / "seed_7.log"
    log.write_text("phase_err_best_deg = nan\n")
    with pytest.raises(Exception, match="not a number"):
        summary_main([log, log], tmp_path / "summary.txt")


@pytest.mark.parametrize("lo_hz", [2400e6, 2483.5e6])
@pytest.mark.parametrize("start", [10e-9, 10.13e-9, 10.29e-9])
def test_window_reads_known_skew_and_duty(lo_hz, start):
    t, waves = quadrature_waves(lo_hz, q_lag_deg=91.5, duty_pct=48.0)
    result = iqbench.segment(t, waves, start, start + iqbench.WINDOW, VDD)
    assert result["osc_mhz"] == pytest.approx(2 * lo_hz / 1e6, rel=1e-4)
    assert result["err_p"] == pytest.approx(1.5, abs=0.02)
    assert result["err_n"] == pytest.approx(1.5, abs=0.02)
    assert result["div_p"] == pytest.approx(1.5, abs=0.02)
    for phase in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        assert result["duty"][phase] == pytest.approx(48.0, abs=0.02)
    assert result["quad_mw"] == pytest.approx(5e-3 * VDD * 1e3, rel=1e-3)


@pytest.mark.parametrize("lo_hz", [2400e6, 2483.5e6])
@pytest.mark.parametrize("start", [10e-9, 10.21e-9])
def test_window_averages_whole_pairs(lo_hz, start):
    t, waves = quadrature_waves(lo_hz, q_lag_deg=90.0, duty_pct=50.0, kick_deg=3.0)
    result = iqbench.segment(t, waves, start, start + iqbench.WINDOW, VDD)
    assert result["err_p"] == pytest.approx(0.0, abs=0.02)


def test_segment_follows_settle_and_window():
    assert iqbench.TSEG == pytest.approx(iqbench.SETTLE + iqbench.WINDOW)
    for lo_hz in (2400e6, 2483.5e6):
        assert 9 <= iqbench.WINDOW * lo_hz < 11


def test_short_window_fails():
    t, waves = quadrature_waves(2440e6, q_lag_deg=90.0, duty_pct=50.0)
    with pytest.raises(measure.MeasureError):
        iqbench.segment(t, waves, 10e-9, 10e-9 + 1.2e-9, VDD)
