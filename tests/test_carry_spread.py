"""Trim step spread tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from carry_spread import read_runs, summary  # noqa: E402


def write_runs(folder, samples):
    for number, (step, low, high) in enumerate(samples, 1):
        run = folder / f"tt_sample_{number}"
        run.mkdir()
        run.joinpath("run.log").write_text(
            f"Circuit: copy ratio\nstep_pct = {step}\nlow_pct = {low}\nhigh_pct = {high}\ncode16_pct = 0.5\n")
    (folder / "tt").mkdir()
    (folder / "tt/run.log").write_text("step_pct = 9\nlow_pct = 9\nhigh_pct = 9\n")


SAMPLES = [(0.99, -15.3, 15.2), (1.2, -15.1, 15.6), (0.97, -15.5, 15.1)]


@pytest.mark.parametrize("order", [1, -1])
def test_known_spread(tmp_path, order):
    write_runs(tmp_path, SAMPLES[::order])
    result = summary(read_runs(tmp_path, 3))
    print(result)
    assert result["samples"] == 3
    assert result["step_max"] == pytest.approx(1.2)
    assert result["step_mean"] == pytest.approx((0.99 + 1.2 + 0.97) / 3)
    assert result["step_sigma"] == pytest.approx(0.127410, rel=1e-4)
    assert result["step_over"] == 1
    assert result["low_worst"] == pytest.approx(-15.1)
    assert result["high_worst"] == pytest.approx(15.1)
    assert result["range_min"] == pytest.approx(30.5)


def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path, SAMPLES)
    with pytest.raises(ValueError, match=r"samples \[1, 2, 3\], expected 1 to 4"):
        read_runs(tmp_path, 4)


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, SAMPLES)
    (tmp_path / "tt_sample_2/run.log").write_text("step_pct = 1.0\nlow_pct = -15\n")
    with pytest.raises(ValueError, match="no high_pct"):
        read_runs(tmp_path, 3)


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, SAMPLES)
    (tmp_path / "tt_sample_3/run.log").write_text("step_pct = nan\nlow_pct = -15\nhigh_pct = 15\n")
    with pytest.raises(ValueError, match="is no number"):
        read_runs(tmp_path, 3)
