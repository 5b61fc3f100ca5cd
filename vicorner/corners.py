"""Operating corners: a corner parsed once from its name into the object every stage takes."""

import dataclasses
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
# a corner outside this range is still characterised, and marked as extrapolation
TEMPERATURE_RANGE_C = (-40.0, 125.0)
LIMITS = Path("signoff") / "vicorner.limits.toml"


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    """A process, supply and temperature, and the shipped corner whose kit grid and header it takes.

    kit_corner is the corner itself where the kit ships it. Printed, a
    corner is its name.
    """
    name: str
    process: str
    vdd: float
    temp: float
    shipped: bool
    extrapolated: bool
    kit_corner: str

    def __str__(self):
        return self.name

    @classmethod
    def named(cls, name, root=ROOT):
        """The corner of a name such as ss_n40C_1v60, checked against the locked limits file where it lists the name."""
        process, temp, vdd = split_name(name)
        lock = Path(root) / LIMITS
        entry = locked(root).get(name) if lock.is_file() else None
        if entry is not None:
            for key, value in (("process", process), ("vdd", vdd), ("temp", temp)):
                if entry.get(key) != value:
                    raise CornerError(f"{lock}: corner {name} gives {key} = {entry.get(key)!r}, "
                                      f"its name says {value!r}")
        shipped = (kit.lib_folder() / f"{kit.LIBRARY}__{name}.lib").is_file()
        chosen = name if shipped else nearest_shipped(name, kit.shipped_corners())
        return cls(name, process, vdd, temp, shipped, extrapolated(temp), chosen)

    @property
    def note(self):
        return extrapolation_note(self.temp)

    def kit_liberty(self):
        """The kit file that gives the corner its index values, loads and degradation fraction."""
        return kit.liberty_path(self.kit_corner)

    def header(self):
        """The kit header of the corner, or the nearest shipped corner's with this corner's conditions."""
        if self.shipped:
            return kit.read_header(kit.liberty_path(self.name))
        reference = kit.read_header(self.kit_liberty())
        reference_vdd = reference.operating["voltage"]
        operating = {**reference.operating, "name": self.name, "voltage": self.vdd, "temperature": self.temp}
        voltage_map = {name: self.vdd if value == reference_vdd else value
                       for name, value in reference.voltage_map.items()}
        nominal = {**reference.nominal, "nom_temperature": self.temp, "nom_voltage": self.vdd}
        return dataclasses.replace(reference, operating=operating, voltage_map=voltage_map, nominal=nominal)


def split_name(name):
    """(process, temperature C, vdd V) from a name such as ss_n40C_1v60."""
    match = kit.CORNER_NAME.match(name)
    if not match:
        raise CornerError(f"corner name '{name}' is not of the form pp_TTTC_VvVV")
    temp = match["temp"]
    temp = -float(temp[1:]) if temp.startswith("n") else float(temp)
    volts, hundredths = match["vdd"].split("v")
    return match["process"], temp, float(f"{volts}.{hundredths}")


def extrapolated(temp):
    low, high = TEMPERATURE_RANGE_C
    return temp < low or temp > high


def extrapolation_note(temp):
    """The sentence a report or Liberty comment carries for an extrapolated temperature, else None."""
    if not extrapolated(temp):
        return None
    low, high = TEMPERATURE_RANGE_C
    return f"extrapolation: {temp:g} C lies outside {low:g} to {high:g} C"


def nearest_shipped(corner, shipped_list):
    """The shipped corner of the same process nearest in supply, then in temperature.

    A corner the kit does not ship takes its index values, loads, thresholds
    and degradation fraction from it, so ss_125C_1v60 is gridded to 5 ns
    slews as the kit's ss_100C_1v60 is.
    """
    process, temp, vdd = split_name(corner)
    same = [entry for entry in shipped_list if entry["process"] == process]
    if not same:
        raise CornerError(f"{corner}: the kit ships no {process} corner to take index values from")
    chosen = min(same, key=lambda entry: (round(abs(entry["vdd"] - vdd), 6), abs(entry["temp"] - temp),
                                          entry["temp"], entry["name"]))
    return chosen["name"]


def read_limits(root=ROOT, what="the corners"):
    """The locked limits file as a table."""
    path = Path(root) / LIMITS
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise CornerError(f"cannot read {what} of {path}: {exc}") from exc


def locked(root=ROOT):
    """The [[corner]] tables of the locked limits file by name, in its order."""
    path = Path(root) / LIMITS
    data = read_limits(root)
    found = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        if not isinstance(name, str):
            raise CornerError(f"{path}: a [[corner]] has no name")
        found[name] = entry
    return found


def project_corners(root=ROOT):
    """The specification's corners from the locked limits file, in its order."""
    names = list(locked(root))
    if not names:
        raise CornerError(f"{Path(root) / LIMITS} names no corner")
    return [Corner.named(name, root) for name in names]


# paths.py hashes its own bytes into the key of every path run, so it keeps asking these by name

def header(name):
    return Corner.named(name).header()


def kit_liberty(name):
    return Corner.named(name).kit_liberty()
