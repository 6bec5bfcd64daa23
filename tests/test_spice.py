import sys
import time

import pytest

from vigiq.spice import Pool, SimulationError, failures_in, run

RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check node xdiv2.ckin

Note: Source stepping completed
No. of Data Rows : 6401
"""


def test_recovered_source_stepping_is_no_failure():
    assert failures_in(RECOVERED) == []


def test_source_stepping_that_fails_is_a_failure():
    log = RECOVERED.replace("Note: Source stepping completed", "Warning: source stepping failed")
    assert any("singular matrix" in line for line in failures_in(log))


@pytest.mark.parametrize("line", ["Warning: singular matrix:  check node x1.a", "Error: no such vector v(out)",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9", "ERROR: simulation(s) aborted"])
def test_failures_outside_stepping_are_found(line):
    assert failures_in(f"Circuit: deck\n{line}\nNo. of Data Rows : 10\n")


def test_a_later_singular_matrix_after_recovery_is_found():
    log = RECOVERED + "Warning: singular matrix:  check node x2.b\n"
    assert failures_in(log) == ["Warning: singular matrix:  check node x2.b"]


def test_a_failed_stepping_is_not_hidden_by_a_later_recovered_one():
    failed = RECOVERED.replace("Note: Source stepping completed", "Warning: source stepping failed")
    assert any("singular matrix" in line for line in failures_in(failed + RECOVERED))


FAKE_NGSPICE = """import pathlib, sys, time
deck = pathlib.Path(sys.argv[1]).read_text()
if "slow" in deck:
    time.sleep(60)
print("Error: no such vector v(out)" if "broken" in deck else "No. of Data Rows : 10")
"""


@pytest.fixture
def fake_ngspice(tmp_path):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE_NGSPICE)
    return (sys.executable, str(script))


def test_pool_reads_each_run_by_name(tmp_path, fake_ngspice):
    pool = Pool(3)
    for name in ("first", "second"):
        pool.start(name, run, tmp_path, name, f"* {name}\n", 1, fake_ngspice)
    assert pool.result("second").rows == 10
    assert pool.result("first").rows == 10
    pool.finish()
    assert "first: running" in (tmp_path / "progress.log").read_text()


def test_a_failed_run_fails_the_pool_by_name_and_stops_the_others(tmp_path, fake_ngspice):
    pool = Pool(3)
    started = time.monotonic()
    pool.start("waiting", run, tmp_path, "waiting", "* slow\n", 1, fake_ngspice)
    pool.start("broken", run, tmp_path, "broken", "* broken\n", 1, fake_ngspice)
    with pytest.raises(SimulationError, match="^broken: ngspice failed"):
        pool.result("waiting")
    assert time.monotonic() - started < 30


def test_a_failed_function_is_named_by_its_key():
    pool = Pool(2)

    def fit():
        raise SimulationError("the filter fit misses the AC run by 0.2")

    pool.start("filter_values", fit)
    with pytest.raises(SimulationError, match="^filter_values: the filter fit misses"):
        pool.result("filter_values")


def test_a_run_never_started_is_an_error():
    with pytest.raises(SimulationError):
        Pool(1).result("cycles")
