"""Parsing and exit status of the coder bench, on hand-written outputs."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from flexcode.coding import binary_selects, selects

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "coder.py"

spec = importlib.util.spec_from_file_location("coder_bench", SCRIPT)
coder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coder)

# stand-ins for the tools; vvp prints the case named for its testbench
FAKE_IVERILOG = "#!/bin/sh\nexit 0\n"
FAKE_VVP = """#!/bin/sh
case "$2" in
    coder_bench_tb.vvp) /bin/cat "$BENCH_CASE" ;;
    *) /bin/cat "$RESET_CASE" ;;
esac
exit "${VVP_STATUS:-0}"
"""


def case(name):
    return (CASES / name).read_text()


def test_good_outputs_give_their_counts():
    assert coder.parse_bench(case("coder_bench_good.txt")) == 2
    assert coder.parse_reset(case("coder_reset_good.txt")) == (1, 2)


@pytest.mark.parametrize("name", ["coder_bench_garbled.txt", "coder_bench_no_summary.txt"])
def test_bad_bench_outputs_raise(name):
    with pytest.raises(coder.BenchError):
        coder.parse_bench(case(name))


@pytest.mark.parametrize("name", ["coder_reset_garbled.txt", "coder_reset_no_summary.txt"])
def test_bad_reset_outputs_raise(name):
    with pytest.raises(coder.BenchError):
        coder.parse_reset(case(name))


def test_counts_that_do_not_add_up_raise():
    good = case("coder_bench_good.txt")
    for bad in [good.replace("summary checks 8456 binary 2980 failures 2",
                             "summary checks 8456 binary 2980 failures 0"),
                good.replace("summary checks 8456 binary 2980", "summary checks 8456 binary 2979"),
                good.replace("binary 2980 failures 2", "failures 2"),
                good.replace("mixed checks 2300 binary 1164 failures 1", "mixed checks 2300 binary 1164 failures 0"),
                good.replace("section latency checks 1536 binary 774 failures 0\n", ""),
                good.replace("section stream checks", "section stream_2 checks"),
                good + "section codes checks 1030 binary 0 failures 0\n",
                good.replace("codes checks 1030", "codes checks 100"),
                good.replace("codes checks 1030 binary 0", "codes checks 1030 binary 600"),
                good.replace("binary_codes checks 1036 binary 1030", "binary_codes checks 1036 binary 500"),
                good.replace("mixed checks 2300 binary 1164", "mixed checks 2300 binary 0"),
                good.replace("latency checks 1536 binary 774", "latency checks 1536 binary 1536"),
                good.replace("refill checks 108 binary 12", "refill checks 108 binary 120"),
                good.replace("mode=binary", "mode=bin"),
                good.replace("code=77 mode=binary ", "code=77 "),
                good + "\n", ""]:
        with pytest.raises(coder.BenchError):
            coder.parse_bench(bad)
    good = case("coder_reset_good.txt")
    for bad in [good.replace("points 64 unknown_bits 1", "points 64 unknown_bits 0"),
                good.replace("wrong_bits 2", "wrong_bits 1"),
                good.replace(" wrong_bits 2", ""),
                good.replace("start running_z unknown_bits 2\n", ""),
                good.replace("start running_binary unknown_bits 0\n", ""),
                good.replace("bits=1\n", "bits=0\n"),
                good.replace("mode=binary", "mode=   rsd"),
                good.replace("points 64", "points 0"), ""]:
        with pytest.raises(coder.BenchError):
            coder.parse_reset(bad)


def test_table_holds_every_code_in_both_modes(tmp_path):
    coder.write_table(tmp_path / "table.mem")
    lines = [line for line in (tmp_path / "table.mem").read_text().splitlines()
             if not line.startswith("//")]
    assert len(lines) == 512
    assert lines[128] == "1111111100000001"
    assert lines[256 + 128] == "1000000010000000"
    for code in range(256):
        for offset, coding in ((0, selects), (256, binary_selects)):
            a, b = coding(code)
            assert lines[offset + code] == "".join(map(str, a + b))


def run_bench(tmp_path, bench_case, reset_case="coder_reset_good.txt", status=0, tools=True):
    tools_folder = tmp_path / "tools"
    tools_folder.mkdir()
    if tools:
        for name, text in [("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)]:
            (tools_folder / name).write_text(text)
            (tools_folder / name).chmod(0o755)
    # the real tools are in /usr/bin too, so PATH holds the stand-ins alone
    environment = {"PATH": str(tools_folder), "PYTHONPATH": str(ROOT),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "BENCH_CASE": str(CASES / bench_case),
                   "RESET_CASE": str(CASES / reset_case), "VVP_STATUS": str(status)}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_bench_prints_both_figures(tmp_path):
    result = run_bench(tmp_path, "coder_bench_good.txt")
    assert result.returncode == 0, result.stderr
    # the reset test's two wrong bits count as failures
    assert result.stdout.splitlines() == ["failures = 4", "unknown_outputs = 1"]


@pytest.mark.parametrize("bench_case, reset_case", [
    ("coder_bench_garbled.txt", "coder_reset_good.txt"),
    ("coder_bench_no_summary.txt", "coder_reset_good.txt"),
    ("coder_bench_good.txt", "coder_reset_garbled.txt"),
    ("coder_bench_good.txt", "coder_reset_no_summary.txt"),
])
def test_bench_exits_non_zero_on_bad_output(tmp_path, bench_case, reset_case):
    result = run_bench(tmp_path, bench_case, reset_case)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_bench_exits_non_zero_when_vvp_fails(tmp_path):
    assert run_bench(tmp_path, "coder_bench_good.txt", status=1).returncode != 0


def test_bench_exits_non_zero_without_tools(tmp_path):
    assert run_bench(tmp_path, "coder_bench_good.txt", tools=False).returncode != 0


def test_bench_exits_non_zero_without_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
