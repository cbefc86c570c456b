"""Noise of one calibration period and the periods a bit that it asks for, after the calnoise bench."""

import math
import os
import sys

from amita import ngspice

BOLTZMANN = 1.380649e-23
SAMPLING_F = 0.1e-12
STEP_V = 0.1
RESOLUTION = 1e-4
Z = 3.0


def period_noise(y1_v, temp_c):
    """rms noise of one period's y2 - y1 pair after both edges, in volts.

    y1 carries the output's noise after each edge, y2 is averaged, and each of the four
    samples of a period leaves the kT/C of the sampling capacitor.
    """
    if y1_v < 0 or temp_c < -273.15:
        raise ValueError("noise and temperature must be physical")
    ktc = BOLTZMANN * (temp_c + 273.15) / SAMPLING_F
    return math.sqrt(2 * y1_v ** 2 + 4 * ktc)


def periods(sigma_v):
    """Periods a bit for z of Z at a tail of RESOLUTION of the step: z = sqrt(N) 2 S / sigma."""
    signal = 2 * RESOLUTION * STEP_V
    return math.ceil((Z * sigma_v / signal) ** 2)


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        print("error: SIGNOFF_DIR and SIGNOFF_TEMP must be set; the script runs under signoff", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            y1 = ngspice.figures(handle.read(), ["y1_uv"])["y1_uv"] * 1e-6
        sigma = period_noise(y1, float(temp))
    except (OSError, ValueError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"period_uv = {sigma * 1e6:.4g}")
    print(f"periods = {periods(sigma)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
