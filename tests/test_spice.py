import sys
import time

import pytest

from vigiq.spice import MARK, Pool, Session, SimulationError, failures_in, nodesets, op_pass_deck, run, run_from_op, stop_runs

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


FALLBACK = """Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 6401
"""


def test_a_fallback_to_a_transient_op_is_a_failure():
    assert failures_in(RECOVERED + FALLBACK)[0].startswith("Note: Transient op started")


def test_a_fallback_fails_the_run_by_the_deck_name(tmp_path):
    command = fake_command(tmp_path, "fallback", f"print({FALLBACK!r})")
    with pytest.raises(SimulationError, match="^settle: ngspice failed \\(Note: Transient op started"):
        run(tmp_path, "settle", "* settle\n", 1, command)
    clean = fake_command(tmp_path, "clean", f"print({RECOVERED!r})")
    assert run(tmp_path, "tuning", "* tuning\n", 1, clean).rows == 6401


DECK = """* deck
vdd vdd 0 1.8
r1 vdd a 1k
r2 a 0 1k
c1 a 0 1p
.ic v(a)=0.5
.save v(a)
.tran 1p 1n
.control
run
wrdata out.txt v(a)
.endc
.end
"""


def test_an_op_pass_keeps_the_netlist_and_replaces_the_analyses():
    lines = op_pass_deck(DECK).split("\n")
    assert lines[:5] == DECK.split("\n")[:5]
    assert not any(line.startswith((".ic", ".save", ".tran", "run", "wrdata")) for line in lines)
    assert "v_op_ic0 op_ic0 0 dc 0.5" in lines and "r_op_ic0 op_ic0 a 1" in lines
    assert "op" in lines and "print all" in lines and lines[-2] == ".end"


def test_nodesets_leave_out_the_nodes_that_ic_sets():
    log = "a = 9.000000000000e-01\nop_ic0 = 5.0e-01\nvdd = 1.800000000000e+00\nvdd#branch = -9.0e-04\n"
    assert nodesets(log, DECK) == [".nodeset v(vdd)=1.800000000000e+00"]
    with pytest.raises(SimulationError):
        nodesets("No. of Data Rows : 1\n", DECK)


def test_every_pass_of_a_run_from_op_fails_on_a_fallback(tmp_path):
    for failing_pass in ("print all", ".tran"):
        script = ("import pathlib, sys\ndeck = pathlib.Path(sys.argv[1]).read_text()\n"
                  f"fallback = {failing_pass!r} in deck\n"
                  "print(('Note: Transient op started\\n' if fallback else '') + "
                  "('a = 0.9\\nb = 0.4' if 'print all' in deck else 'No. of Data Rows : 9'))")
        command = fake_command(tmp_path, "fallback", script)
        with pytest.raises(SimulationError, match="Transient op started"):
            run_from_op(tmp_path, "cycles", DECK, 1, command)


def test_a_pre_pass_without_the_named_instances_seeds_the_op_pass(tmp_path):
    echo = "import pathlib, sys\nprint('a = 0.9\\nb = 0.4\\nNo. of Data Rows : 1')"
    command = fake_command(tmp_path, "echo", echo)
    assert run_from_op(tmp_path, "cycles", DECK, 1, command, ("r1",)).rows == 1
    pre = (tmp_path / "cycles_pre.sp").read_text()
    assert "r1 " not in pre and "print all" in pre
    assert ".nodeset v(b)=0.4" in (tmp_path / "cycles_op.sp").read_text()
    run_from_op(tmp_path, "plain", DECK, 1, command, ("xnone",))
    assert not (tmp_path / "plain_pre.sp").exists()


def test_a_run_from_op_starts_from_the_op_pass(tmp_path):
    echo = "import pathlib, sys\nprint('a = 0.9\\nb = 0.4\\nNo. of Data Rows : 1')"
    result = run_from_op(tmp_path, "cycles", DECK, 1, fake_command(tmp_path, "echo", echo))
    deck = (tmp_path / "cycles.sp").read_text()
    assert deck.endswith(".ic v(b)=0.4\n.end\n") and ".ic v(a)=0.5" in deck
    assert "print all" in (tmp_path / "cycles_op.sp").read_text()
    assert result.rows == 1


FAKE_NGSPICE = """import pathlib, sys, time
deck = pathlib.Path(sys.argv[1]).read_text()
if "slow" in deck:
    time.sleep(60)
print("Error: no such vector v(out)" if "broken" in deck else "No. of Data Rows : 10")
"""


