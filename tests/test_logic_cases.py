import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "aegboost_ctrl.sv"
BENCH = ROOT / "tests" / "cases" / "ctrl_cases_tb.sv"

CASES = [
    "reset_defined",
    "typical",
    "all_pass",
    "lowest_11",
    "none_pass",
    "only_above_11",
    "late_400us",
    "late_2500us",
    "manual",
    "recal",
    "window",
    "strobe_phase",
    "interim_windows",
    "recheck_pass",
    "slow_start_700us",
    "pump_period",
    "wide_clocks",
]

RESULT = re.compile(r"^case (\w+): (pass|FAIL)(.*)$")


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")

    build = tmp_path_factory.mktemp("logic_cases")
    image = build / "ctrl_cases_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "ctrl_cases_tb", "-o", str(image), str(BENCH), str(RTL)],
        capture_output=True,
        text=True,
    )
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        pytest.fail(f"vvp exited with {run.returncode}:\n{run.stdout}{run.stderr}")

    found = {}
    for line in run.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match is None:
            continue
        name, verdict, why = match.groups()
        if name in found:
            pytest.fail(f"case {name} reported twice")
        found[name] = (verdict, why.strip())

    unknown = sorted(set(found) - set(CASES))
    if unknown:
        pytest.fail(f"unexpected cases: {', '.join(unknown)}")
    if "cases finished" not in run.stdout:
        pytest.fail(f"bench stopped early:\n{run.stdout}{run.stderr}")
    return found


@pytest.mark.parametrize("name", CASES)
def test_case(results, name):
    assert name in results, f"no result line for case {name}"
    verdict, why = results[name]
    assert verdict == "pass", f"case {name}: {why}"
