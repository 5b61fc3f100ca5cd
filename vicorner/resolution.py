import json
import shlex
from pathlib import Path

from . import cells as cells_module
from . import characterise, netlist, reporting


def command_resolution(args, root):
    names = cells_module.full_names(args.cells)
    for name in names:
        netlist.build(name, "extracted")
    items = characterise.resolution_items(args.corner, names, args.clock_slew, args.data_slew)
    job = characterise.Job(args.corner, "extracted", str(root), str(root / "build" / "cache.sqlite"))
    outcomes = characterise.run(items, job, min(args.jobs, len(items)))
    rows = []
    worst = {}
    for outcome in outcomes:
        if outcome.item.kind != "resolution":
            continue
        entries = outcome.values[0] if outcome.values else None
        if not entries:
            raise RuntimeError(f"{outcome.item.name}: {outcome.errors}")
        spread = characterise.worst_spread(entries)
        known = worst.get(outcome.item.cell, 0.0)
        worst[outcome.item.cell] = None if spread is None or known is None else max(known, spread)
        for entry in entries:
            rows.append((outcome.item.cell, outcome.item.pin, entry["test"], entry["level"], entry["values_ps"],
                         entry["spread_ps"], entry["errors"]))
    leads = [outcome for outcome in outcomes if outcome.item.kind == "lead"]
    verdicts = characterise.lead_verdicts(leads, worst)
    frames = [outcome for outcome in outcomes if outcome.item.kind == "frame"]
    frame_verdicts = characterise.lead_verdicts(frames, worst, kind="frame")
    data_lead_verdicts = characterise.lead_verdicts(frames, worst, kind="frame", key="lead_change_ps")

    names_of = [name for name, _, _ in characterise.RESOLUTION_VARIANTS]
    table = [f"| Cell | Pin | Clock slew (ns) | Data slew (ns) | Test | v | {' | '.join(names_of)} | Spread (ps) |",
             "| --- | --- | ---: | ---: | --- | --- |" + " ---: |" * len(names_of) + " ---: |"]
    slews = {(outcome.item.cell, outcome.item.pin): (outcome.item.slew, outcome.item.columns[0])
             for outcome in outcomes if outcome.item.kind == "resolution"}
    for cell, pin, test, level, values, spread, errors in rows:
        cells = [f"{values[name]:.2f}" if name in values else "failed" for name in names_of]
        shown = f"{spread:.2f}" if spread is not None else "unknown"
        clock_slew, data_slew = slews[cell, pin]
        table.append(f"| {cell.split('__')[-1]} | {pin} | {clock_slew:g} | {data_slew:g} | {test} | {level} | "
                     f"{' | '.join(cells)} | {shown} |")
    lead_table = ["| Cell | Pin | Clock slew (ns) | Data slew (ns) | v | Side state | Lead (ns) | d_ref (ps) | "
                  "d_ref, lead doubled (ps) | Change (ps) |",
                  "| --- | --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: |"]
    lead_rows = []
    for outcome in leads:
        for entry in outcome.values[0]:
            found = [entry["d_ref_ns"].get(repr(factor)) for factor in characterise.LEAD_FACTORS]
            shown = [f"{value * 1e3:.3f}" if value is not None else "failed" for value in found]
            change = entry["change_ps"]
            side = ", ".join(f"{pin}={value}" for pin, value in entry["side_state"].items()) or "none"
            lead_table.append(f"| {outcome.item.cell.split('__')[-1]} | {outcome.item.pin} | {outcome.item.slew:g} | "
                              f"{outcome.item.columns[0]:g} | {entry['level']} | {side} | {entry['lead_ns']:g} | "
                              f"{' | '.join(shown)} | "
                              f"{'unknown' if change is None else f'{change:.3f}'} |")
            lead_rows.append({"cell": outcome.item.cell, "pin": outcome.item.pin, "clock_slew_ns": outcome.item.slew,
                              "data_slew_ns": outcome.item.columns[0], **entry})
    frames_ns = characterise.FRAMES_NS
    leads_ns = characterise.DATA_LEADS_NS
    variants = [name for name, _, _ in characterise.STIMULUS_VARIANTS]
    frame_table = [f"| Cell | Pin | Clock slew (ns) | Data slew (ns) | Test | v | Side state | As built (ps) | "
                   f"Frame {frames_ns[1]:g} ns (ps) | Data lead {leads_ns[1]:g} ns (ps) | Frame change (ps) | "
                   "Data lead change (ps) |",
                   "| --- | --- | ---: | ---: | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |"]
    frame_rows = []
    for outcome in frames:
        for entry in outcome.values[0]:
            found = [entry["values_ps"].get(name) for name in variants]
            shown = [f"{value:.2f}" if value is not None else "failed" for value in found]
            changes = [entry["change_ps"], entry["lead_change_ps"]]
            side = ", ".join(f"{pin}={value}" for pin, value in entry["side_state"].items()) or "none"
            frame_table.append(f"| {outcome.item.cell.split('__')[-1]} | {outcome.item.pin} | {outcome.item.slew:g} | "
                               f"{outcome.item.columns[0]:g} | {entry['test']} | {entry['level']} | {side} | "
                               f"{' | '.join(shown)} | "
                               f"{' | '.join('unknown' if change is None else f'{change:.2f}' for change in changes)} |")
            frame_rows.append({"cell": outcome.item.cell, "pin": outcome.item.pin, "clock_slew_ns": outcome.item.slew,
                               "data_slew_ns": outcome.item.columns[0], **entry})
    print("\n".join(table))
    print("\n".join(lead_table))
    print("\n".join(frame_table))
    out = root / "build" / "reports" / f"resolution_{args.corner.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"corner": args.corner.name, "clock_slew_ns": args.clock_slew,
                               "data_slew_ns": args.data_slew, "max_step_ns": job.max_step_ns,
                               "rows": rows, "worst_ps": worst, "lead": lead_rows,
                               "lead_verdicts": verdicts, "frame": frame_rows,
                               "frame_verdicts": frame_verdicts, "data_lead_verdicts": data_lead_verdicts},
                              indent=1))
    for cell, spread in worst.items():
        print(f"{cell}: resolution {'unknown' if spread is None else f'{spread:.2f} ps'}")
    for cell, change, passed in verdicts:
        shown = "unknown" if change is None else f"{change:.3f} ps"
        print(f"{cell}: d_ref moves {shown} when the lead doubles: {'PASS' if passed else 'FAIL'}")
    for cell, change, passed in frame_verdicts:
        shown = "unknown" if change is None else f"{change:.2f} ps"
        print(f"{cell}: a setup or hold moves {shown} when the frame doubles: {'PASS' if passed else 'FAIL'}")
    for cell, change, passed in data_lead_verdicts:
        shown = "unknown" if change is None else f"{change:.2f} ps"
        print(f"{cell}: a setup or hold moves {shown} when the data lead doubles: {'PASS' if passed else 'FAIL'}")
    if args.markdown:
        command = ["vicorner", "resolution", *args.cells, "--corner", args.corner.name]
        for flag, value in (("--clock-slew", args.clock_slew), ("--data-slew", args.data_slew)):
            if value is not None:
                command += [flag, f"{value:g}"]
        command += ["--markdown", args.markdown]
        step = characterise.constraint.bisection.LATTICE_PS

        def verdict_table(found, digits):
            lines = ["| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |",
                     "| --- | ---: | ---: | ---: | --- |"]
            for cell, change, passed in found:
                limit = worst.get(cell)
                lines.append(f"| {cell.split('__')[-1]} | {'unknown' if change is None else f'{change:.{digits}f}'} | "
                             f"{'unknown' if limit is None else f'{limit:.2f}'} | "
                             f"{'unknown' if limit is None else f'{step + limit:.2f}'} | "
                             f"{'pass' if passed else 'FAIL'} |")
            return lines

        text = [f"# Bisection resolution and stimulus convergence at {args.corner}", "",
                "Each arc is bisected four times for every test and captured value at the slowest slews of "
                "the corner's grid (or the slews given): as built "
                f"(lattice {step:g} ps, maximum step {job.max_step_ns:g} ns), "
                "with the lattice shifted by a quarter and by half of its step, and with the maximum "
                "transient step halved. The spread is the largest value less the smallest, and a cell's "
                "resolution is its largest spread.", "",
                "Values lie on the lattice, so one step of change occurs with no cause. A doubled lead or "
                f"frame counts as moved when a value changes by more than one lattice step ({step:g} ps) plus "
                "the cell's resolution, and a moved value means that lead or frame must grow.", "",
                *reporting.run_table(root, shlex.join(command)), "", *table, "",
                "| Cell | Resolution (ps) |", "| --- | ---: |"]
        text += [f"| {cell.split('__')[-1]} | {'unknown' if spread is None else f'{spread:.2f}'} |"
                 for cell, spread in worst.items()]
        text += ["", "## Reference lead", "",
                 f"d_ref is taken with the data settled {characterise.constraint.REFERENCE_NS:g} ns before the "
                 "edge, or longer where the data ramp would otherwise still run when the clock ramp begins "
                 f"(it ends {characterise.constraint.LEAD_GAP_NS:g} ns before). At the slowest slews "
                 "of the grid it is taken again with the lead doubled, for every captured value and side "
                 "state.", "", *lead_table, "", *verdict_table(verdicts, 3)]
        text += ["", "## Stimulus frame and data lead", "",
                 f"A bisection's stimulus is timed for a bracket of at least {frames_ns[0]:g} ns either side of "
                 f"the edge (the frame), and a hold run's data sits at v for {leads_ns[0]:g} ns before the "
                 "bracket's earliest leave (the data lead). A flop's clock returns to idle at a fixed time after "
                 "the state-setting phase, before the data first moves. At the slowest slews of the grid every "
                 f"setup and hold is bisected as built, with the frame doubled to {frames_ns[1]:g} ns and with "
                 f"the data lead doubled to {leads_ns[1]:g} ns, for every captured value and side state, from "
                 "the same bracket and lattice.", "", *frame_table, "",
                 "Frame doubled:", "", *verdict_table(frame_verdicts, 2), "",
                 "Data lead doubled:", "", *verdict_table(data_lead_verdicts, 2)]
        Path(args.markdown).write_text("\n".join(text) + "\n")
    resolved = all(spread is not None for spread in worst.values())
    checked = verdicts + frame_verdicts + data_lead_verdicts
    return 0 if resolved and verdicts and frame_verdicts and data_lead_verdicts and \
        all(passed for _, _, passed in checked) else 1
