#!/usr/bin/env python3
"""Logic bench: vigiq_ctrl in Icarus around the behavioural plant, then the reset test."""

import json
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
sys.path.insert(0, str(ROOT))

SOURCES = [ROOT / "rtl" / name for name in (
    "vigiq_sync.sv", "vigiq_reset_sync.sv", "vigiq_fb_counter.sv", "vigiq_band_search.sv", "vigiq_trim_table.sv",
    "vigiq_gain_cal.sv", "vigiq_lock.sv", "vigiq_sequencer.sv", "vigiq_regs.sv", "vigiq_ctrl.sv")]
CASES = ["cold_start_tt", "cold_start_slow", "cold_start_fast", "cold_start_range_low", "cold_start_range_high",
         "cold_start_half_step_above", "cold_start_half_step_below", "reversed_rotation", "dead_fb", "ignores_code", "out_of_range", "no_pull_in", "rotation_noise",
         "reference_step", "drift_to_rail", "monitor_at_end_code", "register_controls",
         "reset_mid_sequence"]


class BenchError(RuntimeError):
    """The bench could not run to the end."""


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_cases(work, cases):
    from cocotb_tools.runner import get_runner

    results = work / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = work / "sim_build"
    try:
        runner.build(sources=SOURCES + [BENCH / "tb_top.sv"], hdl_toplevel="vigiq_tb_top", build_dir=build,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    except Exception as error:
        raise BenchError(f"the RTL does not build ({error}); see {work / 'build.log'}") from error

    environment = {
        "LOGIC_ROOT": str(ROOT),
        "LOGIC_RESULTS": str(results),
        "PYTHONPATH": os.pathsep.join([str(BENCH), str(ROOT), os.environ.get("PYTHONPATH", "")]),
    }
    xml = work / "results.xml"
    xml.unlink(missing_ok=True)
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="vigiq_tb_top", build_dir=build, test_dir=work,
                    extra_env=environment, results_xml=str(xml), seed=1, log_file=work / "cases.log",
                    testcase=cases)
    except Exception as error:
        raise BenchError(f"the cocotb run stopped ({error}); see {work / 'cases.log'}") from error
    if not xml.exists():
        raise BenchError("the cocotb run left no results")

    verdicts = {}
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        verdicts[case.get("name")] = not any(child.tag in ("failure", "error") for child in case)

    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            records[record["case"]] = record
    return verdicts, records


def run_reset(work):
    binary = work / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "vigiq_reset_tb",
                            *map(str, SOURCES), str(BENCH / "reset_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"the reset test does not build:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    found = dict(re.findall(r"^(reset_\w+) = (\d+)$", run.stdout, re.MULTILINE))
    if run.returncode != 0 or "reset_unknowns" not in found or int(found.get("reset_samples", 0)) < 1000:
        raise BenchError(f"the reset test did not finish; see {work / 'reset.log'}")
    return int(found["reset_unknowns"]), int(found["reset_samples"])


def tally(cases, verdicts, records):
    """Failed checks of each case, plus one for a case that raised or left no record."""
    failures = 0
    missing = []
    lines = []
    for case in cases:
        record = records.get(case)
        if record is None:
            missing.append(case)
            failures += 1
            lines.append(f"case {case}: no result (the case stopped before its checks)")
            continue
        checks = record["checks"]
        if not checks or any(not isinstance(item.get("ok"), bool) for item in checks):
            raise BenchError(f"case {case} left a garbled record")
        failed = [item for item in checks if not item["ok"]]
        crashed = not verdicts.get(case, False) and not failed
        failures += len(failed) + int(crashed)
        verdict = "pass" if not failed and not crashed else "FAIL"
        figures = ", ".join(f"{key} {value}" for key, value in record["figures"].items())
        lines.append(f"case {case}: {verdict}, {len(checks) - len(failed)} of {len(checks)} checks"
                     + (f" ({figures})" if figures else ""))
        lines += [f"    failed: {item['check']}: {item['detail']}" for item in failed]
        if crashed:
            lines.append("    failed: the case raised after its checks; see cases.log")
    return failures, missing, lines


def worst_chord(records):
    """Chord over slope at the lock point furthest from one, with its case, or None when no case has one."""
    ratios = [(record["figures"]["chord_over_slope"], case) for case, record in sorted(records.items())
              if "chord_over_slope" in record.get("figures", {})]
    if not ratios:
        return None
    return max(ratios, key=lambda item: abs(item[0] - 1))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cases = sys.argv[1:] or CASES
    unknown = set(cases) - set(CASES)
    if unknown:
        print(f"logic bench: no case {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    try:
        verdicts, records = run_cases(work, cases)
        unknowns, samples = run_reset(work)
        failures, missing, lines = tally(cases, verdicts, records)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    worst = worst_chord(records)
    if worst is not None:
        print(f"worst chord over slope at the lock point: {worst[0]:.3f} ({worst[1]})")
    print(f"reset test: {samples} samples of every output")
    print(f"CPU of the simulations: {children_cpu():.1f} s")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    if missing:
        print(f"logic bench: cases without a result: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
