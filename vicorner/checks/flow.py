"""Yosys and OpenSTA on the written Liberty: a mapped shift register and its register-to-register report."""

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
VERILOG = ROOT / "synth" / "shift_register.v"
MAP_SCRIPT = ROOT / "synth" / "map.tcl"
STA_SCRIPT = ROOT / "sta" / "reg2reg.tcl"
TOOL_VARIABLES = {"yosys": "VICORNER_YOSYS", "sta": "VICORNER_STA"}
REGISTERS = 8
NUMBER = re.compile(r"-?\d+\.\d+")


class FlowError(RuntimeError):
    """A tool that is missing or failed, or output that does not read as expected."""


def tool(name):
    """The executable of yosys or sta; the environment may name another one."""
    wanted = os.environ.get(TOOL_VARIABLES[name], name)
    found = shutil.which(wanted)
    if not found:
        raise FlowError(f"{name}: '{wanted}' is not installed or not on PATH")
    return found


def run_tool(name, arguments, environment, log_path):
    command = [tool(name), *arguments]
    done = subprocess.run(command, env={**os.environ, **environment}, capture_output=True, text=True,
                          cwd=ROOT, check=False)
    text = done.stdout + done.stderr
    Path(log_path).write_text(text)
    problems = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or problems:
        detail = " | ".join(problems[-3:] or text.strip().splitlines()[-3:])
        raise FlowError(f"{name} exited with {done.returncode} ({log_path}): {detail}")
    return text


# mapping

@dataclass
class Mapping:
    design: str
    netlist: Path
    cells: dict             # cell type -> count


def synthesise(design, liberty, folder):
    """Map one design of synth/shift_register.v onto a Liberty file with dfflibmap."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise FlowError(f"no Liberty file {liberty}")
    netlist = folder / f"{design}.v"
    netlist_json = folder / f"{design}.json"
    for stale in (netlist, netlist_json):
        stale.unlink(missing_ok=True)
    environment = {"LIBERTY": str(liberty), "VERILOG": str(VERILOG), "TOP": design,
                   "NETLIST": str(netlist.resolve()), "JSON": str(netlist_json.resolve())}
    run_tool("yosys", ["-q", "-c", str(MAP_SCRIPT)], environment, folder / f"{design}.yosys.log")
    return Mapping(design, netlist, mapped_cells(netlist_json, design))


def mapped_cells(path, design):
    """Cell type counts of one module of a Yosys JSON netlist."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"Yosys wrote no netlist {path}")
    try:
        modules = json.loads(path.read_text())["modules"]
        cells = modules[design]["cells"]
        counts = {}
        for cell in cells.values():
            counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as exc:
        raise FlowError(f"{path}: no cells of module {design} ({type(exc).__name__}: {exc})") from exc
    return counts


def mapping_problems(counts, expected, registers=REGISTERS):
    """What keeps a mapped design from holding exactly `registers` cells of type `expected` and nothing else."""
    problems = []
    if counts.get(expected, 0) != registers:
        problems.append(f"{counts.get(expected, 0)} {expected} where {registers} registers were written")
    for kind, count in sorted(counts.items()):
        if kind == expected:
            continue
        what = "an unmapped Yosys cell" if kind.startswith("$") else "a cell other than the register"
        problems.append(f"{count} {kind}, {what}")
    return problems


# timing

@dataclass
class Row:
    values: dict            # column name -> number
    edge: str               # "rise", "fall" or ""
    text: str               # the description


