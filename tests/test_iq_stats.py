import math
import shutil
from pathlib import Path

import pytest

from vigiq import iq_stats

CASES = Path(__file__).parent / "cases" / "iq_stats"
LIMITS = CASES / "limits.toml"


@pytest.fixture
def run(tmp_path):
    """A copy of the hand-written run folder, to break."""
    shutil.copytree(CASES, tmp_path / "run")
    return tmp_path / "run"


def log(run, name):
    return run / "spec" / "qvco" / name / "command.log"


def test_corners_of_the_bench_rows_in_order():
    assert iq_stats.bench_corners(LIMITS) == ["tt", "slow", "fast"]


def test_known_means_and_rms(capsys):
    assert iq_stats.main([str(CASES), "--limits", str(LIMITS)]) == 0
    rows = [line.split(" | ") for line in capsys.readouterr().out.splitlines() if line.startswith("| tt") or
            line.startswith("| slow") or line.startswith("| fast")]
    table = {(row[0].strip("| "), row[2]): (int(row[1]), float(row[3]), float(row[4].strip(" |"))) for row in rows}
    assert len(table) == 12
    assert table["tt", "clk0 to clk90"] == (2, 2.0, pytest.approx(math.sqrt(5), abs=1e-3))
    assert table["tt", "clk270 to clk0"] == (2, -1.0, pytest.approx(math.sqrt(1.25), abs=1e-3))
    assert table["slow", "clk180 to clk270"] == (3, pytest.approx(1 / 3, abs=1e-3), pytest.approx(math.sqrt(3), abs=1e-3))
    assert table["fast", "clk90 to clk180"] == (1, -0.1, 0.1)


def test_the_nominal_run_is_left_out():
    found = iq_stats.samples(CASES)
    assert sorted(found) == ["fast", "slow", "tt"]
    assert found["tt"] == [[1.0, -1.0, 0.5, -0.5], [3.0, -1.0, -0.5, -1.5]]


def test_mean_and_rms_in_both_orders():
    assert iq_stats.statistics([3.0, -1.0]) == pytest.approx((1.0, math.sqrt(5)))
    assert iq_stats.statistics([-1.0, 3.0]) == pytest.approx((1.0, math.sqrt(5)))
    with pytest.raises(iq_stats.StatisticsError):
        iq_stats.statistics([])


def test_a_missing_corner_fails(run, capsys):
    for number in (1, 2, 3):
        shutil.rmtree(log(run, f"slow_sample_{number}").parent)
    assert iq_stats.main([str(run), "--limits", str(LIMITS)]) == 1
    assert "no samples of the qvco bench at slow" in capsys.readouterr().err


def test_a_named_corner_without_samples_fails(capsys):
    assert iq_stats.main([str(CASES), "--corners", "tt,slow_cold"]) == 1
    assert "at slow_cold" in capsys.readouterr().err


def test_a_missing_run_folder_fails(tmp_path, capsys):
    assert iq_stats.main([str(tmp_path), "--limits", str(LIMITS)]) == 1
    assert "run signoff first" in capsys.readouterr().err


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("lag_error_clk90_deg = -1\n", "lag_error_clk90_deg = -1.0.2\n"), "not a number"),
    (lambda text: text.replace("lag_error_clk90_deg = -1\n", "lag_error_clk90_deg = nan\n"), "as nan"),
    (lambda text: text.replace("lag_error_clk90_deg = -1\n", ""), "0 times"),
    (lambda text: text + "lag_error_clk90_deg = -1\n", "2 times"),
    (lambda text: text[:40], "0 times"),
])
def test_a_garbled_log_fails(run, capsys, change, reason):
    path = log(run, "tt_sample_2")
    path.write_text(change(path.read_text()))
    assert iq_stats.main([str(run), "--limits", str(LIMITS)]) == 1
    error = capsys.readouterr().err
    assert reason in error and "tt_sample_2" in error


def test_a_missing_log_or_sample_fails(run, capsys):
    log(run, "slow_sample_2").unlink()
    assert iq_stats.main([str(run), "--limits", str(LIMITS)]) == 1
    assert "slow_sample_2/command.log is missing" in capsys.readouterr().err
    shutil.rmtree(log(run, "slow_sample_2").parent)
    assert iq_stats.main([str(run), "--limits", str(LIMITS)]) == 1
    assert "the samples at slow are [1, 3]" in capsys.readouterr().err


def test_limits_without_bench_rows_fail(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "band_low"\nfigure = "tuning.f_low_ghz"\nmax = 3.9\n')
    assert iq_stats.main([str(CASES), "--limits", str(limits)]) == 1
    assert "names no corner" in capsys.readouterr().err


def test_the_project_rows_name_three_corners():
    assert iq_stats.bench_corners() == ["tt", "slow", "fast"]
