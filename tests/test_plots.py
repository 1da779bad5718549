import pytest

from tq import budget, modelparams, plot_noise, plot_spurs

PLOTS = [plot_noise, plot_spurs]


class EstimateRan(Exception):
    pass


def estimate(*args, **kwargs):
    raise EstimateRan


def plot(module, tmp_path, comments, monkeypatch):
    monkeypatch.setattr(budget, "estimate", estimate)
    params = tmp_path / "tt.txt"
    modelparams.write(params, {"fref_hz": 104e6}, ["made by the test"] + comments)
    out = tmp_path / "plot.png"
    return module.main(["--params", str(params), "--folder", str(tmp_path / "run"), "--out", str(out)]), out


@pytest.mark.parametrize("module", PLOTS)
def test_plot_refuses_a_table_of_other_sources(module, tmp_path, monkeypatch, capsys):
    other = "0123456789abcdef" * 4
    status, out = plot(module, tmp_path, [modelparams.digest_comment(other)], monkeypatch)
    assert status == 1 and not out.exists()
    message = capsys.readouterr().err
    assert other in message and modelparams.digest() in message


@pytest.mark.parametrize("module", PLOTS)
def test_plot_refuses_a_table_without_digest(module, tmp_path, monkeypatch, capsys):
    status, out = plot(module, tmp_path, [], monkeypatch)
    assert status == 1 and not out.exists()
    assert "no sources digest" in capsys.readouterr().err


@pytest.mark.parametrize("module", PLOTS)
def test_plot_takes_a_table_of_this_tree(module, tmp_path, monkeypatch):
    with pytest.raises(EstimateRan):
        plot(module, tmp_path, [modelparams.digest_comment(modelparams.digest())], monkeypatch)
