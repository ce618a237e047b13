import pytest

from benches import bias_post
from benches.bias_post import BranchError, read_currents, twin_ratios, worst_ratio

CURRENTS = {
    "hall": (10.0e-6, 9.9e-6), "cin": (10.0e-6, 10.0e-6), "loss": (9.8e-6, 10.0e-6),
    "out": (10.0e-6, 10.0e-6), "dac": (10.0e-6, 10.0e-6),
}


def log_text(currents=CURRENTS, skip=()):
    lines = ["Circuit: * Bias branch currents of both channels", "No. of Data Rows : 1"]
    for branch, (x, y) in currents.items():
        for channel, value in (("x", x), ("y", y)):
            if (branch, channel) not in skip:
                lines.append(f"i_{branch}_{channel} = {value:.6e}")
    return "\n".join(lines) + "\n"


def test_ratio_of_each_branch_is_x_over_y():
    ratios = twin_ratios(read_currents(log_text()))
    assert ratios["hall"] == pytest.approx(10.0 / 9.9, rel=1e-6)
    assert ratios["loss"] == pytest.approx(0.98, rel=1e-6)
    assert ratios["cin"] == pytest.approx(1.0)


def test_worst_is_the_ratio_farthest_from_one_in_either_order():
    assert worst_ratio({"hall": 1.01, "loss": 0.98}) == (0.98, "loss")
    assert worst_ratio({"loss": 0.98, "hall": 1.01}) == (0.98, "loss")
    assert worst_ratio({"cin": 0.995, "dac": 1.02}) == (1.02, "dac")
    assert worst_ratio({"dac": 1.02, "cin": 0.995}) == (1.02, "dac")


def test_missing_current_fails():
    with pytest.raises(BranchError, match="i_out_y"):
        read_currents(log_text(skip={("out", "y")}))


def test_garbled_current_fails():
    text = log_text().replace("i_dac_x = 1.000000e-05", "i_dac_x = 1.0e-05x")
    with pytest.raises(BranchError, match="unreadable"):
        read_currents(text)


def test_starved_branch_fails():
    currents = dict(CURRENTS, out=(2e-9, 1e-9))
    with pytest.raises(BranchError, match="below"):
        twin_ratios(read_currents(log_text(currents)))


def test_main_prints_the_worst_ratio(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bias_post.main()
    assert "twin_ratio = 0.980000" in capsys.readouterr().out


def test_main_refuses_a_transient_operating_point(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Note: Transient op started\n" + log_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bias_post.OperatingPointError):
        bias_post.main()
