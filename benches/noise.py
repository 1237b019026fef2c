#!/usr/bin/env python3
"""Pitra noise figures from the spectra of benches/noise.sp."""

import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# The auto-zero stores stage-1 noise at the end of phase 1 and the loop
# subtracts it at the end of phase 2, half a 25 ns cycle later. The spectra
# are therefore weighted by a first-order high-pass power response with its
# corner at 1/(2 pi 12.5 ns), about 12.7 MHz, which removes the flicker that
# the double sampling cancels and keeps the white noise above it.
AUTOZERO_DELAY = 12.5e-9

# Only the dead-zone resistor of each half is checked by name. It is drawn in
# segments (XRDZ1 to XRDZ3); the pattern takes each segment's named parts and
# leaves out the device totals, which ngspice 45 gets wrong for OSDI devices.
DEAD_ZONE_PATTERNS = (
    r"onoise_total_n\.xdut\.xrap\.xrdz\d*\.nr1_",
    r"onoise_total_n\.xdut\.xran\.xrdz\d*\.nr1_",
)


class NoiseError(Exception):
    pass


def read_spectrum(path):
    """Read a wrdata file of frequency and noise density in V/sqrt(Hz)."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2:
                raise NoiseError(f"{path}:{number}: expected 2 columns, got {len(fields)}")
            try:
                frequency, density = float(fields[0]), float(fields[1])
            except ValueError:
                raise NoiseError(f"{path}:{number}: not a number: {line.strip()}")
            if not (math.isfinite(frequency) and math.isfinite(density)):
                raise NoiseError(f"{path}:{number}: not finite: {line.strip()}")
            if frequency <= 0 or density < 0:
                raise NoiseError(f"{path}:{number}: negative or zero value: {line.strip()}")
            if rows and frequency <= rows[-1][0]:
                raise NoiseError(f"{path}:{number}: frequency does not increase")
            rows.append((frequency, density))
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than 2 points")
    return rows


def autozero_weight(frequency, delay):
    if delay <= 0:
        return 1.0
    x = 2 * math.pi * frequency * delay
    return x * x / (1 + x * x)


def integrate_power(rows, delay=0.0):
    """Integrate density squared over frequency, in V^2.

    Each interval is taken as a power law between its end points, which is
    exact for white and 1/f^n spectra on any grid.
    """
    total = 0.0
    for (f1, s1), (f2, s2) in zip(rows, rows[1:]):
        p1 = s1 * s1 * autozero_weight(f1, delay)
        p2 = s2 * s2 * autozero_weight(f2, delay)
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        ratio = f2 / f1
        slope = math.log(p2 / p1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def read_values(path, names):
    """Read lines of a name and one value per half; return {name: [values]}."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            try:
                numbers = [float(field) for field in fields[1:]]
            except ValueError:
                raise NoiseError(f"{path}:{number}: not a number: {line.strip()}")
            if not numbers or not all(math.isfinite(v) and v > 0 for v in numbers):
                raise NoiseError(f"{path}:{number}: bad values: {line.strip()}")
            values[fields[0]] = numbers
    for name in names:
        if name not in values:
            raise NoiseError(f"{path}: no line for {name}")
    return values


def read_parts(path):
    """Read the 'name = value' lines that ngspice prints for a noise summary."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: missing")
    parts = {}
    with open(path) as handle:
        for line in handle:
            if " = " not in line:
                continue
            name, _, value = line.rpartition(" = ")
            try:
                parts[name.strip()] = float(value)
            except ValueError:
                raise NoiseError(f"{path}: not a number: {line.strip()}")
    if not parts:
        raise NoiseError(f"{path}: empty")
    return parts


def device_noise(parts, pattern):
    """Root sum of squares of the named contributions whose names match.

    The device's own total in the summary is not used, because ngspice 45
    puts a wrong value there for OSDI devices; its named parts are right.
    """
    found = [value for name, value in parts.items() if re.match(pattern, name)]
    if not found:
        raise NoiseError(f"no noise contribution matches {pattern}")
    return math.sqrt(sum(value * value for value in found))


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def kt_over_c(temperature_c, capacitance):
    return BOLTZMANN * (temperature_c + KELVIN) / capacitance


def figures(folder, temperature_c):
    caps = read_values(os.path.join(folder, "noise_caps.txt"), ("cs", "cf", "cisl", "cload"))
    gain = caps["cs"][0] / caps["cf"][0]

    # integrate the island charge, which the deck refers to the input
    island = read_spectrum(os.path.join(folder, "noise_p1.txt"))
    island_v = math.sqrt(integrate_power(island, AUTOZERO_DELAY))

    # compare with the summing-node voltage alone, positive half doubled in power
    node = read_spectrum(os.path.join(folder, "noise_p1sum.txt"))
    node_v = math.sqrt(2 * integrate_power(node, AUTOZERO_DELAY)) * caps["cisl"][0] / caps["cs"][0]

    # integrate the settled output and refer it back by the gain
    settled = read_spectrum(os.path.join(folder, "noise_p2.txt"))
    settled_v = math.sqrt(integrate_power(settled, AUTOZERO_DELAY)) / gain

    # add the next stage's kT/C, one capacitor a side
    next_stage_v = math.sqrt(sum(kt_over_c(temperature_c, c) for c in caps["cload"])) / gain

    # check that the dead-zone resistors make noise
    dead_zone = []
    for name in ("noise_p1_parts.txt", "noise_p2_parts.txt"):
        parts = read_parts(os.path.join(folder, name))
        dead_zone.append(root_sum_square(device_noise(parts, p) for p in DEAD_ZONE_PATTERNS))

    return {
        "gain": gain,
        "cs": caps["cs"],
        "cisl": caps["cisl"],
        "cload": caps["cload"],
        "island": island_v,
        "node": node_v,
        "settled": settled_v,
        "next_stage": next_stage_v,
        "total": root_sum_square((island_v, settled_v, next_stage_v)),
        "dead_zone": dead_zone,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        print("noise: SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1
    print(f"noise: reading spectra in {folder} at {temperature} C")
    print("noise: an estimate from .noise at held phase 1 and phase 2 points, "
          "not a periodic noise analysis")
    try:
        result = figures(folder, float(temperature))
    except (NoiseError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    cs_ff = " ".join(f"{c * 1e15:.1f}" for c in result["cs"])
    cisl_ff = " ".join(f"{c * 1e15:.1f}" for c in result["cisl"])
    cload_ff = " ".join(f"{c * 1e15:.1f}" for c in result["cload"])
    print(f"noise: Cs {cs_ff} fF, island {cisl_ff} fF, load {cload_ff} fF, gain {result['gain']:.4f}")
    print(f"noise: dead-zone resistors give {result['dead_zone'][0] * 1e6:.3f} uV in phase 1 "
          f"and {result['dead_zone'][1] * 1e6:.3f} uV at the output in phase 2, unweighted")
    print(f"noise: the summing-node voltage times Cisl/Cs would give {result['node'] * 1e6:.2f} uV; "
          "the island charge also counts the far plates and is used")
    print(f"vn_island_uv = {result['island'] * 1e6:.2f}")
    print(f"vn_settled_uv = {result['settled'] * 1e6:.2f}")
    print(f"vn_next_stage_uv = {result['next_stage'] * 1e6:.2f}")
    print(f"vn_in_uv = {result['total'] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
