"""Tests of the noise bench's script, benches/noise.py."""

import math
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "noise.py")
RC_DECK = os.path.join(ROOT, "tests", "cases", "noise_rc.sp")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise  # noqa: E402

KT_398 = noise.BOLTZMANN * (125 + noise.KELVIN)


def write_spectrum(path, rows):
    with open(path, "w") as handle:
        for frequency, density in rows:
            handle.write(f" {frequency:.10e}  {density:.10e} \n")


def log_grid(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def write_bench_files(folder, island, settled, cload=(0.5e-12, 0.5e-12)):
    """Write what benches/noise.sp leaves, with white spectra of given density."""
    grid = log_grid(1e3, 1e11, 20)
    write_spectrum(os.path.join(folder, "noise_p1.txt"), [(f, island) for f in grid])
    write_spectrum(os.path.join(folder, "noise_p2.txt"), [(f, settled) for f in grid])
    write_spectrum(os.path.join(folder, "noise_p1sum.txt"), [(f, island) for f in grid])
    with open(os.path.join(folder, "noise_caps.txt"), "w") as handle:
        handle.write("cs 1.0E-12 1.0E-12\n")
        handle.write("cf 1.25E-13 1.25E-13\n")
        handle.write("cisl 1.15E-12 1.15E-12\n")
        handle.write(f"cload {cload[0]:.6E} {cload[1]:.6E}\n")
    for name in ("noise_p1_parts.txt", "noise_p2_parts.txt"):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write("onoise_total = 1.0e-04\n")
            handle.write("onoise_total_n.xdut.xrap.xrdz.nr1_body thermal noise = 3.0e-06\n")
            handle.write("onoise_total_n.xdut.xran.xrdz.nr1_body thermal noise = 4.0e-06\n")


def white_weighted(density, start, stop, delay):
    """Exact integral of a white density under the auto-zero weighting."""
    corner = 1 / (2 * math.pi * delay)
    def primitive(f):
        return f - corner * math.atan(f / corner)
    return density ** 2 * (primitive(stop) - primitive(start))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_TEMP="125")
    print(f"run: python3 {SCRIPT} in {folder}")
    result = subprocess.run([sys.executable, SCRIPT], env=environment,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


# RC through ngspice, the kT/C case

def run_rc(folder):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on the PATH, so the RC case cannot run")
    shutil.copy(RC_DECK, folder)
    print(f"run: ngspice -b noise_rc.sp in {folder}")
    subprocess.run(["ngspice", "-b", "noise_rc.sp"], cwd=folder, check=True,
                   capture_output=True, text=True)
    return noise.read_spectrum(os.path.join(folder, "noise_rc.txt"))


def test_rc_gives_kt_over_c(tmp_path):
    rows = run_rc(str(tmp_path))
    expected = KT_398 / 1e-12
    power = noise.integrate_power(rows)
    print(f"RC: {math.sqrt(power) * 1e6:.3f} uV against kT/C {math.sqrt(expected) * 1e6:.3f} uV")
    assert abs(power / expected - 1) < 0.02


def test_rc_with_autozero_weighting(tmp_path):
    rows = run_rc(str(tmp_path))
    pole = 1 / (2 * math.pi * 10e3 * 1e-12)
    corner = 1 / (2 * math.pi * noise.AUTOZERO_DELAY)
    expected = KT_398 / 1e-12 * pole / (pole + corner)
    power = noise.integrate_power(rows, noise.AUTOZERO_DELAY)
    print(f"RC weighted: {power:.4e} V^2 against {expected:.4e} V^2")
    assert abs(power / expected - 1) < 0.02


# known spectra written here

def test_white_band_integral(tmp_path):
    path = os.path.join(str(tmp_path), "white.txt")
    write_spectrum(path, [(f, 10e-9) for f in log_grid(1e6, 1e9, 5)])
    power = noise.integrate_power(noise.read_spectrum(path))
    expected = (10e-9) ** 2 * (1e9 - 1e6)
    print(f"white 10 nV/rtHz, 1 MHz to 1 GHz: {power:.6e} against {expected:.6e} V^2")
    assert abs(power / expected - 1) < 1e-9


def test_flicker_band_integral(tmp_path):
    path = os.path.join(str(tmp_path), "flicker.txt")
    write_spectrum(path, [(f, math.sqrt(1e-12 / f)) for f in log_grid(1e3, 1e9, 3)])
    power = noise.integrate_power(noise.read_spectrum(path))
    expected = 1e-12 * math.log(1e6)
    print(f"1/f, 1 kHz to 1 GHz: {power:.6e} against {expected:.6e} V^2")
    assert abs(power / expected - 1) < 1e-9


def test_white_weighted_integral(tmp_path):
    path = os.path.join(str(tmp_path), "white.txt")
    write_spectrum(path, [(f, 10e-9) for f in log_grid(1e3, 1e11, 20)])
    power = noise.integrate_power(noise.read_spectrum(path), noise.AUTOZERO_DELAY)
    expected = white_weighted(10e-9, 1e3, 1e11, noise.AUTOZERO_DELAY)
    print(f"white, weighted: {power:.6e} against {expected:.6e} V^2")
    assert abs(power / expected - 1) < 1e-3


# picking and summing parts

def test_dead_zone_parts_in_both_orders(tmp_path):
    lines = [
        "onoise_total_n.xdut.xrap.xrdz.nr1 = 9.9e+00",
        "onoise_total_n.xdut.xrap.xrdz.nr1_body thermal noise = 3.0e-06",
        "onoise_total_n.xdut.xrap.xrdz.nr1_end 1 resistance thermal noise = 4.0e-06",
        "onoise_total_n.xdut.xran.xrdz.nr1_body thermal noise = 12.0e-06",
        "onoise_total_n.xdut.xran.xm1n.nsg13_lv_nmos_idid = 5.0e-03",
    ]
    for order in (lines, lines[::-1]):
        path = os.path.join(str(tmp_path), "parts.txt")
        with open(path, "w") as handle:
            handle.write("\n".join(order) + "\n")
        parts = noise.read_parts(path)
        positive = noise.device_noise(parts, noise.DEAD_ZONE_PATTERNS[0])
        both = noise.root_sum_square(noise.device_noise(parts, p) for p in noise.DEAD_ZONE_PATTERNS)
        print(f"dead zone: positive {positive:.3e}, both {both:.3e}")
        assert abs(positive - 5e-6) < 1e-12
        assert abs(both - 13e-6) < 1e-12


def test_dead_zone_segments_add(tmp_path):
    lines = [
        "onoise_total_n.xdut.xrap.xrdz1.nr1 = 9.9e+00",
        "onoise_total_n.xdut.xrap.xrdz1.nr1_body thermal noise = 3.0e-06",
        "onoise_total_n.xdut.xrap.xrdz2.nr1_body thermal noise = 4.0e-06",
        "onoise_total_n.xdut.xrap.xrdz3.nr1_body thermal noise = 12.0e-06",
        "onoise_total_n.xdut.xrap.xm2n.nsg13_lv_nmos_idid = 5.0e-03",
    ]
    path = os.path.join(str(tmp_path), "parts.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    parts = noise.read_parts(path)
    segments = noise.device_noise(parts, noise.DEAD_ZONE_PATTERNS[0])
    print(f"dead zone in three segments: {segments:.3e}")
    assert abs(segments - 13e-6) < 1e-12


def test_missing_dead_zone_part_fails(tmp_path):
    path = os.path.join(str(tmp_path), "parts.txt")
    with open(path, "w") as handle:
        handle.write("onoise_total = 1.0e-04\n")
    parts = noise.read_parts(path)
    print("dead zone absent from the summary")
    try:
        noise.device_noise(parts, noise.DEAD_ZONE_PATTERNS[0])
    except noise.NoiseError as error:
        print(f"raised: {error}")
        return
    raise AssertionError("a summary without the dead-zone resistor was accepted")


def test_parts_sum_in_power_both_orders(tmp_path):
    results = []
    for island, settled in ((0.3e-9, 0.9e-9), (0.9e-9, 0.3e-9)):
        folder = os.path.join(str(tmp_path), f"case_{len(results)}")
        os.mkdir(folder)
        write_bench_files(folder, island, settled, cload=(0.4e-12, 0.6e-12))
        result = noise.figures(folder, 125.0)
        island_v = math.sqrt(white_weighted(island, 1e3, 1e11, noise.AUTOZERO_DELAY))
        settled_v = math.sqrt(white_weighted(settled, 1e3, 1e11, noise.AUTOZERO_DELAY)) / 8
        next_v = math.sqrt(KT_398 / 0.4e-12 + KT_398 / 0.6e-12) / 8
        total = math.sqrt(island_v ** 2 + settled_v ** 2 + next_v ** 2)
        print(f"island {island} settled {settled}: total {result['total'] * 1e6:.3f} uV "
              f"against {total * 1e6:.3f} uV")
        assert abs(result["island"] / island_v - 1) < 1e-3
        assert abs(result["settled"] / settled_v - 1) < 1e-3
        assert abs(result["next_stage"] / next_v - 1) < 1e-9
        assert abs(result["total"] / total - 1) < 1e-3
        results.append(result)
    assert results[0]["island"] < results[1]["island"]
    assert results[0]["settled"] > results[1]["settled"]


def test_load_order_does_not_matter(tmp_path):
    values = []
    for cload in ((0.4e-12, 0.6e-12), (0.6e-12, 0.4e-12)):
        folder = os.path.join(str(tmp_path), f"load_{len(values)}")
        os.mkdir(folder)
        write_bench_files(folder, 50e-9, 50e-9, cload=cload)
        values.append(noise.figures(folder, 125.0)["next_stage"])
    print(f"next stage, loads swapped: {values[0] * 1e6:.4f} and {values[1] * 1e6:.4f} uV")
    assert abs(values[0] - values[1]) < 1e-15


# the script end to end

def test_script_prints_figures(tmp_path):
    folder = str(tmp_path)
    write_bench_files(folder, 50e-9, 100e-9)
    result = run_script(folder)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert names == ["vn_island_uv", "vn_settled_uv", "vn_next_stage_uv", "vn_in_uv"]


def test_missing_file_fails(tmp_path):
    folder = str(tmp_path)
    write_bench_files(folder, 50e-9, 100e-9)
    os.remove(os.path.join(folder, "noise_p2.txt"))
    assert run_script(folder).returncode != 0


def test_empty_file_fails(tmp_path):
    folder = str(tmp_path)
    write_bench_files(folder, 50e-9, 100e-9)
    for name in ("noise_p1.txt", "noise_caps.txt", "noise_p2_parts.txt"):
        open(os.path.join(folder, name), "w").close()
        print(f"emptied {name}")
        assert run_script(folder).returncode != 0
        write_bench_files(folder, 50e-9, 100e-9)


def test_garbled_line_fails(tmp_path):
    folder = str(tmp_path)
    garbles = {
        "noise_p1.txt": " 1.0e+06  abc \n",
        "noise_p2.txt": " 1.0e+06 \n",
        "noise_caps.txt": "cs 1.0E-12 nan\n",
        "noise_p1_parts.txt": "onoise_total = x1\n",
    }
    for name, line in garbles.items():
        write_bench_files(folder, 50e-9, 100e-9)
        with open(os.path.join(folder, name), "a") as handle:
            handle.write(line)
        print(f"garbled {name} with {line.strip()!r}")
        assert run_script(folder).returncode != 0


def test_unset_temperature_fails(tmp_path):
    folder = str(tmp_path)
    write_bench_files(folder, 50e-9, 100e-9)
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    environment.pop("SIGNOFF_TEMP", None)
    print("run without SIGNOFF_TEMP")
    result = subprocess.run([sys.executable, SCRIPT], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


if __name__ == "__main__":
    # Run without pytest, each test in its own temporary folder.
    import pathlib
    failures = 0
    tests = [(name, item) for name, item in sorted(globals().items())
             if name.startswith("test_") and callable(item)]
    for name, test in tests:
        print(f"== {name}")
        with tempfile.TemporaryDirectory() as folder:
            try:
                test(pathlib.Path(folder))
                print("passed")
            except Exception as error:
                failures += 1
                print(f"FAILED: {error!r}")
    print(f"{len(tests) - failures} passed, {failures} failed")
    sys.exit(1 if failures else 0)
