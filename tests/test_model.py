import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import cenzap_model  # noqa: E402
from cenzap_model import Clamp, ModelError, Network, Trigger, simulate  # noqa: E402

NS = 1e-9
DRAIN = np.linspace(0, 6, 121)
GATE = np.linspace(0, 5, 11)


# HELPERS

def dark_trigger():
    """A trigger core that never fires, so the clamp stays as its table says."""
    return Trigger(tau_detector=40 * NS, fire_rc=((0.0, -10.0), (10.0, -10.0)),
                   delay_on=1 * NS, tau_on=((0.0, 1 * NS), (10.0, 1 * NS)),
                   v_hold=1.7, delay_off=30 * NS, tau_off=2 * NS,
                   v_set=((0.0, 100.0), (1e9, 100.0)), delay_set=0.2 * NS)


def resistor_clamp(resistance, drain=DRAIN):
    current = np.repeat((drain / resistance)[:, None], GATE.size, axis=1)
    return Clamp(drain, GATE, current)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value:.8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


# HBM NETWORK ALONE

def rc_closed_form(network, level, time):
    """Rail voltage with no clamp current: one series loop, ramp then step."""
    resistance = network.r_body + network.r_dec
    series = network.c_body * network.c_dec / (network.c_body + network.c_dec)
    tau = resistance * series
    slope = level / network.t_edge

    def ramp(t):
        charge = series * slope * (t - tau * (1 - np.exp(-t / tau)))
        current = series * slope * (1 - np.exp(-t / tau))
        return charge, current

    charge, current = ramp(np.minimum(time, network.t_edge))
    edge_charge, _ = ramp(network.t_edge)
    after = time > network.t_edge
    decay = np.exp(-(time[after] - network.t_edge) / tau)
    charge[after] = series * level + (edge_charge - series * level) * decay
    current[after] = -(edge_charge - series * level) / tau * decay
    return charge / network.c_dec + network.r_dec * current


def test_rail_without_clamp_follows_the_rc_closed_form():
    network = Network()
    open_clamp = resistor_clamp(1e12, drain=np.linspace(0, 200, 201))
    result = simulate(2000.0, network, open_clamp, dark_trigger(), stop=1e-6)
    expected = rc_closed_form(network, 2000.0, result.time)

    assert expected.max() == pytest.approx(2000.0 * 100 / 2100, rel=0.01)
    assert np.max(np.abs(result.rail - expected)) < 0.005 * expected.max()
    assert result.releases == 0


# LINEAR CLAMP

def linear_peak(network, level, resistance, stop=1e-6, step=0.05 * NS):
    """Peak rail voltage of the linear network, from its matrix exponential.

    States are the body capacitor and decoupling voltages. With a clamp of
    resistance Rc, pin = J / (g + (1 + g Rbus) / Rc) where
    J = (source - v_body) / Rbody + v_dec / Rdec and g = 1/Rbody + 1/Rdec."""
    g = 1 / network.r_body + 1 / network.r_dec
    share = 1 / (g + (1 + g * network.r_bus) / resistance)
    rail_per_j = share * (1 + network.r_bus / resistance)

    # rail = a_body * v_body + a_dec * v_dec + a_source * source
    a_body, a_dec, a_source = -rail_per_j / network.r_body, rail_per_j / network.r_dec, rail_per_j / network.r_body
    state = np.zeros((4, 4))  # v_body, v_dec, source, 1
    state[0] = [(-1 - a_body) / network.r_body, -a_dec / network.r_body, (1 - a_source) / network.r_body, 0]
    state[0] /= network.c_body
    state[1] = [a_body, a_dec - 1, a_source, 0]
    state[1] /= network.r_dec * network.c_dec
    state[2, 3] = level / network.t_edge

    rising = expm(state * step)
    state[2, 3] = 0
    settled = expm(state * step)
    vector = np.array([0.0, 0.0, 0.0, 1.0])
    peak = 0.0
    for index in range(int(round(stop / step))):
        vector = (rising if index * step < network.t_edge - 1e-15 else settled) @ vector
        peak = max(peak, a_body * vector[0] + a_dec * vector[1] + a_source * vector[2])
    return peak


