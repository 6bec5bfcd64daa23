import numpy as np
import pytest

from vigiq import startup
from vigiq.measure import MeasureError

PERIOD = 250e-12


def clocks(lag_degrees, cycles=20, points_per_cycle=100, other_period=PERIOD):
    time = np.arange(cycles * points_per_cycle) * PERIOD / points_per_cycle
    reference = np.sin(2 * np.pi * time / PERIOD)
    other = np.sin(2 * np.pi * time / other_period - np.radians(lag_degrees))
    return time, reference, other


# phase of Q after I

def test_lagging_quadrature_reads_90():
    time, reference, other = clocks(90)
    assert startup.phase_after(time, reference, other) == pytest.approx(90, abs=0.5)


def test_leading_quadrature_reads_270():
    time, reference, other = clocks(-90)
    assert startup.phase_after(time, reference, other) == pytest.approx(270, abs=0.5)


def test_unequal_lags_in_both_orders():
    time, reference, other = clocks(30)
    assert startup.phase_after(time, reference, other) == pytest.approx(30, abs=0.5)
    assert startup.phase_after(time, other, reference) == pytest.approx(330, abs=0.5)


def test_phase_near_zero_does_not_average_to_180():
    time, reference, other = clocks(1)
    assert startup.phase_after(time, reference, other) == pytest.approx(1, abs=0.5)
    time, reference, other = clocks(-1)
    assert startup.phase_after(time, reference, other) == pytest.approx(359, abs=0.5)


def test_inverted_clock_is_not_quadrature():
    # swapped p and n of a lagging Q: the rising edge is the falling one, 180 degrees away
    time, reference, other = clocks(90)
    assert startup.phase_after(time, reference, -other) == pytest.approx(270, abs=0.5)


def test_halved_or_doubled_clock_fails():
    time, reference, other = clocks(90, other_period=2 * PERIOD)
    with pytest.raises(MeasureError):
        startup.phase_after(time, reference, other)
    time, reference, other = clocks(90, other_period=PERIOD / 2)
    with pytest.raises(MeasureError):
        startup.phase_after(time, reference, other)
    time = np.arange(4000) * PERIOD / 100
    slow = np.sin(np.pi * time / PERIOD)
    with pytest.raises(MeasureError):
        startup.phase_after(time, slow, slow)


def test_dead_or_garbled_clock_fails():
    time, reference, other = clocks(90)
    with pytest.raises(MeasureError):
        startup.phase_after(time, reference, np.zeros_like(time))
    with pytest.raises(MeasureError):
        startup.phase_after(time, reference, other[:-1])
    broken = other.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        startup.phase_after(time, reference, broken)


# reads and the swap rule

def test_reads_give_levels():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.8, 1.8, 0.9])
    assert startup.reads(time, value, [0.0, 1.5, 3.0], 1.8) == [0, 1, None]


def test_reads_outside_or_garbled_fail():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        startup.reads(time, np.array([0.0, 1.8]), [2.0], 1.8)
    with pytest.raises(MeasureError):
        startup.reads(time, np.array([0.0]), [0.5], 1.8)
    with pytest.raises(MeasureError):
        startup.reads(time, np.array([0.0, np.nan]), [1.0], 1.8)


def test_decision_needs_agreeing_reads():
    assert startup.decision([1, 1, 1, 1]) == 1
    assert startup.decision([0, 0, 0, 0]) == 0
    assert startup.decision([0, 1, 1, 1]) is None
    assert startup.decision([1, 1, 1, 0]) is None
    assert startup.decision([1, None, 1, 1]) is None
    with pytest.raises(MeasureError):
        startup.decision([1])
    with pytest.raises(MeasureError):
        startup.decision([0, 0, 0, 0, 0])


# counting

def test_lagging_start_counts_right_and_leading_reversed():
    assert not startup.reversed_start(1.8, 0, 0, 90.0)
    assert startup.reversed_start(1.8, 0, 0, 270.0)
    assert not startup.reversed_start(1.8, 1, 1, 88.0)


def test_no_start_disagreeing_reads_or_wrong_swap_count_reversed():
    assert startup.reversed_start(0.01, 0, 0, 90.0)
    assert startup.reversed_start(1.8, None, 0, 90.0)
    assert startup.reversed_start(1.8, 1, 0, 90.0)
    assert startup.reversed_start(1.8, 0, 0, None)


# enable edge settling

def cycle_starts(stop, period=PERIOD):
    return np.arange(0, stop, period)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 40e-9, 40001)
    value = 0.4 + 1.4 * np.exp(-np.clip(time - 1e-9, 0, None) / 2e-9)
    # 1.4 V down to 10 mV takes ln(140) time constants
    assert startup.settle_time(time, value, 1e-9, cycle_starts(40e-9)) == pytest.approx(2e-9 * np.log(140), abs=0.3e-9)


