"""Stage currents of the amplifier, set in nested order from the openloop bench's doublets."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from amita import ngspice
from amita.fit import FitError, doublets, fit_response
from amita.response import ResponseError, read_response

ROOT = Path(__file__).resolve().parent.parent
# A doublet that the search has put on its zero can drop out of a 5-pole fit, which then spends
# the pole elsewhere. We fit 6 poles and 5 zeros, and 7 and 6 where a doublet is still missing.
ORDERS = ((6, 5), (7, 6))
FMIN, FMAX = 100.0, 3e8
MAX_ERROR_PCT = 1.0

# A knob's doublet moves about as fast as its factor (log against log), so a slope
# under 0.05 is fit noise and the secant would run off.
MIN_SLOPE = 0.05


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Knob:
    name: str
    device: str
    stage: int
    doublet: str


# innermost first, M3L's stage 3 current is held
KNOBS = (
    Knob("m2l", "XM2L", 2, "p22"),
    Knob("m1l", "XM1L", 1, "p11"),
)

CURRENTS = {
    "m3l_ua": "xm3l.nsg13_lv_pmos",
    "m2l_ua": "xm2l.nsg13_lv_pmos",
    "m2_ua": "xm2.nsg13_lv_nmos",
    "m1l_ua": "xm1l.nsg13_lv_pmos",
}


@dataclass
class Response:
    freq: object
    h: object
    currents: dict = field(default_factory=dict)


@dataclass
class Step:
    number: int
    factors: dict
    currents: dict
    gain_db: float
    doublets: dict
    poles: int
    error_pct: float

    def ratio(self, knob):
        pair = self.doublets[knob.doublet]
        return pair.pole_hz / pair.zero_hz


def stage_doublets(fit):
    # The fit also finds a doublet below the dominant pole (near 90 kHz at tt), so the stage
    # doublets are taken as the two lowest above it.
    dominant, pairs, _, _ = doublets(fit)
    above = [pair for pair in pairs if dominant < pair.pole_hz <= FMAX]
    if len(above) < 2:
        found = ", ".join(f"{pair.pole_hz / 1e6:.3g} / {pair.zero_hz / 1e6:.3g} MHz" for pair in pairs) or "none"
        raise SizingError(f"expected the P22 and P11 doublets above the dominant pole at {dominant / 1e3:.0f} kHz, found {found}")
    return {"p22": above[0], "p11": above[1]}


# The nesting follows A New Multipath Amplifier Design Technique for Enhancing Gain Without
# Sacrificing Bandwidth, Section 4. Every trial of a knob first brings each knob inside it back
# within the threshold, starting from where that knob last converged.
class Search:
    """Nested search of the knobs' factors, each knob's doublet to within THRESHOLD of its zero."""

    def __init__(self, simulate, knobs=KNOBS, threshold=0.05, steps=8, bounds=(1 / 3, 3.0), probe=1.25, report=print):
        self.simulate = simulate
        self.knobs = tuple(knobs)
        self.tolerance = math.log(1 + threshold)
        self.steps = steps
        self.bounds = tuple(math.log(bound) for bound in bounds)
        self.probe = math.log(probe)
        self.report = report
        self.history = []
        self.slopes = {}

    def run(self, factors=None):
        factors = dict(factors or {knob.name: 1.0 for knob in self.knobs})
        return self._settle(len(self.knobs) - 1, factors)

    def measure(self, factors):
        response = self.simulate(dict(factors))
        number = len(self.history) + 1
        for poles, zeros in ORDERS:
            fit = fit_response(response.freq, response.h, poles, zeros, FMIN, FMAX)
            if fit.error_pct > MAX_ERROR_PCT:
                raise FitError(f"step {number}: worst fit error {fit.error_pct:.2f}% with {poles} poles, above {MAX_ERROR_PCT}%")
            try:
                pairs = stage_doublets(fit)
                break
            except SizingError as error:
                missing = error
        else:
            raise SizingError(f"step {number}: {missing}")

        step = Step(number, dict(factors), dict(response.currents), 20 * math.log10(abs(fit.gain)), pairs, poles, fit.error_pct)
        self.history.append(step)
        self.report(step)
        return step

    def _settle(self, level, factors):
        knob = self.knobs[level]

        def trial(x):
            factors[knob.name] = math.exp(x)
            step = self._settle(level - 1, factors) if level else self.measure(factors)
            return step, math.log(step.ratio(knob))

        x = math.log(factors[knob.name])
        step, y = trial(x)
        points = [(x, y)]
        for _ in range(self.steps - 1):
            if abs(y) <= self.tolerance:
                return step
            x = self._next(knob, points)
            step, y = trial(x)
            points.append((x, y))

        if abs(y) <= self.tolerance:
            return step
        side = "above" if y > 0 else "below"
        raise SizingError(f"stage {knob.stage} ({knob.device}): {knob.doublet.upper()} pole still {100 * (math.exp(abs(y)) - 1):.1f}% "
                          f"{side} its zero after {self.steps} steps, factor {math.exp(x):.3f}")

    def _next(self, knob, points):
        x, y = points[-1]
        if len(points) > 1:
            (x0, y0), (x1, y1) = points[-2], points[-1]
            slope = (y1 - y0) / (x1 - x0)
            if abs(slope) < MIN_SLOPE:
                raise SizingError(f"stage {knob.stage} ({knob.device}): {knob.doublet.upper()} barely moves against its zero "
                                  f"between factors {math.exp(x0):.3f} and {math.exp(x1):.3f}")
            self.slopes[knob.name] = slope

        # first trial of a knob that has never moved is a fixed probe
        slope = self.slopes.get(knob.name)
        target = x + self.probe if slope is None else x - y / slope

        # bisect once the zero is bracketed and the secant leaves the bracket
        ordered = sorted(points)
        for (left, left_y), (right, right_y) in zip(ordered, ordered[1:]):
            if left_y * right_y < 0:
                margin = 0.1 * (right - left)
                if not left + margin < target < right - margin:
                    target = (left + right) / 2
                return target

        # at most a factor of two a step, within the bounds
        target = min(max(target, x - math.log(2)), x + math.log(2))
        bounded = min(max(target, self.bounds[0]), self.bounds[1])
        if bounded != target and any(abs(bounded - px) < 1e-9 for px, _ in points):
            raise SizingError(f"stage {knob.stage} ({knob.device}): {knob.doublet.upper()} stays {'above' if y > 0 else 'below'} "
                              f"its zero up to the factor bound {math.exp(bounded):.3f}")
        return bounded


# ngspice runs of the openloop bench

def scaled_schematic(text, factors):
    """The amplifier's schematic with each device's width times its factor, fingers kept."""
    lines, seen = [], set()
    for line in text.splitlines():
        words = line.split()
        device = words[0].upper() if words else ""
        if device in factors:
            body, semicolon, comment = line.partition(";")
            match = re.search(r"\bw=([0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", body)
            if not match:
                raise SizingError(f"{device}: no width in {line.strip()!r}")
            width = float(match.group(1)) * factors[device]
            body = body[: match.start()] + f"w={width:.6g}{match.group(2)}" + body[match.end() :]
            line = body + semicolon + comment
            seen.add(device)
        lines.append(line)
    missing = sorted(set(factors) - seen)
    if missing:
        raise SizingError(f"the amplifier's schematic has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


class Openloop:
    """One openloop bench run a call, on a copy of the amplifier's schematic with scaled widths."""

    def __init__(self, folder, header, netlist, knobs=KNOBS, root=ROOT):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.knobs = knobs
        self.root = Path(root)
        self.count = 0

    def deck(self, title, amplifier):
        bench = (self.root / "bench" / "openloop.spice").read_text().replace("$ROOT", str(self.root)).splitlines()
        if ".control" not in bench:
            raise SizingError("bench/openloop.spice has no .control section")

        # operating point first, so that its currents print before the AC plot replaces it
        probe = ["op"]
        probe += [f"let {name} = @n.xamp.{device}[ids] * 1e6" for name, device in CURRENTS.items()]
        probe += ["print " + " ".join(CURRENTS)]
        start = bench.index(".control") + 1
        bench = bench[1:start] + probe + bench[start:]

        try:
            header = self.header.read_text()
        except OSError as error:
            raise SizingError(f"{self.header}: cannot read the signoff header ({error.strerror})") from None
        return "\n".join([title, header.rstrip(), f".include {self.netlist}", f".include {amplifier}", ""] + bench) + "\n"

    def __call__(self, factors):
        self.count += 1
        name = f"step{self.count:02d}"
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "openloop.txt").unlink(missing_ok=True)

        widths = {knob.device: factors[knob.name] for knob in self.knobs}
        amplifier = folder / "amita_amp.spice"
        amplifier.write_text(scaled_schematic((self.root / "spice" / "amita_amp.spice").read_text(), widths))

        scales = ", ".join(f"{knob.device} x{factors[knob.name]:.4f}" for knob in self.knobs)
        log = ngspice.run(self.deck(f"* AMITA sizing {name}: openloop bench, {scales}", amplifier), str(folder), "openloop")
        currents = ngspice.figures(log, list(CURRENTS))
        freq, h = read_response(str(folder / "openloop.txt"))
        if freq[0] > FMIN or freq[-1] < FMAX:
            raise ResponseError(f"{folder}/openloop.txt: covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, short of {FMIN:g} to {FMAX:g} Hz")
        return Response(freq, h, currents)


