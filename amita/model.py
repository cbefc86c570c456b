"""Fits the Verilog-A model to the blocks at one corner and compares its closed loop with the transistors'."""

import math
import os
import sys

import numpy as np
from scipy.optimize import least_squares

from amita import deck, ngspice
from amita.fit import FitError, doublets, fit_response
from amita.response import ResponseError, read_response, read_spectrum

STAGES = ("a1", "a2", "a3", "p11", "p22", "p33", "pfd", "zrhp")
BAND = (100.0, 1e9)
CAPACITIVE_BAND = (1e6, 3e8)
BOLTZMANN = 1.380649e-23


class ModelError(RuntimeError):
    pass


# amplifier in its consolidated form

def amplifier(freq, stages):
    """-G1 (1 + G2 (F + G3)) (1 - s/zrhp), with Gk = ak / (1 + s/pkk) and F the fast feed's node."""
    s = 2j * math.pi * np.asarray(freq)
    stage = lambda gain, pole: gain / (1 + s / (2 * math.pi * pole))
    feed = 1 / (1 + s / (2 * math.pi * stages["pfd"]))
    inner = stage(stages["a2"], stages["p22"]) * (feed + stage(stages["a3"], stages["p33"]))
    return -stage(stages["a1"], stages["p11"]) * (1 + inner) * (1 - s / (2 * math.pi * stages["zrhp"]))


def paths(freq, stages):
    """Transfer to OUT from each path's input: direct, fast feed and stage 3."""
    s = 2j * math.pi * np.asarray(freq)
    stage = lambda gain, pole: gain / (1 + s / (2 * math.pi * pole))
    out = -stage(stages["a1"], stages["p11"]) * (1 - s / (2 * math.pi * stages["zrhp"]))
    middle = out * stage(stages["a2"], stages["p22"])
    return out, middle / (1 + s / (2 * math.pi * stages["pfd"])), middle * stage(stages["a3"], stages["p33"])


def _start(freq, h):
    # The general fit places the dominant pole and the doublets. The zero paired with P22 is
    # P33 (1 + A3), and the one paired with P11 is P33 (1 + A2 (1 + A3)).
    fit = fit_response(freq, h, 5, 4, *BAND)
    dominant, pairs, _, other_zeros = doublets(fit)
    if len(pairs) < 2:
        raise ModelError(f"the open-loop response shows {len(pairs)} doublets, the amplifier has at least two")
    p33 = dominant
    a3 = max(pairs[0].zero_hz / p33 - 1, 1.0)
    a2 = max((pairs[1].zero_hz / p33 - 1) / (1 + a3), 1.0)
    a1 = abs(fit.gain) / (1 + a2 * (1 + a3))
    pfd = pairs[2].pole_hz if len(pairs) > 2 else 10 * pairs[1].pole_hz
    right = [-zero for zero in other_zeros if zero < 0]
    zrhp = min(right) if right else 100 * BAND[1]
    return {"a1": a1, "a2": a2, "a3": a3, "p11": pairs[1].pole_hz, "p22": pairs[0].pole_hz,
            "p33": p33, "pfd": pfd, "zrhp": zrhp}


def fit_amplifier(freq, h):
    """Stage gains and poles of the consolidated form, and the worst error in percent."""
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    freq, h = freq[band], h[band]
    if len(freq) < 4 * len(STAGES):
        raise ModelError(f"{len(freq)} points from {BAND[0]:g} to {BAND[1]:g} Hz, too few for the amplifier's fit")
    if np.real(h[0]) >= 0:
        raise ModelError("the open-loop gain is not inverting at low frequency")

    start = _start(freq, h)
    residual = lambda logs: (lambda ratio: np.concatenate([ratio.real, ratio.imag]))(
        np.log(amplifier(freq, dict(zip(STAGES, np.exp(logs)))) / h))
    solution = least_squares(residual, np.log([start[name] for name in STAGES]), method="lm",
                             xtol=1e-12, ftol=1e-12)
    stages = dict(zip(STAGES, np.exp(solution.x)))
    error = float(np.max(np.abs(amplifier(freq, stages) / h - 1)) * 100)
    if not math.isfinite(error):
        raise ModelError("the amplifier's fit did not converge")
    return stages, error


