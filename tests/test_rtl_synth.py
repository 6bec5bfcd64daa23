"""vigiq_ctrl synthesises in Yosys with no error and no latch."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
LATCH_TYPES = ("$dlatch", "$adlatch", "$dlatchsr", "$_DLATCH_", "$_DLATCHSR_", "$_SR_")


class SynthesisError(RuntimeError):
    pass


def synthesise(sources, top, work):
    """Cell counts of `top` after a generic synth, and the latches among them."""
    log = work / "yosys.log"
    names = " ".join(str(path) for path in sources)
    script = f"read_slang {names}; synth -top {top}; check; tee -o {work / 'stat.txt'} stat"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    text = log.read_text() if log.exists() else result.stderr
    if result.returncode != 0 or re.search(r"^ERROR", text, re.MULTILINE):
        raise SynthesisError(f"yosys failed:\n{result.stderr}{text[-2000:]}")
    stat = (work / "stat.txt").read_text()
    cells = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+(\$\S+)\s*$", stat, re.MULTILINE)}
    if not cells:
        raise SynthesisError("yosys printed no cell statistics")
    latches = {name: count for name, count in cells.items() if name.startswith(LATCH_TYPES)}
    inferred = re.findall(r"Latch inferred[^\n]*", text)
    return cells, latches, inferred


def test_controller_has_no_latch(tmp_path):
    cells, latches, inferred = synthesise(SOURCES, "vigiq_ctrl", tmp_path)
    assert not latches and not inferred, f"latches: {latches} {inferred}"
    flops = sum(count for name, count in cells.items() if "DFF" in name)
    assert 200 < flops < 1000, f"{flops} flip-flops"


def test_a_latch_is_caught(tmp_path):
    source = tmp_path / "latch.sv"
    source.write_text("module latch(input logic en, d, output logic q);\n"
                      "  always_latch if (en) q = d;\nendmodule\n")
    _, latches, inferred = synthesise([source], "latch", tmp_path)
    assert latches or inferred


def test_a_broken_source_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(input logic a, output logic b);\n  assign b = a +;\nendmodule\n")
    with pytest.raises(SynthesisError):
        synthesise([source], "broken", tmp_path)


def test_trim_table_is_current():
    result = subprocess.run(["python3", str(ROOT / "rtl" / "gen_trim_table.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
