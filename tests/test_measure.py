"""Tests of benches/measure.py on waveforms with known answers."""

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "measure.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

STEP = 10e-12
VDD = 1.2


def write_waves(path, times, *waves):
    with open(path, "w") as handle:
        for index, t in enumerate(times):
            handle.write(" ".join(f"{t:.6e} {wave[index]:.9e}" for wave in waves) + "\n")


def clock_level(t, highs):
    return VDD if any(start <= t < stop for start, stop in highs) else 0.0


def settle_case(path, taus, amplitudes, p2_delay=0.9e-9, ripples=(0, 0, 0, 0), period=2e-9):
    """Four held amplify phases, each an exponential approach with its own time constant.

    A phase can carry a sine of the given peak-to-peak amplitude on top, as a limit cycle."""
    highs = [(62.5e-9, 102.5e-9), (115e-9, 155e-9), (192.5e-9, 232.5e-9), (245e-9, 285e-9)]
    times = [index * STEP for index in range(int(290e-9 / STEP))]
    difference, clock, phase2 = [], [], []
    for t in times:
        value = 0.0
        for (start, stop), tau, amplitude, ripple in zip(highs, taus, amplitudes, ripples):
            if start <= t < stop:
                value = amplitude * (1 - math.exp(-(t - start) / tau))
                value += ripple / 2 * math.sin(2 * math.pi * (t - start) / period)
        difference.append(value)
        clock.append(clock_level(t, highs))
        phase2.append(VDD if any(start + p2_delay <= t < stop for start, stop in highs) else 0.0)
    write_waves(path, times, difference, clock, phase2)


def expected_settle(tau, amplitude):
    """Time for an exponential to come within the band of its end value."""
    return tau * math.log(abs(amplitude) / measure.SETTLE_BAND)


def test_settle_exponentials(tmp_path):
    print("settle: four exponential steps with known time constants")
    path = tmp_path / "settle_wave.txt"
    taus = [1e-9, 1.5e-9, 0.5e-9, 2e-9]
    amplitudes = [0.5, -0.5, 0.125, -0.125]
    settle_case(path, taus, amplitudes)
    figures = measure.settle_figures(str(path))
    assert figures["t_full_ns"] == pytest.approx(expected_settle(1.5e-9, 0.5) * 1e9, abs=0.02)
    assert figures["t_quarter_ns"] == pytest.approx(expected_settle(2e-9, 0.125) * 1e9, abs=0.02)
    assert figures["t_settle_ns"] == pytest.approx(figures["t_full_ns"] if figures["t_full_ns"] > figures["t_quarter_ns"] else figures["t_quarter_ns"])
    assert figures["clk_p2_ns"] == pytest.approx(0.9, abs=0.02)


def test_settle_worst_in_both_orders(tmp_path):
    print("settle: the slower step is picked whichever comes first")
    first = tmp_path / "first.txt"
    second = tmp_path / "second.txt"
    settle_case(first, [2e-9, 1e-9, 1e-9, 0.5e-9], [0.5, -0.5, 0.125, -0.125])
    settle_case(second, [1e-9, 2e-9, 0.5e-9, 1e-9], [0.5, -0.5, 0.125, -0.125])
    one = measure.settle_figures(str(first))
    two = measure.settle_figures(str(second))
    assert one["t_full_ns"] == pytest.approx(two["t_full_ns"], abs=0.02)
    assert one["t_full_ns"] == pytest.approx(expected_settle(2e-9, 0.5) * 1e9, abs=0.02)
    assert two["t_quarter_ns"] == pytest.approx(expected_settle(1e-9, 0.125) * 1e9, abs=0.02)


def test_settle_catches_double_time_constant(tmp_path):
    print("settle: a time constant twice as long reads about twice as long")
    fast = tmp_path / "fast.txt"
    slow = tmp_path / "slow.txt"
    settle_case(fast, [1e-9] * 4, [0.5, -0.5, 0.125, -0.125])
    settle_case(slow, [2e-9] * 4, [0.5, -0.5, 0.125, -0.125])
    ratio = measure.settle_figures(str(slow))["t_full_ns"] / measure.settle_figures(str(fast))["t_full_ns"]
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_settle_ripple_known_amplitude(tmp_path):
    print("settle: a 3 mV limit cycle on the second step reads 3 mV, a clean run reads none")
    ringing = tmp_path / "ringing.txt"
    clean = tmp_path / "clean.txt"
    settle_case(ringing, [1e-9] * 4, [0.5, -0.5, 0.125, -0.125], ripples=(0, 3e-3, 0, 0))
    settle_case(clean, [1e-9] * 4, [0.5, -0.5, 0.125, -0.125])
    assert measure.settle_figures(str(ringing))["ripple_mv"] == pytest.approx(3.0, abs=0.05)
    assert measure.settle_figures(str(clean))["ripple_mv"] < 0.01


def test_settle_ripple_worst_in_both_orders(tmp_path):
    print("settle: the larger ripple is picked whichever step has it")
    first = tmp_path / "first.txt"
    second = tmp_path / "second.txt"
    settle_case(first, [1e-9] * 4, [0.5, -0.5, 0.125, -0.125], ripples=(4e-3, 1e-3, 0, 0))
    settle_case(second, [1e-9] * 4, [0.5, -0.5, 0.125, -0.125], ripples=(0, 0, 1e-3, 4e-3))
    assert measure.settle_figures(str(first))["ripple_mv"] == pytest.approx(4.0, abs=0.05)
    assert measure.settle_figures(str(second))["ripple_mv"] == pytest.approx(4.0, abs=0.05)


