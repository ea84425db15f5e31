import math

import pytest

from aegboost import sweep
from aegboost.sweep import Run, SweepError, efficiency, evaluate, parse_log, settle

# A run's output as ngspice prints it: the window numbers live in the const plot and the means in the
# transient one, and meas prints its own lines between them.
LOG = """
meas_mean           =  1.300000e+00 from=  0.000000e+00 to=  5.000000e-05
const.sweep_k = 1.0000000000e+00
tran1.sweep_mean = 1.3000000000e+00
const.sweep_k = 2.0000000000e+00
tran1.sweep_mean = 1.3500000000e+00
const.sweep_k = 3.0000000000e+00
tran1.sweep_mean = 1.3504000000e+00
const.sweep_k = 4.0000000000e+00
tran1.sweep_mean = 1.3506000000e+00
meas_vin            =  3.400000e-01 from=  1.000000e-04 to=  1.500000e-04
sweep_vin = 3.4000000000e-01
sweep_harvester = -2.0000000000e-06
sweep_phase_power = 1.0000000000e-06
"""
PHASES = {name: f"sweep_{name}" for name in sweep.PHASES_FINALS}


# SETTLING: KNOWN ANSWERS

def test_settles_on_two_pairs_within_the_bound():
    found = settle([1.0, 1.1, 1.15, 1.1505, 1.1507], bound=1e-3, max_windows=40)
    assert found.settled
    assert found.windows == 5
    assert found.vout == 1.1507
    # last mean minus the one before: rising, +0.2 mV
    assert found.drift == pytest.approx(+0.2e-3, abs=1e-12)


def test_bound_is_one_millivolt():
    # 0.6 mV settles and 1.5 mV does not, so a bound off by a factor of 2 either way fails here
    assert sweep.BOUND == 1e-3
    assert settle([1.3, 1.2, 1.1994, 1.1988], max_windows=4).settled
    assert not settle([1.3, 1.2, 1.1994, 1.1979], max_windows=4).settled
    assert not settle([1.3, 1.2, 1.1985, 1.1979], max_windows=4).settled
    assert settle([1.1, 1.2, 1.2006, 1.2012], max_windows=4).settled       # rising counts the same


def test_one_pair_is_not_enough():
    # a recorded run: up 37.7 mV, then its peak (-0.2 mV), then down 3.4 mV; it ends near 1.386 V
    assert not settle([1.3709, 1.4086, 1.4084, 1.4050], bound=1e-3, max_windows=4).settled
    # and the start window is never compared: its mean equals the next one's around a peak
    assert not sweep.settled_at([0.0, -0.0004], 3, 1e-3)
    assert sweep.settled_at([0.0, -0.0004, 0.0003], 4, 1e-3)


def test_approach_left():
    # steps of -10, -4, -1.6, -0.64, -0.256 mV after the start window: r = 0.4, so 0.17 mV still to go
    found = settle([1.40, 1.30, 1.29, 1.286, 1.2844, 1.28376, 1.283504], bound=1e-3, max_windows=40)
    assert found.settled and found.windows == 7
    assert found.remaining == pytest.approx(-0.256e-3 * 0.4 / 0.6)
    # and after -8, -4, -2 mV, 2 mV
    assert sweep.remaining([1.40, 1.30, 1.292, 1.288, 1.286]) == pytest.approx(-2e-3)
    # the start window does not count, a turn is no approach, and a ratio of 0.97 is too slow to tell
    assert sweep.remaining([1.0, 1.3, 1.29]) is None
    assert sweep.remaining([1.3, 1.29, 1.28, 1.285]) is None
    assert sweep.remaining([1.4, 1.3, 1.29, 1.2803]) is None


def test_unsettled_after_the_last_window():
    means = [1.3 - 0.02 * k for k in range(40)]
    found = settle(means, bound=1e-3, max_windows=40)
    assert not found.settled
    assert found.windows == 40
    assert found.vout == pytest.approx(1.3 - 0.78)
    assert found.drift == pytest.approx(-0.02)


def test_window_length():
    assert sweep.window_seconds(8) == pytest.approx(50e-6)     # 10 periods of 5 us
    assert sweep.window_seconds(14) == pytest.approx(50e-6)    # 50 us is 40 periods of 1.25 us
    assert sweep.window_seconds(0) == pytest.approx(100e-6)    # 10 periods of 10 us
    assert sweep.window_seconds(9) == pytest.approx(12 * 4.375e-6)   # whole periods


# SETTLING: GARBLED RECORDS

@pytest.mark.parametrize("means, message", [
    ([1.3, 1.3, 1.3], "at least four"),
    ([], "at least four"),
    ([1.3, 1.2, 1.2, math.nan], "not finite"),
    ([1.2, 1.3, 1.3002, 1.3004, 1.35], "settled at window 4 but the run went on"),
    ([1.3, 1.4, 1.5, 1.6], "stopped unsettled after 4 of 40"),
    ([1.0 + 0.01 * k for k in range(41)], "more than the 40"),
])
def test_settle_refuses(means, message):
    with pytest.raises(SweepError, match=message):
        settle(means, bound=1e-3, max_windows=40)


