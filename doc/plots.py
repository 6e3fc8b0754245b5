"""Writes the datasheet's plots into doc/ from the spec folder of a sign-off run."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flexcode import bench, measure, model, plots  # noqa: E402

FIGSIZE = (6.4, 3.4)
DPI = 100
CORNER = "tt"

GLITCH_SPAN = 10e-9


class PlotError(Exception):
    """A run folder lacks a file, or a file holds a line that can't be read."""


# run folders

def bench_folder(given, name):
    """The folder of one bench's runs, from a run's root, its spec folder or the bench folder itself."""
    for folder in (given / "spec" / name, given / name, given):
        if folder.name == name and folder.is_dir():
            return folder
    raise PlotError(f"no folder of the {name} bench in {given}")


def draws(folder, corner):
    """Run folders of one corner, as (folder, sample), sample None for a run without mismatch."""
    found = []
    for path in sorted(folder.iterdir()):
        match = re.fullmatch(rf"{re.escape(corner)}(?:_sample_(\d+))?", path.name)
        if match and path.is_dir():
            found.append((path, int(match[1]) if match[1] else None))
    if not found:
        raise PlotError(f"no run at {corner} in {folder}")
    return sorted(found, key=lambda pair: pair[1] or 0)


def label(corner, sample):
    return f"{corner}, sample {sample}" if sample else f"{corner}, no mismatch"


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"can't read {path}: {error}") from None


def figure(folder, name, logs=("command.log",)):
    """A figure the bench printed as 'name = number', from the first of logs that holds it."""
    for log in logs:
        path = folder / log
        if not path.exists():
            continue
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", read_text(path))
        if not values:
            continue
        if len(values) > 1:
            raise PlotError(f"{path} prints {name} {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise PlotError(f"{path}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} = {values[0]} is not finite")
        return value
    raise PlotError(f"no line '{name} = ...' in {' or '.join(str(folder / log) for log in logs)}")


def deck_supply(folder):
    """The supply of a deck's run, from the last .param vdd of the deck that ran."""
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", read_text(folder / "run.sp"))
    if not found:
        raise PlotError(f"{folder / 'run.sp'} sets no vdd")
    try:
        return float(found[-1])
    except ValueError:
        raise PlotError(f"{folder / 'run.sp'}: vdd={found[-1]} is not a number") from None


def table(path, columns):
    """Rows of numbers from a file with one '#' header line and columns numbers a line."""
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path} does not begin with a '#' header line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != columns:
            raise PlotError(f"{path} line {number}: {len(words)} words, not {columns}")
        rows.append(words)
    if not rows:
        raise PlotError(f"{path} holds no data")
    return rows


def numbers(path, words, number):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise PlotError(f"{path} line {number}: a word that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise PlotError(f"{path} line {number}: a value that is not finite")
    return values


def save(fig, path, source):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    stamp(path, source)


def stamp(path, source):
    """Name the generator and the run folders in the PNG's text chunks."""
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "doc/plots.py")
    text.add_text("Source", str(source))
    with Image.open(path) as image:
        image.load()
        image.save(path, pnginfo=text, dpi=(DPI, DPI))


# transfer and INL

def read_levels(path):
    """Code, untrimmed and trimmed v_d, INL before and after trim, as arrays over codes 0 to 255."""
    rows = [numbers(path, words, index + 2) for index, words in enumerate(table(path, 5))]
    levels = np.array(rows)
    if levels.shape[0] != 256 or not np.array_equal(levels[:, 0], np.arange(256)):
        raise PlotError(f"{path} does not hold codes 0 to 255 in order")
    _, untrimmed, trimmed, inl_before, inl_after = levels.T

    # the INL columns must follow from the levels
    for column, values in ((inl_before, untrimmed), (inl_after, trimmed)):
        inl, _ = measure.linearity(values)
        if np.max(np.abs(inl - column)) > 1e-5:
            raise PlotError(f"{path}: an INL column does not follow from its levels")
    return trimmed, inl_before, inl_after


