"""Tests of the datasheet table and curves on small runs with known answers."""

import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import datasheet_table as table  # noqa: E402
import plot_datasheet  # noqa: E402

SETTLE = {"name": "settle_full_scale", "figure": "settle.t_full_ns", "max": 10, "unit": "ns"}
SNDR = {"name": "pipeline_sndr", "figure": "sndr.sndr_db", "min": 60, "unit": "dB", "stretch": True}
GAIN = {"name": "gain_error", "figure": "gain.error_pct", "min": -1, "max": 1, "unit": "%"}

CONFIG = """kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[spec]]
name = "settle_full_scale"
figure = "settle.t_full_ns"
max = 10
unit = "ns"
cell = "ringamp"
[[spec]]
name = "pipeline_sndr"
figure = "sndr.sndr_db"
min = 60
unit = "dB"
stretch = true
"""


def write_run(root, values, config=CONFIG):
    """A run folder of configuration 'probe' under root, with its report and values.csv."""
    os.makedirs(root / "signoff", exist_ok=True)
    (root / "signoff" / "probe.toml").write_text(config)
    (root / "signoff" / "pending").write_text("# open items\nprobe:spec:settle_full_scale  missed: slow at ss_cold\n")
    run = root / "run"
    os.makedirs(run / "spec", exist_ok=True)
    report = {"name": "probe", "verdict": "FAIL", "checks": {"spec": {
        "items": [{"name": "settle_full_scale", "status": "fail", "text": "12 ns (at most 10) at ss_cold"}],
        "notes": ["stretch row pipeline_sndr, not measured: there is no [[bench]] named sndr yet"]}}}
    (run / "report.json").write_text(json.dumps(report))
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return run


def test_worst_pick_both_orders():
    print("worst: the value with the least margin, whichever comes first")
    for pairs in ([(9.0, "tt"), (12.0, "ss_cold")], [(12.0, "ss_cold"), (9.0, "tt")]):
        assert table.worst(SETTLE, pairs) == (12.0, "ss_cold")
    for pairs in ([(61.0, "tt"), (58.0, "ff_hot")], [(58.0, "ff_hot"), (61.0, "tt")]):
        assert table.worst(SNDR, pairs) == (58.0, "ff_hot")
    for pairs in ([(0.8, "tt"), (-0.9, "ss_hot")], [(-0.9, "ss_hot"), (0.8, "tt")]):
        assert table.worst(GAIN, pairs) == (-0.9, "ss_hot")
    with pytest.raises(table.DatasheetError):
        table.worst(SETTLE, [])


def test_three_sigma_spread():
    print("3sigma: mean 2 and sample sigma 1 give -1 and 5")
    assert table.spread([1.0, 2.0, 3.0], "3sigma") == pytest.approx([-1.0, 5.0])
    with pytest.raises(table.DatasheetError):
        table.spread([1.0], "3sigma")


def test_figure_columns():
    print("columns: typical at tt, worst with its corner, runs without a value listed")
    typical, worst = table.figure_columns(SETTLE, [(9.37, "tt"), (39.5, "ff_hot"), (12.8, "ff_cold")], [])
    assert (typical, worst) == ("9.37 ns", "39.5 ns, ff_hot")
    typical, worst = table.figure_columns(SETTLE, [(9.37, "tt")], ["ss_cold"])
    assert worst == "9.37 ns, tt; no value at ss_cold"
    assert table.figure_columns(SETTLE, [(9.37, "tt")], [])[1] == "tt only"
    assert table.figure_columns(SETTLE, [(2.9, "ff_hot")], [])[0] == "not run at tt"


def test_netlist_words():
    print("netlist: schematic, extracted, estimate, and what a command bench runs")
    config = {"cell": []}
    noise = {"figure": "noise.vn_in_uv", "cell": "ringamp", "about": "Noise, estimated from .noise"}
    model = {"figure": "model.agree_mv"}
    assert table.netlist_word(SETTLE, {"layout"}, config) == "extracted"
    assert table.netlist_word(noise, {"schematic"}, config) == "schematic, estimate"
    assert table.netlist_word(model, {"schematic"}, config) == "model and schematic"
    assert table.netlist_word(model, set(), config) == "model"


def test_printed_figures(tmp_path):
    print("printed figures: a number, a failed run, and garbled or missing lines")
    (tmp_path / "run.log").write_text("error_pct = -0.42\n")
    assert table.printed_figures(str(tmp_path), "error_pct") == [-0.42]
    (tmp_path / "run.log").write_text("Error: Transient op failed, timestep too small\nerror_pct = \n")
    assert table.printed_figures(str(tmp_path), "error_pct") == []
    (tmp_path / "run.log").write_text("error_pct = 0.4x\n")
    with pytest.raises(table.DatasheetError):
        table.printed_figures(str(tmp_path), "error_pct")
    (tmp_path / "run.log").write_text("nothing here\n")
    with pytest.raises(table.DatasheetError):
        table.printed_figures(str(tmp_path), "error_pct")
    with pytest.raises(table.DatasheetError):
        table.printed_figures(str(tmp_path / "absent"), "error_pct")


