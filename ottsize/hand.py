import bisect
import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ottsize import devices
from ottsize.files import read_toml

KIT = "ihp-sg13g2"
PARAMETERS = ["f0", "l1", "q1", "rs", "l2", "q2", "kc", "rl", "cl"]
PROCESSES = {"tt", "ss", "ff"}

# rows that step 1 predicts, with the figure each one judges
JUDGED = {"pce": "pce_pct", "vcr": "vcr", "qrev": "qrev_pct", "ibias": "ibias_ua", "ripple": "ripple_mv"}

# Wiring capacitance of each comparator net and of the switch gate, which the hand model cannot
# know before layout. The values are the sums of the capacitors on each net of the RC-extracted
# Rectifier v1 in the whole sign-off run of commit 626fa43, and step 1 adds them for its layout
# figures. hx, between the turn-off input and its enable, adds to the comparator output, and
# terminal is the coupling of each coil terminal to vrec.
WIRING = {"out": 22.3e-15, "hx": 9.6e-15, "o1": 8.5e-15, "o2": 13.4e-15, "d": 6.9e-15, "arm": 13.1e-15,
          "armb": 5.9e-15, "gate": 66.1e-15, "terminal": 46.1e-15}
NO_WIRING = {name: 0.0 for name in WIRING}

# time step of the conduction integration, and the settling of the half-cycle map
STEP = 40e-12
SETTLED = 1e-12
BRACKET = 0.02
# the vcmp current is settled when a pass moves it by less than this
SUPPLY_SETTLED = 1e-7

# The operating point meets the forward charge and the input peak to this share of each.
TOLERANCE = 3e-3

# Near the crest the terminal hardly moves, and a switch that would close there closes long before
# its crossing, so the turn-on lag is taken at no less than this ramp, 10 mV/ns.
MINIMUM_RAMP = 1e7


class HandError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float
    high: float
    inputs: tuple
    corners: tuple


@dataclass
class Specification:
    corners: dict
    rows: dict

    def points(self, row):
        entry = self.rows[row]
        return [(corner, vdd) for corner in entry.corners for vdd in entry.inputs]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandError(f"{where} is not a number: {value!r}")
    return float(value)


def load_specification(path):
    path = Path(path)
    data = read_toml(path, HandError, "specification")
    if data.get("kit") != KIT:
        raise HandError(f"{path}: kit {data.get('kit')!r} is not {KIT}, the only kit that step 1 knows")

    corners = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        if not isinstance(name, str):
            raise HandError(f"{path}: a corner has no name")
        if entry.get("process") not in PROCESSES:
            raise HandError(f"{path}: corner {name} has process {entry.get('process')!r}, not one of tt, ss, ff")
        number(entry.get("temp"), f"{path}: corner {name} temp")
        params = entry.get("params", {})
        for key in PARAMETERS:
            if key not in params:
                raise HandError(f"{path}: corner {name} has no parameter {key}")
            number(params[key], f"{path}: corner {name} parameter {key}")
        corners[name] = entry
    if not corners:
        raise HandError(f"{path}: no corners")

    rows = {}
    for entry in data.get("spec", []):
        name = entry.get("name")
        if name not in JUDGED:
            continue
        low = number(entry["min"], f"{path}: row {name} min") if "min" in entry else -math.inf
        high = number(entry["max"], f"{path}: row {name} max") if "max" in entry else math.inf
        if "min" not in entry and "max" not in entry:
            raise HandError(f"{path}: row {name} has no limit")
        inputs = entry.get("at", {}).get("vdd")
        if not isinstance(inputs, list) or not inputs:
            raise HandError(f"{path}: row {name} has no inputs")
        inputs = tuple(number(value, f"{path}: row {name} input") for value in inputs)
        chosen = tuple(entry.get("corners", corners))
        rows[name] = Row(name, entry.get("figure", ""), low, high, inputs, chosen)
    missing = [name for name in JUDGED if name not in rows]
    if missing:
        raise HandError(f"{path}: rows {', '.join(missing)} are missing")
    return Specification(corners, rows)


def meets(row, value):
    return row.low <= value <= row.high


def margin(row, value):
    """Distance inside the limit, negative outside, in the row's unit."""
    return min(value - row.low, row.high - value)


