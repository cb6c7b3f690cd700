# -----------------------------------------------------------------------------
# noise.py: input-referred noise estimate of the CDS readout
# -----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from tsuru.waves import MeasureError, print_figure, read_table

BOLTZMANN = 1.380649e-23
CDS_DELAY = 1.1e-6


def cds_weight(frequency, delay=CDS_DELAY):
    """Power weight of the difference of two samples `delay` apart."""
    return 4.0 * np.sin(math.pi * frequency * delay) ** 2


def cds_weight_integral(f1, f2, delay=CDS_DELAY):
    """Integral of the CDS weight from f1 to f2.

    Taken in closed form, because the weight swings every 1/delay while a
    .noise sweep has a few points a decade.
    """
    k = 2.0 * math.pi * delay
    return 2.0 * (f2 - f1) - (np.sin(k * f2) - np.sin(k * f1)) * 2.0 / k


def integrate(frequency, density, delay=None):
    """Integral of a noise density (V/rtHz) squared over frequency, V^2.

    With a delay the density is CDS-weighted, the power taken as the mean
    of each interval's ends.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies not increasing")
    if delay is None:
        return float(np.trapezoid(power, frequency))
    mean = 0.5 * (power[1:] + power[:-1])
    return float(np.sum(mean * cds_weight_integral(frequency[:-1], frequency[1:], delay)))


def ktc(capacitance, temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


def estimate(track, buffer, capacitance, temperature_c):
    """Input-referred rms estimate (V) and its parts.

    track is (frequency, output density) of the tracking path at the
    sampling capacitor with the switch on, buffer that of one buffer at its
    output. The column gain is near unity, so each is referred to the
    sense node as it stands.
    """
    parts = {
        "tracking path at Cs, CDS-weighted": integrate(*track, delay=CDS_DELAY),
        "two buffers": 2.0 * integrate(*buffer),
        "kT/C of two capacitors": 2.0 * ktc(capacitance, temperature_c),
    }
    return math.sqrt(sum(parts.values())), parts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise estimate from .noise runs")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cs", type=float, default=1e-12, help="sampling capacitance (F)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    temperature = os.environ.get("SIGNOFF_TEMP")
    try:
        if temperature is None:
            raise MeasureError("SIGNOFF_TEMP is not set")
        f_track, (track, switch) = read_table(folder / "noise_track.txt", 2)
        f_buffer, (buffer, resistor) = read_table(folder / "noise_buffer.txt", 2)
        total, parts = estimate((f_track, track), (f_buffer, buffer), args.cs,
                                float(temperature))
        switch_share = integrate(f_track, switch, delay=CDS_DELAY)
        resistor_share = integrate(f_buffer, resistor)
        if not resistor_share > 0.0:
            raise MeasureError("the buffer's rppd resistor gives no noise in .noise")
    except (MeasureError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"* {name}: {math.sqrt(value) * 1e6:.1f} uV rms")
    print(f"* switch channel inside the tracking part, counted again in kT/C: "
          f"{math.sqrt(switch_share) * 1e6:.1f} uV rms")
    print(f"* nulling resistor (rppd) of one buffer: {math.sqrt(resistor_share) * 1e6:.1f} uV rms")
    print("* estimate from .noise plus kT/C, not a transient noise run")
    print_figure("vin_est_uv", total * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
