# -----------------------------------------------------------------------------
# noise.py: input-referred noise estimate of the CDS readout
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from tsuru.waves import MeasureError, print_figure, read_table

BOLTZMANN = 1.380649e-23
CDS_DELAY = 1.1e-6

# Operating point and gains the deck prints, with their accepted ranges.
# Cs is 1 pF and the kit's corners move it by a tenth. The switch is on only
# with a drive well above its threshold (under 1 V with the column's source
# bias), and then Cs follows the column to within microvolts. The readout is
# unity gain, so a gain outside 0.9 to 1.1 means an open loop or a wrong
# operating point.
PRINTED = {
    "cs_ff":          (500.0, 2000.0),
    "gate_drive_v":   (1.0, 3.6),
    "track_error_uv": (-3000.0, 3000.0),
    "column_gain":    (0.9, 1.1),
    "buffer_gain":    (0.9, 1.1),
}

# The main switch's channel noise, integrated at Cs and CDS-weighted, comes
# to about the weight's wide-band mean of 2 times kT/Cs. The 2 pF column
# line in series holds the switch's far side above the column loop's
# bandwidth, which lowers the share to about 2/3 of that, and excess channel
# noise raises it. A share outside half to twice 2 kT/Cs is a dead or
# misnamed device, a misread capacitance or a unit slip.
SWITCH_FACTOR = 2.0

PRINTED_LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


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


def read_printed(path, names=PRINTED):
    """Values the deck printed as `name = number`, each checked in its range.

    A log where ngspice fell back to a transient operating point fails,
    because the floating battery and held sample are then left unsettled.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if "transient op" in text.lower():
        raise MeasureError(f"{path}: the operating point fell back to a transient one")
    found = {}
    for line in text.splitlines():
        match = PRINTED_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise MeasureError(f"{path}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {text!r}")
    values = {}
    for name, (low, high) in names.items():
        if name not in found:
            raise MeasureError(f"{path}: {name} not printed")
        value = found[name]
        if not math.isfinite(value) or not low <= value <= high:
            raise MeasureError(f"{name} = {value:g} outside {low:g} to {high:g}")
        values[name] = value
    return values


def estimate(track, buffer, capacitance, temperature_c, column_gain, buffer_gain):
    """Input-referred rms estimate (V) and its parts (V^2).

    track is (frequency, output density) of the tracking path at Cs with the
    switch on, buffer that of one buffer at its output. Parts at Cs are
    divided by the column gain, the buffers by that and the buffer's gain.
    """
    column = column_gain ** 2
    channel = (column_gain * buffer_gain) ** 2
    parts = {
        "tracking path at Cs, CDS-weighted": integrate(*track, delay=CDS_DELAY) / column,
        "two buffers": 2.0 * integrate(*buffer) / channel,
        "kT/C of two capacitors": 2.0 * ktc(capacitance, temperature_c) / column,
    }
    for name, value in parts.items():
        if not value > 0.0:
            raise MeasureError(f"{name}: no noise")
    return math.sqrt(sum(parts.values())), parts


def switch_ratio(track, switch, capacitance, temperature_c):
    """Main switch's CDS-weighted share at Cs over 2 kT/Cs, checked."""
    frequency, total = track
    share = integrate(frequency, switch, delay=CDS_DELAY)
    whole = integrate(frequency, total, delay=CDS_DELAY)
    if share > whole:
        raise MeasureError("the switch's share exceeds the whole tracking noise")
    ratio = share / (2.0 * ktc(capacitance, temperature_c))
    if not 1.0 / SWITCH_FACTOR <= ratio <= SWITCH_FACTOR:
        raise MeasureError(f"the switch's share is {ratio:.3g} times 2 kT/Cs, "
                           f"outside 1/{SWITCH_FACTOR:g} to {SWITCH_FACTOR:g}")
    return share, ratio


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise estimate from .noise runs")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    temperature = os.environ.get("SIGNOFF_TEMP")
    try:
        if temperature is None:
            raise MeasureError("SIGNOFF_TEMP is not set")
        temperature = float(temperature)
        printed = read_printed(folder / "run.log")
        capacitance = printed["cs_ff"] * 1e-15
        f_track, (track, switch) = read_table(folder / "noise_track.txt", 2)
        f_buffer, (buffer, resistor) = read_table(folder / "noise_buffer.txt", 2)
        total, parts = estimate((f_track, track), (f_buffer, buffer), capacitance, temperature,
                                printed["column_gain"], printed["buffer_gain"])
        share, ratio = switch_ratio((f_track, track), switch, capacitance, temperature)
        resistor_share = integrate(f_buffer, resistor)
        if not resistor_share > 0.0:
            raise MeasureError("the buffer's rppd resistor gives no noise in .noise")
    except (MeasureError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # parts
    print(f"* Cs {printed['cs_ff']:.1f} fF, switch drive {printed['gate_drive_v']:.3f} V, "
          f"Cs from the column {printed['track_error_uv']:.3g} uV")
    print(f"* column gain {printed['column_gain']:.6f}, buffer gain {printed['buffer_gain']:.6f}")
    for name, value in parts.items():
        print(f"* {name}: {math.sqrt(value) * 1e6:.1f} uV rms")
    print(f"* main switch inside the tracking part, at Cs: {math.sqrt(share) * 1e6:.1f} uV rms, "
          f"{ratio:.3f} times 2 kT/Cs")
    print(f"* nulling resistor (rppd) of one buffer: {math.sqrt(resistor_share) * 1e6:.1f} uV rms")
    print("* estimate from .noise plus kT/C, not a transient noise run")
    print_figure("vin_est_uv", total * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
