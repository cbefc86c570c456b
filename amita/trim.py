"""Tails of the step bench at every trim code, over the corners and over mismatch samples, from make trim."""

import glob
import os
import re
import sys

from amita import ngspice

TAILS = ("tail30_rise_pct", "tail100_rise_pct", "tail30_fall_pct", "tail100_fall_pct")
CORNERS = ("tt", "slow", "slow_cold", "fast", "slow_lowrc")
# signoff sim names a run CORNER_trim_CODE.0, and a mismatch sample's CORNER_trim_CODE.0_sample_K
RUN = re.compile(r"^(?P<corner>[a-z_]+?)_trim_(?P<code>\d+)(?:\.0)?(?:_sample_(?P<sample>\d+))?$")


class TrimError(RuntimeError):
    pass


def parse_run(name):
    """(corner, sample or None, code) from the name of a run folder."""
    match = RUN.match(name)
    if not match or match.group("corner") not in CORNERS:
        raise TrimError(f"{name}: not a run of the trim sweep")
    sample = match.group("sample")
    return match.group("corner"), None if sample is None else int(sample), int(match.group("code"))


def read_runs(folder):
    """Tails of every run of the step bench under FOLDER, keyed by (corner, sample, code)."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", "step", "*", "run.log")))
    if not logs:
        raise TrimError(f"{folder}: no run of the step bench")
    runs = {}
    for log in logs:
        key = parse_run(os.path.basename(os.path.dirname(log)))
        with open(log) as handle:
            try:
                runs[key] = ngspice.figures(handle.read(), TAILS)
            except ngspice.SimulationError as error:
                raise TrimError(f"{log}: {error}") from None
    return runs


def worse(tails):
    """The larger magnitude of the two 30 ns tails."""
    return max(abs(tails["tail30_rise_pct"]), abs(tails["tail30_fall_pct"]))


def best_code(runs, corner, sample=None):
    """The code with the smallest worse 30 ns tail, and that tail; every code must be there."""
    found = {code: tails for (where, which, code), tails in runs.items() if where == corner and which == sample}
    if sorted(found) != list(range(8)):
        raise TrimError(f"{corner} sample {sample}: codes {sorted(found)} of 0 to 7")
    code = min(found, key=lambda key: worse(found[key]))
    return code, worse(found[code])


def table(runs, corners):
    lines = ["| corner | code | 30 ns rise | 100 ns rise | 30 ns fall | 100 ns fall |",
             "| --- | --- | --- | --- | --- | --- |"]
    for corner in corners:
        for code in range(8):
            tails = runs[(corner, None, code)]
            lines.append(f"| {corner} | {code} | " + " | ".join(f"{tails[name]:.4f}" for name in TAILS) + " |")
    return lines


def report(corner_runs, sample_runs):
    corners = [corner for corner in CORNERS if (corner, None, 0) in corner_runs]
    if not corners:
        raise TrimError("no corner of the sweep")
    lines = ["Tails in % of the 10 uA step, positive beyond the final level.", ""]
    lines += table(corner_runs, corners)
    lines += ["", "| corner | best code | its worse 30 ns tail | code 4's |", "| --- | --- | --- | --- |"]
    for corner in corners:
        code, tail = best_code(corner_runs, corner)
        lines.append(f"| {corner} | {code} | {tail:.4f} | {worse(corner_runs[(corner, None, 4)]):.4f} |")

    samples = sorted({sample for (_, sample, _) in sample_runs if sample is not None})
    if not samples:
        raise TrimError("no mismatch sample in the sweep")
    lines += ["", "| sample at tt | best code | its worse 30 ns tail | code 4's |", "| --- | --- | --- | --- |"]
    for sample in samples:
        code, tail = best_code(sample_runs, "tt", sample)
        lines.append(f"| {sample} | {code} | {tail:.4f} | {worse(sample_runs[('tt', sample, 4)]):.4f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m amita.trim CORNER_RUNS SAMPLE_RUNS REPORT", file=sys.stderr)
        return 2
    try:
        text = report(read_runs(argv[0]), read_runs(argv[1]))
    except (TrimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
