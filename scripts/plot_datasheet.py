#!/usr/bin/env python3
"""Pitra datasheet curves"""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import datasheet_table as table  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402

SIZE = (6, 4)
DPI = 100
CLIPPED_GAIN_PCT = -8.0


class Run:
    """A sign-off run folder with its configuration, values and report."""

    def __init__(self, folder, root):
        self.folder = folder
        self.report = table.read_report(folder)
        self.name = self.report["name"]
        self.config = table.read_config(os.path.join("signoff", f"{self.name}.toml"), root)
        self.values = table.read_values(folder)
        self.corners = [corner["name"] for corner in self.config["corner"]]
        print(f"plot_datasheet: {folder}: signoff/{self.name}.toml, verdict {self.report['verdict']}")

    def row(self, name):
        for row in self.config["spec"]:
            if row["name"] == name:
                return row
        raise table.DatasheetError(f"signoff/{self.name}.toml has no [[spec]] row {name}")

    def figures(self, name):
        """(row, values, gaps, netlist) of a row, from values.csv or else from its run folders."""
        row = self.row(name)
        if name in self.values:
            found = self.values[name]
            values = [(value, where) for value, where, _ in found]
            return row, values, [], table.netlist_word(row, {netlist for _, _, netlist in found}, self.config)
        values, gaps = table.figures_from_runs(self.folder, row, self.corners)
        if not values:
            raise table.DatasheetError(f"row {name} has no value in {self.folder}")
        print(f"plot_datasheet: {name}: not in values.csv, read {len(values)} values from the run folders")
        return row, values, gaps, table.netlist_word(row, set(), self.config)

    def run_file(self, row, corner, file_name):
        """A file of the row's run at one corner, with the where of that run."""
        for found, _, folder, where in table.run_folders(self.folder, row, self.corners):
            if found == corner:
                path = os.path.join(folder, file_name)
                if not os.path.isfile(path):
                    raise table.DatasheetError(f"{path}: missing")
                print(f"plot_datasheet: reading {path}")
                return path, where
        raise table.DatasheetError(f"no run of {row['figure']} at {corner} in {self.folder}")

    def bench_option(self, bench, option):
        for entry in self.config["bench"]:
            if entry["name"] == bench:
                match = re.search(rf"{option}\s+(\S+)", entry.get("post", ""))
                if match:
                    return float(match.group(1))
        raise table.DatasheetError(f"bench {bench} has no {option} in its post command")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plot.close(figure)
    print(f"plot_datasheet: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def settle_plot(run, image, row_name="settle_full_scale"):
    """Full-scale steps of the settle bench at tt and at the row's worst corner."""
    row, values, _, netlist = run.figures(row_name)
    worst_corner = table.corner_of(table.worst(row, values)[1])
    corners = [table.TYPICAL] + ([worst_corner] if worst_corner != table.TYPICAL else [])
    figure, axes = plot.subplots(1, len(corners), figsize=SIZE, sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        path, where = run.run_file(row, corner, "settle_wave.txt")
        time, (difference, clock, _) = measure.read_waves(path, 3)
        held = measure.held_phases(time, clock)
        if len(held) != 4:
            raise table.DatasheetError(f"{path}: expected 4 held amplify phases, found {len(held)}")

        # draw both full-scale steps against their own final value
        for start, stop in held[:2]:
            end = stop - measure.STOP_LEAD
            final = measure.mean_over(time, difference, end - measure.FINAL_WINDOW, end)
            points = [(t, v) for t, v in zip(time, difference) if start <= t <= end]
            axis.plot([(t - start) * 1e9 for t, _ in points], [(v - final) * 1e3 for _, v in points],
                      lw=1, label=f"to {final:+.3f} V")
        axis.axhspan(-1, 1, color="0.85", lw=0)
        axis.axvline(row["max"], color="red", lw=0.8)
        axis.set_ylim(-20, 20)
        axis.set_xlim(0, 40)
        axis.set_xlabel("time after CLK rises (ns)")
        axis.set_title(f"{where}, {netlist}", fontsize=9)
        axis.legend(fontsize=7, loc="upper right")
    axes[0][0].set_ylabel("error from final (mV)")
    figure.suptitle("Full-scale settling, settle bench", fontsize=10)
    save(figure, image)
    return {"settle_worst": worst_corner, "settle_netlist": netlist,
            "settle_run": f"sign-off run of signoff/{run.name}.toml (verdict {run.report['verdict']})"}


def gain_plot(run, image):
    """Gain error at each corner, nominal and over the mismatch samples."""
    row, values, _, netlist = run.figures("gain_error")
    samples_row = run.row("gain_error_mismatch")
    nominal = {table.corner_of(where): value for value, where in values}
    samples, gaps = {}, []
    quantity = samples_row["figure"].rpartition(".")[2].lower()
    folders = table.run_folders(run.folder, samples_row, run.corners)
    if not folders:
        raise table.DatasheetError(f"no mismatch runs of {samples_row['figure']} in {run.folder}")
    print(f"plot_datasheet: reading {len(folders)} mismatch runs of {samples_row['figure']}")
    for corner, _, folder, where in folders:
        numbers = table.printed_figures(folder, quantity)
        if numbers:
            samples.setdefault(corner, []).append(numbers[0])
        else:
            gaps.append(where)
            print(f"plot_datasheet: {where} gave no value ({folder})")
    corners = [corner for corner in run.corners if corner in nominal or corner in samples]

    figure, axis = plot.subplots(figsize=SIZE)
    for position, corner in enumerate(corners):
        spread = samples.get(corner, [])
        shown = [max(value, CLIPPED_GAIN_PCT) for value in spread]
        axis.plot([position + 0.15] * len(shown), shown, "o", ms=3, color="tab:blue", alpha=0.5,
                  label="mismatch samples" if position == 0 else None)
        if corner in nominal:
            value = nominal[corner]
            axis.plot([position], [max(value, CLIPPED_GAIN_PCT)], "v" if value < CLIPPED_GAIN_PCT else "s",
                      ms=6, color="black", label="nominal" if position == 0 else None)
        clipped = [value for value in [nominal.get(corner)] + spread if value is not None and value < CLIPPED_GAIN_PCT]
        if clipped:
            axis.annotate(f"down to {min(clipped):.1f} %", (position, CLIPPED_GAIN_PCT), fontsize=7,
                          xytext=(position - 0.45, CLIPPED_GAIN_PCT + 0.6))
    for bound in (row.get("min"), row.get("max")):
        if bound is not None:
            axis.axhline(bound, color="red", lw=0.8)
    axis.set_xticks(range(len(corners)), corners)
    highest = max([2.0] + [value + 0.5 for value in list(nominal.values()) + sum(samples.values(), [])])
    axis.set_ylim(CLIPPED_GAIN_PCT - 0.5, highest)
    axis.set_ylabel("gain error (%)")
    axis.set_title(f"Untrimmed gain error, gain bench, {netlist}, {samples_row['samples']} samples a corner",
                   fontsize=9)
    if gaps:
        axis.text(0.01, 0.02, "no value: " + ", ".join(gaps), transform=axis.transAxes, fontsize=7)
    axis.legend(fontsize=7, loc="upper right")
    save(figure, image)
    gap_text = f"{len(gaps)} of {len(folders)} mismatch runs gave no value ({', '.join(gaps)})" if gaps \
        else f"every one of the {len(folders)} mismatch runs gave a value"
    return {"gain_netlist": netlist, "gain_samples": str(samples_row["samples"]), "gain_gaps": gap_text}


def noise_plot(run, image):
    """Noise densities of the noise bench at the row's worst corner, with the estimate."""
    row, values, _, netlist = run.figures("input_noise")
    value, where = table.worst(row, values)
    corner = table.corner_of(where)
    folder = os.path.dirname(run.run_file(row, corner, "noise_p1.txt")[0])
    temperature = re.search(r"temp=(-?[0-9.]+)", where)
    if temperature:
        temperature = float(temperature.group(1))
    else:
        temperature = next(float(entry["temp"]) for entry in run.config["corner"] if entry["name"] == corner)
    try:
        parts = noise.figures(folder, temperature)
        island = noise.read_spectrum(os.path.join(folder, "noise_p1.txt"))
        settled = noise.read_spectrum(os.path.join(folder, "noise_p2.txt"))
    except noise.NoiseError as error:
        raise table.DatasheetError(str(error))
    if abs(parts["total"] * 1e6 - value) > 0.01 + 1e-4 * value:
        raise table.DatasheetError(f"{folder}: the spectra give {parts['total'] * 1e6:.2f} uV, "
                                   f"the run reported {value} uV")

    figure, axis = plot.subplots(figsize=SIZE)
    for rows, scale, label, color in (
            (island, 1.0, f"phase 1 island, input-referred ({parts['island'] * 1e6:.1f} uV)", "tab:blue"),
            (settled, 1 / parts["gain"], f"phase 2 output / {parts['gain']:.0f} ({parts['settled'] * 1e6:.1f} uV)",
             "tab:orange")):
        frequency = [f for f, _ in rows]
        density = [d * scale * 1e9 for _, d in rows]
        weighted = [d * noise.autozero_weight(f, noise.AUTOZERO_DELAY) ** 0.5 for f, d in zip(frequency, density)]
        axis.loglog(frequency, density, color=color, lw=0.8, label=label)
        axis.loglog(frequency, weighted, color=color, lw=1.2, ls="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred density (nV/√Hz)")
    axis.set_title(f"Noise bench, {where}, {netlist.split(',')[0]} (an estimate from .noise)", fontsize=9)
    axis.text(0.02, 0.04, f"next stage kT/C / {parts['gain']:.0f}: {parts['next_stage'] * 1e6:.1f} uV\n"
              f"estimate (root sum of squares): {value:.1f} uV rms\n"
              "dashed: with the auto-zero weighting that is integrated",
              transform=axis.transAxes, fontsize=7)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(True, which="major", lw=0.3)
    save(figure, image)
    return {"noise_where": f"{corner} at {temperature:g} C", "noise_estimate": f"{value:.0f} uV",
            "noise_netlist": netlist}


def wakeup_plot(run, image):
    """Outputs and READY of the wake-up bench at tt, in clock cycles after the release."""
    row, values, _, netlist = run.figures("wakeup")
    path, where = run.run_file(row, table.TYPICAL, "cycles_wave.txt")
    release = run.bench_option(row["figure"].rpartition(".")[0], "--release")
    time, (positive, negative, common, ready, clock) = measure.read_waves(path, 5)
    _, falling = measure.edges(time, clock, max(clock) / 2)
    ends = [t for t in falling if t > release + 1e-12]
    if len(ends) < 3:
        raise table.DatasheetError(f"{path}: fewer than 3 CLK falls after the release")
    period = (ends[-1] - ends[0]) / (len(ends) - 1)
    folder = os.path.dirname(path)
    cycles = table.printed_figures(folder, "cycles")
    ready_cycle = table.printed_figures(folder, "ready_cycle")
    if not cycles or not ready_cycle:
        raise table.DatasheetError(f"{folder}: no cycles or ready_cycle figure")

    # count cycles as the bench does, so the n-th CLK fall after the release is at n
    def cycle_of(t):
        return 1 + (t - ends[0]) / period

    # thin the points to one in ten before the release, where nothing moves
    points = [index for index, t in enumerate(time) if t >= release or index % 10 == 0]
    cycle = [cycle_of(time[index]) for index in points]
    samples = [end - measure.SAMPLE_LEAD for end in ends]
    sampled_cycles = [cycle_of(t) for t in samples]
    difference = [measure.value_at(time, positive, t) - measure.value_at(time, negative, t) for t in samples]
    offset = [((measure.value_at(time, positive, t) + measure.value_at(time, negative, t)) / 2
               - measure.value_at(time, common, t)) * 1e3 for t in samples]

    figure, axes = plot.subplots(3, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2, 1]})
    axes[0].plot(cycle, [positive[index] - negative[index] for index in points], lw=0.5, color="0.6")
    axes[0].plot(sampled_cycles, difference, ".", ms=3, color="tab:blue", label="at each sampling edge")
    axes[0].set_ylabel("VOUTP-VOUTN (V)", fontsize=8)
    axes[0].legend(fontsize=7, loc="lower left")
    axes[1].plot(cycle, [((positive[index] + negative[index]) / 2 - common[index]) * 1e3 for index in points],
                 lw=0.5, color="0.6")
    axes[1].plot(sampled_cycles, offset, ".", ms=3, color="tab:blue")
    axes[1].set_ylabel("CM - VCM (mV)", fontsize=8)
    axes[1].set_ylim(-50, 50)
    axes[2].plot(cycle, [ready[index] for index in points], lw=0.8)
    axes[2].set_ylabel("READY (V)", fontsize=8)
    axes[2].set_xlabel("CLK falls after PD is released")
    for axis in axes:
        axis.axvline(ready_cycle[0], color="red", lw=0.8)
        axis.axvline(row["max"], color="grey", lw=0.8, ls="--")
        axis.tick_params(labelsize=7)
    axes[0].set_title(f"Wake-up bench, {where}, {netlist}: READY in cycle {ready_cycle[0]:g}, "
                      f"figure {cycles[0]:g} cycles", fontsize=9)
    save(figure, image)
    return {"wakeup_netlist": netlist, "wakeup_cycles": f"{cycles[0]:g}"}