@pytest.mark.parametrize("resistance", [1.0, 3.0])
def test_peak_of_a_linear_clamp_matches_its_algebra(resistance):
    network = Network()
    result = simulate(2000.0, network, resistor_clamp(resistance), dark_trigger(), stop=1e-6)
    assert result.peak == pytest.approx(linear_peak(network, 2000.0, resistance), rel=0.005)


def test_linear_clamp_peak_scales_with_level():
    network = Network()
    low = simulate(1000.0, network, resistor_clamp(2.0), dark_trigger(), stop=0.3e-6).peak
    high = simulate(3000.0, network, resistor_clamp(2.0), dark_trigger(), stop=0.3e-6).peak
    assert high == pytest.approx(3 * low, rel=1e-6)


# CLAMP CURVE

def test_clamp_curve_reads_the_same_in_both_orders():
    current = np.outer(DRAIN, GATE) * 0.1 + DRAIN[:, None] * 0.01
    forward = Clamp(DRAIN, GATE, current)
    backward = Clamp(DRAIN[::-1], GATE[::-1], current[::-1, ::-1])
    for drain, gate in [(2.5, 1.75), (0.3, 4.9), (5.9, 0.0)]:
        assert backward(drain, gate) == pytest.approx(forward(drain, gate), rel=1e-12)
    assert forward(3.0, 2.0) == pytest.approx(3.0 * 2.0 * 0.1 + 0.03)


def test_clamp_from_nested_sweep_points_in_any_order():
    drain, gate = np.meshgrid(DRAIN, GATE, indexing="ij")
    current = drain * (1 + gate)
    order = np.random.default_rng(7).permutation(drain.size)
    clamp = Clamp.from_points(drain.ravel()[order], gate.ravel()[order], current.ravel()[order])
    assert clamp(2.0, 3.0) == pytest.approx(8.0)
    assert clamp(2.0, 1.0) < clamp(2.0, 3.0)


def test_clamp_sweep_with_a_hole_fails():
    drain, gate = np.meshgrid(DRAIN, GATE, indexing="ij")
    with pytest.raises(ModelError, match="does not cover"):
        Clamp.from_points(drain.ravel()[1:], gate.ravel()[1:], drain.ravel()[1:])


def test_gate_outside_the_clamp_table_fails():
    with pytest.raises(ModelError, match="outside the clamp table"):
        resistor_clamp(1.0).curve(5.5)


# BLOCK FIGURES

def test_detector_tau_from_a_known_step():
    time = np.linspace(0, 300 * NS, 3001)
    pin = np.where(time < 0.1 * NS, time / (0.1 * NS) * 2.0, 2.0)
    rc = np.where(time < 0.05 * NS, 0, 2.0 * (1 - np.exp(-(time - 0.05 * NS) / (40 * NS))))
    assert blocks.detector_tau({"time": time, "pin": pin, "rc": rc}) == pytest.approx(40 * NS, rel=0.01)


def test_driver_figures_from_a_known_gate():
    time = np.linspace(0, 1.4e-6, 140001)
    table = {"time": time}
    for rail, supply in blocks.DRIVER_RAILS.items():
        fire_rc = 0.6 if rail == "low" else 1.0
        slow_rc = np.where(time < 1.1e-6, supply, supply - (time - 1.1e-6) * 5e6)
        fired_at = 1.1e-6 + (supply - fire_rc) / 5e6
        table[f"slow_{rail}_rc"] = slow_rc
        table[f"slow_{rail}_gate"] = np.where(time > fired_at, supply, 0.0)

        # The gate follows a delayed exponential after RC steps down.
        tau = (0.4 if rail == "low" else 0.25) * NS
        table[f"{rail}_rc"] = np.where(time < 1.1e-6, supply, 0.0)
        table[f"{rail}_gate"] = supply * (1 - np.exp(-np.clip(time - 1.1e-6 - 2 * NS, 0, None) / tau))

    pin = np.clip((time - 1.1e-6) * blocks.EDGE_SLOPE, 0, 2.4)
    table["edge_pin"] = pin
    table["edge_gate"] = np.where(time > 1.1e-6 + 3.25 * NS, pin, 0.0)

    figures, gate90 = blocks.driver_figures(table)
    assert figures["low"]["fire_rc"] == pytest.approx(0.6, abs=0.005)
    assert figures["high"]["fire_rc"] == pytest.approx(1.0, abs=0.005)
    assert figures["low"]["tau"] == pytest.approx(0.4 * NS, rel=0.03)
    assert figures["high"]["tau"] == pytest.approx(0.25 * NS, rel=0.03)
    assert gate90 == pytest.approx(3.0 * NS, abs=0.02 * NS)


