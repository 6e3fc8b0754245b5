"""The RTL coder against the Python coding reference, in Icarus."""

import shutil
import subprocess
from pathlib import Path

import pytest

from flexcode.coding import binary_selects, selects

ROOT = Path(__file__).resolve().parent.parent
CODER = ROOT / "rtl" / "rsd_coder.sv"
WRAPPER = ROOT / "rtl" / "coder_cosim.sv"
TESTBENCHES = ROOT / "tests" / "rtl"
RESET_CODE = 128


def bits(text):
    if len(text) != 8 or set(text) - {"0", "1"}:
        raise ValueError(f"select field {text!r} is not 8 clean bits")
    return tuple(int(character) for character in text)


def parse_dump(output):
    """Split the dump into reset, per-code (S for RSD, B for binary) and asynchronous-reset readings."""
    reset, steps, async_reset = [], [], []
    lines = output.splitlines()
    if not lines or lines[-1].strip() != "END":
        raise ValueError("dump does not end with END")
    for line in lines[:-1]:
        fields = line.split() or ["?"]
        if fields[0] == "R" and len(fields) == 3:
            reset.append((bits(fields[1]), bits(fields[2])))
        elif fields[0] in ("S", "B") and len(fields) == 4:
            steps.append((fields[0], int(fields[1]), (bits(fields[2]), bits(fields[3]))))
        elif fields[0] == "A" and len(fields) == 3:
            async_reset.append((bits(fields[1]), bits(fields[2])))
        else:
            raise ValueError(f"garbled dump line {line!r}")
    return reset, steps, async_reset


def run_icarus(folder, top, sources):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp are needed for the coder test")
    binary = folder / f"{top}.vvp"
    subprocess.run([iverilog, "-g2012", "-s", top, "-o", str(binary),
                    *map(str, sources)], check=True, timeout=120)
    result = subprocess.run([vvp, "-n", str(binary)], check=True, timeout=120,
                            capture_output=True, text=True)
    return result.stdout


@pytest.fixture(scope="module")
def dump(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coder")
    return parse_dump(run_icarus(folder, "coder_dump_tb",
                                 [CODER, TESTBENCHES / "coder_dump_tb.sv"]))


def test_reset_gives_code_128(dump):
    reset, _, async_reset = dump
    assert reset == [selects(RESET_CODE)] * 2
    assert async_reset == [selects(RESET_CODE)]


def test_every_code_matches_the_reference_in_both_modes(dump):
    _, steps, _ = dump
    assert len(steps) == 1024
    assert [(mode, code) for mode, code, _ in steps] == \
        [(mode, code) for mode in "SB" for code in range(256) for _ in (0, 1)]

    # one cycle after the sampling edge the previous sample still shows
    coding = {"S": selects, "B": binary_selects}
    previous = ("S", RESET_CODE)
    for index in range(0, 1024, 2):
        mode, code, early = steps[index]
        _, _, settled = steps[index + 1]
        assert early == coding[previous[0]](previous[1]), f"{mode} code {code}, first cycle"
        assert settled == coding[mode](code), f"{mode} code {code}"
        previous = (mode, code)


def test_cosim_wrapper_vector_order(tmp_path):
    output = run_icarus(tmp_path, "cosim_wrapper_tb",
                        [CODER, WRAPPER, TESTBENCHES / "cosim_wrapper_tb.sv"])
    readings = {}
    lines = output.splitlines()
    assert lines and lines[-1] == "END", output
    for line in lines[:-1]:
        name, value = line.split()
        readings[name] = (bits(value[8:]), bits(value[:8]))
    assert set(readings) == {"R", "E1", "E2", "E3", "E4"}

    # x inside a clk edge must not step the pipeline a second time
    assert readings["R"] == selects(RESET_CODE)
    assert readings["E1"] == selects(RESET_CODE)
    assert readings["E2"] == selects(63)

    # the bit below clk is the mode, sampled with the code
    assert selects(63) != binary_selects(63)
    assert readings["E3"] == selects(63)
    assert readings["E4"] == binary_selects(63)


def test_parser_rejects_short_or_garbled_dumps():
    good = "R 11111111 00000001\nS 0 00000000 00000000\nB 1 00000001 00000001\nEND\n"
    assert parse_dump(good)[1] == [("S", 0, ((0,) * 8, (0,) * 8)),
                                   ("B", 1, ((0,) * 7 + (1,), (0,) * 7 + (1,)))]
    for bad in ["", "R 11111111 00000001\n", "S 0 0000x000 00000000\nEND\n",
                "S 0 0000000 00000000\nEND\n", "B 0 00000000\nEND\n", "Q 1 2\nEND\n", "\nEND\n"]:
        with pytest.raises(ValueError):
            parse_dump(bad)