def test_settle_time_ignores_the_ripple_of_whole_cycles():
    time = np.linspace(0, 30e-9, 300001)
    value = 0.9 + 0.8 * np.sin(2 * np.pi * time / PERIOD)
    assert startup.settle_time(time, value, 1e-9, cycle_starts(30e-9)) == pytest.approx(0, abs=PERIOD)


def test_still_moving_net_is_not_settled():
    time = np.linspace(0, 30e-9, 3001)
    # 1 V/us is only 4 mV over the last 4 ns, but 0.17 V by the end of the controller's wait
    assert startup.settle_time(time, 1.8 - time * 1e6, 1e-9, cycle_starts(30e-9)) is None
    late = np.where(time > 28e-9, 0.5, 0.9)
    assert startup.settle_time(time, late, 1e-9, cycle_starts(30e-9)) is None


def test_fast_tail_settles_and_slow_tail_still_moves():
    time = np.linspace(0, 30e-9, 30001)
    # 50 mV decaying with 4 ns leaves under 1 mV after the run; 0.1 V with 100 ns leaves 80 mV
    fast = 0.4 + 0.05 * np.exp(-time / 4e-9)
    assert startup.settle_time(time, fast, 1e-9, cycle_starts(30e-9)) == pytest.approx(4e-9 * np.log(5) - 1e-9, abs=0.5e-9)
    slow = 0.4 + 0.1 * np.exp(-time / 100e-9)
    assert startup.settle_time(time, slow, 1e-9, cycle_starts(30e-9)) is None
    assert startup.settle_time(time, slow, 1e-9, cycle_starts(30e-9), wait=0.0) is not None


def test_slow_creep_within_tolerance_is_settled():
    time = np.linspace(0, 30e-9, 30001)
    # 0.018 mV/ns carries the net 3 mV further by the end of the controller's wait
    creep = 0.38 - 1.8e4 * time
    assert startup.settle_time(time, creep, 1e-9, cycle_starts(30e-9)) is not None
    assert startup.remaining_drift(np.array([17e-9, 21e-9, 25e-9]), np.array([0.38, 0.37993, 0.37986]),
                                   27e-9, 4e-9, 201e-9) == pytest.approx(3.0e-3, rel=0.05)


def test_no_oscillation_is_not_settled():
    time = np.linspace(0, 30e-9, 3001)
    assert startup.settle_time(time, np.full_like(time, 0.9), 1e-9, []) is None


def test_settle_time_rejects_garbled_input():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(MeasureError):
        startup.settle_time(time, np.zeros(10), 1e-9, cycle_starts(30e-9))
    broken = np.zeros_like(time)
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        startup.settle_time(time, broken, 1e-9, cycle_starts(30e-9))
    with pytest.raises(MeasureError):
        startup.settle_time(time, np.zeros_like(time), 1e-9, cycle_starts(30e-9)[::-1])


# the controller's own sequence

def test_sequence_reads_follow_the_controller_count():
    # 64 cycles of enable wait, reads 4 cycles apart, each taken by the synchroniser 2 cycles early
    after = [moment - startup.ENABLE_TIME for moment in startup.SEQUENCE_READS]
    assert after == pytest.approx([528e-9, 560e-9, 592e-9, 624e-9], abs=1e-12)
    assert startup.SEQUENCE_SWAP - startup.ENABLE_TIME == pytest.approx(640e-9, abs=1e-12)
    assert startup.SEQUENCE_TIMING.decision < startup.SEQUENCE_SWAP < startup.SEQUENCE_TIMING.stop


def test_bias_wait_is_the_controller_count():
    assert startup.BIAS_WAIT == pytest.approx(32.768e-6, rel=1e-9)
    assert startup.BIAS_STOP > startup.BIAS_EDGE + startup.BIAS_WAIT


def test_excursion_end_of_a_decay():
    time = np.linspace(0, 30e-6, 30001)
    # 2.3 V above the operating point, decaying with 3 us, is within 10 mV after 3 us x ln(230)
    value = 0.3 + 2.3 * np.exp(-np.clip(time - 1e-6, 0, None) / 3e-6)
    assert startup.excursion_end(time, value, 0.3, 1e-6) == pytest.approx(3e-6 * np.log(230), abs=5e-9)


def test_excursion_below_and_above_the_reference():
    time = np.linspace(0, 10e-6, 10001)
    dip = np.where((time > 2e-6) & (time < 4e-6), 0.25, 0.3)
    rise = np.where((time > 2e-6) & (time < 6e-6), 0.35, 0.3)
    assert startup.excursion_end(time, dip, 0.3, 1e-6) == pytest.approx(3e-6, abs=2e-9)
    assert startup.excursion_end(time, rise, 0.3, 1e-6) == pytest.approx(5e-6, abs=2e-9)


def test_excursion_that_never_ends_or_never_starts():
    time = np.linspace(0, 10e-6, 1001)
    assert startup.excursion_end(time, 0.3 + 1e3 * time, 0.3, 1e-6) is None
    assert startup.excursion_end(time, np.full_like(time, 0.305), 0.3, 1e-6) == 0.0