@pytest.mark.parametrize("values", [
    "settle_full_scale,tt,nine,ns,schematic\n",
    "settle_full_scale,tt,9.0,ns\n",
    "settle_full_scale,tt,nan,ns,schematic\n",
])
def test_garbled_values_fail(tmp_path, values):
    print(f"values.csv: {values.strip()} must fail")
    run = write_run(tmp_path, values)
    assert table.main([str(run), "--root", str(tmp_path), "--pending", str(tmp_path / "signoff" / "pending"),
                       "--output", str(tmp_path / "table.rst")]) == 1
    assert not (tmp_path / "table.rst").exists()


def test_missing_inputs_fail(tmp_path):
    print("a missing report, values.csv or pending file must fail")
    run = write_run(tmp_path, "")
    arguments = ["--root", str(tmp_path), "--output", str(tmp_path / "table.rst")]
    assert table.main([str(run), "--pending", str(tmp_path / "absent")] + arguments) == 1
    (run / "spec" / "values.csv").unlink()
    assert table.main([str(run), "--pending", str(tmp_path / "signoff" / "pending")] + arguments) == 1
    assert table.main([str(tmp_path / "absent"), "--pending", str(tmp_path / "signoff" / "pending")] + arguments) == 1


def test_table_rows(tmp_path):
    print("table: a missed pending row and a stretch row whose bench is not built")
    run = write_run(tmp_path, "settle_full_scale,tt,9.4,ns,schematic\nsettle_full_scale,ss_cold,12,ns,schematic\n")
    output = tmp_path / "table.rst"
    assert table.main([str(run), "--root", str(tmp_path), "--pending", str(tmp_path / "signoff" / "pending"),
                       "--output", str(output)]) == 0
    text = output.read_text()
    assert text.splitlines()[0].startswith(".. Generated by scripts/datasheet_table.py")
    assert "12 ns, ss_cold" in text and "missed, pending" in text
    assert "``pipeline_sndr`` (stretch)" in text and "not built (stretch)" in text


def test_plot_fails_on_missing_wave(tmp_path):
    print("curves: a run without its settle waveform must fail")
    run = write_run(tmp_path, "settle_full_scale,tt,9.4,ns,schematic\n")
    os.makedirs(run / "spec" / "settle" / "tt")
    assert plot_datasheet.main([str(run), str(tmp_path), "--root", str(tmp_path)]) == 1
    assert not (tmp_path / "datasheet_settle.png").exists()


def test_readme_table(tmp_path):
    print("README: the results table goes between its markers, and the text around stays")
    run = write_run(tmp_path, "settle_full_scale,tt,9.4,ns,schematic\nsettle_full_scale,ss_cold,12,ns,schematic\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"# Probe\n\nBefore.\n\n{table.README_BEGIN}\n| old |\n{table.README_END}\n\nAfter.\n")
    assert table.main([str(run), "--root", str(tmp_path), "--pending", str(tmp_path / "signoff" / "pending"),
                       "--output", str(tmp_path / "table.rst"), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert text.startswith("# Probe\n\nBefore.\n\n") and text.endswith("\n\nAfter.\n")
    assert "| old |" not in text
    lines = text.splitlines()
    assert "| `settle_full_scale` | at most 10 ns | 9.4 ns | 12 ns, ss_cold | schematic | missed, pending |" in lines
    assert any(line.startswith("| `pipeline_sndr` (stretch) |") for line in lines)


@pytest.mark.parametrize("body", ["no markers\n", "{begin}\n{begin}\n{end}\n", "{end}\n{begin}\n"])
def test_readme_markers_fail(tmp_path, body):
    print("README: a missing, doubled or reversed marker must fail and leave the file alone")
    run = write_run(tmp_path, "settle_full_scale,tt,9.4,ns,schematic\n")
    readme = tmp_path / "README.md"
    text = body.format(begin=table.README_BEGIN, end=table.README_END)
    readme.write_text(text)
    assert table.main([str(run), "--root", str(tmp_path), "--pending", str(tmp_path / "signoff" / "pending"),
                       "--output", str(tmp_path / "table.rst"), "--readme", str(readme)]) == 1
    assert readme.read_text() == text


def test_plot_settle_row_missing_fails(tmp_path):
    print("curves: a settling row that the configuration lacks must fail")
    run = write_run(tmp_path, "settle_full_scale,tt,9.4,ns,schematic\n")
    assert plot_datasheet.main([str(run), str(tmp_path), "--root", str(tmp_path),
                                "--settle-run", str(run), "--settle-row", "settle_full_scale_extracted"]) == 1
    assert not (tmp_path / "datasheet_settle.png").exists()


def test_stretch_row_pending_by_name(tmp_path):
    print("table: a stretch row listed under its own name in pending reads pending, a bound row does not")
    run = write_run(tmp_path, "settle_full_scale,tt,9.4,ns,schematic\n")
    pending = tmp_path / "signoff" / "pending"
    pending.write_text("# open items\npipeline_sndr  stretch, not built yet\nsettle_full_scale  not a spec key\n")
    output = tmp_path / "table.rst"
    assert table.main([str(run), "--root", str(tmp_path), "--pending", str(pending), "--output", str(output)]) == 0
    text = output.read_text()
    assert "not built (stretch), pending" in text
    assert "met, pending" not in text
