#!/usr/bin/env python3
"""Plot the held full-scale steps of a settle-bench run for the README."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402


def main(wave_path, image_path, title):
    time, (difference, clock, _) = measure.read_waves(wave_path, 3)
    held = measure.held_phases(time, clock)[:2]
    if len(held) != 2:
        print("plot_settle: the run has no two held full-scale steps", file=sys.stderr)
        return 1
    figure, axes = plot.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for axis, (start, stop) in zip(axes, held):
        stop -= measure.STOP_LEAD
        final = measure.mean_over(time, difference, stop - measure.FINAL_WINDOW, stop)
        points = [(t, v) for t, v in zip(time, difference) if start <= t <= stop]
        axis.plot([(t - start) * 1e9 for t, _ in points], [(v - final) * 1e3 for _, v in points], lw=1)
        axis.axhline(1, color="grey", lw=0.5, ls="--")
        axis.axhline(-1, color="grey", lw=0.5, ls="--")
        axis.axvline(10, color="red", lw=0.5)
        axis.set_ylim(-20, 20)
        axis.set_xlim(0, 20)
        axis.set_xlabel("time after CLK rises (ns)")
        axis.set_ylabel("error from final (mV)")
        axis.set_title(f"step to {final:+.3f} V differential", fontsize=9)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(image_path)
    print(f"plot_settle: wrote {image_path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_settle.py WAVE IMAGE TITLE", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
