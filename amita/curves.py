"""Datasheet curves from the ac, step, noise, openloop and servo benches' written data."""

import os
import sys

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FormatStrFormatter

from amita.response import ResponseError, read_response, read_spectrum, read_trace

TITLE = "signoff/amita.toml, extracted core"
WIDTH_IN, DPI = 7.0, 100
COLOURS = {"tt": "black", "slow": "tab:red", "slow_cold": "tab:blue", "fast": "tab:green", "slow_lowrc": "tab:orange"}

# the step bench's input edges, at their 50% points
RISE_NS, FALL_NS = 50.5, 450.5
EDGE_WINDOW_NS = (-10, 60)


class CurveError(ValueError):
    pass


def run_file(folder, bench, corner, name):
    # where `signoff sim ... --out FOLDER` runs a deck with mismatch off
    return os.path.join(folder, "spec", bench, corner, name)


def read_corners(folder, bench, name, corners):
    responses = {}
    for corner in corners:
        path = run_file(folder, bench, corner, name)
        responses[corner] = read_response(path)
    return responses


def figure(height_in, rows=1, columns=1, **options):
    fig = Figure(figsize=(WIDTH_IN, height_in), dpi=DPI)
    axes = fig.subplots(rows, columns, **options)
    fig.suptitle(TITLE, fontsize=11)
    return fig, axes


def save(fig, path):
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    print(f"{path}: {os.path.getsize(path) // 1024} kB")


def transimpedance(responses, path, ylabel="Zt of OUT - REF, dBOhm", legend="corner", suffix="", ambient=None):
    fig, axes = figure(4.5)
    for corner, (freq, zt) in responses.items():
        axes.semilogx(freq, 20 * np.log10(np.abs(zt)), color=COLOURS.get(corner), label=f"{corner}{suffix}")
    if ambient:
        freq, zt = ambient
        axes.semilogx(freq, 20 * np.log10(np.abs(zt)), color=COLOURS["tt"], linestyle="--", label="tt, 50 uA")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel(ylabel)
    axes.set_xlim(freq[0], freq[-1])
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title=legend)
    fig.tight_layout()
    save(fig, path)


def read_step(folder, corner):
    path = run_file(folder, "step", corner, "step.txt")
    time, vo = read_trace(path)
    if time[0] * 1e9 > RISE_NS + EDGE_WINDOW_NS[0] or time[-1] * 1e9 < FALL_NS + EDGE_WINDOW_NS[1]:
        raise CurveError(f"{path}: runs from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, short of both edges")
    return time, vo


def step(corner, trace, path):
    time_ns, vo_mv = trace[0] * 1e9, trace[1] * 1e3
    fig, axes = figure(4.0, 1, 2, sharey=True)
    for axis, edge, name in zip(axes, (RISE_NS, FALL_NS), ("rising", "falling")):
        low, high = edge + EDGE_WINDOW_NS[0], edge + EDGE_WINDOW_NS[1]
        shown = (time_ns >= low) & (time_ns <= high)
        axis.plot(time_ns[shown], vo_mv[shown], color=COLOURS.get(corner), label=corner)
        axis.set_xlim(low, high)
        axis.set_xlabel("time, ns")
        axis.set_title(f"{name} edge, 10 uA", fontsize=10)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("OUT - REF, mV")
    axes[0].legend(title="corner")
    fig.tight_layout()
    save(fig, path)


def read_noise(folder, corner):
    path = run_file(folder, "noise", corner, "noise.txt")
    freq, density = read_spectrum(path)
    if not np.all(density > 0):
        raise CurveError(f"{path}: the density is not positive everywhere")
    return freq, density


def noise(corner, spectrum, path):
    freq, density = spectrum
    fig, axes = figure(4.5)
    axes.loglog(freq, density * 1e12, color=COLOURS.get(corner), label=corner)
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("input-referred noise, pA/rtHz")
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axes.set_xlim(freq[0], freq[-1])
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="corner")
    fig.tight_layout()
    save(fig, path)


def openloop(responses, path):
    fig, (gain, phase) = figure(6.0, 2, 1, sharex=True)
    for corner, (freq, h) in responses.items():
        # inverting amplifier, so the phase is that of -A, as the openloop bench prints it
        gain.semilogx(freq, 20 * np.log10(np.abs(h)), color=COLOURS.get(corner), label=corner)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(-h))), color=COLOURS.get(corner), label=corner)
    gain.set_ylabel("open-loop gain, dB")
    phase.set_ylabel("phase of -A, deg")
    phase.set_xlabel("frequency, Hz")
    phase.set_xlim(freq[0], freq[-1])
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    gain.legend(title="corner")
    fig.tight_layout()
    save(fig, path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m amita.curves CORNER_RUN TT_RUN CORNERS OUTPUT_FOLDER", file=sys.stderr)
        return 2
    corner_run, tt_run, corners, output = argv[0], argv[1], argv[2].split(","), argv[3]

    # every file is read before any picture is replaced
    try:
        closed = read_corners(corner_run, "ac", "zt.txt", corners)
        opened = read_corners(corner_run, "openloop", "openloop.txt", corners)
        trace = read_step(tt_run, "tt")
        spectrum = read_noise(tt_run, "tt")
        servoed = read_corners(corner_run, "servo", "servo.txt", corners)
        ambient = read_response(run_file(corner_run, "servo", "tt_idc_50u", "servo.txt"))
    except (CurveError, ResponseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    transimpedance(closed, os.path.join(output, "curve_transimpedance.png"))
    step("tt", trace, os.path.join(output, "curve_step.png"))
    noise("tt", spectrum, os.path.join(output, "curve_noise.png"))
    openloop(opened, os.path.join(output, "curve_openloop.png"))
    transimpedance(servoed, os.path.join(output, "curve_servo.png"), "Zt of OUT - REF with ALC high, dBOhm",
                   "corner, DC photocurrent", ", dark", ambient)
    return 0


if __name__ == "__main__":
    sys.exit(main())
