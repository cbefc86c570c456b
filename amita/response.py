"""Complex AC responses as ngspice's wrdata writes them."""

import math

import numpy as np

MIN_POINTS = 10


class ResponseError(ValueError):
    pass


def read_response(path):
    # one ratio a line, as `wrdata FILE v(out) / v(in)` writes it: frequency in Hz, real, imaginary
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ResponseError(f"{path}: cannot read the response ({error.strerror})") from None

    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3:
            raise ResponseError(f"{path}:{number}: expected frequency, real and imaginary, got {line.strip()!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ResponseError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ResponseError(f"{path}:{number}: NaN or infinity in {line.strip()!r}")
        if values[0] <= 0 or (rows and values[0] <= rows[-1][0]):
            raise ResponseError(f"{path}:{number}: frequencies must be positive and rising")
        rows.append(values)

    if len(rows) < MIN_POINTS:
        raise ResponseError(f"{path}: {len(rows)} points, a fit needs at least {MIN_POINTS}")

    table = np.array(rows)
    response = table[:, 1] + 1j * table[:, 2]
    if not np.all(np.abs(response) > 0):
        raise ResponseError(f"{path}: the response is zero at some frequency")
    return table[:, 0], response