# input, feedback network and reference

def _band(freq, *arrays, band=CAPACITIVE_BAND):
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 5:
        raise ModelError(f"too few points from {band[0]:g} to {band[1]:g} Hz")
    return [freq[inside]] + [array[inside] for array in arrays]


def fit_input(freq, admittance, h):
    """Y / jw = cin + cm (1 - H): the input's capacitance to VSS and its gate-drain share to OUT."""
    freq, admittance, h = _band(freq, admittance, h)
    target = admittance / (2j * math.pi * freq)
    matrix = np.column_stack([np.ones(len(freq)), 1 - h])
    matrix = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([target.real, target.imag])
    cin, cm = np.linalg.lstsq(matrix, target, rcond=None)[0]
    if cm < 0:
        cin, cm = float(np.mean(target[: len(freq)])), 0.0
    if cin < 0:
        raise ModelError(f"the amplifier's input capacitance fits as {cin:.3g} F")
    return float(cin), float(cm)


def fit_admittance(freq, admittance, band=CAPACITIVE_BAND):
    """Conductance at the lowest frequency and capacitance from jwC over BAND."""
    conductance = float(admittance.real[0])
    freq, admittance = _band(freq, admittance, band=band)
    capacitance = float(np.mean(admittance.imag / (2 * math.pi * freq)))
    return conductance, capacitance


# noise

def fit_noise(freq, density, stages):
    """Each path's input noise, V^2/Hz, and stage 3's flicker, from OUT's density in V/rtHz."""
    direct, feed, slow = paths(freq, stages)
    columns = np.column_stack([np.abs(direct) ** 2, np.abs(feed) ** 2, np.abs(slow) ** 2, np.abs(slow) ** 2 / freq])
    power = density ** 2
    weighted = columns / power[:, None]
    ones = np.ones(len(freq))

    # least squares with every term at or above zero: the best of the subsets whose solution is positive
    best, best_cost = None, math.inf
    for subset in range(1, 16):
        chosen = [index for index in range(4) if subset >> index & 1]
        values = np.linalg.lstsq(weighted[:, chosen], ones, rcond=None)[0]
        if np.any(values < 0):
            continue
        cost = float(np.sum((weighted[:, chosen] @ values - 1) ** 2))
        if cost < best_cost:
            best, best_cost = np.zeros(4), cost
            best[chosen] = values
    if best is None:
        raise ModelError("no positive fit of the amplifier's noise")
    error = float(np.max(np.abs(columns @ best / power - 1)) * 100)
    return dict(zip(("s1", "s2", "s3", "k3"), best)), error


# decks

