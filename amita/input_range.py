"""DC input range: the largest DC photocurrent under which a 10 uA step still settles in time, at each corner."""

import csv
import math
import re
import sys

ROW = "settling"
LIMIT_NS = 30.0
WHERE = re.compile(r"^(\w+) idc=([0-9.]+)([mun]?)$")
MICROAMPS = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3}


class RangeError(ValueError):
    pass


def read_settling(path):
    """Settling time in ns by corner and DC photocurrent in uA, from signoff's values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RangeError(f"{path}: cannot read ({error.strerror})") from None

    found = {}
    for number, row in enumerate(rows, 2):
        if row.get("row") != ROW:
            continue
        match = WHERE.match(row.get("where") or "")
        if not match:
            raise RangeError(f"{path}:{number}: no corner and idc in {row.get('where')!r}")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise RangeError(f"{path}:{number}: settling is not a number ({row.get('value')!r})") from None
        if not math.isfinite(value):
            raise RangeError(f"{path}:{number}: settling is {row['value']}")
        current = float(match.group(2)) * MICROAMPS[match.group(3)]
        found.setdefault(match.group(1), {})[current] = value
    if not found:
        raise RangeError(f"{path}: no {ROW} rows")
    return found


def input_range(settling):
    """Per corner: the largest DC current whose step and every lower one settle within the limit,
    and the next current swept (None where none missed). A corner that misses at dark has no range."""
    ranges = {}
    for corner, times in settling.items():
        if 0.0 not in times:
            raise RangeError(f"{corner}: the sweep does not start at dark")
        currents = sorted(times)
        largest, first_miss = None, None
        for current in currents:
            if times[current] > LIMIT_NS:
                first_miss = current
                break
            largest = current
        ranges[corner] = (largest, first_miss)
    return ranges


def table(settling, ranges, corners):
    lines = ["| corner | DC input range, uA | first DC current missed, uA | 1% settling over the sweep, ns |",
             "| --- | --- | --- | --- |"]
    for corner in corners:
        if corner not in ranges:
            raise RangeError(f"{corner}: not in the sweep")
        largest, miss = ranges[corner]
        span = "none" if largest is None else f"{largest:g}"
        missed = "none swept" if miss is None else f"{miss:g}"
        times = ", ".join(f"{settling[corner][current]:.1f}" for current in sorted(settling[corner]))
        lines.append(f"| {corner} | {span} | {missed} | {times} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m amita.input_range VALUES_CSV CORNERS OUT_MD", file=sys.stderr)
        return 2
    path, corners, out = argv
    try:
        settling = read_settling(path)
        text = table(settling, input_range(settling), corners.split(","))
    except RangeError as error:
        print(f"amita.input_range: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
