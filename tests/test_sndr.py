"""Tests of benches/sndr.py on code records with known answers."""

import math
import os
import subprocess
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "sndr.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import sndr  # noqa: E402
from sndr import SndrError  # noqa: E402

SAMPLES = 4096
CYCLES = 1031


def sine(amplitude, cycles=CYCLES, samples=SAMPLES, phase=0.3):
    index = numpy.arange(samples)
    return amplitude * numpy.sin(2 * numpy.pi * cycles * index / samples + phase)


def write_codes(path, codes):
    with open(path, "w") as handle:
        for code in codes:
            handle.write(f"{int(code)}\n")


def test_added_noise_known_answer():
    print("sndr: sine with added Gaussian noise")
    generator = numpy.random.default_rng(7)
    amplitude, sigma = 2000.0, 20.0
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 + 1 / 12))
    noise = generator.normal(0, sigma, SAMPLES)
    codes = numpy.round(sine(amplitude) + noise + 4096)
    figures = sndr.spectrum_figures(codes, CYCLES)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)

    # Double the noise power, so the SNDR falls by 3 dB
    codes = numpy.round(sine(amplitude) + math.sqrt(2) * noise + 4096)
    doubled = sndr.spectrum_figures(codes, CYCLES)
    assert figures["sndr_db"] - doubled["sndr_db"] == pytest.approx(3.01, abs=0.1)


def test_quantisation_known_answer():
    print("sndr: full-scale sine through an ideal 12-bit quantiser")
    bits = 12
    half = 2 ** (bits - 1)
    codes = numpy.clip(numpy.floor(sine(half) + half), 0, 2 * half - 1)
    figures = sndr.spectrum_figures(codes, CYCLES, full_scale=2 * half)
    assert figures["sndr_db"] == pytest.approx(6.02 * bits + 1.76, abs=0.3)
    assert figures["enob"] == pytest.approx(bits, abs=0.05)
    assert figures["signal_dbfs"] == pytest.approx(0.0, abs=0.05)


def test_signal_level_half_scale():
    print("sndr: a half-scale sine reads -6 dBFS")
    codes = numpy.floor(sine(1024) + 2048)
    figures = sndr.spectrum_figures(codes, CYCLES, full_scale=4096)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)


def test_harmonic_known_answer():
    print("sndr: third harmonic at -50 dBc, folded above Nyquist")
    amplitude = 1e6
    codes = numpy.round(sine(amplitude) + sine(amplitude * 10 ** (-50 / 20), cycles=3 * CYCLES))
    figures = sndr.spectrum_figures(codes, CYCLES)
    assert sndr.folded_bin(3 * CYCLES, SAMPLES) == SAMPLES - 3 * CYCLES
    assert figures["thd_db"] == pytest.approx(-50.0, abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.05)
    assert figures["sndr_db"] == pytest.approx(50.0, abs=0.05)


def test_refuses_non_coherent_record():
    print("sndr: a record that is not coherent is refused")
    codes = numpy.round(sine(1000, cycles=1030) + 2048)
    with pytest.raises(SndrError, match="share a factor"):
        sndr.spectrum_figures(codes, 1030)
    with pytest.raises(SndrError, match="Nyquist"):
        sndr.spectrum_figures(codes, SAMPLES // 2 + 1)
    with pytest.raises(SndrError, match="at least"):
        sndr.spectrum_figures(codes[:32], 7)


def test_refuses_wrong_bin():
    print("sndr: a signal away from the given bin is refused")
    codes = numpy.round(sine(1000) + 2048)
    with pytest.raises(SndrError, match="largest tone"):
        sndr.spectrum_figures(codes, 1033)


def test_refuses_a_record_without_noise():
    print("sndr: a record without noise has no SNDR")
    codes = numpy.full(SAMPLES, 5.0)
    codes[::2] = 7.0
    with pytest.raises(SndrError):
        sndr.spectrum_figures(codes, CYCLES)


def run_script(path, cycles=CYCLES):
    return subprocess.run([sys.executable, SCRIPT, str(path), "--cycles", str(cycles),
                           "--full-scale", "8192"], capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    print("sndr: the command prints the figures")
    path = tmp_path / "codes.txt"
    write_codes(path, numpy.floor(sine(4000) + 4096))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("sndr_db = ")]
    assert len(lines) == 1
    assert float(lines[0].split(" = ")[1]) > 70


def test_missing_file_fails(tmp_path):
    print("sndr: a missing file fails")
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "sndr_db" not in result.stdout


@pytest.mark.parametrize("bad_line", ["4096.5", "abc", "12 13"])
def test_garbled_file_fails(tmp_path, bad_line):
    print(f"sndr: a garbled line {bad_line!r} fails")
    path = tmp_path / "codes.txt"
    write_codes(path, numpy.floor(sine(4000) + 4096))
    with open(path, "a") as handle:
        handle.write(bad_line + "\n")
    result = run_script(path)
    assert result.returncode != 0
    assert "not an integer" in result.stderr
    assert "sndr_db" not in result.stdout


def test_empty_file_fails(tmp_path):
    print("sndr: an empty file fails")
    path = tmp_path / "codes.txt"
    path.write_text("")
    result = run_script(path)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
