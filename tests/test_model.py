"""Tests of benches/model.py on waveforms and logs with known answers."""

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "model.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 10e-12
VDD = 1.2
HELD = [(62.5e-9, 102.5e-9), (115e-9, 155e-9), (192.5e-9, 232.5e-9), (245e-9, 285e-9)]


def write_waves(path, times, *waves):
    with open(path, "w") as handle:
        for index, t in enumerate(times):
            handle.write(" ".join(f"{t:.6e} {wave[index]:.9e}" for wave in waves) + "\n")


def response(elapsed, target, slew, tau, linear):
    """Slewing at a rate, then an exponential approach, as the model moves."""
    if abs(target) <= linear:
        return target * (1 - math.exp(-elapsed / tau))
    ramp_time = (abs(target) - linear) / slew
    if elapsed < ramp_time:
        return math.copysign(slew * elapsed, target)
    return target - math.copysign(linear, target) * math.exp(-(elapsed - ramp_time) / tau)


def block_case(path, finals, slew=1.5e9, tau=2e-9, linear=0.1, delay=0.6e-9):
    """Four held amplify phases that reach the given settled values."""
    times = [index * STEP for index in range(int(290e-9 / STEP))]
    difference, clock, phase2 = [], [], []
    for t in times:
        value = 0.0
        for (start, stop), final in zip(HELD, finals):
            if start + delay <= t < stop:
                value = response(t - start - delay, final, slew, tau, linear)
        difference.append(value)
        clock.append(VDD if any(start <= t < stop for start, stop in HELD) else 0.0)
        phase2.append(VDD if any(start + delay <= t < stop for start, stop in HELD) else 0.0)
    write_waves(path, times, difference, clock, phase2)


def test_fit_static_known_answer():
    print("model: static fit of slope, residue and offset")
    inputs = model.HELD_INPUTS
    settled = [7.9 * x - 0.8e-3 * math.copysign(1, x) + 4e-3 for x in inputs]
    slope, residue, offset = model.fit_static(inputs, settled)
    assert slope == pytest.approx(7.9, rel=1e-9)
    assert residue == pytest.approx(0.8e-3, rel=1e-6)
    assert offset == pytest.approx(4e-3, rel=1e-6)


def test_fit_static_residue_sign():
    print("model: a residue past the target comes out negative")
    inputs = model.HELD_INPUTS
    settled = [8.0 * x + 0.5e-3 * math.copysign(1, x) for x in inputs]
    _, residue, _ = model.fit_static(inputs, settled)
    assert residue == pytest.approx(-0.5e-3, rel=1e-6)


def test_fit_static_needs_two_amplitudes():
    print("model: one amplitude can't separate gain from residue")
    with pytest.raises(MeasureError):
        model.fit_static([0.0625, -0.0625, 0.0625, -0.0625], [0.5, -0.5, 0.5, -0.5])
    with pytest.raises(MeasureError):
        model.fit_static([0.0625, -0.0625], [0.5, -0.5])


def test_time_constant_of_exponential():
    print("model: time constant of a pure exponential")
    times = [index * STEP for index in range(3000)]
    wave = [0.5 * (1 - math.exp(-t / 2e-9)) for t in times]
    tau = model.time_constant(times, wave, 0.0, times[-1], 0.5)
    assert tau == pytest.approx(2e-9, rel=0.01)


def test_time_constant_needs_a_step():
    print("model: no time constant without an error above the upper band")
    times = [index * STEP for index in range(1000)]
    wave = [0.5] * len(times)
    with pytest.raises(MeasureError):
        model.time_constant(times, wave, 0.0, times[-1], 0.5)


def test_peak_slope_of_ramp():
    print("model: peak slope of a ramp that stops")
    times = [index * STEP for index in range(1000)]
    wave = [min(1.5e9 * t, 0.3) for t in times]
    slope = model.peak_slope(times, wave, 0.0, times[-1])
    assert slope == pytest.approx(1.5e9, rel=0.01)
    falling = [-value for value in wave]
    assert model.peak_slope(times, falling, 0.0, times[-1]) == pytest.approx(1.5e9, rel=0.01)


def test_block_parameters(tmp_path):
    print("model: parameters from a block waveform with a known slew, time constant and gain")
    path = tmp_path / "ringamp_wave.txt"
    finals = [7.92 * x - 0.3e-3 * math.copysign(1, x) + 2e-3 for x in model.HELD_INPUTS]
    block_case(path, finals, slew=1.5e9, tau=2e-9, linear=0.1, delay=0.6e-9)
    figures = model.block_parameters(str(path), 8.0)
    assert figures["slew_v_per_ns"] == pytest.approx(1.5, rel=0.02)
    assert figures["linear_range_v"] == pytest.approx(0.1, rel=0.1)
    assert figures["tau_ns"] == pytest.approx(2.0, rel=0.03)
    assert figures["delay_ns"] == pytest.approx(0.6, abs=0.02)
    assert figures["loop_gain_error"] == pytest.approx(8.0 / 7.92 - 1, rel=0.02)
    assert figures["residue_v"] == pytest.approx(0.3e-3, abs=0.05e-3)


def test_block_parameters_needs_four_phases(tmp_path):
    print("model: a block waveform with three held phases fails")
    path = tmp_path / "ringamp_wave.txt"
    times = [index * STEP for index in range(int(240e-9 / STEP))]
    clock = [VDD if any(start <= t < stop for start, stop in HELD[:3]) else 0.0 for t in times]
    write_waves(path, times, [0.0] * len(times), clock, clock)
    with pytest.raises(MeasureError):
        model.block_parameters(str(path), 8.0)


def test_agreement_worst_in_both_orders():
    print("model: agreement takes the worse step, in either order")
    assert model.agreement([0.500, -0.490], [0.498, -0.4915]) == pytest.approx(2e-3)
    assert model.agreement([0.490, -0.500], [0.4915, -0.498]) == pytest.approx(2e-3)
    assert model.agreement([0.5, -0.5, 0.2], [0.5, -0.5, 0.1]) == pytest.approx(0.0)


def test_model_settled_reads_in_order(tmp_path):
    print("model: settled outputs of the model testbench")
    path = tmp_path / "model.log"
    path.write_text("model_step: READY\nsettled 0: 0.494\nsettled 1: -0.494\n")
    assert model.model_settled(str(path)) == [0.494, -0.494]
    path.write_text("settled 1: 0.494\nsettled 0: -0.494\n")
    with pytest.raises(MeasureError):
        model.model_settled(str(path))
    path.write_text("settled 0: garbled\n")
    with pytest.raises(MeasureError):
        model.model_settled(str(path))
    with pytest.raises(MeasureError):
        model.model_settled(str(tmp_path / "absent.log"))


def test_read_value(tmp_path):
    print("model: a value from a simulator log, last one wins")
    path = tmp_path / "capnet.log"
    path.write_text("ratio = 7.5\nratio = 8.0000000000e+00\n")
    assert model.read_value(str(path), "ratio") == 8.0
    with pytest.raises(MeasureError):
        model.read_value(str(path), "i_half")
    path.write_text("ratio = nan\n")
    with pytest.raises(MeasureError):
        model.read_value(str(path), "ratio")


def test_params_without_logs_fails(tmp_path):
    print("model: the parameter step fails without its logs")
    result = subprocess.run([sys.executable, SCRIPT, "params"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "missing" in result.stderr
