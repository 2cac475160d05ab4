from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ottsize import spice

# The sweep runs the gates from 0 to TOP volts in STEP steps, and the ramp of the charge run covers
# the same span in RAMP seconds, slowly enough that the gate current is the quasi-static Cgg dV/dt.
TOP = 3.6
STEP = 0.01
RAMP = 36e-9
LINEAR_VDS = 0.05
SATURATION_VDS = 1.0
REVERSE_SPAN = 1.8
# body-to-source voltages of the extra NMOS sweeps, for inputs whose source is a coil terminal and
# for the level shift that sits on the reference diode
BODY = (-1.0, -0.5, 0.25, 0.5)
# constant-current threshold, at this drain current times W/L
THRESHOLD_CURRENT = 1e-7

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Probe:
    """One device geometry to characterise: a switch at its own size, or a unit of 1 um width."""
    name: str
    device: str
    w: float
    l: float
    ng: int = 1


@dataclass
class Table:
    corner: str
    voltage: np.ndarray
    curves: dict = field(default_factory=dict)
    charge_voltage: np.ndarray = None
    charges: dict = field(default_factory=dict)
    resistor: float = None
    load: float = None

    def curve(self, name):
        if name not in self.curves:
            raise DeviceError(f"{self.corner}: no curve {name} in the device runs")
        return self.curves[name]

    def charge(self, name):
        if name not in self.charges:
            raise DeviceError(f"{self.corner}: no charge {name} in the device runs")
        return self.charges[name]


def probes(sizes):
    """The switches at their own geometry, and a unit of 1 um for every other MOS length used."""
    found = [
        Probe("switch_n", NMOS, *geometry(sizes.device("rectifier", "XMN1"))),
        Probe("switch_p", PMOS, *geometry(sizes.device("rectifier", "XMP1"))),
    ]
    lengths = sorted({(device.device, device.l) for device in sizes.devices if device.device in (NMOS, PMOS)})
    for device, length in lengths:
        found.append(Probe(unit_name(device, length), device, 1.0, length, 1))
    return found


# CL as the steady bench draws it, one square cap_cmim of 1.5 fF/um2 and 40 aF/um of edge at typical
def load_side(capacitance):
    area, edge = 1.5e-15, 40e-18
    return 1e-6 * ((16 * edge * edge + 4 * area * capacitance) ** 0.5 - 4 * edge) / (2 * area)


def geometry(device):
    return device.w, device.l, device.ng


def unit_name(device, length):
    return f"{'n' if device == NMOS else 'p'}{length:g}".replace(".", "u")


