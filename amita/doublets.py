"""Table of the open-loop doublets at every corner, from the openloop bench's responses."""

import math
import os
import sys

from amita.fit import FitError, doublets, fit_response
from amita.response import ResponseError, read_response

POLES, ZEROS = 5, 4
FMIN, FMAX = 100.0, 3e8
MAX_ERROR_PCT = 1.0


def response_path(folder, corner):
    # where `signoff sim ... --out FOLDER/CORNER` runs the openloop deck
    return os.path.join(folder, corner, "spec", "openloop", corner, "openloop.txt")


def corner_rows(folder, corner):
    path = response_path(folder, corner)
    freq, h = read_response(path)
    if freq[0] > FMIN or freq[-1] < FMAX:
        raise ResponseError(f"{path}: covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, short of {FMIN:g} to {FMAX:g} Hz")

    fit = fit_response(freq, h, POLES, ZEROS, FMIN, FMAX)
    if fit.error_pct > MAX_ERROR_PCT:
        raise FitError(f"{path}: worst fit error {fit.error_pct:.2f}%, above {MAX_ERROR_PCT}%")

    dominant, pairs, _, _ = doublets(fit)
    pairs = [doublet for doublet in pairs if doublet.pole_hz <= FMAX]
    head = [corner, f"{abs(fit.gain):.0f}", f"{20 * math.log10(abs(fit.gain)):.1f}", f"{dominant / 1e3:.0f}"]
    tail = [f"{fit.error_pct:.3f}"]
    if not pairs:
        return [head + ["", "", "", ""] + tail]
    rows = []
    for doublet in pairs:
        cells = [f"{doublet.pole_hz / 1e6:.3g}", f"{doublet.zero_hz / 1e6:.3g}", doublet.side, f"{doublet.residue:+.2e}"]
        rows.append(head + cells + tail)
        head = [corner, "", "", ""]
        tail = [""]
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m amita.doublets FOLDER CORNER...", file=sys.stderr)
        return 2
    folder, corners = argv[0], argv[1:]

    header = ["corner", "DC gain", "dB", "dominant pole, kHz", "doublet pole, MHz", "zero, MHz", "pole side", "residue", "fit error, %"]
    rows = []
    try:
        for corner in corners:
            rows += corner_rows(folder, corner)
    except (ResponseError, FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    table = "\n".join(lines)
    print(table)

    with open(os.path.join(folder, "doublets.md"), "w") as handle:
        handle.write("# Open-loop doublets\n\n")
        handle.write(f"Written by `make doublets`: the openloop bench with mismatch samples off, on the extracted blocks where signoff/amita.toml gives them a layout, "
                     f"fitted with {POLES} poles and {ZEROS} zeros from {FMIN:g} Hz to {FMAX / 1e6:g} MHz. "
                     "The residue is the doublet's share of the open-loop step's final value. "
                     "Poles fitted above the band are left out.\n\n")
        handle.write(table + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