def fake_command(folder, name, text):
    """A small script that stands in for ngspice, as the command that runs it."""
    script = folder / f"{name}.py"
    script.write_text(text)
    return (sys.executable, str(script))


@pytest.fixture
def fake_ngspice(tmp_path):
    return fake_command(tmp_path, "fake_ngspice", FAKE_NGSPICE)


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


# sessions

FAKE_PIPE = """import pathlib, sys, time
deck = pathlib.Path(sys.argv[1]).read_text()
print("Circuit: fake", flush=True)
if "broken" in deck:
    print("Error: unable to find definition of model nfet", flush=True)
for line in sys.stdin:
    command = line.strip()
    print(f"ngspice 1 -> {command}", flush=True)
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command.startswith("tran"):
        print("No. of Data Rows : 10", flush=True)
    elif command == "missing":
        print("Error: no such vector v(out)", flush=True)
    elif command == "misspelt":
        print("misspelt: no such command available in ngspice", flush=True)
    elif command == "die":
        sys.exit(3)
    elif command == "hang":
        time.sleep(30)
    elif command == "flood":
        for number in range(100):
            print(f"line {number}", flush=True)
    elif command == "quit":
        print("ngspice-45 done", flush=True)
        sys.exit(0)
"""


@pytest.fixture
def fake_pipe(tmp_path):
    return fake_command(tmp_path, "fake_pipe", FAKE_PIPE)


def test_a_clean_session(tmp_path, fake_pipe):
    with Session(tmp_path, "bench", lines=50, command=fake_pipe) as session:
        assert "Circuit: fake" in session.start("* deck\n")
        first = session.batch(["alter v_vctrl dc = 0.9", "tran 2.5p 4n"])
        second = session.batch(["tran 2.5p 15n"])
    assert "No. of Data Rows : 10" in first and "alter v_vctrl" in first
    assert "tran 2.5p 15n" in second and "4n" not in second
    assert session.process.returncode == 0 and session.cpu_seconds >= 0
    assert (tmp_path / "bench.sp").read_text() == "* deck\n"
    transcript = (tmp_path / "bench.log").read_text()
    assert transcript.count(MARK) == 6 and "ngspice-45 done" in transcript


@pytest.mark.parametrize("command, reason", [("missing", "no such vector"), ("misspelt", "no such command"),
                                             ("die", "ended before the batch did"), ("flood", "more than 50 lines")])
def test_a_failed_batch_kills_the_session(tmp_path, fake_pipe, command, reason):
    session = Session(tmp_path, "bench", lines=50, command=fake_pipe)
    with pytest.raises(SimulationError, match=rf"^bench: .*{reason}.* \(batch 3\); see .*bench.log$"):
        with session:
            session.start("* deck\n")
            session.batch(["tran 2.5p 4n"])
            session.batch([command, "tran 2.5p 4n"])
            session.batch(["tran 2.5p 4n"])
    assert session.process.returncode is not None
    assert session.batches == 3
    assert command in session.log_path.read_text()
    with pytest.raises(SimulationError, match="no ngspice process"):
        session.batch(["tran 2.5p 4n"])


def test_a_session_stopped_with_the_other_runs_fails(tmp_path, fake_pipe):
    session = Session(tmp_path, "bench", command=fake_pipe)
    session.start("* deck\n")
    stop_runs()
    with pytest.raises(SimulationError, match="^bench: ngspice (ended|stopped)"):
        session.batch(["tran 2.5p 4n"])
    assert session.process.returncode is not None


def test_a_session_past_its_minutes_fails(tmp_path, fake_pipe):
    session = Session(tmp_path, "bench", minutes=0.01, command=fake_pipe)
    session.start("* deck\n")
    with pytest.raises(SimulationError, match="ran past 0.01 minutes"):
        session.batch(["hang"])


def test_a_deck_that_fails_to_load_fails_at_the_start(tmp_path, fake_pipe):
    session = Session(tmp_path, "bench", command=fake_pipe)
    with pytest.raises(SimulationError, match="unable to find definition"):
        session.start("* broken\n")
    assert session.process.returncode is not None


def test_a_session_loads_one_deck(tmp_path, fake_pipe):
    with Session(tmp_path, "bench", command=fake_pipe) as session:
        session.start("* deck\n")
        with pytest.raises(SimulationError, match="already loaded"):
            session.start("* other\n")


def test_a_missing_simulator_is_an_error(tmp_path):
    with pytest.raises(OSError):
        Session(tmp_path, "bench", command=("/nonexistent/ngspice", "-p")).start("* deck\n")