def test_firing_delay_fitted_to_the_edge_lag():
    trigger = dark_trigger()
    trigger.fire_rc = ((1.4, 0.5), (1.9, 0.9))
    trigger.tau_on = ((1.4, 0.4 * NS), (1.9, 0.3 * NS))
    slow = blocks.fit_delay_on(trigger, 5.0 * NS)
    fast = blocks.fit_delay_on(trigger, 4.0 * NS)
    assert slow > fast + 0.5 * NS
    assert cenzap_model.edge_gate90(trigger, blocks.EDGE_SLOPE) == pytest.approx(4.0 * NS, abs=0.01 * NS)
    assert blocks.fit_delay_on(trigger, 1.0 * NS) == 0.0


def test_hold_voltage_and_release_delay_from_two_falls():
    time = np.linspace(0, 600 * NS, 60001)
    v_hold, delay_off = 1.73, 39 * NS
    table = {"time": time}
    for name, rate in blocks.HOLD_FALL_RATES.items():
        pin = np.where(time < 100 * NS, 2.2, 2.2 - (time - 100 * NS) * rate)
        passed = 100 * NS + (2.2 - v_hold) / rate
        flipped = passed + 0.5 * delay_off
        gone = passed + delay_off
        table[f"{name}_pin"] = pin
        table[f"{name}_hold"] = np.where(time < flipped, pin, 0.0)
        table[f"{name}_gate"] = np.where(time < gone, pin, pin * np.exp(-np.clip(time - gone, 0, None) / (2 * NS)))
    ramp = np.clip(1.6 + (time - 210 * NS) * blocks.SET_RAMP_RATE, 1.6, 3.0)
    table["slow_pin"] = ramp
    table["slow_gate"] = np.where(ramp > 2.3, ramp, 0.0)
    fast = np.clip(1.0 + (time - 200 * NS) * 0.44e9, 1.0, 3.2)
    table["fast_pin"] = fast
    table["fast_gate"] = np.where(fast > 2.35, fast, 0.0)

    figures = blocks.latch_figures(table)
    assert figures["v_hold"] == pytest.approx(v_hold, abs=0.005)
    assert figures["delay_off"] == pytest.approx(delay_off, rel=0.03)
    assert figures["v_set"] == pytest.approx(2.3, abs=0.005)
    assert figures["delay_set"] == pytest.approx(0.05 / 0.44 * NS, rel=0.05)


# BLOCK-RUN FILES

def test_missing_block_run_file_fails(tmp_path):
    with pytest.raises(ModelError, match="block detector: cannot read"):
        blocks.read_block("detector", tmp_path)


def test_garbled_block_run_file_fails(tmp_path):
    time = np.linspace(0, 1e-7, 11)
    write_table(tmp_path / "detector.txt", {"time": time, "pin": time, "rc": time})
    text = (tmp_path / "detector.txt").read_text().splitlines()
    text[4] = text[4].replace("e-", "x-", 1)
    (tmp_path / "detector.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ModelError, match="line 5.*is not a number"):
        blocks.read_block("detector", tmp_path)


def test_block_run_file_without_its_column_fails(tmp_path):
    time = np.linspace(0, 1e-7, 11)
    write_table(tmp_path / "detector.txt", {"time": time, "pin": time})
    with pytest.raises(ModelError, match="no column 'rc'"):
        blocks.read_block("detector", tmp_path)


def test_deck_takes_the_corner_netlist_in_place_of_leaf_cells(tmp_path):
    text = blocks.deck_text(ROOT / "benches" / "hbm.sp", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("cenzap hbm")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("cenzap_driver.spice" in line for line in lines)
    assert f".include {ROOT / 'benches' / 'hbm_source.spice'}" in lines
