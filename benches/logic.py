#!/usr/bin/env python3
"""Logic bench: dac_cal in the real-number model under Icarus, with logic_tb's own checks."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = ["rtl/dac_cal.sv", "model/dac_analog.sv", "model/dac_model.sv", "benches/logic_tb.sv"]
FIGURES = ["failures", "reset_unknowns"]
END_LINE = "logic_tb: end of scenarios"
TIMEOUT_S = 300


def run(command, work, log_name):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        sys.exit(f"{command[0]} took more than {TIMEOUT_S} s")
    except OSError as error:
        sys.exit(f"cannot start {command[0]}: {error}")
    output = result.stdout + result.stderr
    (work / log_name).write_text(output)
    if result.returncode != 0:
        sys.exit(f"{command[0]} exited with {result.returncode}:\n{output[-3000:]}")
    return output


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # a stale image must never be run
    image = work / "logic.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES], work, "compile.log")
    if not image.is_file():
        sys.exit("iverilog wrote no logic.vvp")
    output = run(["vvp", "-n", str(image)], work, "logic.log")

    lines = output.splitlines()
    if not any(line.startswith(END_LINE) for line in lines):
        sys.exit(f"logic_tb did not reach its end:\n{output[-3000:]}")
    figures = {}
    for name in FIGURES:
        found = [match.group(1) for line in lines if (match := re.fullmatch(rf"{name} = (\d+)", line.strip()))]
        if len(found) != 1:
            sys.exit(f"expected one '{name} = N' line from logic_tb, found {len(found)}")
        figures[name] = int(found[0])

    # shortest wait from en rising to a strobe; logic_tb prints 'none' if it saw no such wait
    found = [match.group(1) for line in lines if (match := re.fullmatch(r"wake_us = (\d+\.\d+)", line.strip()))]
    if len(found) != 1:
        sys.exit(f"expected one 'wake_us = X' line from logic_tb, found {len(found)}")
    figures["wake_us"] = float(found[0])

    for line in lines:
        if line.startswith("# "):
            print(line)
        elif line.startswith("FAIL "):
            print(f"# {line}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    print(f"wake_us = {figures['wake_us']:.3f}")


if __name__ == "__main__":
    main()