# report

COLUMNS = ["step", "M2L x", "M1L x", "M3L, uA", "M2L, uA", "M2, uA", "M1L, uA", "gain, dB",
           "P22 pole / zero, MHz", "side", "residue", "P11 pole / zero, MHz", "side", "residue", "fit poles", "misfit, %"]


def row(step):
    cells = [str(step.number), f"{step.factors['m2l']:.4f}", f"{step.factors['m1l']:.4f}"]
    cells += [f"{step.currents.get(name, math.nan):.1f}" for name in CURRENTS]
    cells.append(f"{step.gain_db:.2f}")
    for key in ("p22", "p11"):
        pair = step.doublets[key]
        cells += [f"{pair.pole_hz / 1e6:.3f} / {pair.zero_hz / 1e6:.3f}", pair.side, f"{pair.residue:+.2e}"]
    cells += [str(step.poles), f"{step.error_pct:.4f}"]
    return "| " + " | ".join(cells) + " |"


def header():
    return "| " + " | ".join(COLUMNS) + " |\n|" + " --- |" * len(COLUMNS)


def figures(step, drawn):
    lines = [f"{name}_factor = {step.factors[name]:.6g}" for name in step.factors]
    lines.append(f"steps = {step.number}")
    lines += [f"{name} = {value:.6g}" for name, value in step.currents.items()]
    lines.append(f"gain_db = {step.gain_db:.4f}")
    for key, pair in step.doublets.items():
        lines += [
            f"{key}_pole_mhz = {pair.pole_hz / 1e6:.6g}",
            f"{key}_zero_mhz = {pair.zero_hz / 1e6:.6g}",
            f"{key}_ratio = {pair.pole_hz / pair.zero_hz:.5f}",
            f"{key}_residue = {pair.residue:.4g}",
        ]
    lines += [f"drawn_{key}_ratio = {pair.pole_hz / pair.zero_hz:.5f}" for key, pair in drawn.doublets.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amita.sizing", description=__doc__)
    parser.add_argument("--threshold", type=float, default=0.05, help="largest pole-to-zero distance, as a fraction")
    parser.add_argument("--steps", type=int, default=8, help="runs a knob may take to converge")
    args = parser.parse_args(argv)

    try:
        folder, header_path, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"error: {error.args[0]} is not set, run this as a signoff command bench", file=sys.stderr)
        return 2

    print(header(), flush=True)
    search = Search(Openloop(folder, header_path, netlist), threshold=args.threshold, steps=args.steps,
                    report=lambda step: print(row(step), flush=True))
    try:
        final = search.run()
    except (SizingError, ngspice.SimulationError, ResponseError, FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    drawn = search.history[0]
    print()
    print(figures(final, drawn))
    table = "\n".join([header()] + [row(step) for step in search.history])
    Path(folder, "sizing.md").write_text(
        "# Stage currents\n\n"
        f"Written by `python3 -m amita.sizing` in {folder}: the openloop bench on the schematic, "
        f"fitted with {ORDERS[0][0]} poles and {ORDERS[0][1]} zeros, or {ORDERS[1][0]} and {ORDERS[1][1]} where a doublet drops out. "
        f"M3L is held, and each doublet is brought within {100 * args.threshold:g}% of its zero, M2L (P22) inside M1L (P11). "
        f"Step 1 is the drawn design, and step {final.number} the result.\n\n" + table + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
