"""Operating corners: the kit's shipped list beside the project's, extrapolation, and the worst corner of an arc."""

import dataclasses
import tomllib
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
# a corner outside this range is still characterised, and marked as extrapolation
TEMPERATURE_RANGE_C = (-40.0, 125.0)
LIMITS = Path("signoff") / "vicorner.limits.toml"


class CornerError(RuntimeError):
    pass


def extrapolated(temp):
    low, high = TEMPERATURE_RANGE_C
    return temp < low or temp > high


def extrapolation_note(temp):
    """The sentence a report or Liberty comment carries for an extrapolated temperature, else None."""
    if not extrapolated(temp):
        return None
    low, high = TEMPERATURE_RANGE_C
    return f"extrapolation: {temp:g} C lies outside {low:g} to {high:g} C"


def shipped(corner):
    """True when the kit ships a Liberty file of the corner."""
    kit.parse_corner_name(corner)
    return (kit.lib_folder() / f"{kit.LIBRARY}__{corner}.lib").is_file()


def nearest_shipped(corner, shipped_list):
    """The shipped corner of the same process nearest in supply, then in temperature.

    A corner the kit does not ship takes its index values, loads, thresholds
    and degradation fraction from it, so ss_125C_1v60 is gridded to 5 ns
    slews as the kit's ss_100C_1v60 is.
    """
    process, temp, vdd = kit.parse_corner_name(corner)
    same = [entry for entry in shipped_list if entry["process"] == process]
    if not same:
        raise CornerError(f"{corner}: the kit ships no {process} corner to take index values from")
    chosen = min(same, key=lambda entry: (round(abs(entry["vdd"] - vdd), 6), abs(entry["temp"] - temp),
                                          entry["temp"], entry["name"]))
    return chosen["name"]


def kit_corner(corner):
    """The corner itself where the kit ships it, else the nearest shipped one."""
    if shipped(corner):
        return corner
    return nearest_shipped(corner, kit.shipped_corners())


def kit_liberty(corner):
    """The kit file that gives the corner its index values, loads and degradation fraction."""
    return kit.liberty_path(kit_corner(corner))


def header(corner):
    """The kit header of the corner, or the nearest shipped corner's with this corner's conditions."""
    if shipped(corner):
        return kit.read_header(kit.liberty_path(corner))
    process, temp, vdd = kit.parse_corner_name(corner)
    reference = kit.read_header(kit_liberty(corner))
    reference_vdd = reference.operating["voltage"]
    operating = {**reference.operating, "name": corner, "voltage": vdd, "temperature": temp}
    voltage_map = {name: vdd if value == reference_vdd else value for name, value in reference.voltage_map.items()}
    nominal = {**reference.nominal, "nom_temperature": temp, "nom_voltage": vdd}
    return dataclasses.replace(reference, operating=operating, voltage_map=voltage_map, nominal=nominal)


def project_corners(root=ROOT):
    """The specification's corners from the locked limits file, in its order."""
    path = Path(root) / LIMITS
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise CornerError(f"cannot read the corners of {path}: {exc}") from exc
    found = []
    for entry in data.get("corner", []):
        name = entry.get("name")
        if not isinstance(name, str):
            raise CornerError(f"{path}: a [[corner]] has no name")
        process, temp, vdd = kit.parse_corner_name(name)
        for key, value in (("process", process), ("vdd", vdd), ("temp", temp)):
            if entry.get(key) != value:
                raise CornerError(f"{path}: corner {name} gives {key} = {entry.get(key)!r}, its name says {value!r}")
        found.append(name)
    if not found:
        raise CornerError(f"{path} names no corner")
    return found


def listing(project, shipped_list):
    """One row a corner: the kit's shipped ones and the project's, each with its standing.

    project is a list of corner names and shipped_list the kit's rows (name,
    process, vdd, temp).
    """
    rows = {}
    for entry in shipped_list:
        rows[entry["name"]] = {"name": entry["name"], "process": entry["process"], "vdd": entry["vdd"],
                               "temp": entry["temp"], "shipped": True, "project": False}
    for name in project:
        process, temp, vdd = kit.parse_corner_name(name)
        row = rows.setdefault(name, {"name": name, "process": process, "vdd": vdd, "temp": temp,
                                     "shipped": False, "project": False})
        row["project"] = True
    for row in rows.values():
        row["extrapolated"] = extrapolated(row["temp"])
        if row["shipped"]:
            row["standing"] = "shipped"
        else:
            row["standing"] = "extrapolated" if row["extrapolated"] else "new"
    return sorted(rows.values(), key=lambda row: (not row["project"], row["process"], row["vdd"], row["temp"]))


def worst(values):
    """(corner, value) of the greatest value, the first corner winning a tie.

    values is a list of (corner, value) pairs. A greater setup or hold is the
    more constraining one, so the greatest is the worst.
    """
    if not values:
        raise CornerError("no corner to choose from")
    chosen = values[0]
    for corner, value in values[1:]:
        if value is None or chosen[1] is None:
            raise CornerError(f"no value at {corner if value is None else chosen[0]}")
        if value > chosen[1]:
            chosen = (corner, value)
    if chosen[1] is None:
        raise CornerError(f"no value at {chosen[0]}")
    return chosen


def worst_arcs(tables):
    """The worst setup and the worst hold of every arc over the corners.

    tables maps each corner to its constraint tables {(cell, pin, related,
    timing_type, table): kit.Table}. Grids differ between corners, so an arc
    is compared at the slew pairs that every corner's table holds. The result
    maps each table key to a dict with the worst corner and
    value of the whole arc, the slews where it occurs, the corners found worst
    at any common point and the corners that lack the arc.
    """
    if len(tables) < 2:
        raise CornerError("a worst corner needs at least two corners")
    keys = set()
    for found in tables.values():
        keys.update(key for key in found if key[3].split("_")[0] in ("setup", "hold"))
    result = {}
    for key in sorted(keys):
        present = {corner: found[key] for corner, found in tables.items() if key in found}
        missing = [corner for corner in tables if corner not in present]
        entry = {"missing": missing, "corner": None, "value_ns": None, "slews_ns": None, "worst_at": []}
        result[key] = entry
        if len(present) < 2:
            continue
        common_1 = sorted(set.intersection(*(set(table.index_1) for table in present.values())))
        common_2 = sorted(set.intersection(*(set(table.index_2) for table in present.values())))
        if not common_1 or not common_2:
            raise CornerError(f"{'/'.join(key)}: the corners' grids share no slew pair")
        best = None
        worst_at = []
        for clock in common_1:
            for data in common_2:
                pairs = [(corner, table.values[table.index_1.index(clock)][table.index_2.index(data)])
                         for corner, table in present.items()]
                corner, value = worst(pairs)
                if corner not in worst_at:
                    worst_at.append(corner)
                if best is None or value > best[1]:
                    best = (corner, value, (clock, data))
        entry.update(corner=best[0], value_ns=best[1], slews_ns=best[2], worst_at=worst_at)
    return result
