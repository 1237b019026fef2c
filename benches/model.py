#!/usr/bin/env python3
"""Pitra model parameters from block simulations, and the model against the stage."""

import argparse
import math
import os
import re
import sys

from measure import (MeasureError, edges, held_phases, mean_over, read_waves,
                     value_at, FINAL_WINDOW, STOP_LEAD)

FULL_SCALE = 0.0625

# Differential inputs of the four held amplify phases of the ringamp and
# settle benches, in their order
HELD_INPUTS = (FULL_SCALE, -FULL_SCALE, FULL_SCALE / 4, -FULL_SCALE / 4)

SLOPE_WINDOW = 0.2e-9
TAU_HIGH = 40e-3
TAU_LOW = 4e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_value(path, name):
    """The last 'name = number' line of a simulator log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    found = None
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                found = float(match.group(1))
    if found is None or not math.isfinite(found):
        raise MeasureError(f"{path}: no value of {name}")
    return found


def solve3(matrix, vector):
    """Solve a 3 by 3 linear system by Cramer's rule."""
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    base = determinant(matrix)
    if abs(base) < 1e-30:
        raise MeasureError("static fit is singular: the inputs must hold two amplitudes of both signs")
    solution = []
    for column in range(3):
        replaced = [row[:column] + [value] + row[column + 1:] for row, value in zip(matrix, vector)]
        solution.append(determinant(replaced) / base)
    return solution


def fit_static(inputs, settled):
    """Least-squares fit of settled = slope x - residue sign(x) + offset.

    The residue is where the output stops short of the linear target, on the
    side it came from; the offset is the half's own common mode."""
    if len(inputs) != len(settled) or len(inputs) < 3:
        raise MeasureError("static fit needs at least three settled outputs, one for each input")
    rows = [[x, -math.copysign(1.0, x), 1.0] for x in inputs]
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    right = [sum(r[i] * y for r, y in zip(rows, settled)) for i in range(3)]
    slope, residue, offset = solve3(normal, right)
    return slope, residue, offset


def peak_slope(time, wave, start, stop, window=SLOPE_WINDOW):
    """Largest magnitude of the mean slope over any window inside start to stop."""
    if stop - start < window:
        raise MeasureError("slope window longer than the phase")
    best = 0.0
    moment = start
    step = window / 4
    while moment + window <= stop:
        slope = (value_at(time, wave, moment + window) - value_at(time, wave, moment)) / window
        best = max(best, abs(slope))
        moment += step
    return best


def linear_range(time, wave, start, stop, final, peak, window=SLOPE_WINDOW / 4):
    """Error left when the slope last falls below half its peak, where slewing ends."""
    moment = start
    last = None
    while moment + window <= stop:
        slope = (value_at(time, wave, moment + window) - value_at(time, wave, moment)) / window
        if abs(slope) >= peak / 2:
            last = moment + window
        moment += window / 2
    if last is None:
        raise MeasureError("the slope never reaches half its peak")
    return abs(value_at(time, wave, last) - final)


def time_constant(time, wave, start, stop, final, high=TAU_HIGH, low=TAU_LOW):
    """Time constant of the approach to final, from the last exits from two error bands."""
    last_high = last_low = None
    for t, v in zip(time, wave):
        if start < t < stop:
            error = abs(v - final)
            if error > high:
                last_high = t
            if error > low:
                last_low = t
    if last_high is None or last_low is None:
        raise MeasureError(f"the error never exceeds {high * 1e3:g} mV, so no time constant")
    if last_low <= last_high:
        raise MeasureError("the error falls through both bands at once, so no time constant")
    return (last_low - last_high) / math.log(high / low)


def held_settled(time, wave, clock):
    """Start, stop and settled value of each held amplify phase."""
    phases = []
    for start, stop in held_phases(time, clock):
        end = stop - STOP_LEAD
        phases.append((start, end, mean_over(time, wave, end - FINAL_WINDOW, end)))
    return phases


def block_parameters(path, cap_ratio):
    """Model parameters from the ring-amplifier block bench waveform."""
    time, (difference, clock, phase2) = read_waves(path, 3)
    phases = held_settled(time, difference, clock)
    if len(phases) != len(HELD_INPUTS):
        raise MeasureError(f"expected {len(HELD_INPUTS)} held amplify phases, found {len(phases)}")
    slope, residue, offset = fit_static(HELD_INPUTS, [final for _, _, final in phases])

    # Take the dynamics from the two full-scale steps
    level = max(clock) / 2
    rates, ranges, constants, delays = [], [], [], []
    phase2_rising, _ = edges(time, phase2, level)
    for start, end, final in phases[:2]:
        rates.append(peak_slope(time, difference, start, end))
        ranges.append(linear_range(time, difference, start, end, final, rates[-1]))
        constants.append(time_constant(time, difference, start, end, final))
        after = [t for t in phase2_rising if t > start]
        if not after:
            raise MeasureError("phase 2 never rises after a held CLK edge")
        delays.append(after[0] - start)
    return {
        "cap_ratio": cap_ratio,
        "loop_gain_error": cap_ratio / slope - 1,
        "residue_v": residue,
        "slew_v_per_ns": sum(rates) / len(rates) * 1e-9,
        "linear_range_v": sum(ranges) / len(ranges),
        "tau_ns": sum(constants) / len(constants) * 1e9,
        "delay_ns": sum(delays) / len(delays) * 1e9,
    }


