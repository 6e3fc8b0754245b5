"""Coder bench: the RTL against the coding reference, and the reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from flexcode.coding import selects

ROOT = Path(__file__).resolve().parent.parent
CODER = ROOT / "rtl" / "rsd_coder.sv"
TESTBENCHES = ROOT / "tests" / "rtl"
TABLE = "coder_selects.mem"
SECTIONS = ("codes", "latency", "stream", "reset", "refill")
CASES = ("stopped", "running_x", "running_z")
CODE_CHECKS = 2 * 256

# a hang guard only, the two runs take about a second
TIMEOUT = 600

BITS = r"[01xzXZ]{8}"
TIME = r"time=\d+\.\dns"
MISMATCH = re.compile(rf"mismatch (\w+) (before|after|assert|release) {TIME} code=(\d+) "
                      rf"output=sel_[ab] got={BITS} expected=[01]{{8}}")
SECTION = re.compile(r"section (\w+) checks (\d+) failures (\d+)")
BENCH_SUMMARY = re.compile(r"summary checks (\d+) failures (\d+)")
UNKNOWN = re.compile(rf"unknown (\w+) (\w+) {TIME} sel_a={BITS} sel_b={BITS} bits=(\d+)")
START = re.compile(r"start (\w+) unknown_bits (\d+)")
RESET_SUMMARY = re.compile(r"summary points (\d+) unknown_bits (\d+)")


class BenchError(Exception):
    pass


def parse_bench(output):
    """Failures of the self-checking testbench, with every line accounted for."""
    lines = output.splitlines()
    if not lines or not BENCH_SUMMARY.fullmatch(lines[-1]):
        raise BenchError("the self-checking testbench printed no summary line")
    mismatches = dict.fromkeys(SECTIONS, 0)
    sections = {}

    for line in lines[:-1]:
        if match := MISMATCH.fullmatch(line):
            if match[1] not in mismatches:
                raise BenchError(f"mismatch in an unknown section: {line!r}")
            mismatches[match[1]] += 1
        elif match := SECTION.fullmatch(line):
            if match[1] not in SECTIONS or match[1] in sections:
                raise BenchError(f"unknown or repeated section: {line!r}")
            sections[match[1]] = (int(match[2]), int(match[3]))
        else:
            raise BenchError(f"unparsed line from the self-checking testbench: {line!r}")

    # totals must agree with the lines above them
    if set(sections) != set(SECTIONS):
        raise BenchError(f"sections missing: {sorted(set(SECTIONS) - set(sections))}")
    for name, (checks, failures) in sections.items():
        if checks == 0:
            raise BenchError(f"section {name} made no checks")
        if failures != mismatches[name]:
            raise BenchError(f"section {name} counts {failures} failures but lists {mismatches[name]}")
    if sections["codes"][0] < CODE_CHECKS:
        raise BenchError(f"only {sections['codes'][0]} checks in section codes")
    summary = BENCH_SUMMARY.fullmatch(lines[-1])
    checks, failures = int(summary[1]), int(summary[2])
    if checks != sum(value[0] for value in sections.values()) or \
            failures != sum(value[1] for value in sections.values()):
        raise BenchError(f"summary does not add up: {lines[-1]!r}")
    return failures


def parse_reset(output):
    """Unknown output bits of the reset test, with every line accounted for."""
    lines = output.splitlines()
    if not lines or not RESET_SUMMARY.fullmatch(lines[-1]):
        raise BenchError("the reset test printed no summary line")
    listed = 0
    started = []

    # the state before reset is logged, not judged
    for line in lines[:-1]:
        if (match := START.fullmatch(line)) and match[1] in CASES:
            started.append(match[1])
        elif (match := UNKNOWN.fullmatch(line)) and match[1] in CASES and int(match[3]) > 0:
            listed += int(match[3])
        else:
            raise BenchError(f"unparsed line from the reset test: {line!r}")

    summary = RESET_SUMMARY.fullmatch(lines[-1])
    points, unknown = int(summary[1]), int(summary[2])
    if points == 0 or sorted(started) != sorted(CASES):
        raise BenchError("the reset test did not run every case")
    if unknown != listed:
        raise BenchError(f"reset test counts {unknown} unknown bits but lists {listed}")
    return unknown


def write_table(path):
    lines = ["// sel_a then sel_b, stage 1 first, from flexcode.coding"]
    for code in range(256):
        a, b = selects(code)
        lines.append("".join(str(bit) for bit in a + b))
    path.write_text("\n".join(lines) + "\n")


def run(command, folder, log):
    """Output of one tool run, which must end with exit status 0."""
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT} s") from None
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(folder, iverilog, vvp, top, arguments=()):
    binary = f"{top}.vvp"
    run([iverilog, "-g2012", "-s", top, "-o", binary, str(CODER), str(TESTBENCHES / f"{top}.sv")],
        folder, f"{top}.compile.log")
    return run([vvp, "-n", binary, *arguments], folder, f"{top}.log")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("SIGNOFF_DIR is not set: run this bench through signoff or set it to a folder")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        sys.exit("iverilog and vvp must be on PATH for the coder bench")

    write_table(folder / TABLE)
    try:
        failures = parse_bench(simulate(folder, iverilog, vvp, "coder_bench_tb", [f"+table={TABLE}"]))
        unknown = parse_reset(simulate(folder, iverilog, vvp, "coder_reset_tb"))
    except BenchError as error:
        sys.exit(f"coder bench: {error}")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