def worst(row, predictions):
    """The point of a row with the least margin, and its value; the first of equal points wins."""
    found = None
    for point, figures in predictions.items():
        value = figures[JUDGED[row.name]]
        if found is None or margin(row, value) < margin(row, found[1]):
            found = (point, value)
    if found is None:
        raise HandError(f"no predictions for row {row.name}")
    return found


class Comparator:
    """Static currents, thresholds and delays of rect_cmp and rect_bias at one corner and vcmp."""

    def __init__(self, sizes, table, vcmp, wiring):
        self.sizes, self.table, self.vcmp = sizes, table, vcmp
        self.wiring = wiring
        self.bias()
        self.thresholds()
        self.loads()

    def unit(self, cell, key):
        entry = self.sizes.data[cell][key]
        return devices.unit_name(entry["device"], float(entry["l"])), float(entry["w"]), float(entry["l"])

    def vgs(self, probe, current_per_width):
        return devices.gate_voltage(self.table, probe, current_per_width)

    def bias(self):
        diode, w_diode, _ = self.unit("rect_bias", "mirror_n")
        degenerated, w_degenerated, _ = self.unit("rect_bias", "degenerated_n")
        resistor = self.sizes.data["rect_bias"]["resistor"]["segments"] * self.table.resistor

        # body effect of the degenerated device is left out, so the current reads a little high
        def balance(current):
            return self.vgs(diode, current / w_diode) - self.vgs(degenerated, current / w_degenerated) - current * resistor

        self.branch = brentq(balance, 1e-9, 2e-5, xtol=1e-12)
        mirror, w_mirror, _ = self.unit("rect_bias", "mirror_p")
        self.pb = self.vgs(mirror, self.branch / w_mirror)

        pullup, w_pullup, _ = self.unit("rect_bias", "startup_pullup")
        stack = self.sizes.data["rect_bias"]["startup_pullup"]["stack"]
        self.startup = devices.current(self.table, pullup, self.vcmp) * w_pullup / stack
        self.bias_current = 2 * self.branch + self.startup

        reference, w_reference, _ = self.unit("rect_cmp", "mirror")
        self.reference = devices.current(self.table, reference, self.pb) * w_reference
        self.load = self.sizes.data["rect_cmp"]["mirror_units"] * self.reference

    def thresholds(self):
        comparator = self.sizes.data["rect_cmp"]
        pair, w_pair, _ = self.unit("rect_cmp", "pair")
        shift, w_shift, _ = self.unit("rect_cmp", "level_shift")
        turn_on, w_turn_on, _ = self.unit("rect_cmp", "turn_on")
        self.nr = self.vgs(pair, self.reference / (w_pair * comparator["diode_units"]))
        self.nh = self.nr + devices.gate_voltage(self.table, shift, self.reference / w_shift, body=-self.nr)
        self.turn_on_probe, self.turn_on_width = turn_on, w_turn_on
        self.turn_off_probe, self.turn_off_width = pair, w_pair * comparator["input_units"]
        self.turn_off_level = self.level(self.turn_off_probe, self.turn_off_width, self.nr)
        self.turn_on_level = self.level(self.turn_on_probe, self.turn_on_width, self.nh)

    def level(self, probe, width, gate):
        """Terminal voltage at which an input carries the load current, its static trip point."""
        low, high = -0.25, min(gate - 0.05, 1.0)
        if self.input_current(probe, width, gate, low) < self.load:
            raise HandError(f"{self.table.corner}: an input does not carry the load current {1e6 * self.load:.3g} uA "
                            f"with its terminal at {low} V")
        return brentq(lambda v: self.input_current(probe, width, gate, v) - self.load, low, high, xtol=1e-5)

    def capacitance(self, cell, key, kind, count=1):
        probe, width, _ = self.unit(cell, key)
        return count * width * devices.charge(self.table, probe, self.vcmp, kind) / self.vcmp

    def drive(self, cell, key):
        probe, width, _ = self.unit(cell, key)
        return width * devices.current(self.table, probe, self.vcmp, "diode")

    def loads(self):
        c = self.capacitance
        units = self.sizes.data["rect_cmp"]["mirror_units"]
        self.c_out = (c("rect_cmp", "mirror", "drain", units) + c("rect_cmp", "hold_enable", "drain")
                      + c("rect_cmp", "arm_enable", "drain") + c("rect_cmp", "inverter1_p", "gate")
                      + c("rect_cmp", "inverter1_n", "gate") + self.wiring["out"] + self.wiring["hx"])
        self.c_o1 = (c("rect_cmp", "inverter1_p", "drain") + c("rect_cmp", "inverter1_n", "drain")
                     + c("rect_cmp", "inverter2_p", "gate") + c("rect_cmp", "inverter2_n", "gate")
                     + c("rect_cmp", "hold_enable", "gate") + self.wiring["o1"])
        self.c_o2 = (c("rect_cmp", "inverter2_p", "drain") + c("rect_cmp", "inverter2_n", "drain")
                     + c("rect_cmp", "driver_p", "gate") + c("rect_cmp", "driver_n", "gate")
                     + c("rect_cmp", "timer_p", "gate") + c("rect_cmp", "timer_n", "gate") + self.wiring["o2"])
        self.c_d = (c("rect_cmp", "timer_p", "drain") + c("rect_cmp", "timer_n", "drain")
                    + c("rect_cmp", "timer_cap", "gate") + c("rect_cmp", "arm_reset", "gate") + self.wiring["d"])
        self.c_arm = 2 * (c("rect_cmp", "latch_p", "drain") + c("rect_cmp", "latch_n", "drain")
                          + c("rect_cmp", "latch_p", "gate") + c("rect_cmp", "latch_n", "gate")) \
            + self.wiring["arm"] + self.wiring["armb"]
        self.c_driver = c("rect_cmp", "driver_p", "drain") + c("rect_cmp", "driver_n", "drain")
        switch = self.sizes.device("rectifier", "XMN1")
        self.switch_charge = switch.w * devices.charge(self.table, "switch_n", self.vcmp)
        self.switch_half = switch.w * devices.charge(self.table, "switch_n", self.vcmp / 2)

        # switching point of the first inverter, where its two devices carry the same current
        probe_n, w_n, _ = self.unit("rect_cmp", "inverter1_n")
        probe_p, w_p, _ = self.unit("rect_cmp", "inverter1_p")
        self.trip = brentq(lambda v: w_n * devices.current(self.table, probe_n, v)
                           - w_p * devices.current(self.table, probe_p, self.vcmp - v), 0.0, self.vcmp)

        half = self.vcmp / 2
        # The comparator output moves slowly through the first inverter's switching point, so that
        # inverter conducts at the gate drive of its switching point, not at the full vcmp.
        first_p = w_p * devices.current(self.table, probe_p, self.vcmp - self.trip)
        first_n = w_n * devices.current(self.table, probe_n, self.trip)
        self.rise_chain = (self.c_o1 * half / first_p
                           + self.c_o2 * half / self.drive("rect_cmp", "inverter2_n")
                           + (self.switch_half + (self.c_driver + self.wiring["gate"]) * half)
                           / self.drive("rect_cmp", "driver_p"))
        self.fall_chain = (self.c_o1 * half / first_n
                           + self.c_o2 * half / self.drive("rect_cmp", "inverter2_p")
                           + (self.switch_charge - self.switch_half + (self.c_driver + self.wiring["gate"]) * half)
                           / self.drive("rect_cmp", "driver_n"))

        # Minimum on-time. The timer PMOS charges d from the gate's rise, and the arm reset, driven by
        # d, pulls arm down against the latch PMOS until the arm enable turns off.
        timer, w_timer, _ = self.unit("rect_cmp", "timer_p")
        reset, w_reset, _ = self.unit("rect_cmp", "arm_reset")
        latch, w_latch, _ = self.unit("rect_cmp", "latch_p")
        enable, _, l_enable = self.unit("rect_cmp", "arm_enable")
        ramp = w_timer * devices.current(self.table, timer, self.vcmp) / self.c_d
        held = w_latch * devices.current(self.table, latch, self.vcmp)
        node = (self.c_arm - self.wiring["arm"] - self.wiring["armb"]) / 2 + self.wiring["arm"] \
            + c("rect_cmp", "arm_enable", "gate")
        released = devices.threshold(self.table, enable, l_enable)
        arm, elapsed, step = self.vcmp, 0.0, 5e-12
        while arm > released:
            gate = min(ramp * elapsed, self.vcmp)
            arm -= (w_reset * devices.current(self.table, reset, gate) - held) * step / node
            arm = min(arm, self.vcmp)
            elapsed += step
            if elapsed > 50e-9:
                raise HandError(f"{self.table.corner}: the arm latch is not reset within 50 ns")
        self.minimum_on = elapsed

        # turn-off: the load charges out from the terminal to the first inverter's switching point
        self.turn_off_delay = self.c_out * self.trip / self.load + self.fall_chain

    @lru_cache(maxsize=64)
    def output_fall(self, ramp):
        """Time for out to fall from vcmp to the switching point once the terminal, falling at ramp
        V/s, passes the turn-on level."""
        voltage, elapsed, step = self.vcmp, 0.0, 5e-12
        while voltage > self.trip:
            level = self.turn_on_level - ramp * elapsed
            flow = self.input_current(self.turn_on_probe, self.turn_on_width, self.nh, level)
            voltage -= (flow - self.load) * step / self.c_out
            elapsed += step
            if elapsed > 50e-9:
                raise HandError(f"{self.table.corner}: the comparator output does not fall within 50 ns")
        return elapsed

    def input_current(self, probe, width, gate, terminal):
        """Current of a common-gate input whose source is the coil terminal and whose body is vss."""
        # The terminal's own junction holds it above about -0.5 V, the largest swept forward bias.
        terminal = max(terminal, -devices.BODY[-1])
        drive = gate - terminal
        if drive <= 0:
            return 0.0
        return width * devices.current(self.table, probe, drive, body=-terminal)

    def output_rise(self, terminal):
        """Slope of the comparator output while the turn-off input alone pulls it down."""
        flow = self.input_current(self.turn_off_probe, self.turn_off_width, self.nr, terminal)
        return (self.load - flow) / self.c_out

    def lag(self, ramp):
        """Turn-on lag from the terminal's zero crossing to the gate at half of vcmp."""
        ramp = max(ramp, MINIMUM_RAMP)
        return -self.turn_on_level / ramp + self.output_fall(round(ramp, -6)) + self.rise_chain

    def crowbar(self, probe_n, w_n, probe_p, w_p, transition):
        """Charge through an inverter whose input ramps linearly across vcmp in the given time."""
        grid = np.linspace(0, self.vcmp, 200)
        flow = [min(w_n * devices.current(self.table, probe_n, v),
                    w_p * devices.current(self.table, probe_p, self.vcmp - v)) for v in grid]
        return float(np.trapezoid(flow, grid)) * transition / self.vcmp

    def supply(self, on_time, fall_time, frequency):
        """vcmp current of the block in the plan's four lines, with each switch closing once a cycle."""
        c = lambda key: self.unit("rect_cmp", key)
        rise_time = self.c_out * self.vcmp / self.load
        inverter1 = self.crowbar(*c("inverter1_n")[:2], *c("inverter1_p")[:2], rise_time) \
            + self.crowbar(*c("inverter1_n")[:2], *c("inverter1_p")[:2], fall_time)
        o1_time = 2 * self.c_o1 * self.vcmp / 2 / self.drive("rect_cmp", "inverter1_n")
        o2_time = 2 * self.c_o2 * self.vcmp / 2 / self.drive("rect_cmp", "inverter2_n")
        inverter2 = 2 * self.crowbar(*c("inverter2_n")[:2], *c("inverter2_p")[:2], o1_time)
        logic = (self.c_o1 + self.c_o2 + self.c_d + self.c_arm) * self.vcmp
        driver = 2 * self.crowbar(*c("driver_n")[:2], *c("driver_p")[:2], o2_time)
        gate = self.switch_charge + (self.c_driver + self.wiring["gate"]) * self.vcmp
        held = min(1.0, (on_time + rise_time) * frequency)
        return {
            "bias": self.bias_current,
            "static comparator": 2 * (self.reference + self.load * held),
            "inverters and logic": 2 * frequency * (inverter1 + inverter2 + logic),
            "drivers and gate charge": 2 * frequency * (driver + gate),
        }