def block_deck(root):
    return f"""* AMITA model bench: the amplifier open loop, the feedback network and the replica
{deck.header()}
.include {deck.netlist_path()}
.include {root}/bench/photodiode.spice
.include {root}/bench/fixture.spice
.include {root}/spice/amita_calsrc.spice
.include {root}/spice/amita_slope.spice

* amplifier, loop closed at DC only, its input current sensed
* The servo's REF side is held at AC ground, so the open-loop swing on OUT does not reach
* REF through its prefilter and load the replica's noise.
XAMP     ain out n2 vb1 vb3 vdd 0 amita_amp
VSENSE   in ain 0
XFB      out fb 0 amita_fb
XBIAS    ibias ref trim0 trim1 trim2 alc pd vb1 vb3 n2 vns en rst vdd 0 amita_bias
XREPLICA ref vb3 vdd 0 amita_replica
XSERVO   ain out sref vns en pd 0 vdd 0 amita_servo
XCALSRC  ain ibias 0 0 vdd 0 amita_calsrc
XSLOPE   out ref ibias 0 0 0 0 0 0 cmp vdd 0 amita_slope
LSREF    sref ref 1e6
CSREF    sref 0 1
XPD      in 0 photodiode
LDC      fb in 1e6
CDC      fb 0 1
VAC      drv 0 dc 0 ac 1
CAC      drv in 1
IREF     0 ref dc 0 ac 0

* feedback network alone, driven from each side
XFBO     fo fi 0 amita_fb
VFO      fo 0 dc 0 ac 1
VFI      fi 0 dc 0
XFBI     go gi 0 amita_fb
VGO      go 0 dc 0
VGI      gi 0 dc 0 ac 1

.control
op
let vq = v(in)
let vref = v(ref)
let cload_ref = @clr[capacitance]
print vq vref cload_ref

ac dec 20 100 1e9
wrdata amplifier.txt v(out) / v(in)
wrdata input.txt i(vsense) / v(in)
wrdata feedback_transfer.txt i(vfi)
wrdata feedback_in.txt -i(vgi)
noise v(out) vac dec 20 100 1e9
setplot previous
wrdata amplifier_noise.txt onoise_spectrum

alter @vac[acmag]=0
alter @iref[acmag]=1
ac dec 20 100 1e9
wrdata reference.txt v(ref)
noise v(ref) iref dec 20 100 1e9
setplot previous
wrdata reference_noise.txt onoise_spectrum
.endc
.end
"""


CLOSED_LOOP_MEASURES = """
ac dec 50 1e4 1e9
let zt = db(v(out) - v(ref))
meas ac zt_dbohm find zt at=1e6
meas ac zt_max max zt
let edge = zt_dbohm - 3
meas ac bw when zt=edge fall=last
let bw_mhz = bw / 1e6
let peaking_db = zt_max - zt_dbohm
print bw_mhz peaking_db
noise v(out,ref) i.xpd.iph dec 40 1e4 6e7
let in_rms_na = onoise_total / 10 ^ (ac1.zt_dbohm / 20) * 1e9
print in_rms_na
"""


def loop_deck(root, folder):
    return f"""* AMITA model bench: the transistors' closed loop
{deck.header()}
{deck.design(root, folder, deck.netlist_path())}
.include {root}/bench/photodiode.spice
.include {root}/bench/fixture.spice
.include {root}/bench/calpins.spice

XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode acmag=1

.control
{CLOSED_LOOP_MEASURES}
.endc
.end
"""


def model_card(params):
    values = " ".join(f"{name}={value:.8g}" for name, value in params.items())
    return f".model amita_fit amita_model {values}\n"


def model_deck(root, params, record_ns):
    # The step starts at 50 ns and the record runs RECORD_NS past it, so that the slow tail of a
    # doublet has decayed before the final level is taken from its last 100 ns.
    stop = 50 + record_ns
    return f"""* AMITA model bench: the Verilog-A model in the same closed loop and load
{deck.header()}
.include {root}/bench/photodiode.spice
.include {root}/bench/fixture.spice
.include model.spice

NDUT in out ref 0 amita_fit
XPD  in 0 photodiode acmag=1 iph0=0 iph1=10u delay=50n width=1 edge=1n

.control
{CLOSED_LOOP_MEASURES}
tran 50p {stop}n 0 50p
let vo = v(out) - v(ref)
meas tran v_dark avg vo from=30n to=50n
meas tran v_final avg vo from={stop - 100}n to={stop}n
let step = v_final - v_dark
let error = abs(vo - v_final) - 0.001 * abs(step)
meas tran t_exit when error=0 cross=last from=50.5n to={stop}n
let settle_0p1_ns = (t_exit - 50.5n) * 1e9
print settle_0p1_ns
.endc
.end
"""


# the bench

