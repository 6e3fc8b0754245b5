"""Coder bench: the RTL against the coding reference, and the reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from flexcode.coding import binary_selects, selects

ROOT = Path(__file__).resolve().parent.parent
CODER = ROOT / "rtl" / "rsd_coder.sv"
TESTBENCHES = ROOT / "tests" / "rtl"
TABLE = "coder_selects.mem"
SECTIONS = ("codes", "binary_codes", "latency", "stream", "mixed", "reset", "refill")
CASES = ("stopped", "running_x", "running_z", "running_binary", "running_rsd")
CODE_CHECKS = 2 * 256

# a hang guard only, the two runs take about a second
TIMEOUT = 600

BITS = r"[01xzXZ]{8}"
TIME = r"time=\d+\.\dns"
MODE = r"mode=(rsd|binary)"
MISMATCH = re.compile(rf"mismatch (\w+) (before|after|assert|release) {TIME} code=(\d+) {MODE} "
                      rf"output=sel_[ab] got={BITS} expected=[01]{{8}}")
SECTION = re.compile(r"section (\w+) checks (\d+) binary (\d+) failures (\d+)")
BENCH_SUMMARY = re.compile(r"summary checks (\d+) binary (\d+) failures (\d+)")
UNKNOWN = re.compile(rf"unknown (\w+) (\w+) {TIME} sel_a={BITS} sel_b={BITS} bits=(\d+)")
WRONG = re.compile(rf"wrong (\w+) (\w+) {TIME} code=(\d+) {MODE} sel_a={BITS} sel_b={BITS} bits=(\d+)")
START = re.compile(r"start (\w+) unknown_bits (\d+)")
RESET_SUMMARY = re.compile(r"summary points (\d+) unknown_bits (\d+) wrong_bits (\d+)")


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
            sections[match[1]] = tuple(int(value) for value in match.groups()[1:])
        else:
            raise BenchError(f"unparsed line from the self-checking testbench: {line!r}")

    # totals must agree with the lines above them
    if set(sections) != set(SECTIONS):
        raise BenchError(f"sections missing: {sorted(set(SECTIONS) - set(sections))}")
    for name, (checks, binary, failures) in sections.items():
        if checks == 0 or binary > checks or failures > checks:
            raise BenchError(f"section {name} counts do not fit: {sections[name]}")
        if failures != mismatches[name]:
            raise BenchError(f"section {name} counts {failures} failures but lists {mismatches[name]}")

    # every code in each mode, and both modes where the mode changes
    checks, binary, _ = sections["codes"]
    if checks - binary < CODE_CHECKS:
        raise BenchError(f"only {checks - binary} RSD checks in section codes")
    if sections["binary_codes"][1] < CODE_CHECKS:
        raise BenchError(f"only {sections['binary_codes'][1]} binary checks in section binary_codes")
    for name in ("latency", "mixed"):
        checks, binary, _ = sections[name]
        if binary == 0 or binary == checks:
            raise BenchError(f"section {name} does not check both modes")

    summary = [int(value) for value in BENCH_SUMMARY.fullmatch(lines[-1]).groups()]
    if summary != [sum(value[index] for value in sections.values()) for index in range(3)]:
        raise BenchError(f"summary does not add up: {lines[-1]!r}")
    return summary[2]


def parse_reset(output):
    """Unknown and wrong output bits of the reset test, with every line accounted for."""
    lines = output.splitlines()
    if not lines or not RESET_SUMMARY.fullmatch(lines[-1]):
        raise BenchError("the reset test printed no summary line")
    unknown_listed = 0
    wrong_listed = 0
    started = []

    # the state before reset is logged, not judged
    for line in lines[:-1]:
        if (match := START.fullmatch(line)) and match[1] in CASES:
            started.append(match[1])
        elif (match := UNKNOWN.fullmatch(line)) and match[1] in CASES and int(match[3]) > 0:
            unknown_listed += int(match[3])
        elif (match := WRONG.fullmatch(line)) and match[1] in CASES and int(match[5]) > 0:
            wrong_listed += int(match[5])
        else:
            raise BenchError(f"unparsed line from the reset test: {line!r}")

    points, unknown, wrong = (int(value) for value in RESET_SUMMARY.fullmatch(lines[-1]).groups())
    if points == 0 or sorted(started) != sorted(CASES):
        raise BenchError("the reset test did not run every case")
    if unknown != unknown_listed or wrong != wrong_listed:
        raise BenchError(f"reset test counts {unknown} unknown and {wrong} wrong bits but lists "
                         f"{unknown_listed} and {wrong_listed}")
    return unknown, wrong


def write_table(path):
    lines = ["// RSD selects of codes 0 to 255, then binary ones, sel_a then sel_b, stage 1 first,",
             "// from flexcode.coding"]
    for coding in (selects, binary_selects):
        for code in range(256):
            a, b = coding(code)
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


def simulate(folder, iverilog, vvp, top):
    program = f"{top}.vvp"
    run([iverilog, "-g2012", "-s", top, "-o", program, str(CODER), str(TESTBENCHES / f"{top}.sv")],
        folder, f"{top}.compile.log")
    return run([vvp, "-n", program, f"+table={TABLE}"], folder, f"{top}.log")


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
        failures = parse_bench(simulate(folder, iverilog, vvp, "coder_bench_tb"))
        unknown, wrong = parse_reset(simulate(folder, iverilog, vvp, "coder_reset_tb"))
    except BenchError as error:
        sys.exit(f"coder bench: {error}")

    # a known select that the reset test finds wrong is a failure like the bench's own
    print(f"failures = {failures + wrong}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