# EFFICIENCY

def test_efficiency_known_answer():
    # 1.3 V x 1 uA = 1.3 uW out; 0.35 V x 5 uA + 1 uW = 2.75 uW in
    assert efficiency(1.3, 1e-6, 0.35, 5e-6, 1e-6) == pytest.approx(100 * 1.3 / 2.75, rel=1e-12)
    assert efficiency(1.3, 1e-6, 0.35, 5e-6) == pytest.approx(100 * 1.3 / 1.75, rel=1e-12)


@pytest.mark.parametrize("arguments, message", [
    ((1.3, 1e-6, 0.35, -5e-6), "does not flow into"),           # ngspice's sign left unturned
    ((1.3, 1e-6, 0.35, 5e-6, -1e-6), "less than nothing"),
    ((1.3, 1e-6, 0.35, math.nan), "not a finite number"),
    ((None, 1e-6, 0.35, 5e-6), "not a finite number"),
    (("1.3", 1e-6, 0.35, 5e-6), "not a finite number"),
    ((1.3, 1e-6, 0.0, 5e-6), "must be positive"),
])
def test_efficiency_refuses(arguments, message):
    with pytest.raises(SweepError, match=message):
        efficiency(*arguments)


# THE LOG OF A RUN

def test_parse_log():
    means, figures = parse_log(LOG, list(PHASES.values()))
    assert means == [1.3, 1.35, 1.3504, 1.3506]
    assert figures == {"sweep_vin": 0.34, "sweep_harvester": -2e-6, "sweep_phase_power": 1e-6}


def test_evaluate_phases_run():
    run = Run("phases", "ss_cold", 8, 30, 12, 500)
    result = evaluate(run, 0, LOG, "", sweep.PHASES_FINALS, 0.35)
    assert result["failure"] == ""
    assert result["settled"] and result["windows"] == 4
    assert result["vout"] == 1.3506
    assert result["drift_mv"] == pytest.approx(0.2)
    assert result["i_in_ua"] == pytest.approx(2.0)               # into the circuit, positive
    # 1.3506 uW over 0.35 V x 2 uA + 1 uW, the corner's source value and not the node's 0.34 V
    assert result["efficiency"] == pytest.approx(100 * 1.3506 / 1.7)


def test_evaluate_driver_run():
    log = LOG.replace("sweep_phase_power = 1.0000000000e-06", "sweep_driver = 1.5000000000e-06")
    run = Run("driver", "ss_cold", 8, 30, 12, None)
    finals = {"vin": "v(vin)", "harvester": "i(vharvester)", "driver": "i(vdriver_meter)"}
    result = evaluate(run, 0, log, "", finals, 0.35)
    assert result["efficiency"] == pytest.approx(100 * 1.3506 / 0.7)
    assert result["efficiency_node"] == pytest.approx(100 * 1.3506 / 0.68)
    assert result["driver_ua"] == pytest.approx(1.5)


@pytest.mark.parametrize("text, message", [
    (LOG.replace("sweep_phase_power = 1.0000000000e-06", ""), "printed no sweep_phase_power"),
    (LOG.replace("sweep_vin = 3.4000000000e-01", "sweep_vin = -9.9000000000e+01"), "final measure failed"),
    (LOG.replace("sweep_vin = 3.4000000000e-01", "sweep_vin = nonsense"), "not a number"),
    (LOG.replace("const.sweep_k = 2.0000000000e+00", "const.sweep_k = 4.0000000000e+00"), "window 4 after 1"),
    (LOG.replace("tran1.sweep_mean = 1.3506000000e+00", ""), "window 4 has no mean"),
    (LOG + "sweep_vin = 3.4000000000e-01\n", "printed twice"),
])
def test_parse_log_refuses(text, message):
    with pytest.raises(SweepError, match=message):
        parse_log(text, list(PHASES.values()))


def test_failed_run_is_a_failure():
    run = Run("phases", "ss_cold", 8, 30, 12, 500)
    error = "doAnalyses: TRAN:  Timestep too small; initial timepoint: time = 1.2e-04\nsweep_failed: no mean over window 3\n"
    result = evaluate(run, 1, LOG, error, sweep.PHASES_FINALS, 0.35)
    assert "ngspice exit 1" in result["failure"] and "Timestep too small" in result["failure"]
    assert result["vout"] is None and result["efficiency"] is None
    # an empty log is a failure too, never a row without figures
    assert evaluate(run, 0, "", "", sweep.PHASES_FINALS, 0.35)["failure"]


# THE VARIANTS

def test_pmos_junctions_as_drawn():
    assert sweep.pmos_line(30).endswith("w=30 l=0.35 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16")
    assert sweep.pmos_line(20).endswith("w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16")


def test_flying_units():
    netlist = sweep.pump_netlist(40, 12)
    flying = netlist.split(".subckt pump_flying top bottom\n")[1].split(".ends")[0]
    assert flying.count("pump_mim4") == 3
    output = netlist.split(".subckt pump_output top bottom\n")[1].split(".ends")[0]
    assert output.count("pump_mim4") == 8
    with pytest.raises(SweepError):
        sweep.pump_netlist(25, 12)