def _read(folder, name, reader):
    return reader(os.path.join(folder, name))


def fit_blocks(folder, log):
    values = ngspice.figures(log, ["vq", "vref", "cload_ref"])

    freq, h = _read(folder, "amplifier.txt", read_response)
    stages, amplifier_error = fit_amplifier(freq, h)

    freq_in, admittance = _read(folder, "input.txt", read_response)
    if len(freq_in) != len(freq) or np.any(freq_in != freq):
        raise ModelError("input.txt and amplifier.txt have different frequencies")
    cin, cm = fit_input(freq, admittance, h)

    freq_fb, transfer = _read(folder, "feedback_transfer.txt", read_response)
    _, in_side = _read(folder, "feedback_in.txt", read_response)
    conductance, cf = fit_admittance(freq_fb, transfer)
    _, cfin = fit_admittance(freq_fb, in_side - transfer)

    freq_ref, impedance = _read(folder, "reference.txt", read_response)
    ref_conductance, ref_capacitance = fit_admittance(freq_ref, 1 / impedance, band=(1e3, 1e6))
    rref, ctotal = 1 / ref_conductance, ref_capacitance
    freq_rn, ref_noise = _read(folder, "reference_noise.txt", read_spectrum)
    filtered = np.abs(1 + 2j * math.pi * freq_rn * rref * ctotal) ** 2
    sref = float(np.median(ref_noise ** 2 * filtered))

    freq_n, density = _read(folder, "amplifier_noise.txt", read_spectrum)
    noise, noise_error = fit_noise(freq_n, density, stages)

    params = dict(stages)
    params.update(vq=values["vq"], cin=cin, cm=cm, rf=1 / conductance, cf=max(cf, 0.0), cfin=max(cfin, 0.0),
                  vref=values["vref"], rref=rref, cref=max(ctotal - values["cload_ref"], 0.0), sref=sref)
    params.update(noise)
    return params, amplifier_error, noise_error


def run(root, folder, record_ns=2000):
    log = ngspice.run(block_deck(root), folder, "blocks")
    params, amplifier_error, noise_error = fit_blocks(folder, log)
    with open(os.path.join(folder, "model.spice"), "w") as handle:
        handle.write("* model parameters fitted to the blocks at this corner, written by amita.model\n")
        handle.write(model_card(params))

    loop = ngspice.figures(ngspice.run(loop_deck(root, folder), folder, "loop"), ["bw_mhz", "peaking_db", "in_rms_na"])
    model = ngspice.figures(ngspice.run(model_deck(root, params, record_ns), folder, "model"),
                            ["bw_mhz", "peaking_db", "in_rms_na", "settle_0p1_ns"])

    figures = {
        "bw_error_pct": abs(model["bw_mhz"] / loop["bw_mhz"] - 1) * 100,
        "settle_0p1_ns": model["settle_0p1_ns"],
        "bw_extracted_mhz": loop["bw_mhz"],
        "bw_model_mhz": model["bw_mhz"],
        "peaking_extracted_db": loop["peaking_db"],
        "peaking_model_db": model["peaking_db"],
        "in_rms_extracted_na": loop["in_rms_na"],
        "in_rms_model_na": model["in_rms_na"],
        "fit_error_extracted_pct": amplifier_error,
        "noise_fit_error_extracted_pct": noise_error,
        "a1_extracted": params["a1"],
        "a2_extracted": params["a2"],
        "a3_extracted": params["a3"],
        "p11_extracted_mhz": params["p11"] / 1e6,
        "p22_extracted_mhz": params["p22"] / 1e6,
        "p33_extracted_khz": params["p33"] / 1e3,
        "pfd_extracted_mhz": params["pfd"] / 1e6,
    }
    return figures


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set; the model bench runs under signoff", file=sys.stderr)
        return 1
    try:
        figures = run(os.getcwd(), folder)
    except (ModelError, FitError, ResponseError, deck.DeckError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