def test_excursion_rejects_garbled_input():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        startup.excursion_end(time, np.zeros(10), 0.3, 1e-6)
    with pytest.raises(MeasureError):
        startup.excursion_end(time, np.zeros_like(time), float("nan"), 1e-6)
    with pytest.raises(MeasureError):
        startup.excursion_end(time, np.zeros_like(time), 0.3, 20e-6)


def test_oscillator_gets_its_own_ammeter():
    lines = ["xbias en_bias vbn ibias vbgn vbgp vcm vdd vss bias",
             "xosc ip in qp qn vctrl band0 band1 band2 band3 en_osc vbgn vbgp vcm vdd vss qvco"]
    metered = startup.Bench.metered(lines)
    assert metered[0] == lines[0]
    assert metered[1].split()[-3:] == ["vdd_core", "vss", "qvco"]
    assert metered[-1] == "v_core vdd vdd_core 0"
    with pytest.raises(startup.SimulationError):
        startup.Bench.metered(lines[:1])


def test_read_level_from_the_last_glitch():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where((time > 1e-9) & (time < 3e-9), 1.8, 0.0)
    assert startup.read_level_from(time, value, 0, 1.8) == pytest.approx(3e-9, abs=0.02e-9)
    assert startup.read_level_from(time, 1.8 - value, 1, 1.8) == pytest.approx(3e-9, abs=0.02e-9)
    assert startup.read_level_from(time, np.zeros_like(time), 0, 1.8) == 0.0
    assert startup.read_level_from(time, value[::-1], 0, 1.8) == pytest.approx(9e-9, abs=0.02e-9)
    assert startup.read_level_from(time, np.full_like(time, 0.9), 0, 1.8) is None
    with pytest.raises(MeasureError):
        startup.read_level_from(time, value[:-1], 0, 1.8)


def test_offset_of_a_slow_tail():
    time = np.linspace(0, 600e-9, 600001)
    # 12 mV decaying with 100 ns: 10.2 mV at 16 ns against the last 20 ns, where 0.03 mV is left
    value = 0.27 + 0.012 * np.exp(-time / 100e-9) + 0.3 * np.sin(2 * np.pi * time / PERIOD)
    offset = startup.offset_at(time, value, cycle_starts(600e-9), 16e-9)
    assert offset == pytest.approx(0.012 * (np.exp(-0.16) - np.exp(-5.9)), abs=0.1e-3)
    assert startup.offset_at(time, 2 * 0.27 - value, cycle_starts(600e-9), 16e-9) == pytest.approx(-offset, abs=1e-6)
    with pytest.raises(MeasureError):
        startup.offset_at(time, value, cycle_starts(600e-9), 590e-9)


def test_the_tank_period_is_counted_from_the_kick(tmp_path):
    corner = startup.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text, _ = startup.Bench(corner).kicks_deck([(0, startup.BENCH_TIMING), (1, startup.BENCH_TIMING)])
    edges = [line for line in text.split("\n") if line.startswith("meas tran edge_")]
    assert len(edges) == 2
    for line in edges:
        delay = float(line.split("td=")[1].split()[0])
        assert delay == pytest.approx(startup.KICK_TIME) and delay > startup.ENABLE_TIME
    assert "$tank_period" in text


class StagedBench:
    """Stands in for the bench: records which kicks each deck runs, and starts kick 0 as told."""

    def __init__(self, reversed_first):
        self.reversed_first = reversed_first
        self.decks = []
        self.cpu = {}
        self.period = None

    def kicks(self, runs, name, period=None):
        self.decks.append(([kick for kick, _ in runs], name, period))
        self.cpu[name] = 1.0
        if period is None:
            self.period = PERIOD
        return [dict(kick=kick, timing=startup.BENCH_TIMING, swing=1.0, rotation=90.0, reads=[0, 0, 0], steady=True,
                     final_read=None, swap=0, phase=90.0, settle={}, moving=[], initial=90.0,
                     reversed=bool(kick == 0 and self.reversed_first)) for kick, _ in runs]


@pytest.mark.parametrize("reversed_first", [False, True])
def test_kick_0_runs_first_and_a_reversed_one_ends_the_bench(monkeypatch, capsys, reversed_first):
    bench = StagedBench(reversed_first)
    monkeypatch.setattr(startup.Corner, "from_environment", classmethod(lambda cls: None))
    monkeypatch.setattr(startup, "Bench", lambda corner: bench)
    code = startup.main()
    out, err = capsys.readouterr()
    assert bench.decks[0] == ([0], "kick0", None)
    if reversed_first:
        assert code == 0 and len(bench.decks) == 1
        assert "kicks_run = 1" in out and "reversed_starts = 1" in out and "kicks 1 to 7 were not run" in err
    else:
        assert code == 0 and bench.decks[1] == (list(range(1, startup.KICKS)), "kicks", PERIOD)
        assert "reversed_starts = 0" in out
