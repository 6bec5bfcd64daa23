import pytest

from vigiq.spice import failures_in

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