def cycles_case(path, release, last, settle_cycle, ready_cycle, amplitude=0.4, offset=0.002, common=0.0):
    """Outputs that approach their final values until settle_cycle, READY from ready_cycle."""
    period = 25e-9
    times = [index * 20e-12 for index in range(int((release + (last + 1) * period) / 20e-12))]
    positive, negative, vcm, ready, clock = [], [], [], [], []
    for t in times:
        phase = (t % period) / period
        clock.append(VDD if phase >= 0.5 else 0.0)
        cycle = math.floor((t - release) / period) + 1 if t > release else 0
        sign = 1 if cycle % 2 == 0 else -1
        error = 0.05 if 0 < cycle < settle_cycle else 0.0
        difference = sign * amplitude + offset + error
        middle = 0.6 + common
        positive.append(middle + difference / 2)
        negative.append(middle - difference / 2)
        vcm.append(0.6)
        ready.append(VDD if cycle >= ready_cycle else 0.0)
    write_waves(path, times, positive, negative, vcm, ready, clock)


def cycles_run(tmp_path, release, last, settle_cycle, ready_cycle, **change):
    path = tmp_path / "cycles.txt"
    cycles_case(path, release, last, settle_cycle=settle_cycle, ready_cycle=ready_cycle, **change)
    return measure.cycle_figures(str(path), release, last, 0.4, 6e-3, 30e-3)


def test_cycles_ready_after_settling(tmp_path):
    print("cycles: ready at 11, settled at 6")
    figures = cycles_run(tmp_path, 100e-9, 40, 6, 11)
    assert figures["settled_cycle"] == 6
    assert figures["ready_cycle"] == 11
    assert figures["cycles"] == 11


def test_cycles_ready_before_settling_fails(tmp_path):
    print("cycles: ready at 11 before the outputs settle at 15 gives 41")
    figures = cycles_run(tmp_path, 100e-9, 40, 15, 11)
    assert figures["settled_cycle"] == 15
    assert figures["cycles"] == measure.MISSING_CYCLE


@pytest.mark.parametrize("case, change, figure, value, tolerance", [
    ("a stage that holds still but does not amplify", {"amplitude": 0.0}, "swing_error_mv", 400, 1),
    ("outputs 50 mV above VCM", {"common": 0.05}, "cm_error_mv", 50, 0.5),
])
def test_cycles_wrong_state_fails(tmp_path, case, change, figure, value, tolerance):
    print(f"cycles: {case} gives 41")
    figures = cycles_run(tmp_path, 100e-9, 40, 3, 11, **change)
    assert figures[figure] == pytest.approx(value, abs=tolerance)
    assert figures["cycles"] == measure.MISSING_CYCLE


def test_cycles_release_moves_count(tmp_path):
    print("cycles: counting starts at the release")
    figures = cycles_run(tmp_path, 200e-9, 30, 4, 12)
    assert figures["ready_cycle"] == 12
    assert figures["cycles"] == 12


def test_cycles_short_record(tmp_path):
    print("cycles: a 26-cycle record, ready at 15, settled at 14")
    figures = cycles_run(tmp_path, 100e-9, 26, 14, 15)
    assert figures["settled_cycle"] == 14
    assert figures["cycles"] == 15


@pytest.mark.parametrize("settle_cycle, cycles", [(24, 24), (25, measure.MISSING_CYCLE), (26, measure.MISSING_CYCLE)])
def test_cycles_unsettled_at_end_fails(tmp_path, settle_cycle, cycles):
    print(f"cycles: outputs settled at {settle_cycle} of 26, ready with them, give {cycles}")
    figures = cycles_run(tmp_path, 100e-9, 26, settle_cycle, settle_cycle)
    assert figures["cycles"] == cycles


def test_cycles_ready_missing_fails(tmp_path):
    print("cycles: READY that never rises in a 26-cycle record gives 41")
    figures = cycles_run(tmp_path, 100e-9, 26, 6, 30)
    assert figures["ready_cycle"] == measure.MISSING_CYCLE
    assert figures["cycles"] == measure.MISSING_CYCLE


def test_missing_file_fails(tmp_path):
    print("input: a missing file exits non-zero")
    result = subprocess.run([sys.executable, SCRIPT, "settle", "--file", "absent.txt"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_empty_file_fails(tmp_path):
    print("input: an empty file exits non-zero")
    (tmp_path / "settle_wave.txt").write_text("")
    result = subprocess.run([sys.executable, SCRIPT, "settle"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0


def test_garbled_line_fails(tmp_path):
    print("input: a garbled line exits non-zero")
    path = tmp_path / "cycles_wave.txt"
    cycles_case(path, 100e-9, 40, settle_cycle=3, ready_cycle=11)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, SCRIPT, "cycles", "--release", "100e-9", "--last", "40", "--amplitude", "0.4"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_short_run_fails(tmp_path):
    print("input: a run with too few amplify phases exits non-zero")
    path = tmp_path / "cycles_wave.txt"
    cycles_case(path, 100e-9, 20, settle_cycle=3, ready_cycle=11)
    with pytest.raises(measure.MeasureError):
        measure.cycle_figures(str(path), 100e-9, 40, 0.4, 6e-3, 30e-3)