class Conduction:
    """One half cycle of the coil current into C2 and the block, and its periodic steady state."""

    def __init__(self, link, vrec, source, rp, rn, reverse, timing):
        self.link, self.vrec, self.source = link, vrec, source
        self.rp, self.rn, self.reverse = rp, rn, reverse
        self.timing = timing

    def off_current(self, excess):
        """Forward current through the PMOS and an open switch's drain for a given excess over VREC."""
        if excess <= 0:
            return 0.0
        currents, drops = self.reverse
        if excess > drops[-1]:
            raise HandError(f"an open switch would carry more than the swept {currents[-1]:.3g} A")
        k = bisect.bisect_left(drops, excess)
        if k == 0:
            return currents[0]
        share = (excess - drops[k - 1]) / (drops[k] - drops[k - 1])
        return currents[k - 1] + share * (currents[k] - currents[k - 1])

    def current(self, v, on):
        if on:
            return (v - self.vrec) / (self.rp + self.rn)
        return self.off_current(v - self.vrec)

    def half(self, phase_end, v_end, passive=False):
        """Integrates from the end of the previous conduction at source phase phase_end."""
        w, c = self.link.w0, self.link.c2
        amplitude = self.source / (w * c)
        cosine = math.cos(phase_end) - (self.vrec - v_end) / amplitude
        if cosine < -1:
            return None
        # a half cycle that ends above VREC starts the next pulse at once
        phase = math.acos(cosine) if cosine <= 1 else max(phase_end, 0.0)
        t0 = phase / w
        slew = self.source * math.sin(phase) / c
        if passive:
            lag, minimum = math.inf, 0.0
        else:
            lag = self.timing.lag(slew)
            minimum = self.timing.minimum_on

        t, v = t0, self.vrec
        on_at = t0 + max(lag, 0.0)
        armed_at = on_at + minimum
        open_at = math.inf
        output = 0.0
        forward = reverse = energy = peak = 0.0
        previous_i, forward_end = 0.0, None
        ripple_charge, ripple_low, ripple_high = 0.0, 0.0, 0.0
        load = self.link.load_current
        end = t0 + self.link.period / 2

        def state(time):
            return on_at <= time < open_at

        def derivative(time, voltage, on):
            return (self.source * math.sin(w * time) - self.current(voltage, on)) / c

        finished = None
        while t < end:
            on = state(t)
            step = STEP
            for event in (on_at, armed_at, open_at):
                if t < event < t + step:
                    step = event - t

            # after the arm reset only the turn-off input holds the comparator output low
            if on and open_at == math.inf and t >= armed_at:
                rise = step * self.timing.output_rise(-previous_i * self.rn)
                if output + rise >= self.timing.trip:
                    open_at = t + step * (self.timing.trip - output) / rise + self.timing.fall_chain
                output = max(0.0, output + rise)

            k1 = derivative(t, v, on)
            k2 = derivative(t + step / 2, v + step / 2 * k1, on)
            k3 = derivative(t + step / 2, v + step / 2 * k2, on)
            k4 = derivative(t + step, v + step * k3, on)
            v_next = v + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            i_now = self.current(v, on)
            i_next = self.current(v_next, on)

            # the pulse ends where VREC is crossed downwards with the switch open
            share = 1.0
            if not on and v > self.vrec >= v_next and math.sin(w * t) < 0:
                share = (v - self.vrec) / (v - v_next)
                finished = (t + share * step, self.vrec)
            part = share * step
            i_end = i_now + share * (i_next - i_now)
            mean_i = (i_now + i_end) / 2
            forward += max(mean_i, 0.0) * part
            reverse += max(-mean_i, 0.0) * part
            energy += (v * i_now + (v + share * (v_next - v)) * i_end) / 2 * part
            ripple_charge += (mean_i - load) * part
            ripple_low, ripple_high = min(ripple_low, ripple_charge), max(ripple_high, ripple_charge)
            peak = max(peak, v_next)
            if forward_end is None and i_now > 0 >= i_next:
                forward_end = t + step * i_now / (i_now - i_next)
            if finished:
                break
            t += step
            v = v_next
            previous_i = i_next

            # a switch that opens on reverse current ends the pulse at once
            if not state(t) and t >= on_at and v <= self.vrec and math.sin(w * t) < 0:
                finished = (t, v)
                break
        else:
            # a switch still closed when the half cycle ends has carried reverse current all along
            finished = (t, v)
        t, v = finished
        if forward_end is None:
            forward_end = t
        # rate at which a switch still closed there would carry the current through zero
        slope = -self.source * math.sin(w * forward_end) / (c * (self.rp + self.rn))

        # the rest of the half cycle carries no current, so VREC falls linearly until the next pulse
        rest = t0 + self.link.period / 2 - t
        ripple_low = min(ripple_low, ripple_charge - load * rest)
        return {
            "phase_end": w * t - math.pi, "v_end": -v, "start": t0, "forward": forward, "reverse": reverse,
            "energy": energy, "peak": peak, "window": forward_end - t0, "slope": slope,
            "slew": slew, "lag": lag, "open": open_at - t0 if open_at < math.inf else math.inf,
            "ripple": (ripple_high - ripple_low) / self.link.cl,
        }

    def settle(self, start, passive=False):
        """Periodic state: the end phase at which the next half cycle ends again. The map swings
        about its fixed point with a slope near -1, so plain iteration crawls. The fixed point is
        bracketed from the start phase in steps and refined."""
        v = -self.vrec
        results = {}

        def gap(trial):
            result = self.half(trial, v, passive)
            results[trial] = result
            return -1.0 if result is None else result["phase_end"] - trial

        for _ in range(3):
            if gap(0.0) <= 0:
                return None
            low = high = max(start, 0.0)
            if gap(low) > 0:
                while gap(high) > 0:
                    low, high = high, high + BRACKET
                    if high > math.pi:
                        raise HandError("the half-cycle map does not settle")
            else:
                while low > 0 and gap(low) <= 0:
                    low, high = max(low - BRACKET, 0.0), low
            try:
                phase = brentq(gap, low, high, xtol=SETTLED * self.link.w0)
            except ValueError:
                raise HandError("the periodic state of the half cycle is not bracketed") from None
            result = results.get(phase) or self.half(phase, v, passive)
            if result is None:
                return None
            if abs(result["v_end"] - v) < 1e-4:
                return result
            v = result["v_end"]
        return result


