#!/usr/bin/env python3
"""Pitra settling and wake-up figures from the waveforms that the benches write."""

import argparse
import math
import os
import sys

SETTLE_BAND = 1e-3
FINAL_WINDOW = 2e-9
SLEW_SHARE = 0.1
HELD_PHASE = 30e-9
STOP_LEAD = 0.5e-9
SAMPLE_LEAD = 0.3e-9
RIPPLE_WINDOW = 5e-9
MISSING_CYCLE = 41


class MeasureError(Exception):
    pass


def read_waves(path, count):
    """Read a wrdata file holding count vectors as time and value pairs."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    time = []
    values = [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2 * count:
                raise MeasureError(f"{path}:{number}: expected {2 * count} columns, got {len(fields)}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(x) for x in numbers):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
            if time and numbers[0] < time[-1]:
                raise MeasureError(f"{path}:{number}: time goes back")
            time.append(numbers[0])
            for index in range(count):
                values[index].append(numbers[2 * index + 1])
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than 2 points")
    return time, values


def value_at(time, wave, when):
    """Linear interpolation of a wave at one instant inside its span."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"no data at {when:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return wave[high]
    share = (when - time[low]) / (time[high] - time[low])
    return wave[low] + share * (wave[high] - wave[low])


def edges(time, wave, level):
    """Rising and falling crossings of a level, interpolated."""
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = wave[index - 1] - level, wave[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            crossing = time[index - 1] + share * (time[index] - time[index - 1])
            (rising if after >= 0 else falling).append(crossing)
    return rising, falling


def mean_over(time, wave, start, stop):
    """Time-weighted mean of a wave from start to stop."""
    points = [(start, value_at(time, wave, start))]
    points += [(t, v) for t, v in zip(time, wave) if start < t < stop]
    points.append((stop, value_at(time, wave, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    if stop <= start:
        raise MeasureError("empty averaging window")
    return area / (stop - start)


def settling(time, wave, start, stop):
    """Settling time from start: the last exit from the band around the final mean."""
    final = mean_over(time, wave, stop - FINAL_WINDOW, stop)
    initial = value_at(time, wave, start)
    last_out = start
    slew_end = start
    for t, v in zip(time, wave):
        if start < t < stop:
            error = abs(v - final)
            if error > SETTLE_BAND:
                last_out = t
            if error > SLEW_SHARE * abs(final - initial):
                slew_end = t
    return last_out - start, slew_end - start, initial, final


def peak_to_peak(time, wave, start, stop):
    """Peak-to-peak of a wave from start to stop, ends interpolated."""
    if stop <= start:
        raise MeasureError("empty ripple window")
    values = [value_at(time, wave, start), value_at(time, wave, stop)]
    values += [v for t, v in zip(time, wave) if start < t < stop]
    return max(values) - min(values)


def held_phases(time, clock):
    """CLK rising and falling edges of every amplify phase longer than HELD_PHASE."""
    rising, falling = edges(time, clock, max(clock) / 2)
    held = []
    for start in rising:
        ends = [stop for stop in falling if stop > start]
        if ends and ends[0] - start > HELD_PHASE:
            held.append((start, ends[0]))
    return held


def settle_figures(path):
    """Figures of benches/settle.sp: held amplify phases, two full-scale then two quarter-scale steps."""
    time, (difference, clock, phase2) = read_waves(path, 3)
    level = max(clock) / 2
    held = held_phases(time, clock)
    if len(held) != 4:
        raise MeasureError(f"expected 4 held amplify phases, found {len(held)}")
    results = []
    ripples = []
    # End each window before the next-stage switch opens, just ahead of CLK falling
    for number, (start, stop) in enumerate(held):
        end = stop - STOP_LEAD
        settle, slew, initial, final = settling(time, difference, start, end)
        ripple = peak_to_peak(time, difference, end - RIPPLE_WINDOW, end)
        results.append(settle)
        ripples.append(ripple)
        print(f"step {number}: {initial:+.4f} V to {final:+.4f} V, settles in {settle * 1e9:.3f} ns, "
              f"slewing ends at {slew * 1e9:.3f} ns, ripple {ripple * 1e3:.3f} mV")
    phase2_rising, _ = edges(time, phase2, level)
    after = [t for t in phase2_rising if t > held[0][0]]
    if not after:
        raise MeasureError("phase 2 never rises after the first held CLK edge")
    figures = {
        "t_full_ns": max(results[:2]) * 1e9,
        "t_quarter_ns": max(results[2:]) * 1e9,
        "t_settle_ns": max(results) * 1e9,
        "clk_p2_ns": (after[0] - held[0][0]) * 1e9,
        "ripple_mv": max(ripples) * 1e3,
    }
    return figures


def cycle_figures(path, release, last, amplitude, gain_tolerance, cm_tolerance):
    """Cycles from a release until READY is high and the outputs hold still.

    The input alternates sign every cycle, so cycle n is compared with the
    last or the one before, whichever had the same sign. A READY before the
    outputs settle, outputs still moving two cycles before the end of the
    record, or a settled stage that does not amplify, gives 41."""
    time, (positive, negative, common, ready, clock) = read_waves(path, 5)
    level = max(clock) / 2
    _, falling = edges(time, clock, level)
    ends = [t for t in falling if t > release + 1e-12]
    if len(ends) < last:
        raise MeasureError(f"only {len(ends)} amplify phases after the release, {last} needed")
    ready_level = max(ready) / 2
    difference, offset, ready_high = [], [], []
    for when in ends[:last]:
        sample = when - SAMPLE_LEAD
        high = value_at(time, positive, sample)
        low = value_at(time, negative, sample)
        difference.append(high - low)
        offset.append((high + low) / 2 - value_at(time, common, sample))
        ready_high.append(value_at(time, ready, sample) > ready_level)
    settled = 1
    for index in range(last - 2):
        reference = last - 1 if (last - 1 - index) % 2 == 0 else last - 2
        if (abs(difference[index] - difference[reference]) > SETTLE_BAND
                or abs(offset[index] - offset[reference]) > SETTLE_BAND):
            settled = index + 2
    ready_cycle = next((index + 1 for index, high in enumerate(ready_high) if high), MISSING_CYCLE)
    swing = abs(difference[-1] - difference[-2]) / 2
    gain_error = abs(swing - amplitude)
    common_error = abs(offset[-1] + offset[-2]) / 2
    cycles = ready_cycle

    # Treat a record that shows no settled cycle as a miss, or READY at its end would count.
    unsettled = settled > last - 2
    if unsettled or settled > ready_cycle or gain_error > gain_tolerance or common_error > cm_tolerance:
        cycles = MISSING_CYCLE
    return {
        "ready_cycle": ready_cycle,
        "settled_cycle": settled,
        "swing_error_mv": gain_error * 1e3,
        "cm_error_mv": common_error * 1e3,
        "cycles": cycles,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    settle = commands.add_parser("settle")
    settle.add_argument("--file", default="settle_wave.txt")
    cycles = commands.add_parser("cycles")
    cycles.add_argument("--file", default="cycles_wave.txt")
    cycles.add_argument("--release", type=float, required=True, help="release time, s")
    cycles.add_argument("--last", type=int, required=True, help="cycle compared against")
    cycles.add_argument("--amplitude", type=float, required=True, help="expected output, V differential")
    cycles.add_argument("--gain-tolerance", type=float, default=6e-3)
    cycles.add_argument("--cm-tolerance", type=float, default=30e-3)
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, arguments.file)
    print(f"measure: reading {path}")
    try:
        if arguments.command == "settle":
            figures = settle_figures(path)
        else:
            figures = cycle_figures(path, arguments.release, arguments.last, arguments.amplitude,
                                    arguments.gain_tolerance, arguments.cm_tolerance)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