def write_substitutions(path, run, found):
    lines = [f".. Generated by scripts/plot_datasheet.py from {run.folder}; do not edit, run make datasheet.", "",
             f".. |run| replace:: sign-off run of signoff/{run.name}.toml (verdict {run.report['verdict']})"]
    lines += [f".. |{name}| replace:: {text}" for name, text in sorted(found.items())]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"plot_datasheet: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/pitra")
    parser.add_argument("doc", nargs="?", default="doc")
    parser.add_argument("--root", default=".")
    parser.add_argument("--settle-run", help="draw the settling curve from this run instead (the drawn core)")
    parser.add_argument("--settle-row", default="settle_full_scale")
    arguments = parser.parse_args(argv)
    found = {}
    try:
        run = Run(arguments.run, arguments.root)
        settle_run = Run(arguments.settle_run, arguments.root) if arguments.settle_run else run
        found.update(settle_plot(settle_run, os.path.join(arguments.doc, "datasheet_settle.png"), arguments.settle_row))
        for name, draw in (("gain", gain_plot), ("noise", noise_plot), ("wakeup", wakeup_plot)):
            found.update(draw(run, os.path.join(arguments.doc, f"datasheet_{name}.png")))
    except (table.DatasheetError, measure.MeasureError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    write_substitutions(os.path.join(arguments.doc, "datasheet_figures.rst"), run, found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
