# =============================================================================
# test_logic.py  tests of the logic and flow report readers
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import MeasureError, flow, logic  # noqa: E402
from commands import command, figures  # noqa: E402


def timing(corner, setup, hold):
    return f"corner {corner}\nendpoints 14\nworst slack max {setup}\nworst slack min {hold}\n"


def route(*drc, antenna=0):
    passes = "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in drc)
    return passes + f"[INFO ANT-0002] Found {antenna} net violations.\n"


# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------

def test_route_real_log_takes_last_pass():
    assert flow.route_violations((CASES / "route.log").read_text()) == 0


@pytest.mark.parametrize("drc, antenna, expected", [
    ((5, 3), 0, 3),
    ((0, 3), 0, 3),
    ((3, 0), 0, 0),
    ((0,), 2, 2),
    ((1,), 4, 5),
])
def test_route_counts(drc, antenna, expected):
    assert flow.route_violations(route(*drc, antenna=antenna)) == expected


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO DRT-0199]   Number of violations = many.\n[INFO ANT-0002] Found 0 net violations.\n",
])
def test_route_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        flow.route_violations(text)


# -----------------------------------------------------------------------------
# Slacks
# -----------------------------------------------------------------------------

def test_slacks_real_reports():
    corner, setup, hold = flow.corner_slacks((CASES / "timing_slow.log").read_text())
    assert corner == "sg13g2_stdcell_slow_1p08V_125C"
    assert setup == pytest.approx(39.3191) and hold == pytest.approx(0.3961)
    assert flow.worst([(CASES / name).read_text() for name in ("timing_slow.log", "timing_fast.log")]) \
        == pytest.approx((39.3191, 0.1665))


@pytest.mark.parametrize("first, second", [
    (timing("slow", 2.5, 0.4), timing("fast", 7.0, -0.2)),
    (timing("fast", 7.0, -0.2), timing("slow", 2.5, 0.4)),
])
def test_worst_of_two_corners_either_order(first, second):
    # setup and hold are worst at different corners, so neither may follow the other
    assert flow.worst([first, second]) == (2.5, -0.2)


def test_negative_setup_is_kept():
    assert flow.worst([timing("slow", -1.25, 0.3), timing("fast", 3.0, 0.1)]) == (-1.25, 0.1)


@pytest.mark.parametrize("reports", [
    [],
    [timing("slow", "INF", 0.1)],
    [timing("slow", 1e30, 0.1)],
    [timing("slow", "nan", 0.1)],
    [timing("slow", "1.2.3", 0.1)],
    ["corner slow\nworst slack max 1.0\n"],
    ["worst slack max 1.0\nworst slack min 0.1\n"],
    [timing("slow", 1.0, 0.1) + "worst slack min 0.2\n"],
    [timing("slow", 1.0, 0.1), timing("slow", 2.0, 0.2)],
    [timing("slow", 1.0, 0.1) + timing("fast", 2.0, 0.2)],
])
def test_slacks_missing_or_garbled_fail(reports):
    with pytest.raises(MeasureError):
        flow.worst(reports)


def test_flow_command(tmp_path):
    log = tmp_path / "route.log"
    log.write_text(route(4, 1, antenna=1))
    run = command("flow", "--route", log, "--timing", CASES / "timing_fast.log", CASES / "timing_slow.log")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == pytest.approx(
        {"route_violations": 2, "setup_slack_ns": 39.3191, "hold_slack_ns": 0.1665})


@pytest.mark.parametrize("args", [
    ["--route", "absent.log", "--timing", CASES / "timing_slow.log"],
    ["--route", CASES / "route.log", "--timing", "absent.log"],
    ["--route", CASES / "route.log", "--timing", CASES / "bench.log"],
    ["--route", CASES / "timing_slow.log", "--timing", CASES / "timing_slow.log"],
    ["--route", CASES / "route.log"],
])
def test_flow_command_failures(args):
    run = command("flow", *args)
    assert run.returncode == 1
    assert run.stdout == "" and "error" in run.stderr


# -----------------------------------------------------------------------------
# Icarus runs
# -----------------------------------------------------------------------------

def test_count_real_log():
    assert logic.count((CASES / "bench.log").read_text(), "failures", "bench.log") == 0


@pytest.mark.parametrize("values, expected", [
    ((0, 3), 3),
    ((3, 0), 3),
    ((2, 5), 7),
    ((5, 2), 7),
])
def test_totals_over_runs_either_order(tmp_path, values, expected):
    paths = []
    for index, value in enumerate(values):
        path = tmp_path / f"run{index}.log"
        path.write_text(f"checks 184\nfailures = {value}\n")
        paths.append(path)
    assert logic.total(paths, "failures") == expected


@pytest.mark.parametrize("text", [
    "",
    "checks 184\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = x\n",
    "failures = 0\nfailures = 0\n",
    "unknown_outputs = 0\n",
])
def test_count_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        logic.count(text, "failures", "run.log")


def test_logic_command(tmp_path):
    reset = tmp_path / "reset.log"
    reset.write_text("samples 56\nunknown_outputs = 4\n")
    run = command("logic", "--bench", CASES / "bench.log", CASES / "bench.log", "--reset", reset, reset)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"failures": 0, "unknown_outputs": 8}


@pytest.mark.parametrize("args", [
    ["--bench", CASES / "bench.log", "--reset", "absent.log"],
    ["--bench", CASES / "bench.log", "--reset", CASES / "bench.log"],
    ["--bench", CASES / "route.log", "--reset", CASES / "bench.log"],
    ["--bench", CASES / "bench.log"],
])
def test_logic_command_failures(args):
    run = command("logic", *args)
    assert run.returncode == 1
    assert run.stdout == "" and "error" in run.stderr
