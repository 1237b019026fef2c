#!/usr/bin/env python3
"""SNDR of a converter's output codes from a coherently sampled sine."""

import argparse
import math
import os
import sys

import numpy

HARMONICS = 5
MINIMUM_SAMPLES = 64


class SndrError(Exception):
    pass


def read_codes(path):
    """Output codes, one integer a line; blank lines and # comments are skipped."""
    if not os.path.isfile(path):
        raise SndrError(f"{path}: missing")
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                codes.append(int(text))
            except ValueError:
                raise SndrError(f"{path}:{number}: not an integer code: {line.strip()!r}") from None
    if not codes:
        raise SndrError(f"{path}: no codes")
    return numpy.array(codes, dtype=float)


def check_coherent(samples, cycles):
    """Refuse a record whose signal does not fall on one bin of its own."""
    if samples < MINIMUM_SAMPLES:
        raise SndrError(f"{samples} samples, at least {MINIMUM_SAMPLES} needed")
    if not 0 < cycles < samples / 2:
        raise SndrError(f"{cycles} signal cycles in {samples} samples is not below Nyquist")
    if math.gcd(samples, cycles) != 1:
        raise SndrError(f"{cycles} cycles in {samples} samples share a factor, so codes repeat")


def folded_bin(harmonic_bin, samples):
    """Bin of a tone after aliasing into the first Nyquist zone."""
    position = harmonic_bin % samples
    return samples - position if position > samples // 2 else position


def spectrum_figures(codes, cycles, full_scale=None):
    """SNDR, SFDR, THD and ENOB of a coherent record."""
    samples = len(codes)
    check_coherent(samples, cycles)

    # Take the one-sided power spectrum without DC
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power[1:] *= 2
    if samples % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0

    # Split the signal from noise and distortion
    signal = power[cycles]
    others = power.copy()
    others[cycles] = 0.0
    if numpy.argmax(power) != cycles:
        raise SndrError(f"the largest tone is in bin {numpy.argmax(power)}, not in bin {cycles}")
    rest = others.sum()
    if rest <= 0.0:
        raise SndrError("no noise or distortion at all, so the SNDR is not defined")

    sndr = 10 * math.log10(signal / rest)
    harmonics = {folded_bin(order * cycles, samples) for order in range(2, HARMONICS + 1)}
    harmonics.discard(0)
    harmonics.discard(cycles)
    distortion = sum(power[index] for index in harmonics)
    figures = {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "sfdr_db": 10 * math.log10(signal / others.max()),
    }
    if distortion > 0.0:
        figures["thd_db"] = 10 * math.log10(distortion / signal)
    if rest > distortion:
        figures["snr_db"] = 10 * math.log10(signal / (rest - distortion))
    if full_scale is not None:
        amplitude = 2 * math.sqrt(signal / 2) / samples
        figures["signal_dbfs"] = 20 * math.log10(amplitude / (full_scale / 2))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="file of output codes, one integer a line")
    parser.add_argument("--cycles", type=int, required=True, help="signal cycles in the record")
    parser.add_argument("--full-scale", type=float, help="number of codes in the full scale")
    parser.add_argument("--prefix", default="", help="prefix for the printed figure names")
    arguments = parser.parse_args(argv)
    path = arguments.codes
    if not os.path.isabs(path):
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)

    print(f"sndr: reading {path}")
    try:
        codes = read_codes(path)
        print(f"sndr: {len(codes)} codes, signal in bin {arguments.cycles}")
        figures = spectrum_figures(codes, arguments.cycles, arguments.full_scale)
    except SndrError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{arguments.prefix}{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
