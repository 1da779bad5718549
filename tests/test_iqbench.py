import numpy as np
import pytest

from tq import measure
from tq.iqbench import seed_summary, summary_main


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
