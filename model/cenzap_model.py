import math
from dataclasses import dataclass, field

import numpy as np


SLOPE_FILTER = 0.5e-9  # s, smoothing of the pin slope that the static set sees


class ModelError(Exception):
    pass


# HBM NETWORK AND RAIL

@dataclass
class Network:
    c_body: float = 100e-12    # F
    r_body: float = 1.5e3      # Ohm
    t_edge: float = 5e-9       # s, 0 to full charge voltage
    c_dec: float = 2e-9        # F
    r_dec: float = 0.5         # Ohm
    r_bus: float = 0.2         # Ohm

    def source(self, level_v, time):
        return level_v * min(time / self.t_edge, 1.0)


# CLAMP NMOS

class Clamp:
    """Drain current of the clamp NMOS on a grid of drain and gate voltage."""

    def __init__(self, drain, gate, current):
        drain = np.asarray(drain, dtype=float)
        gate = np.asarray(gate, dtype=float)
        current = np.asarray(current, dtype=float)
        if current.shape != (drain.size, gate.size):
            raise ModelError(f"clamp table is {current.shape}, expected {drain.size} drain by {gate.size} gate points")
        if drain.size < 2 or gate.size < 2:
            raise ModelError("clamp table needs at least two drain and two gate voltages")
        if not (np.all(np.isfinite(drain)) and np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
            raise ModelError("clamp table holds a value that is not finite")

        # Sweeps may come in either order.
        drain_order, gate_order = np.argsort(drain), np.argsort(gate)
        self.drain = drain[drain_order]
        self.gate = gate[gate_order]
        self.current = current[drain_order][:, gate_order]
        if np.any(np.diff(self.drain) <= 0) or np.any(np.diff(self.gate) <= 0):
            raise ModelError("clamp table repeats a drain or gate voltage")

    @classmethod
    def from_points(cls, drain, gate, current):
        """A table from flat (drain, gate, current) points of a nested sweep."""
        drain_values = np.unique(drain)
        gate_values = np.unique(gate)
        table = np.full((drain_values.size, gate_values.size), np.nan)
        rows = np.searchsorted(drain_values, drain)
        columns = np.searchsorted(gate_values, gate)
        table[rows, columns] = current
        if np.isnan(table).any():
            raise ModelError("clamp sweep does not cover every drain and gate voltage pair")
        return cls(drain_values, gate_values, table)

    def curve(self, gate_v):
        """Drain current against drain voltage at one gate voltage."""
        if gate_v < self.gate[0] - 1e-9 or gate_v > self.gate[-1] + 1e-9:
            raise ModelError(f"gate at {gate_v:.3f} V lies outside the clamp table")
        column = int(np.clip(np.searchsorted(self.gate, gate_v) - 1, 0, self.gate.size - 2))
        weight = (gate_v - self.gate[column]) / (self.gate[column + 1] - self.gate[column])
        return (1 - weight) * self.current[:, column] + weight * self.current[:, column + 1]

    def __call__(self, drain_v, gate_v):
        return float(np.interp(drain_v, self.drain, self.curve(gate_v)))


# TRIGGER CORE

@dataclass
class Trigger:
    tau_detector: float        # s, detector RC
    fire_rc: tuple             # (pin V, RC V) pairs: stage 1 fires once RC falls under this line
    delay_on: float            # s, from firing to the gate starting up
    tau_on: tuple              # (pin V, s) pairs: gate rise time constant
    v_hold: float              # V, the latch lets go under this
    delay_off: float           # s, from the latch letting go to the gate starting down
    tau_off: float             # s, gate fall time constant
    v_set: tuple               # (pin slope V/s, V) pairs: static set, armed once the latch has been set
    delay_set: float           # s, from the static set to the gate starting up

    @staticmethod
    def at(pairs, pin_v):
        """Interpolated in pin, held at the end values outside them."""
        pins, values = zip(*pairs)
        return float(np.interp(pin_v, pins, values))

    @staticmethod
    def line(pairs, pin_v):
        """Interpolated in pin, and carried on as a line outside them."""
        (pin_low, low), (pin_high, high) = pairs[0], pairs[-1]
        if pin_v <= pin_low or pin_v >= pin_high:
            return low + (high - low) * (pin_v - pin_low) / (pin_high - pin_low)
        return Trigger.at(pairs, pin_v)


def edge_gate90(trigger, slope, step=2e-12, stop=50e-9):
    """Time from a stiff rail passing 0.1 V, climbing at slope with RC held at
    ground, to the gate reaching 90 % of it, by the trigger equations alone."""
    fired_at = None
    gate = 0.0
    for index in range(int(round(stop / step))):
        time = index * step
        pin = slope * time
        if fired_at is None and Trigger.line(trigger.fire_rc, pin) > 0:
            fired_at = time
        if fired_at is not None and time - fired_at >= trigger.delay_on:
            gate += (pin - gate) * (1 - math.exp(-step / Trigger.at(trigger.tau_on, pin)))
        if pin > 0.1 and gate >= 0.9 * pin:
            return time - 0.1 / slope
    raise ModelError(f"the gate never reaches 90 % of a rail climbing at {slope / 1e9:.2f} V/ns")


# SIMULATION

@dataclass
class Result:
    time: np.ndarray
    rail: np.ndarray
    pin: np.ndarray
    current: np.ndarray
    gate: np.ndarray
    latched: np.ndarray
    releases: int = 0
    peak: float = field(init=False)

    def __post_init__(self):
        self.peak = float(self.rail.max())


def solve_pin(network, clamp, gate_v, drive):
    """Pin voltage from the node equations of the rail and the bus.

    drive = (source - body capacitor voltage) / r_body + v_dec / r_dec, and the
    rail's KCL gives drive = g * pin + (1 + g * r_bus) * I(pin, gate) with
    g = 1 / r_body + 1 / r_dec. The right side rises with pin, and the clamp
    curve is piecewise linear, so the root is read off the tabulated curve."""
    g = 1 / network.r_body + 1 / network.r_dec
    current = clamp.curve(gate_v)
    side = g * clamp.drain + (1 + g * network.r_bus) * current
    if drive > side[-1]:
        raise ModelError(f"pin beyond the clamp table's {clamp.drain[-1]:.2f} V")
    pin = float(np.interp(drive, side, clamp.drain))
    current = (drive - g * pin) / (1 + g * network.r_bus)
    return pin, current


def since(start, condition, time):
    """When condition became true and has stayed so, or None while it is false."""
    if not condition:
        return None
    return time if start is None else start


def simulate(level_v, network, clamp, trigger, stop=2e-6, step=10e-12, record=1):
    """Rail voltage through an HBM zap of level_v into the unpowered rail."""
    count = int(round(stop / step))
    v_body = v_dec = v_rc = gate = 0.0
    latched = armed = False
    detector_since = set_since = below_since = None
    slope = previous_pin = 0.0
    releases = 0

    samples = []
    for index in range(count + 1):
        time = index * step
        source = network.source(level_v, time)
        drive = (source - v_body) / network.r_body + v_dec / network.r_dec
        pin, current = solve_pin(network, clamp, gate, drive)
        rail = pin + network.r_bus * current
        i_body = (source - v_body - rail) / network.r_body

        # Trigger paths
        detector_since = since(detector_since, v_rc < Trigger.line(trigger.fire_rc, pin), time)
        slope += ((pin - previous_pin) / step - slope) * step / SLOPE_FILTER
        previous_pin = pin
        set_since = since(set_since, armed and pin > Trigger.at(trigger.v_set, slope), time)
        on = (detector_since is not None and time - detector_since >= trigger.delay_on) \
            or (set_since is not None and time - set_since >= trigger.delay_set)

        # Latch: sets once the gate is driven above the hold voltage, and lets
        # the gate go delay_off after the pin falls under it.
        if on and pin > trigger.v_hold:
            latched = armed = True
        if latched:
            below_since = since(below_since, pin < trigger.v_hold, time)
            if below_since is not None and time - below_since >= trigger.delay_off:
                latched = False
                below_since = None
                releases += 1
        on = on or latched

        if index % record == 0:
            samples.append((time, rail, pin, current, gate, latched))

        # State update
        if on:
            gate += (pin - gate) * (1 - math.exp(-step / Trigger.at(trigger.tau_on, pin)))
        else:
            gate -= gate * (1 - math.exp(-step / trigger.tau_off))
        gate = min(max(gate, clamp.gate[0]), clamp.gate[-1])
        v_body += step * i_body / network.c_body
        v_dec += step * (rail - v_dec) / network.r_dec / network.c_dec
        v_rc += (pin - v_rc) * (1 - math.exp(-step / trigger.tau_detector))

    columns = [np.array(column) for column in zip(*samples)]
    return Result(*columns[:5], latched=columns[5].astype(bool), releases=releases)
