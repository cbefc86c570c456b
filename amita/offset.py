"""Output offset at dark over mismatch samples, from the dark bench's runs."""

import math
import os
import re
import statistics
import sys

from amita.ngspice import error_line

BENCH = "dark"
CORNER = "tt"
FIGURE = "dark_offset_mv"
FIGURE_LINE = re.compile(rf"^\s*{FIGURE}\s*=\s*(.*?)\s*$")
SAMPLE_FOLDER = re.compile(rf"^{CORNER}_sample_([1-9][0-9]*)$")


class OffsetError(ValueError):
    pass


def read_figure(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise OffsetError(f"{path}: cannot read the run's log ({error.strerror})") from None

    found = error_line("\n".join(lines))
    if found:
        raise OffsetError(f"{path}:{found[0]}: {found[1]}")

    words = []
    for number, line in enumerate(lines, 1):
        match = FIGURE_LINE.match(line)
        if match:
            words.append((number, match.group(1)))

    if len(words) != 1:
        raise OffsetError(f"{path}: {FIGURE} printed {len(words)} times, expected once")
    number, word = words[0]
    try:
        value = float(word)
    except ValueError:
        raise OffsetError(f"{path}:{number}: {FIGURE} is not a number ({word!r})") from None
    if not math.isfinite(value):
        raise OffsetError(f"{path}:{number}: {FIGURE} is {word}")
    return value


def read_offsets(folder, count):
    """The offset of every sample, by sample number, from a `signoff sim ... --out FOLDER` run."""
    runs = os.path.join(folder, "spec", BENCH)
    try:
        names = os.listdir(runs)
    except OSError as error:
        raise OffsetError(f"{runs}: cannot list the runs ({error.strerror})") from None

    samples = []
    for name in names:
        match = SAMPLE_FOLDER.match(name)
        if not match:
            raise OffsetError(f"{runs}: {name} is not a mismatch sample at {CORNER}")
        samples.append(int(match.group(1)))
    if sorted(samples) != list(range(1, count + 1)):
        raise OffsetError(f"{runs}: {len(samples)} sample runs, expected samples 1 to {count}")

    return {sample: read_figure(os.path.join(runs, f"{CORNER}_sample_{sample}", "run.log"))
            for sample in range(1, count + 1)}


def summary(offsets):
    if len(offsets) < 2:
        raise OffsetError(f"{len(offsets)} samples, a sigma needs at least 2")
    values = list(offsets.values())
    lowest = min(offsets, key=offsets.get)
    highest = max(offsets, key=offsets.get)
    return {
        "count": len(values),
        "mean": statistics.fmean(values),
        "sigma": statistics.stdev(values),
        "lowest": (offsets[lowest], lowest),
        "highest": (offsets[highest], highest),
    }


def report(folder, figures):
    low, low_sample = figures["lowest"]
    high, high_sample = figures["highest"]
    header = ["samples", "mean, mV", "sigma, mV", "lowest, mV", "highest, mV"]
    row = [str(figures["count"]), f"{figures['mean']:.3f}", f"{figures['sigma']:.3f}",
           f"{low:.3f} (sample {low_sample})", f"{high:.3f} (sample {high_sample})"]
    return "\n".join([
        "# Output offset at dark",
        "",
        f"Written by `make offset` from the runs in {folder}: the dark bench at {CORNER} with "
        f"{figures['count']} mismatch samples at signoff's fixed seeds, on the extracted blocks where signoff/amita.toml gives them a layout. "
        "The offset is OUT less REF with no photocurrent, averaged at the end of the bench's transient, "
        "and sigma is the sample standard deviation.",
        "",
        "| " + " | ".join(header) + " |",
        "|" + " --- |" * len(header),
        "| " + " | ".join(row) + " |",
        "",
    ])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or not argv[1].isdigit():
        print("usage: python3 -m amita.offset RUN_FOLDER SAMPLES OUTPUT", file=sys.stderr)
        return 2
    folder, count, output = argv[0], int(argv[1]), argv[2]

    try:
        figures = summary(read_offsets(folder, count))
    except OffsetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = report(folder, figures)
    print(text, end="")
    with open(output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