def transfer_inl(folder, out):
    runs = draws(folder, CORNER)
    inl = {path: figure(path, "inl_lsb") for path, _ in runs}
    path, sample = max(runs, key=lambda pair: inl[pair[0]])
    trimmed, inl_before, inl_after = read_levels(path / "levels.txt")
    found = np.max(np.abs(inl_after))
    if abs(found - inl[path]) > 1e-4:
        raise PlotError(f"{path}: levels.txt gives INL {found:.4f} LSB, the log {inl[path]:.4f} LSB")

    codes = np.arange(256)
    fig, (left, right) = plt.subplots(1, 2, figsize=FIGSIZE)
    left.plot(codes, trimmed * 1e3, linewidth=1.0, color="tab:blue")
    left.set_xlabel("code")
    left.set_ylabel("v(outn) - v(outp) (mV)")
    left.set_title("transfer after trim", fontsize=9)
    plots.inl_curves(right, inl_before, inl_after)
    right.set_title(f"INL, {inl[path]:.3f} LSB after trim", fontsize=9)
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.set_xlim(0, 255)
    fig.suptitle(f"Trim bench at {label(CORNER, sample)}, worst trimmed INL of {len(runs)} draws", fontsize=10)
    save(fig, out / "transfer_inl_tt.png", path)
    return (f"trim: {path} ({label(CORNER, sample)}, trimmed INL {inl[path]:.4f} LSB, "
            f"worst of {len(runs)} draws at {CORNER})")


# step and glitch

def worst_glitch_run(folder):
    """The glitch run with the largest impulse over every corner that ran, as (folder, impulse in pV.s)."""
    runs = [path for path in sorted(folder.iterdir()) if path.is_dir()]
    if not runs:
        raise PlotError(f"no run in {folder}")
    impulse = {path: figure(path, "impulse_pvs", ("post.log", "run.log")) for path in runs}
    worst = max(runs, key=lambda path: impulse[path])
    return worst, impulse[worst], len(runs)


def logged_transition(path):
    found = re.findall(r"(?m)^worst RSD transition (\d+) to (\d+)\s*$", read_text(path))
    if len(found) != 1:
        raise PlotError(f"{path} does not name one worst RSD transition")
    return tuple(int(code) for code in found[0])


