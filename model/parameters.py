import dataclasses
import math
import re
import tomllib
from pathlib import Path

DEFAULT = Path(__file__).with_name("parameters.toml")
CHANNELS = 3
ARRAYS = ("up", "down")
PHASES = ("msb", "lsb0", "lsb31")


class ParameterError(ValueError):
    pass


# SCHEMA
# section, key, lowest, highest; skew_ps holds one value a channel
SCHEMA = (
    ("references", "vref1_v", 0.5, 1.8),
    ("references", "vref2_v", 0.05, 0.9),
    ("references", "sample_rate_hz", 1e6, 1e9),
    ("references", "temperature_c", -60.0, 150.0),
    ("capacitors", "unit_ff", 1.0, 100.0),
    ("capacitors", "unit_mismatch_pct", 0.0, 5.0),
    ("stage1", "port_gain", 0.05, 1.0),
    ("stage2", "port_capacitance_ff", 0.0, 10000.0),
    ("comparator", "threshold_msb_mv", -50.0, 50.0),
    ("comparator", "threshold_lsb0_mv", -50.0, 50.0),
    ("comparator", "threshold_lsb31_mv", -50.0, 50.0),
    ("comparator", "offset_sigma_mv", 0.0, 20.0),
    ("comparator", "shift_sigma_mv", 0.0, 20.0),
    ("comparator", "noise_mv", 0.0, 10.0),
    ("sampling", "aperture_ns", 0.0, 5.0),
    ("sampling", "skew_ps", -100.0, 100.0),
)
LISTS = {"skew_ps": CHANNELS}
GAIN_PCT = (-20.0, 20.0)
THRESHOLD_MV = (-50.0, 50.0)


def number(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: expected a number, found {value!r}")
    value = float(value)
    if not math.isfinite(value) or not low <= value <= high:
        raise ParameterError(f"{name}: {value:g} is outside {low:g} to {high:g}")
    return value


def numbers(name, value, count, low, high):
    if not isinstance(value, (list, tuple)) or len(value) != count:
        raise ParameterError(f"{name}: expected a list of {count} numbers, found {value!r}")
    return tuple(number(f"{name}[{index}]", item, low, high) for index, item in enumerate(value))


def table(name, value, keys, low, high):
    """A mapping with exactly the given keys, each a number in range."""
    if not isinstance(value, dict):
        raise ParameterError(f"{name}: expected a table of {', '.join(keys)}, found {value!r}")
    for key in value:
        if key not in keys:
            raise ParameterError(f"{name}.{key}: unknown key")
    for key in keys:
        if key not in value:
            raise ParameterError(f"{name}.{key}: missing")
    return {key: number(f"{name}.{key}", value[key], low, high) for key in keys}


@dataclasses.dataclass(frozen=True)
class Parameters:
    vref1_v: float
    vref2_v: float
    sample_rate_hz: float
    temperature_c: float
    unit_ff: float
    unit_mismatch_pct: float
    port_gain: float
    port_capacitance_ff: float
    threshold_msb_mv: float
    threshold_lsb0_mv: float
    threshold_lsb31_mv: float
    offset_sigma_mv: float
    shift_sigma_mv: float
    noise_mv: float
    aperture_ns: float
    skew_ps: tuple
    stage2_gain_pct: dict = None           # measured a2/a1 - 1 of each array, replaces port_capacitance_ff
    channel_thresholds_mv: tuple = (None,) * CHANNELS   # measured thresholds that no draw replaces

    @property
    def lsb_v(self):
        return self.vref1_v / 128

    @property
    def nominal_thresholds_mv(self):
        return {"msb": self.threshold_msb_mv, "lsb0": self.threshold_lsb0_mv, "lsb31": self.threshold_lsb31_mv}

    def with_measured(self, channel=None, thresholds_mv=None, port_gain=None, stage2_gain_pct=None,
                      aperture_ns=None, skew_ps=None):
        """Figures from block simulations. Thresholds belong to one channel. Port gain and stage-2 gain are taken
        for every channel, because they differ between channels only by the unit mismatch that the draws carry."""
        changes = {}
        if thresholds_mv is not None:
            if isinstance(channel, bool) or not hasattr(channel, "__index__") or not 0 <= channel < CHANNELS:
                raise ParameterError(f"channel: expected 0 to {CHANNELS - 1} with thresholds_mv, found {channel!r}")
            channel = channel.__index__()
            fixed = list(self.channel_thresholds_mv)
            fixed[channel] = table("thresholds_mv", thresholds_mv, PHASES, *THRESHOLD_MV)
            changes["channel_thresholds_mv"] = tuple(fixed)
        elif channel is not None:
            raise ParameterError("channel: given without thresholds_mv")
        if port_gain is not None:
            changes["port_gain"] = number("port_gain", port_gain, 0.05, 1.0)
        if stage2_gain_pct is not None:
            changes["stage2_gain_pct"] = table("stage2_gain_pct", stage2_gain_pct, ARRAYS, *GAIN_PCT)
        if aperture_ns is not None:
            changes["aperture_ns"] = number("aperture_ns", aperture_ns, 0.0, 5.0)
        if skew_ps is not None:
            changes["skew_ps"] = numbers("skew_ps", skew_ps, CHANNELS, -100.0, 100.0)
        measured = dataclasses.replace(self, **changes)
        if measured.stage2_gain_pct is not None:
            for name, value in measured.stage2_gain_pct.items():
                if measured.port_gain * (1 + value / 100) >= 1:
                    raise ParameterError(f"stage2_gain_pct.{name}: {value:g} % on port gain "
                                         f"{measured.port_gain:g} is not a capacitive divider")
        return measured


def garbled_key(text, line):
    """Section and key of the line a TOML error points at."""
    section, key = "", ""
    for index, content in enumerate(text.splitlines()[:line], start=1):
        content = content.split("#", 1)[0].strip()
        header = re.match(r"\[([^\]]*)\]?", content)
        if header:
            section, key = header.group(1).strip(), ""
        if index == line:
            key = content.split("=", 1)[0].strip() if "=" in content else content
    return ".".join(item for item in (section, key) if item) or f"line {line}"


def load(path=DEFAULT):
    path = Path(path)
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        found = re.search(r"line (\d+)", str(error))
        where = garbled_key(text, int(found.group(1))) if found else "file"
        raise ParameterError(f"{path}: {where}: cannot be read ({error})") from None

    known = {}
    for section, key, _, _ in SCHEMA:
        known.setdefault(section, set()).add(key)
    for section, content in data.items():
        if section not in known:
            raise ParameterError(f"{path}: {section}: unknown section")
        if not isinstance(content, dict):
            raise ParameterError(f"{path}: {section}: expected a table")
        for key in content:
            if key not in known[section]:
                raise ParameterError(f"{path}: {section}.{key}: unknown key")

    values = {}
    for section, key, low, high in SCHEMA:
        name = f"{section}.{key}"
        if key not in data.get(section, {}):
            raise ParameterError(f"{path}: {name}: missing")
        value = data[section][key]
        try:
            values[key] = numbers(name, value, LISTS[key], low, high) if key in LISTS else number(name, value, low, high)
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None
    return Parameters(**values)
