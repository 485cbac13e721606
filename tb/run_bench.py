#!/usr/bin/env python3
# ============================================================================
# run_bench.py              Icarus runs of the state machine benches
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/thule_null_cal.sv")
TIMEOUT_S = 600

BENCHES = {
    "logic": {
        "source": Path("tb/thule_null_cal_tb.sv"),
        "figures": ["calibrations", "code_failures", "enable_edge_failures",
                    "cmp_en_high_changes", "done_timing_failures", "track_cases",
                    "track_failures", "track_enable_failures", "step_failures",
                    "failures"],
        "must_be_zero": [],
    },
    "reset": {
        "source": Path("tb/thule_null_cal_reset_tb.sv"),
        "figures": ["releases", "unknown_outputs", "unknown_registers",
                    "done_timing_failures"],
        "must_be_zero": ["unknown_registers", "done_timing_failures"],
    },
}

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


def fail(message, log=None):
    print(f"run_bench: {message}", file=sys.stderr)
    if log:
        print("".join(log.splitlines(keepends=True)[-20:]), file=sys.stderr, end="")
    sys.exit(1)


def run(command, log_path):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace", timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        fail(f"{command[0]} not found ({error})")
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} ran past {TIMEOUT_S} s")
    log_path.write_text(result.stdout)
    return result.returncode, result.stdout


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in BENCHES:
        fail(f"usage: run_bench.py {'|'.join(BENCHES)} [CASE_FILE]")
    name = sys.argv[1]
    bench = BENCHES[name]

    plusargs = []
    if name == "logic":
        if len(sys.argv) != 3:
            fail("the logic bench needs the case file")
        plusargs.append(f"+cases={Path(sys.argv[2]).resolve()}")
    elif len(sys.argv) != 2:
        fail("the reset bench takes no case file")

    work = Path(os.environ.get("SIGNOFF_DIR", f"build/tb/{name}"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{name}.vvp"

    # Compile
    status, log = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                       str(bench["source"]), str(RTL)], work / f"{name}.compile.log")
    if status != 0 or not image.exists():
        fail("compilation failed", log)

    # Simulate
    status, log = run(["vvp", "-n", str(image), *plusargs], work / f"{name}.log")
    if status != 0:
        fail(f"simulation failed with exit status {status}", log)

    # Figures
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in bench["figures"]:
            if match.group(1) in found:
                fail(f"{match.group(1)} printed twice", log)
            found[match.group(1)] = int(match.group(2))
    missing = [figure for figure in bench["figures"] if figure not in found]
    if missing:
        fail(f"no {', '.join(missing)} in the simulation log", log)

    for figure in bench["figures"]:
        print(f"{figure} = {found[figure]}")

    broken = [figure for figure in bench["must_be_zero"] if found[figure] != 0]
    if broken:
        fail(f"{', '.join(broken)} not zero, see {work / (name + '.log')}")


if __name__ == "__main__":
    main()