def step_glitch(step_folder, glitch_folder, out):
    runs = draws(step_folder, CORNER)
    if len(runs) != 1:
        raise PlotError(f"{step_folder} holds {len(runs)} runs at {CORNER}, not one")
    step_run, step_sample = runs[0]
    time, v_d, edges = bench.clocked_record(step_run / "step.txt", bench.STEP_CODES, deck_supply(step_run))
    settle = figure(step_run, "settle_ns", ("post.log", "run.log"))

    glitch_run, logged, corners = worst_glitch_run(glitch_folder)
    codes, modes, judged, binary_judged = bench.glitch_sequence()
    glitch_time, glitch_v, glitch_edges = bench.clocked_record(glitch_run / "glitch.txt", len(codes),
                                                               deck_supply(glitch_run))
    transitions = bench.glitch_transitions(glitch_edges, judged)
    area, worst = measure.worst_glitch(glitch_time, glitch_v, transitions, GLITCH_SPAN)
    index = judged[worst]
    moved = (codes[index - 1], codes[index])
    post = glitch_run / "post.log" if (glitch_run / "post.log").exists() else glitch_run / "run.log"
    named = logged_transition(post)
    if moved != named or abs(area * 1e12 - logged) > 1e-3:
        raise PlotError(f"{glitch_run}: found {moved[0]} to {moved[1]} at {area * 1e12:.4f} pV.s, "
                        f"the bench logged {named[0]} to {named[1]} at {logged:.4f} pV.s")

    fig, (left, right) = plt.subplots(1, 2, figsize=FIGSIZE)
    shown = time > edges[bench.STEP_EDGES[0]] - 10e-9
    left.plot(time[shown] * 1e9, v_d[shown] * 1e3, linewidth=0.8, color="tab:blue")
    for step in bench.STEP_EDGES:
        left.axvline(edges[step] * 1e9, color="tab:gray", linewidth=0.6, linestyle="--")
    left.set_xlabel("time (ns)")
    left.set_ylabel("v(outn) - v(outp) (mV)")
    left.set_title(f"0 to 255 and back, {label(CORNER, step_sample)}\nsettles in {settle:.2f} ns", fontsize=9)

    edge, start, stop = transitions[worst]
    settled = measure.window_mean(glitch_time, glitch_v, start, stop)
    shown = (glitch_time > edge - 2e-9) & (glitch_time < edge + GLITCH_SPAN)
    right.plot((glitch_time[shown] - edge) * 1e9, (glitch_v[shown] - settled) * 1e3, linewidth=0.8, color="tab:blue")
    right.axvspan(0, GLITCH_SPAN * 1e9, color="tab:orange", alpha=0.12, label="integrated")
    right.axhline(0, color="tab:gray", linewidth=0.6)
    right.set_xlabel("time from the falling clock edge (ns)")
    right.set_ylabel("v_d less its settled level (mV)")
    right.set_title(f"code {moved[0]} to {moved[1]}, {glitch_run.name}, no mismatch\n"
                    f"{area * 1e12:.2f} pV.s, worst of {corners} corners", fontsize=9)
    right.legend(fontsize=7, loc="lower right")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    fig.suptitle("Full-scale step and worst glitch", fontsize=10)
    save(fig, out / "step_glitch.png", f"{step_run} {glitch_run}")
    return (f"step: {step_run} ({label(CORNER, step_sample)}, settling {settle:.4f} ns)\n"
            f"glitch: {glitch_run} ({glitch_run.name}, code {moved[0]} to {moved[1]}, {area * 1e12:.4f} pV.s, "
            f"worst of {corners} corners)")


# multitone spectrum

def mtpr_spectrum(folder, out):
    runs = draws(folder, CORNER)
    mtpr = {path: figure(path, "mtpr_db") for path, _ in runs}
    path, sample = min(runs, key=lambda pair: mtpr[pair[0]])
    halves = model.Halves.read(path / "halves.txt")
    power = model.averaged_spectrum(halves)
    for name, recomputed in (("mtpr_db", model.mtpr_db(power)), ("mtpr_mean_db", model.mean_mtpr_db(power))):
        if abs(recomputed - figure(path, name)) > 0.002:
            raise PlotError(f"{path}: halves.txt gives {name} {recomputed:.3f}, the log {figure(path, name):.3f}")
    title = f"Model at {label(CORNER, sample)}, lowest MTPR of {len(runs)} draws"
    plots.spectrum(out / "mtpr_spectrum.png", halves, title)
    stamp(out / "mtpr_spectrum.png", path)
    return (f"model: {path} ({label(CORNER, sample)}, MTPR {mtpr[path]:.3f} dB at the worst empty carrier "
            f"of bin {model.worst_missing(power)}, lowest of {len(runs)} draws at {CORNER})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a sign-off run's folder or its spec folder")
    for name in ("trim", "step", "glitch", "model"):
        parser.add_argument(f"--{name}", type=Path, help=f"another folder for the {name} bench's runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="where the plots go (default doc/)")
    options = parser.parse_args()

    def folder(name):
        return bench_folder(getattr(options, name) or options.run, name)

    try:
        options.out.mkdir(parents=True, exist_ok=True)
        print(f"run folder: {options.run}")
        print(transfer_inl(folder("trim"), options.out))
        print(step_glitch(folder("step"), folder("glitch"), options.out))
        print(mtpr_spectrum(folder("model"), options.out))
    except (PlotError, ValueError, OSError) as error:
        sys.exit(f"doc/plots.py: {error}")
    for name in ("transfer_inl_tt", "step_glitch", "mtpr_spectrum"):
        path = options.out / f"{name}.png"
        print(f"wrote {path} ({path.stat().st_size / 1000:.1f} kB)")


if __name__ == "__main__":
    main()
