"""The vicorner command."""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CELLS = ("sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dlxtp_1")
DEFAULT_CORNER = "tt_025C_1v80"


def cell_names(values):
    names = []
    for value in values or DEFAULT_CELLS:
        names.append(value if value.startswith("sky130_fd_sc_hd__") else f"sky130_fd_sc_hd__{value}")
    return names


def command_kit(args):
    from . import kit
    header = kit.read_header(kit.liberty_path(args.corner))
    corners = kit.shipped_corners()
    data = {
        "liberty": header.path,
        "units": header.units,
        "thresholds": header.thresholds,
        "templates": header.templates,
        "operating_conditions": header.operating,
        "voltage_map": header.voltage_map,
        "shipped_corners": corners,
    }
    out = ROOT / "build" / "kit.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1))
    print(f"kit Liberty  {Path(header.path).name}")
    for name, value in header.units.items():
        print(f"  {name:26s} {value}")
    for name, value in header.thresholds.items():
        print(f"  {name:32s} {value:g}")
    for name, value in header.templates.items():
        print(f"  template {name:20s} {' x '.join(map(str, value['sizes']))}  ({', '.join(value['variables'])})")
    print("shipped corners")
    for corner in corners:
        print(f"  {corner['name']:16s} {corner['process']}  {corner['vdd']:.2f} V  {corner['temp']:g} C")
    print(f"wrote {out.relative_to(ROOT)}")
    return 0


def command_netlist(args):
    from . import netlist
    for name in cell_names(args.cells):
        print(netlist.build(name, args.view))
    return 0


def command_characterise(args):
    from . import characterise

    def progress(outcome):
        failed = sum(1 for error in outcome.errors if error)
        print(f"  w{outcome.worker:02d} {outcome.item.name:60s} {outcome.transients:4d} runs "
              f"{outcome.hits:4d} cached {outcome.seconds:6.1f} s" + (f"  {failed} FAILED" if failed else ""),
              flush=True)

    data, path = characterise.characterise(args.corner, cell_names(args.cells), args.view, args.jobs,
                                           progress=progress)
    stats = data["stats"]
    print(f"wrote {path.relative_to(ROOT)}: {stats['transients']} transients, {stats['hits']} cached, "
          f"{stats['wall_seconds']:.0f} s on {args.jobs} workers")
    for failure in data["failures"]:
        print(f"  failed {failure['item']}: {failure['reason']}")
    return 0


def command_liberty(args):
    from . import liberty
    path, left_out = liberty.write_corner(args.corner, args.view)
    print(f"wrote {path.relative_to(ROOT)}")
    for name, reason in left_out:
        print(f"  left out {name}: {reason}")
    return 0


def command_pending(args):
    from . import pending
    rows = pending.read()
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:42s} {reason}")
    waived = pending.waived_gates(rows)
    for key, _ in waived:
        print(f"error: {key} waives an accuracy gate")
    return 1 if waived else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vicorner")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("kit", help="print the kit's header figures and shipped corners")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.set_defaults(func=command_kit)

    sub = commands.add_parser("netlist", help="write build/netlists/VIEW/CELL.spice")
    sub.add_argument("cells", nargs="*")
    sub.add_argument("--view", default="extracted", choices=("extracted", "plain"))
    sub.set_defaults(func=command_netlist)

    sub = commands.add_parser("characterise", help="simulate every table of a corner")
    sub.add_argument("cells", nargs="*")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--view", default="extracted", choices=("extracted", "plain"))
    sub.add_argument("--jobs", type=int, default=os.cpu_count())
    sub.set_defaults(func=command_characterise)

    sub = commands.add_parser("liberty", help="write build/lib/CORNER/vicorner__CORNER.lib")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--view", default="extracted", choices=("extracted", "plain"))
    sub.set_defaults(func=command_liberty)

    sub = commands.add_parser("pending", help="print signoff/pending and refuse a waived accuracy gate")
    sub.set_defaults(func=command_pending)

    args = parser.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