@dataclass
class Link:
    f0: float
    l1: float
    q1: float
    rs: float
    l2: float
    q2: float
    kc: float
    rl: float
    cl: float
    load_current: float = 0.0

    @property
    def w0(self):
        return 2 * math.pi * self.f0

    @property
    def period(self):
        return 1 / self.f0

    @property
    def c2(self):
        return 1 / (self.w0 ** 2 * self.l2)

    def drive(self, fundamental, resistance, susceptance):
        """Source amplitude, and secondary and primary current amplitudes, for a fundamental across C2."""
        w = self.w0
        r1, r2 = w * self.l1 / self.q1, w * self.l2 / self.q2
        x2, xm = w * self.l2, w * self.kc * math.sqrt(self.l1 * self.l2)
        load = 1 / (1j * w * self.c2 + 1 / resistance + 1j * susceptance)
        secondary = fundamental / load
        primary = -secondary * (1j * x2 + r2 + load) / (1j * xm)
        source = primary * (self.rs + r1) + 1j * xm * secondary
        return abs(source), abs(secondary), abs(primary)


def link_of(entry):
    params = entry["params"]
    return Link(*(float(params[key]) for key in PARAMETERS))


def reverse_table(table, rp, width):
    """Excess over VREC of the PMOS and the open switch against their common current."""
    curve = table.curve("switch_n.reverse")
    span = np.linspace(0, devices.REVERSE_SPAN, len(curve))
    currents = curve * width
    keep = np.concatenate([[True], np.diff(currents) > 0])
    currents, span = currents[keep], span[keep]
    return list(currents), list(span + currents * rp)


