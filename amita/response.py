"""Complex AC responses as ngspice's wrdata writes them."""

import math

import numpy as np

MIN_POINTS = 10
COLUMNS = {2: "frequency and value", 3: "frequency, real and imaginary"}


class ResponseError(ValueError):
    pass


def _rows(path, columns, what, from_zero=False):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ResponseError(f"{path}: cannot read the {what} ({error.strerror})") from None

    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != columns:
            raise ResponseError(f"{path}:{number}: expected {COLUMNS[columns]}, got {line.strip()!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ResponseError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ResponseError(f"{path}:{number}: NaN or infinity in {line.strip()!r}")
        lowest_ok = values[0] >= 0 if from_zero else values[0] > 0
        if not lowest_ok or (rows and values[0] <= rows[-1][0]):
            scale = "times must start at zero or later" if from_zero else "frequencies must be positive"
            raise ResponseError(f"{path}:{number}: {scale} and rising")
        rows.append(values)

    if len(rows) < MIN_POINTS:
        raise ResponseError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    return np.array(rows)


def read_response(path):
    # one ratio a line, as `wrdata FILE v(out) / v(in)` writes it: frequency in Hz, real, imaginary
    table = _rows(path, 3, "response")
    response = table[:, 1] + 1j * table[:, 2]
    if not np.all(np.abs(response) > 0):
        raise ResponseError(f"{path}: the response is zero at some frequency")
    return table[:, 0], response


def read_spectrum(path):
    # a real quantity against frequency, as wrdata writes a noise spectrum
    table = _rows(path, 2, "spectrum")
    return table[:, 0], table[:, 1]


def read_trace(path):
    # a transient vector as wrdata writes it: time from zero, value
    table = _rows(path, 2, "trace", from_zero=True)
    return table[:, 0], table[:, 1]
