"""Small PNG plots of bench records for the datasheet and make sim."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from flexcode import model  # noqa: E402
from flexcode.measure import READ_WINDOWS  # noqa: E402


def _finish(figure, axes, path, title, **legend):
    """Title, grid and legend of a one-axes plot, then the PNG."""
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, **legend)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def record(path, time, v_d, edges, values, title):
    """v_d over the record, with the two readings of each code marked."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(time * 1e9, v_d * 1e3, linewidth=0.8, color="tab:blue", label="v(outn) - v(outp)")
    for column, (start, stop) in enumerate(READ_WINDOWS):
        axes.plot((np.asarray(edges) + (start + stop) / 2) * 1e9, values[:, column] * 1e3, "o", markersize=2.5,
                  color=("tab:orange", "tab:green")[column], label=f"read {start * 1e9:g} to {stop * 1e9:g} ns")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential output (mV)")
    _finish(figure, axes, path, title, loc="upper left")


def inl_curves(axes, before, after):
    """INL over the 256 codes before and after trim, on given axes."""
    codes = np.arange(256)
    axes.plot(codes, before, linewidth=0.8, color="tab:gray", label="before trim")
    axes.plot(codes, after, linewidth=0.8, color="tab:blue", label="after trim")
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")


def linearity(path, before, after, title):
    """INL over the 256 codes before and after trim."""
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    inl_curves(axes, before, after)
    _finish(figure, axes, path, title)


def spectrum(path, halves, title):
    """Spectrum of the model's output averaged over its symbols, with RSD and with binary coding, in dB of the
    mean carrier, each with its worst empty carrier marked."""
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    bins = np.arange(16, 176)
    for name, color in (("binary", "tab:orange"), ("rsd", "tab:blue")):
        power = model.averaged_spectrum(halves, name)
        level = 10 * np.log10(power / np.mean(power[list(model.ACTIVE)]) + 1e-12)
        worst = model.worst_missing(power)
        label = f"{'RSD' if name == 'rsd' else name}, MTPR {model.mtpr_db(power):.1f} dB at bin {worst}"
        axes.plot(bins, level[bins], ".", markersize=2.5, color=color, label=label)
        axes.plot(worst, level[worst], "o", markersize=7, markerfacecolor="none", color=color)
    axes.set_xlabel(f"bin (of {model.POINTS} points), {model.SYMBOLS} symbols averaged")
    axes.set_ylabel("power (dB of mean carrier)")
    axes.set_ylim(-70, 5)
    _finish(figure, axes, path, title, loc="lower left")