def predict(sizes, table, entry, vdd, wiring=True, passive=False):
    """Every figure of step 1 at one corner and input."""
    link = link_of(entry)
    link.cl = table.load
    switch_n = sizes.device("rectifier", "XMN1")
    switch_p = sizes.device("rectifier", "XMP1")
    wiring = WIRING if wiring else NO_WIRING

    memo, comparators = {}, {}
    # Each search starts where the last one ended, so the same sizes give the same calls and figures.
    last = {"phase": 0.3, "ratio": 1.1}

    def settle(vrec, source, supply_current):
        key = (vrec, source, supply_current)
        if key not in memo:
            rp = devices.on_resistance(table, "switch_p", vrec) / switch_p.w
            rn = devices.on_resistance(table, "switch_n", vrec) / switch_n.w
            if not passive and vrec not in comparators:
                comparators[vrec] = Comparator(sizes, table, vrec, wiring)
            timing = None if passive else comparators[vrec]
            link.load_current = vrec / link.rl + supply_current
            conduction = Conduction(link, vrec, source, rp, rn, reverse_table(table, rp, switch_n.w), timing)
            result = conduction.settle(last["phase"], passive)
            if result is not None:
                last["phase"] = result["phase_end"]
            memo[key] = (result, rp, rn, timing, link.load_current)
        return memo[key]

    def charge_gap(vrec, source, supply_current):
        result, *_rest, load = settle(vrec, source, supply_current)
        if result is None:
            return -1.0
        return (result["forward"] - result["reverse"]) / (load * link.period / 2) - 1

    # the coil current that carries the load at a VREC
    def source_for(vrec, supply_current):
        floor = vrec * link.w0 * link.c2
        low = high = floor * last["ratio"]
        factor = 1.005
        while charge_gap(vrec, high, supply_current) < 0:
            low, high, factor = high, min(high * factor, floor * 3), factor * factor
            if low == floor * 3:
                raise HandError(f"{entry['name']} {vdd} V: no coil current carries the load at VREC {vrec:.3f} V")
        factor = 1.005
        while low == high or charge_gap(vrec, low, supply_current) > 0:
            low, high, factor = max(floor, low / factor), low, factor * factor
            if low == floor:
                break
        try:
            source = brentq(lambda trial: charge_gap(vrec, trial, supply_current), low, high, xtol=floor * 1e-6)
        except ValueError:
            raise HandError(f"{entry['name']} {vdd} V: the load charge is not bracketed at VREC {vrec:.3f} V") from None
        last["ratio"] = source / floor
        return source

    def peak_gap(vrec, supply_current):
        return settle(vrec, source_for(vrec, supply_current), supply_current)[0]["peak"] / vdd - 1

    # the passive bridge drops about two thresholds, the active one a few tenths of a volt
    supply_current = 0.0
    vrec, step = vdd - (1.0 if passive else 0.35), 0.02
    lines = {}
    for _ in range(4):
        low = high = vrec
        gap = peak_gap(vrec, supply_current)
        while (gap > 0) == (peak_gap(high, supply_current) > 0):
            if high in (0.5 * vdd, vdd):
                raise HandError(f"{entry['name']} {vdd} V: no VREC between {0.5 * vdd:.3g} and {vdd:.3g} V gives the input peak")
            low, high, step = high, min(max(high - step if gap > 0 else high + step, 0.5 * vdd), vdd), step * 2
        try:
            vrec = brentq(lambda x: peak_gap(x, supply_current), min(low, high), max(low, high), xtol=1e-4)
        except ValueError:
            raise HandError(f"{entry['name']} {vdd} V: the input peak is not bracketed near VREC {vrec:.3f} V") from None
        source = source_for(vrec, supply_current)
        result, rp, rn, timing, _load = settle(vrec, source, supply_current)
        misses = abs(charge_gap(vrec, source, supply_current)), abs(result["peak"] / vdd - 1)
        if max(misses) > TOLERANCE:
            raise HandError(f"{entry['name']} {vdd} V: no single-cycle operating point; the nearest, at VREC "
                            f"{vrec:.3f} V, misses the load charge by {100 * misses[0]:.1f} % and the input peak by "
                            f"{100 * misses[1]:.1f} %, as when the conduction alternates from one half cycle to the next")
        if passive:
            break
        on_time = result["open"] if result["open"] < math.inf else result["window"]
        fall = timing.output_fall(round(max(result["slew"], MINIMUM_RAMP), -6))
        lines = timing.supply(on_time, fall, link.f0)
        updated = sum(lines.values())
        if abs(updated - supply_current) < SUPPLY_SETTLED:
            break
        supply_current, step = updated, 0.005

    half_period = link.period / 2
    power_in = result["energy"] / half_period
    power_load = vrec * vrec / link.rl

    # Each terminal that falls from VREC to vss draws the charge of its capacitance to vrec back
    # through the vrec pin, the drain junction of its own PMOS in the well on vrec and the wiring.
    displaced = switch_p.w * devices.charge(table, "switch_p", vrec, "drain") + wiring["terminal"] * vrec
    fundamental, resistance = fundamental_of(result, link, source)
    drive, secondary, primary = link.drive(fundamental, resistance, 0.0)
    figures = {
        "vrec": vrec,
        "vcr": vrec / vdd,
        "pce_pct": 100 * power_load / power_in,
        "qrev_pct": 100 * (result["reverse"] + displaced) / (result["forward"] + displaced),
        "displaced_pc": 1e12 * displaced,
        "ibias_ua": 1e6 * sum(lines.values()),
        "ripple_mv": 1e3 * result["ripple"],
        "window_ns": 1e9 * result["window"],
        "slope_ma_ns": 1e-6 * result["slope"],
        "charge_pc": 1e12 * result["forward"],
        "slew_v_ns": 1e-9 * result["slew"],
        "rp_ohm": rp,
        "rn_ohm": rn,
        "source_ma": 1e3 * source,
        "drive_v": drive,
        "secondary_ma": 1e3 * secondary,
        "primary_ma": 1e3 * primary,
        "resistance_ohm": resistance,
        "conduction_mw": 1e3 * (power_in - vrec * link.load_current),
    }
    # late opening that passes back 5 % of the forward charge, half the slope times its square
    late = math.sqrt(2 * 0.05 * result["forward"] / result["slope"]) if result["slope"] > 0 else math.nan
    figures["late_allowed_ns"] = 1e9 * late
    if not passive:
        figures.update({
            "ton_lag_ns": 1e9 * result["lag"],
            "minimum_on_ns": 1e9 * timing.minimum_on,
            "turn_off_delay_ns": 1e9 * timing.turn_off_delay,
            "turn_off_mv": 1e3 * timing.turn_off_level,
            "turn_on_mv": 1e3 * timing.turn_on_level,
            "open_ns": 1e9 * result["open"],
            "bound_ns": 1e9 * (max(result["lag"], 0) + timing.minimum_on + timing.turn_off_delay),
            "bound_limit_ns": 1e9 * (result["window"] + late),
        })
        for name, value in lines.items():
            figures[f"line_{name.replace(' ', '_')}_ua"] = 1e6 * value
    return figures