def deck(entry, sizes, probe_list):
    resistor = sizes.device("rect_bias", "XR1")
    lines = [
        f"* devices at {entry['name']}",
        spice.header(entry, TOP),
        f"vsweep sweep 0 dc 0 pwl(0 0 {RAMP:g} {TOP:g})",
        f"vtop top 0 {TOP:g}",
        f"bgate gp 0 v={TOP:g}-v(sweep)",
        f"vlinear_n dl 0 {LINEAR_VDS:g}",
        f"vlinear_p pl 0 {TOP - LINEAR_VDS:g}",
        f"vsaturated_n ds 0 {SATURATION_VDS:g}",
        f"vsaturated_p ps 0 {TOP - SATURATION_VDS:g}",
        f"breverse dr 0 v={-REVERSE_SPAN / TOP:g}*v(sweep)",
    ]
    lines += [f"vb{index} b{index} 0 {body:g}" for index, body in enumerate(BODY)]
    for probe in probe_list:
        size = f"w={probe.w:g}u l={probe.l:g}u ng={probe.ng}"
        k = probe.name
        if probe.device == NMOS:
            lines += [
                f"vsat_{k} ds d_sat_{k} 0",
                f"xsat_{k} d_sat_{k} sweep 0 0 {NMOS} {size}",
                f"vdio_{k} sweep d_dio_{k} 0",
                f"xdio_{k} d_dio_{k} d_dio_{k} 0 0 {NMOS} {size}",
                f"vgate_{k} sweep g_q_{k} 0",
                f"xgate_{k} 0 g_q_{k} 0 0 {NMOS} {size}",
                f"vdrain_{k} sweep d_q_{k} 0",
                f"xdrain_{k} d_q_{k} 0 0 0 {NMOS} {size}",
            ]
            for index, body in enumerate(BODY):
                lines += [
                    f"vbody{index}_{k} ds d_b{index}_{k} 0",
                    f"xbody{index}_{k} d_b{index}_{k} sweep 0 b{index} {NMOS} {size}",
                ]
            if k == "switch_n":
                lines += [
                    f"vlin_{k} dl d_lin_{k} 0",
                    f"xlin_{k} d_lin_{k} sweep 0 0 {NMOS} {size}",
                    f"vrev_{k} dr d_rev_{k} 0",
                    f"xrev_{k} d_rev_{k} 0 0 0 {NMOS} {size}",
                ]
        else:
            lines += [
                f"vsat_{k} top s_sat_{k} 0",
                f"xsat_{k} ps gp s_sat_{k} s_sat_{k} {PMOS} {size}",
                f"vdio_{k} top s_dio_{k} 0",
                f"xdio_{k} gp gp s_dio_{k} s_dio_{k} {PMOS} {size}",
                f"vgate_{k} gp g_q_{k} 0",
                f"xgate_{k} top g_q_{k} top top {PMOS} {size}",
                f"vdrain_{k} gp d_q_{k} 0",
                f"xdrain_{k} d_q_{k} top top top {PMOS} {size}",
            ]
            if k == "switch_p":
                lines += [
                    f"vlin_{k} top s_lin_{k} 0",
                    f"xlin_{k} pl gp s_lin_{k} s_lin_{k} {PMOS} {size}",
                ]
    side = load_side(entry["params"]["cl"])
    lines += [
        f"vload sweep c_in 0",
        f"xload c_in 0 cap_cmim w={side:.6g} l={side:.6g}",
        "vres sweep r_in 0",
        f"xres r_in 0 0 rppd w={resistor.w:g}e-6 l={resistor.l:g}e-6 b=0",
    ]

    direct, charge = columns(probe_list)
    lines += [
        ".options method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vsweep 0 {TOP:g} {STEP:g}",
        f"wrdata dc.txt {' '.join(direct)}",
        f"tran {RAMP / 3600:g} {RAMP:g} 0 {RAMP / 3600:g}",
        f"wrdata charge.txt {' '.join(charge)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def columns(probe_list):
    """Meter currents that the DC sweep and the charge ramp write, in their order."""
    direct = [name for p in probe_list for name in (f"i(vsat_{p.name})", f"i(vdio_{p.name})")]
    direct += [f"i(vbody{index}_{p.name})" for p in probe_list if p.device == NMOS for index in range(len(BODY))]
    direct += ["i(vlin_switch_n)", "i(vrev_switch_n)", "i(vlin_switch_p)", "i(vres)"]
    charge = [name for p in probe_list for name in (f"i(vgate_{p.name})", f"i(vdrain_{p.name})")]
    return direct, charge + ["i(vload)"]


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"device run wrote no {path.name} in {path.parent}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DeviceError(f"{path}: truncated, {len(lines)} lines")
    header = lines[0].split()
    if header[1:] != names:
        raise DeviceError(f"{path}: columns {header[1:]} are not {names}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise DeviceError(f"{path}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.isfinite(data).all():
        raise DeviceError(f"{path}: garbled table")
    return data


def parse(folder, corner_name, probe_list):
    folder = Path(folder)
    direct_names, charge_names = columns(probe_list)
    data = read_columns(folder / "dc.txt", direct_names)
    voltage = data[:, 0]
    expected = int(round(TOP / STEP)) + 1
    if len(voltage) != expected or abs(voltage[-1] - TOP) > 1e-6:
        raise DeviceError(f"{folder / 'dc.txt'}: sweep ends at {voltage[-1]:g} V after {len(voltage)} points")
    table = Table(corner_name, voltage)
    column = dict(zip(direct_names, data[:, 1:].T))
    width = {p.name: p.w for p in probe_list}

    # ammeter currents flow from their + node, so an NMOS drain meter reads the drain current
    # as positive and a PMOS source meter reads the source current as positive
    for p in probe_list:
        table.curves[f"{p.name}.saturation"] = column[f"i(vsat_{p.name})"] / p.w
        table.curves[f"{p.name}.diode"] = column[f"i(vdio_{p.name})"] / p.w
        if p.device == NMOS:
            for index, body in enumerate(BODY):
                table.curves[f"{p.name}.saturation@{body:g}"] = column[f"i(vbody{index}_{p.name})"] / p.w
    table.curves["switch_n.linear"] = column["i(vlin_switch_n)"] / width["switch_n"]
    table.curves["switch_n.reverse"] = -column["i(vrev_switch_n)"] / width["switch_n"]
    table.curves["switch_p.linear"] = column["i(vlin_switch_p)"] / width["switch_p"]
    current = column["i(vres)"]
    at_one = np.interp(1.0, voltage, current)
    if not at_one > 0:
        raise DeviceError(f"{corner_name}: the rppd segment carries no current at 1 V")
    table.resistor = 1.0 / at_one

    data = read_columns(folder / "charge.txt", charge_names)
    time = data[:, 0]
    if abs(time[-1] - RAMP) > RAMP * 1e-3:
        raise DeviceError(f"{folder / 'charge.txt'}: ramp ends at {time[-1]:g} s")
    ramp = TOP * time / RAMP
    grid = np.arange(0, TOP + STEP / 2, STEP)
    table.charge_voltage = grid
    column = dict(zip(charge_names, data[:, 1:].T))
    for p in probe_list:
        for kind, meter in (("gate", "vgate"), ("drain", "vdrain")):
            flow = column[f"i({meter}_{p.name})"]
            sign = 1 if p.device == NMOS else -1
            charge = np.concatenate([[0], np.cumsum(0.5 * (flow[1:] + flow[:-1]) * np.diff(time))])
            table.charges[f"{p.name}.{kind}"] = np.interp(grid, ramp, sign * charge) / p.w
    flow = column["i(vload)"]
    table.load = float(np.sum(0.5 * (flow[1:] + flow[:-1]) * np.diff(time))) / TOP
    if not table.load > 0:
        raise DeviceError(f"{corner_name}: the load capacitor takes no charge")
    return table


def run(entry, sizes, folder, timeout=600):
    """Characterises the block's devices at one corner in its own folder with one ngspice thread."""
    probe_list = probes(sizes)
    try:
        spice.batch(folder, "devices.sp", deck(entry, sizes, probe_list), timeout)
    except spice.SpiceError as error:
        raise DeviceError(str(error)) from None
    return parse(folder, entry["name"], probe_list)


def threshold(table, probe, length):
    """Gate voltage where the saturated unit carries THRESHOLD_CURRENT times W/L."""
    current = table.curve(f"{probe}.saturation")
    level = THRESHOLD_CURRENT / length
    return crossing(table.voltage, current, level, f"{table.corner} {probe}")


def crossing(voltage, current, level, where):
    above = np.flatnonzero(current >= level)
    if len(above) == 0 or above[0] == 0:
        raise DeviceError(f"{where}: the current never crosses {level:.3g} A inside the sweep")
    k = above[0]
    return float(np.interp(np.log(level), np.log(np.clip(current[k - 1:k + 1], 1e-30, None)), voltage[k - 1:k + 1]))


def saturation(table, probe, body):
    """Saturated current per um at a body-to-source voltage, interpolated in log current between the
    swept body voltages, and never past them."""
    if body == 0:
        return table.curve(f"{probe}.saturation")
    levels = sorted(BODY + (0.0,))
    if not levels[0] <= body <= levels[-1]:
        raise DeviceError(f"{table.corner} {probe}: body at {body:.3g} V lies outside the swept {levels[0]} to {levels[-1]} V")
    curves = [table.curve(f"{probe}.saturation" + ("" if level == 0 else f"@{level:g}")) for level in levels]
    upper = next(k for k in range(1, len(levels)) if body <= levels[k])
    share = (body - levels[upper - 1]) / (levels[upper] - levels[upper - 1])
    low, high = (np.log(np.clip(curve, 1e-30, None)) for curve in (curves[upper - 1], curves[upper]))
    return np.exp(low + share * (high - low))


def gate_voltage(table, probe, current_per_width, kind="saturation", body=0.0):
    """Gate voltage at which the unit carries the given current per um, inside the sweep only."""
    curve = saturation(table, probe, body) if kind == "saturation" else table.curve(f"{probe}.{kind}")
    if not curve[0] < current_per_width <= curve[-1]:
        raise DeviceError(f"{table.corner} {probe}: {current_per_width:.3g} A/um lies outside the swept "
                          f"{curve[0]:.3g} to {curve[-1]:.3g} A/um")
    return crossing(table.voltage, curve, current_per_width, f"{table.corner} {probe}")


def current(table, probe, voltage, kind="saturation", body=0.0):
    if not 0 <= voltage <= TOP:
        raise DeviceError(f"{table.corner} {probe}: {voltage:.3g} V lies outside the sweep 0 to {TOP} V")
    curve = saturation(table, probe, body) if kind == "saturation" else table.curve(f"{probe}.{kind}")
    return float(np.interp(voltage, table.voltage, curve))


def charge(table, probe, voltage, kind="gate"):
    if not 0 <= voltage <= TOP:
        raise DeviceError(f"{table.corner} {probe}: {voltage:.3g} V lies outside the ramp 0 to {TOP} V")
    return float(np.interp(voltage, table.charge_voltage, table.charge(f"{probe}.{kind}")))


def on_resistance(table, switch, voltage):
    """Resistance times width, in Ohm um, of a switch with the given gate drive and 50 mV across it."""
    flow = current(table, switch, voltage, "linear")
    if not flow > 0:
        raise DeviceError(f"{table.corner} {switch}: no channel at {voltage:.3g} V")
    return LINEAR_VDS / flow
