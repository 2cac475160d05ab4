from dataclasses import dataclass

from ottsize.files import read_toml

MOS_LENGTH = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}
FINGER_WIDTH = (0.3, 10.0)
RPPD_WIDTH_MIN = 0.5

# instances of each sizes key, as named in the schematics and drawn by the layout generator
INSTANCES = {
    "rectifier": {
        "switch_p": ["XMP1", "XMP2"],
        "switch_n": ["XMN1", "XMN2"],
        "hold": ["XMH1", "XMH2"],
    },
    "rect_cmp": {
        "mirror": ["XMP1"],
        "level_shift": ["XMN6"],
        "turn_on": ["XMN7"],
        "hold_enable": ["XMN8"],
        "arm_enable": ["XMN9"],
        "inverter1_p": ["XMP3"],
        "inverter1_n": ["XMN3"],
        "inverter2_p": ["XMP4"],
        "inverter2_n": ["XMN4"],
        "driver_p": ["XMP5"],
        "driver_n": ["XMN5"],
        "timer_p": ["XMP6"],
        "timer_n": ["XMN10"],
        "timer_cap": ["XMN11"],
        "arm_set": ["XMN12"],
        "arm_reset": ["XMN13"],
        "latch_p": ["XMP7", "XMP8"],
        "latch_n": ["XMN14", "XMN15"],
        "reference_cap": ["XMN16"],
        "shift_cap": ["XMN17"],
    },
    "rect_bias": {
        "mirror_p": ["XMP1", "XMP2"],
        "mirror_n": ["XMN1"],
        "degenerated_n": ["XMN2"],
        "startup_kick": ["XMS1"],
        "startup_release": ["XMS2"],
    },
}


class SizesError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    device: str
    w: float
    l: float
    ng: int = 1
    b: int = 0

    @property
    def finger_width(self):
        return self.w / self.ng

    def spice_sizes(self):
        if self.device == "rppd":
            return f"w={fmt(self.w)}u l={fmt(self.l)}u b={self.b}"
        return f"w={fmt(self.w)}u l={fmt(self.l)}u ng={self.ng}"


def fmt(value):
    return f"{value:.6g}"


def load(path):
    return Sizes(read_toml(path, SizesError, "sizes file"), str(path))


class Sizes:
    def __init__(self, data, origin="sizes"):
        self.origin = origin
        self.data = data
        self.source = self._text(data, "source")
        self.devices = self._devices()

    def _entry(self, cell, key):
        table = self.data.get(cell)
        if not isinstance(table, dict):
            raise SizesError(f"{self.origin}: missing table [{cell}]")
        if key not in table:
            raise SizesError(f"{self.origin}: missing key {cell}.{key}")
        return table[key]

    def _text(self, data, key):
        value = data.get(key)
        if not isinstance(value, str) or not value.strip():
            raise SizesError(f"{self.origin}: missing key {key} (where the sizes came from)")
        return value

    def _number(self, where, entry, key, kind=float):
        if key not in entry:
            raise SizesError(f"{self.origin}: missing key {where}.{key}")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizesError(f"{self.origin}: {where}.{key} is not a number: {value!r}")
        if kind is int:
            if int(value) != value:
                raise SizesError(f"{self.origin}: {where}.{key} is not a whole number: {value!r}")
            value = int(value)
        if value <= 0 and not (key == "b" and value == 0):
            raise SizesError(f"{self.origin}: {where}.{key} must be positive: {value!r}")
        return kind(value)

    def _mos(self, cell, key, count=1):
        where = f"{cell}.{key}"
        entry = self._entry(cell, key)
        if not isinstance(entry, dict):
            raise SizesError(f"{self.origin}: {where} is not a table")
        device = entry.get("device")
        if device not in MOS_LENGTH:
            raise SizesError(f"{self.origin}: {where}.device must be one of {sorted(MOS_LENGTH)}: {device!r}")
        w = self._number(where, entry, "w")
        l = self._number(where, entry, "l")
        ng = self._number(where, entry, "ng", int)
        low, high = MOS_LENGTH[device]
        if not low <= l <= high:
            raise SizesError(f"{self.origin}: {where}.l = {l} um is outside the {device} model range {low} to {high} um")
        finger = w / ng
        if not FINGER_WIDTH[0] - 1e-9 <= finger <= FINGER_WIDTH[1] + 1e-9:
            raise SizesError(
                f"{self.origin}: {where} finger width w/ng = {finger:.4g} um is outside the model range "
                f"{FINGER_WIDTH[0]} to {FINGER_WIDTH[1]} um")
        return entry, device, w * count, l, ng * count

    def _devices(self):
        devices = []
        for cell, keys in INSTANCES.items():
            for key, names in keys.items():
                _, device, w, l, ng = self._mos(cell, key)
                devices += [Device(cell, name, device, w, l, ng) for name in names]

        comparator = self.data.get("rect_cmp", {})
        self.mirror_units = self._number("rect_cmp", comparator, "mirror_units", int)
        self.diode_units = self._number("rect_cmp", comparator, "diode_units", int)
        self.input_units = self._number("rect_cmp", comparator, "input_units", int)
        self.offset_ratio = self.mirror_units * self.diode_units / self.input_units
        _, device, w, l, ng = self._mos("rect_cmp", "mirror", self.mirror_units)
        devices.append(Device("rect_cmp", "XMP2", device, w, l, ng))
        _, device, w, l, ng = self._mos("rect_cmp", "pair", self.diode_units)
        devices.append(Device("rect_cmp", "XMN1", device, w, l, ng))
        _, device, w, l, ng = self._mos("rect_cmp", "pair", self.input_units)
        devices.append(Device("rect_cmp", "XMN2", device, w, l, ng))

        entry, device, w, l, ng = self._mos("rect_bias", "startup_pullup")
        stack = self._number("rect_bias.startup_pullup", entry, "stack", int)
        devices += [Device("rect_bias", f"XMS{3 + index}", device, w, l, ng) for index in range(stack)]

        where = "rect_bias.resistor"
        entry = self._entry("rect_bias", "resistor")
        if not isinstance(entry, dict) or entry.get("device") != "rppd":
            raise SizesError(f"{self.origin}: {where}.device must be rppd")
        w = self._number(where, entry, "w")
        l = self._number(where, entry, "l")
        segments = self._number(where, entry, "segments", int)
        b = self._number(where, entry, "b", int)
        if w < RPPD_WIDTH_MIN:
            raise SizesError(f"{self.origin}: {where}.w = {w} um is below the rppd minimum of {RPPD_WIDTH_MIN} um")
        if b != 0:
            raise SizesError(f"{self.origin}: {where}.b must be 0, one straight bar per segment")
        devices += [Device("rect_bias", f"XR{1 + index}", "rppd", w, l, 1, b) for index in range(segments)]
        return devices

    def cell(self, name):
        return [device for device in self.devices if device.cell == name]

    def device(self, cell, name):
        for device in self.devices:
            if device.cell == cell and device.name == name:
                return device
        raise SizesError(f"{self.origin}: no device {cell}.{name}")