def late_opening(sizes, table, figures, wiring=True):
    """First-order reverse charge of a block whose comparator opens late, at the operating point
    of figures: half the slope times the square of the time by which the turn-on lag, the minimum
    on-time and the turn-off delay pass the end of the window, over the forward charge."""
    timing = Comparator(sizes, table, figures["vrec"], WIRING if wiring else NO_WIRING)
    on = max(timing.lag(1e9 * figures["slew_v_ns"]), 0.0)
    late = max(0.0, on + timing.minimum_on + timing.turn_off_delay - 1e-9 * figures["window_ns"])
    reverse = 0.5 * 1e6 * figures["slope_ma_ns"] * late * late
    return {"late_ns": 1e9 * late, "turn_off_delay_ns": 1e9 * timing.turn_off_delay,
            "qrev_pct": 100 * reverse / (1e-12 * figures["charge_pc"])}


def fundamental_of(result, link, source):
    """Fundamental amplitude of v(ac1, ac2) and the block's resistance at f0. With the pulse near
    the crest the fundamental is close to the amplitude of the free swing on C2, and the block is
    taken as the resistance that draws the input power, with no susceptance of its own."""
    power = result["energy"] / (link.period / 2)
    fundamental = source / (link.w0 * link.c2)
    return fundamental, fundamental * fundamental / (2 * power)


def passive_headroom(sizes, table, entry, vdd):
    """VREC of the passive bridge at the input peak, and what it leaves over the thresholds of the
    bias diodes, the supply from which the bias and the comparators must start."""
    figures = predict(sizes, table, entry, vdd, passive=True)
    stack = 0.0
    for key in ("mirror_n", "mirror_p"):
        entry_size = sizes.data["rect_bias"][key]
        length = float(entry_size["l"])
        stack += devices.threshold(table, devices.unit_name(entry_size["device"], length), length)
    return figures["vrec"], figures["vrec"] - stack