def stage_settled(path):
    """Settled differential outputs of the whole stage in the settle bench."""
    time, (difference, clock, _) = read_waves(path, 3)
    return [final for _, _, final in held_settled(time, difference, clock)]


def model_settled(path):
    """Settled outputs printed by the model testbench, in order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = []
    pattern = re.compile(rf"^settled (\d+): ({NUMBER})$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match:
                if int(match.group(1)) != len(values):
                    raise MeasureError(f"{path}: settled outputs out of order")
                values.append(float(match.group(2)))
    if not values:
        raise MeasureError(f"{path}: no settled outputs")
    return values


def agreement(model, stage, count=2):
    """Largest difference of the first count settled outputs, in volts."""
    if len(model) < count or len(stage) < count:
        raise MeasureError(f"need {count} settled outputs from both, got {len(model)} and {len(stage)}")
    return max(abs(m - s) for m, s in zip(model[:count], stage[:count]))


def parameters_command(arguments, folder):
    cap_ratio = read_value(os.path.join(folder, arguments.capnet), "ratio")
    figures = block_parameters(os.path.join(folder, arguments.ringamp), cap_ratio)
    log = os.path.join(folder, arguments.currents)
    figures["supply_ua"] = 1e6 * (read_value(log, "i_vdda") + read_value(log, "i_half"))
    figures["powerdown_ua"] = 1e6 * read_value(os.path.join(folder, arguments.powerdown), "i_powerdown")
    figures["noise_uv"] = read_value(os.path.join(folder, arguments.noise), "vn_in_uv")
    figures["gain"] = cap_ratio / (1 + figures["loop_gain_error"])

    # Write the module parameters for iverilog -P
    overrides = {
        "CAP_RATIO": figures["cap_ratio"],
        "LOOP_GAIN_ERROR": figures["loop_gain_error"],
        "DEAD_ZONE_RESIDUE_V": figures["residue_v"],
        "PHASE2_DELAY_NS": figures["delay_ns"],
        "SLEW_RATE_V_PER_NS": figures["slew_v_per_ns"],
        "LINEAR_RANGE_V": figures["linear_range_v"],
        "TIME_CONSTANT_NS": figures["tau_ns"],
        "SAMPLED_NOISE_RMS_V": figures["noise_uv"] * 1e-6,
        "SUPPLY_CURRENT_A": figures["supply_ua"] * 1e-6,
        "POWERDOWN_CURRENT_A": figures["powerdown_ua"] * 1e-6,
    }
    with open(os.path.join(folder, arguments.output), "w") as handle:
        for name, value in overrides.items():
            handle.write(f"{name}={value:.9g}\n")
    figures["loop_gain_error_pct"] = 100 * figures.pop("loop_gain_error")
    figures["residue_mv"] = 1e3 * figures.pop("residue_v")
    return figures


def compare_command(arguments, folder):
    model = model_settled(os.path.join(folder, arguments.model))
    stage = stage_settled(os.path.join(folder, arguments.stage))
    for number, (m, s) in enumerate(zip(model, stage)):
        print(f"step {number}: model {m:+.5f} V, stage {s:+.5f} V")
    # The quarter-scale steps are printed for the record; the row is on full scale
    return {
        "agree_mv": 1e3 * agreement(model, stage),
        "agree_quarter_mv": 1e3 * agreement(model[2:], stage[2:]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    params = commands.add_parser("params")
    params.add_argument("--capnet", default="capnet.log")
    params.add_argument("--ringamp", default="ringamp_wave.txt")
    params.add_argument("--currents", default="ringamp.log")
    params.add_argument("--powerdown", default="powerdown.log")
    params.add_argument("--noise", default="noise/post.log")
    params.add_argument("--output", default="model_params.txt")
    compare = commands.add_parser("compare")
    compare.add_argument("--model", default="model.log")
    compare.add_argument("--stage", default="settle_wave.txt")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"model: {arguments.command} in {folder}")
    try:
        if arguments.command == "params":
            figures = parameters_command(arguments, folder)
        else:
            figures = compare_command(arguments, folder)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
