import numpy as np
import pytest

from aegboost import body_bias, measure


def quiet_record(samples=11):
    """Pump nodes all at the input, which forward-biases nothing, clocks high, and driver nodes half
    way, which forward-bias the final NMOS p-wells by 0.20 V."""
    time = np.linspace(0.0, 10e-6, samples)
    levels = {"vin": 0.35, "vout": 0.35, "xdut.xpump.n1": 0.35, "xdut.xpump.n2": 0.35, "xdut.xpump.n3": 0.35,
              "xdut.phi1": 0.2, "xdut.phi2": 0.2}
    for clock in ("clk_pump", "clk_pump_n", "clk_wide_up", "clk_wide_up_n", "clk_wide_down", "clk_wide_down_n"):
        levels[clock] = 1.8
    for segment in ("xb1", "xb2", "xw1", "xw2"):
        levels.update({f"xdut.xdrv.{segment}.gate_up": 0.2, f"xdut.xdrv.{segment}.gate_down": 0.2,
                       f"xdut.xdrv.{segment}.header": 0.35, f"xdut.xdrv.{segment}.header_well": 0.35,
                       f"xdut.xdrv.{segment}.xnf.body": 0.2})
    inputs = ["vin", "xdut.xpump.n1", "xdut.xpump.n2", "xdut.xpump.n3"]
    for stage in range(1, 5):
        for node in "ab":
            levels[f"xdut.xpump.xs{stage}_{node}"] = levels[inputs[stage - 1]]
    data = {"time": time}
    for name in body_bias.nodes():
        data[f"v({name})"] = np.full(samples, levels[name])
    return data


def test_quiet_record_shows_only_the_driver():
    body, well = body_bias.peaks(quiet_record())
    assert body == pytest.approx(0.20)
    assert well == pytest.approx(0.0, abs=1e-12)


def test_nmos_body_above_its_source():
    data = quiet_record()
    data["v(xdut.xpump.xs2_b)"][4] = 0.35 + 0.45      # body of the NMOS to node a, above n1
    body, _ = body_bias.peaks(data)
    assert body == pytest.approx(0.45)


def test_pmos_terminal_above_its_body():
    data = quiet_record()
    data["v(xdut.xpump.xs4_a)"][6] = 0.35 - 0.31       # body of the PMOS from node b to vout
    data["v(vout)"][6] = 0.45
    body, _ = body_bias.peaks(data)
    assert body == pytest.approx(0.45 - 0.04)


def test_worst_of_two_unequal_peaks_in_both_orders():
    for first, second in ((0.52, 0.41), (0.41, 0.52)):
        data = quiet_record()
        data["v(xdut.xpump.xs1_b)"][2] = 0.35 + first
        data["v(xdut.xpump.xs4_a)"][8] = 0.35 + second
        body, _ = body_bias.peaks(data)
        assert body == pytest.approx(0.52)


def test_driver_pull_up_counts():
    data = quiet_record()
    data["v(clk_wide_down)"][3] = 0.05                # well clock of xw2's pull-up, 0.30 V below the header
    body, _ = body_bias.peaks(data)
    assert body == pytest.approx(0.30)


def test_header_well_counts():
    data = quiet_record()
    data["v(xdut.xdrv.xb2.header_well)"][5] = 0.12    # header n-well 0.23 V below vin
    body, _ = body_bias.peaks(data)
    assert body == pytest.approx(0.23)


def test_stage_one_pmos_on_a_low_clock_counts():
    data = quiet_record()
    data["v(clk_pump)"][7] = 0.0                      # n-well on the clock, 0.35 V below vin
    body, _ = body_bias.peaks(data)
    assert body == pytest.approx(0.35)


def test_driver_pwell_above_its_deep_nwell():
    data = quiet_record()
    data["v(xdut.xdrv.xw1.xnf.body)"][2] = 0.35 + 0.10
    body, well = body_bias.peaks(data)
    assert well == pytest.approx(0.10)
    assert body == pytest.approx(0.45)


def test_pwell_above_its_deep_nwell_is_reported_with_its_sign():
    data = quiet_record()
    data["v(xdut.xpump.xs4_b)"][5] = 0.35 + 0.07
    _, well = body_bias.peaks(data)
    assert well == pytest.approx(0.07)


def test_window_leaves_out_earlier_samples():
    data = quiet_record()
    data["v(xdut.xpump.xs1_a)"][1] = 0.35 + 0.7        # at 1 us, before the window
    assert body_bias.peaks(data)[0] == pytest.approx(0.7)
    assert body_bias.peaks(data, start=2e-6)[0] == pytest.approx(0.20)


def test_window_with_too_few_samples_fails():
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        body_bias.peaks(quiet_record(), start=9.5e-6)


def test_missing_node_fails():
    data = quiet_record()
    del data["v(xdut.xpump.xs3_b)"]
    with pytest.raises(KeyError):
        body_bias.peaks(data)


def test_time_below_a_rising_output():
    time = np.linspace(0.0, 100e-6, 101)
    vout = np.where(time < 40e-6, time / 40e-6 * 1.19, 1.3)
    assert body_bias.time_below({"time": time, "v(vout)": vout}, 1.2) == pytest.approx(40e-6)


def test_time_below_a_stalled_output_has_no_time():
    time = np.linspace(0.0, 100e-6, 101)
    assert body_bias.time_below({"time": time, "v(vout)": 0.8 + 0 * time}, 1.2) is None


def test_time_below_counts_a_dip_after_the_rise():
    time = np.linspace(0.0, 100e-6, 101)
    vout = np.where(time < 40e-6, 0.5, np.where(time < 60e-6, 1.3, np.where(time < 70e-6, 1.1, 1.3)))
    assert body_bias.time_below({"time": time, "v(vout)": vout}, 1.2) == pytest.approx(48e-6)