@dataclass
class TimedPath:
    startpoint: str
    endpoint: str
    path_type: str          # max or min
    rows: list = field(default_factory=list)

    def described(self, text, after=0):
        for position, row in enumerate(self.rows[after:], after):
            if row.text == text:
                return position, row
        raise FlowError(f"path {self.startpoint} to {self.endpoint} ({self.path_type}) has no row '{text}'")

    def pin_row(self, pin, after=0):
        for position, row in enumerate(self.rows[after:], after):
            if row.text.split(" ")[0] == pin:
                return position, row
        raise FlowError(f"path {self.startpoint} to {self.endpoint} ({self.path_type}) has no row for {pin}")

    def time_of(self, text):
        return self.described(text)[1].values["Time"]

    @property
    def arrival(self):
        return self.time_of("data arrival time")

    @property
    def check(self):
        """The library setup or hold time as the report adds it to the required time."""
        name = "library setup time" if self.path_type == "max" else "library hold time"
        return self.described(name)[1].values["Delay"]

    @property
    def slack(self):
        for row in self.rows:
            if row.text.startswith("slack"):
                return row.values["Time"]
        raise FlowError(f"path {self.startpoint} to {self.endpoint} ({self.path_type}) has no slack")

    @property
    def capture_edge_time(self):
        """The capturing clock edge's time: the period for a setup check, zero for hold."""
        arrival_at, _ = self.described("data arrival time")
        _, row = self.described("clock clk (rise edge)", arrival_at)
        return row.values["Time"]

    @property
    def period(self):
        """The shortest period this setup path passes at: the period less the slack."""
        if self.path_type != "max":
            raise FlowError("only a setup path has a shortest period")
        return self.capture_edge_time - self.slack

    def data_row(self, pin):
        arrival_at, _ = self.described("data arrival time")
        position, row = self.pin_row(pin)
        if position > arrival_at:
            raise FlowError(f"{pin} lies after the data arrival time")
        return row

    def clock_row(self, pin):
        arrival_at, _ = self.described("data arrival time")
        return self.pin_row(pin, arrival_at)[1]


def columns_of(header):
    """Column names and the position each right-aligned column ends at."""
    found = {}
    for match in re.finditer(r"\S+", header):
        if match.group(0) == "Description":
            break
        found[match.end()] = match.group(0)
    if not found or "Time" not in found.values():
        raise FlowError(f"report header without columns: {header!r}")
    return found


def parse_row(line, columns):
    values = {}
    last = 0
    for match in NUMBER.finditer(line):
        if line[last:match.start()].strip():
            break
        if match.end() not in columns:
            raise FlowError(f"report row with a number under no column: {line!r}")
        values[columns[match.end()]] = float(match.group(0))
        last = match.end()
    rest = line[last:].strip()
    edge = ""
    if rest[:2] in ("^ ", "v "):
        edge = "rise" if rest[0] == "^" else "fall"
        rest = rest[2:].strip()
    if not values or not rest:
        raise FlowError(f"report row does not parse: {line!r}")
    return Row(values, edge, rest)


PATH_HEADS = {"Startpoint": "startpoint", "Endpoint": "endpoint", "Path Group": None, "Path Type": "path_type"}


def parse_report(text):
    """Every path of report_checks -format full_clock -fields {slew cap}; a line that does not parse fails."""
    paths = []
    current = None
    columns = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        head = re.match(r"^(Startpoint|Endpoint|Path Group|Path Type): (\S+)", stripped)
        if head:
            if head.group(1) == "Startpoint":
                current = TimedPath(head.group(2), "", "")
                paths.append(current)
                columns = None
            elif current is None:
                raise FlowError(f"report line before any Startpoint: {line!r}")
            elif PATH_HEADS[head.group(1)]:
                setattr(current, PATH_HEADS[head.group(1)], head.group(2))
            continue
        if stripped.startswith("launch ") and current is None:
            continue
        if current is None:
            raise FlowError(f"report line outside a path: {line!r}")
        if stripped.split()[-1] == "Description":
            columns = columns_of(line)
            continue
        if columns is None:
            raise FlowError(f"report row before the column header: {line!r}")
        current.rows.append(parse_row(line, columns))
    for path in paths:
        if path.path_type not in ("max", "min") or not path.endpoint:
            raise FlowError(f"path from {path.startpoint} has no endpoint or path type")
        # every path must carry its slack, arrival and library check rows
        path.slack, path.arrival, path.check
    if not paths:
        raise FlowError("the report holds no path")
    return paths


def time_register_path(liberty, netlist, design, net, clock_slew_ns, net_load_pf, period_ns, log_path):
    """OpenSTA's setup and hold paths through one register-to-register net, both data edges."""
    environment = {"LIBERTY": str(Path(liberty).resolve()), "NETLIST": str(Path(netlist).resolve()),
                   "TOP": design, "PERIOD": f"{period_ns:g}", "CLOCK_SLEW": f"{clock_slew_ns:g}",
                   "NET": net, "NET_LOAD": f"{net_load_pf:g}"}
    text = run_tool("sta", ["-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], environment, log_path)
    found = re.search(r"^launch (\S+) capture (\S+)$", text, re.MULTILINE)
    if not found:
        raise FlowError(f"OpenSTA did not name the registers of net {net} ({log_path})")
    paths = parse_report(text)
    if len(paths) != 4:
        raise FlowError(f"OpenSTA reported {len(paths)} paths through {net}, not 4 ({log_path})")
    return found.group(1), found.group(2), paths
