"""Start-up logic in Icarus: the self-checking bench around the pump model, and the reset test.

Run by signoff as the command bench `logic`, in SIGNOFF_DIR when it is set and otherwise in a new folder
under build/. It prints failures, unknown_outputs and checks as `name = value`, copies every FAIL line
of the benches to stderr, and exits non-zero when iverilog or vvp fails or a bench's counts cannot be read.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TIMEOUT = 900  # s, a guard against a hung run, which takes about ten seconds

# top module, sources, and the count that the bench prints next to checks
BENCHES = [
    ("aegboost_ctrl_tb", ["aegboost_ctrl_tb.sv", "pump_model.sv", "aegboost_ctrl.sv"], "failures"),
    ("aegboost_ctrl_reset_tb", ["aegboost_ctrl_reset_tb.sv", "aegboost_ctrl.sv"], "unknown_outputs"),
]


class LogicError(Exception):
    pass


def parse(text, count):
    """The bench's count and checks, and its FAIL lines, from the output of a run that reached its end."""
    values = {}
    fails = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL"):
            fails.append(line)
            continue
        for name in (count, "checks"):
            if re.match(rf"{name}\b", line):
                match = re.fullmatch(rf"{name} = (\d+)", line)
                if match is None:
                    raise LogicError(f"unreadable line: {line}")
                if name in values:
                    raise LogicError(f"{name} printed twice")
                values[name] = int(match[1])

    for name in (count, "checks"):
        if name not in values:
            raise LogicError(f"no `{name} = ` line, so the bench did not reach its end")
    if len(fails) != values[count]:
        raise LogicError(f"{count} = {values[count]}, but the bench printed {len(fails)} FAIL lines")
    return values, fails


def simulate(folder, top, sources):
    """Compiles and runs one bench, and returns what vvp printed."""
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(RTL / name) for name in sources],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise LogicError(f"iverilog failed (exit {compiled.returncode}):\n{compiled.stdout}{compiled.stderr}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT)
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        log.write_text(output if isinstance(output, str) else output.decode(errors="replace"))
        raise LogicError(f"vvp did not end within {TIMEOUT} s; see {log}") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed (exit {run.returncode}); see {log}")
    return run.stdout


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        (ROOT / "build").mkdir(exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="logic_", dir=ROOT / "build"))
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"logic: {tool} not found")

    figures = {}
    checks = 0
    problems = []
    for top, sources, count in BENCHES:
        try:
            values, fails = parse(simulate(folder, top, sources), count)
        except LogicError as error:
            problems.append(f"{top}: {error}")
            continue
        for line in fails:
            print(f"{top}: {line}", file=sys.stderr)
        figures[count] = values[count]
        checks += values["checks"]

    # checks is printed only as the sum of both benches
    if not problems:
        figures["checks"] = checks
    for name, value in figures.items():
        print(f"{name} = {value}")
    sys.stdout.flush()
    if problems:
        raise SystemExit("logic: " + "\n".join(problems))


if __name__ == "__main__":
    main()
