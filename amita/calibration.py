"""Calibration on transistors: the logic through d_cosim at a short N, then the step bench at the chosen code and its neighbours."""

import os
import re
import subprocess
import sys

from amita import deck, ngspice
from amita.extracted import ExtractedError, number

SHORT_N = 2
CLOCK_S = 20e-9
CAL_AT_S = 100e-9
CODES = range(8)
PARAMETER = re.compile(r"\bparameter\s+(?:int\s+(?:unsigned\s+)?)?(\w+)\s*=\s*(\d+)")
RAW_VARIABLE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)")


class CalibrationError(RuntimeError):
    pass


def rtl_parameters(text, names):
    """Integer defaults of the named module parameters in the RTL text; a missing one fails."""
    found = {name: int(value) for name, value in PARAMETER.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise CalibrationError(f"the logic declares no {', '.join(missing)}")
    return {name: found[name] for name in names}


def sink_period(params):
    """One period of the sink's square wave, two halves of HALF clocks."""
    return 2 * params["HALF"] * CLOCK_S


def duration(params, periods_a_bit):
    """Length of a whole calibration from the CAL edge, with a period to spare."""
    return (params["WARM"] + 3 * (params["SETTLE"] + periods_a_bit) + 1) * sink_period(params)


def trial_middles(params, periods_a_bit, start):
    """Instants in the middle of each trial's own periods, the first after its warm-up."""
    period = sink_period(params)
    bit = (params["SETTLE"] + periods_a_bit) * period
    return [start + params["WARM"] * period + (trial + 0.5) * bit for trial in range(3)]


def read_raw(text):
    """Node voltages of an ngspice ASCII raw file of one operating point."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise CalibrationError("the operating point's raw file has no variables or values") from None

    names = []
    for line in lines[start:start + count]:
        match = RAW_VARIABLE.match(line)
        if not match:
            raise CalibrationError(f"unreadable variable line {line!r} in the raw file")
        names.append((match.group(2), match.group(3)))

    values = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(values) != count:
        raise CalibrationError(f"the raw file holds {len(values)} values for {count} variables")

    nodes = {}
    for (name, kind), value in zip(names, values):
        try:
            level = float(value)
        except ValueError:
            raise CalibrationError(f"{name}: {value!r} is not a number") from None
        if kind == "voltage" and "#" not in name:
            node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            nodes[node] = level
    if not nodes:
        raise CalibrationError("the raw file holds no node voltage")
    return nodes


def initial_conditions(nodes, reset_node, vdd):
    """.ic lines from an operating point, with the power-on reset's output set high."""
    if reset_node not in nodes:
        raise CalibrationError(f"the operating point has no node {reset_node}")
    lines = []
    for node, value in sorted(nodes.items()):
        if node == reset_node:
            value = vdd
        lines.append(f".ic v({node})={value:.9g}")
    return "\n".join(lines) + "\n"


def code_of(levels, vdd):
    """The code from the three code lines, most significant first; a level between the rails fails."""
    code = 0
    for level in levels:
        if abs(level) < 0.1 * vdd:
            bit = 0
        elif abs(level - vdd) < 0.1 * vdd:
            bit = 1
        else:
            raise CalibrationError(f"a code line sits at {level:.3f} V, between the rails")
        code = 2 * code + bit
    return code


def neighbours(code):
    return [other for other in (code - 1, code + 1) if other in CODES]


def tail_excess(tails, code):
    """The chosen code's worse 30 ns tail over its neighbours' smaller one, in % of the step.

    TAILS maps each code to its (rise, fall) tails; the worse is the larger magnitude.
    """
    worse = {key: max(abs(rise), abs(fall)) for key, (rise, fall) in tails.items()}
    others = neighbours(code)
    missing = [key for key in [code] + others if key not in worse]
    if missing:
        raise CalibrationError(f"no tails for code {', '.join(map(str, missing))}")
    return worse[code] - min(worse[other] for other in others)


def _design_deck(title, root, folder, logic, params, body):
    return f"""* {title}
{deck.header()}{deck.INIT}
{deck.design(root, folder, deck.netlist_path(), logic)}
.include {root}/bench/photodiode.spice
.include {root}/bench/fixture.spice
.include {root}/bench/calpins.spice
.param idc=0
{deck.parameters(params)}
XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode iph0={{idc}}
{body}"""


def calibrate(root, folder, params, vdd):
    """Run one calibration from the operating point; return the code it leaves and the three trial codes."""
    rtl = os.path.join(root, "rtl", "amita_cal.sv")
    try:
        with open(rtl) as handle:
            timing = rtl_parameters(handle.read(), ["HALF", "SETTLE", "WARM"])
    except OSError as error:
        raise CalibrationError(f"{rtl}: {error.strerror}") from None

    logic = os.path.join(folder, "amita_cal_short.vvp")
    command = ["iverilog", "-g2012", f"-Pamita_cal.N={SHORT_N}", "-o", logic, rtl]
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise CalibrationError(f"cannot start iverilog ({error.strerror})") from None
    if result.returncode != 0:
        raise CalibrationError(f"iverilog failed: {result.stdout.strip()}")

    # operating point, logic in its reset state
    body = """
.control
set filetype=ascii
op
write operating.raw all
.endc
.end
"""
    ngspice.run(_design_deck("AMITA calibration: operating point", root, folder, logic, params, body),
                folder, "operating")
    try:
        with open(os.path.join(folder, "operating.raw")) as handle:
            nodes = read_raw(handle.read())
    except OSError as error:
        raise CalibrationError(f"operating.raw: {error.strerror}") from None

    # The logic runs in a transient that skips the operating point, so the transient starts from
    # the one above. The power-on reset's output starts high, so the logic starts from its reset.
    # The final code is read at the calibration's end, and the transient runs 20 ns past it, so
    # that the reading never falls on the transient's last, rounded time point.
    stop = CAL_AT_S + duration(timing, SHORT_N)
    instants = trial_middles(timing, SHORT_N, CAL_AT_S) + [stop]
    clocked = dict(params, clk_on=1, clk_at=f"{CLOCK_S:.3g}", clk_period=f"{CLOCK_S:.3g}",
                   cal_at=f"{CAL_AT_S:.3g}", cal_end=1)

    # the code lines in the middle of each bit's trial, and at the end
    measures = ""
    for index, instant in enumerate(instants):
        for line in ("code2", "code1", "code0"):
            measures += f"meas tran {line}_at{index}_v find v(xdut.{line}) at={instant:.6g}\n"
    body = f"""
{initial_conditions(nodes, "xdut.rst", vdd)}
.control
save xdut.code2 xdut.code1 xdut.code0 cal_done out ref
tran 0.1n {stop + 20e-9:.6g} 0 0.5n uic
{measures}meas tran done_v find v(cal_done) at={stop:.6g}
.endc
.end
"""
    log = ngspice.run(_design_deck("AMITA calibration on transistors", root, folder, logic, clocked, body),
                      folder, "calibration")
    names = [f"{line}_at{index}_v" for index in range(len(instants)) for line in ("code2", "code1", "code0")]
    levels = ngspice.figures(log, names + ["done_v"])
    if abs(levels["done_v"] - vdd) > 0.1 * vdd:
        raise CalibrationError(f"CAL_DONE sits at {levels['done_v']:.3f} V at the end of the calibration")
    codes = [code_of([levels[f"{line}_at{index}_v"] for line in ("code2", "code1", "code0")], vdd)
             for index in range(len(instants))]
    return codes[-1], codes[:-1]


def step_tails(root, folder, params, code):
    """30 ns tails of the step bench at CODE through the TRIM pins."""
    body = deck.bench_body(root, "step", dict(params, trim=code))
    text = f"* AMITA calibration check: step at code {code}\n{deck.header()}{deck.INIT}\n" \
           f"{deck.design(root, folder, deck.netlist_path())}\n{body}"
    log = ngspice.run(text, folder, f"step_{code}")
    found = ngspice.figures(log, ["tail30_rise_pct", "tail30_fall_pct"])
    return found["tail30_rise_pct"], found["tail30_fall_pct"]


def run(root, folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise CalibrationError("SIGNOFF_VDD is not set; the calibration bench runs under signoff")
    params = {"alc": os.environ.get("SIGNOFF_ALC", "0"), "idc": os.environ.get("SIGNOFF_IDC", "0")}

    code, trials = calibrate(root, folder, params, vdd)
    tails = {key: step_tails(root, folder, params, key) for key in [code] + neighbours(code)}

    try:
        ambient = number(params["idc"])
    except ExtractedError as error:
        raise CalibrationError(f"SIGNOFF_IDC: {error}") from None
    figures = {"alc": int(params["alc"]), "ambient_ua": ambient * 1e6, "code": code,
               "tail_excess_pct": tail_excess(tails, code)}
    for index, trial in enumerate(trials, 1):
        figures[f"trial{index}"] = trial
    for key, (rise, fall) in sorted(tails.items()):
        figures[f"tail30_rise_code{key}_pct"] = rise
        figures[f"tail30_fall_code{key}_pct"] = fall
    return figures


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set; the calibration bench runs under signoff", file=sys.stderr)
        return 1
    try:
        figures = run(os.getcwd(), folder)
    except (CalibrationError, deck.DeckError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
