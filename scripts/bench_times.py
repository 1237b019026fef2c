#!/usr/bin/env python3
"""CPU time of each bench of a sign-off run, from ngspice's own analysis time."""

import os
import re
import sys
from collections import defaultdict

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def main(folder):
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        print(f"bench_times: {spec} not found", file=sys.stderr)
        return 1
    seconds = defaultdict(float)
    runs = defaultdict(int)
    untimed = defaultdict(int)
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            log = os.path.join(path, run, "run.log")
            if not os.path.isfile(log):
                continue
            runs[bench] += 1
            with open(log, errors="replace") as handle:
                found = PATTERN.findall(handle.read())
            if found:
                seconds[bench] += sum(float(value) for value in found)
            else:
                untimed[bench] += 1
    print("Bench CPU time (ngspice analysis time, summed over corners and samples)")
    print(f"{'bench':<12} {'runs':>5} {'seconds':>9} {'untimed':>8}")
    for bench in sorted(runs):
        print(f"{bench:<12} {runs[bench]:>5} {seconds[bench]:>9.1f} {untimed[bench]:>8}")
    print(f"{'total':<12} {sum(runs.values()):>5} {sum(seconds.values()):>9.1f} {sum(untimed.values()):>8}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pitra"))
