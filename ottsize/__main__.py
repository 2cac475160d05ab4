import argparse
import math
import os
import sys
from pathlib import Path

from ottsize import devices, hand, sizes, size, study
from ottsize.hand import HandError

TEMPLATE = "design/rectifier.sizes.toml"
LIMITS = "signoff/rectifier.limits.toml"
VALUES = "tests/fixtures/values_626fa43.csv"
VALUES_RUN = "the whole sign-off run of commit 626fa43 on a clean clone, on the RC-extracted netlist"
COMMAND = "ottsize size --step hand"


def figure(value, digits):
    if isinstance(value, str) or value is None or math.isnan(value):
        return "none"
    return f"{value:.{digits}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def where(point):
    return f"{point[0]}, {point[1]:.1f} V"


LINK = [("VREC V", "vrec", 3), ("VCR", "vcr", 3), ("PCE %", "pce_pct", 1), ("qrev %", "qrev_pct", 2),
        ("ripple mV", "ripple_mv", 0), ("drive V", "drive_v", 3), ("coil mA", "secondary_ma", 1),
        ("primary mA", "primary_ma", 1), ("window ns", "window_ns", 2), ("slope mA/ns", "slope_ma_ns", 2),
        ("charge pC", "charge_pc", 1), ("late allowed ns", "late_allowed_ns", 2)]
TIMING = [("lag ns", "ton_lag_ns", 2), ("minimum on ns", "minimum_on_ns", 2),
          ("turn-off delay ns", "turn_off_delay_ns", 2), ("opens at ns", "open_ns", 2),
          ("bound ns", "bound_ns", 2), ("bound limit ns", "bound_limit_ns", 2),
          ("turn-on level mV", "turn_on_mv", 0), ("turn-off level mV", "turn_off_mv", 0)]
FAULT = [("VREC V", "vrec", 3), ("VCR", "vcr", 3), ("PCE %", "pce_pct", 1), ("qrev %", "qrev_pct", 2),
         ("lag ns", "ton_lag_ns", 2), ("opens at ns", "open_ns", 2), ("window ns", "window_ns", 2),
         ("vcmp uA", "ibias_ua", 1)]
LATE = [("turn-off delay ns", "turn_off_delay_ns", 2), ("late ns", "late_ns", 2), ("qrev %", "qrev_pct", 1)]
LINES = [("bias uA", "line_bias_ua", 1), ("static uA", "line_static_comparator_ua", 1),
         ("inverters uA", "line_inverters_and_logic_ua", 1), ("drivers uA", "line_drivers_and_gate_charge_ua", 1),
         ("vcmp uA", "ibias_ua", 1)]


def prediction_table(predictions, columns):
    rows = []
    for point, figures in predictions.items():
        if isinstance(figures, str):
            rows.append([where(point)] + ["none"] * len(columns))
            continue
        rows.append([where(point)] + [figure(figures[key], digits) for _name, key, digits in columns])
    return table(["point"] + [name for name, _key, _digits in columns], rows)


def failures(predictions):
    return [f"- {where(point)}: {figures}" for point, figures in predictions.items() if isinstance(figures, str)]


def judged(specification, predictions):
    rows = []
    for name, (point, value) in size.worst_points(specification, predictions).items():
        row = specification.rows[name]
        missing = sum(1 for found in specification.points(name) if isinstance(predictions[found], str))
        rows.append([name, where(point), f"{value:.4g}", "met" if hand.meets(row, value) else "missed", missing])
    return table(["row", "worst predicted point", "predicted", "limit", "points without a prediction"], rows)


def hand_step(args):
    template_path = Path(args.sizes)
    template_text = template_path.read_text()
    template = sizes.load(template_path)
    specification = hand.load_specification(args.limits)
    values = size.read_values(args.values) if args.values else None
    folder = Path(args.folder)
    workers = args.jobs
    points = size.row_points(specification)

    def tables(name, text):
        return size.tables_for(text, specification, folder / name, workers)

    print("device runs of the template", flush=True)
    template_tables = tables("template", template_text)
    print("predictions of the template", flush=True)
    template_predictions = size.predict_points(template_text, template_tables, specification, points, workers)
    worst = size.worst_points(specification, template_predictions)
    search_points = []
    for point, _value in worst.values():
        if point not in search_points:
            search_points.append(point)

    print("switch candidates", flush=True)
    candidates = []
    for width_n in size.SWITCH_N:
        for width_p in size.SWITCH_P:
            text, _ = size.variant(template_text, size.switch_changes(template, width_n, width_p))
            candidates.append({"width_n": width_n, "width_p": width_p, "text": text})
    jobs = [(entry["text"], point) for entry in candidates for point in search_points]
    found = size.predict_jobs(jobs, template_tables, specification, workers)
    for entry in candidates:
        chosen_points = {point: found[(entry["text"], point)] for point in search_points}
        entry["least"], entry["current"] = size.score(specification, chosen_points)
    chosen = size.choose(candidates)
    print("predictions of the chosen switches", flush=True)
    chosen_predictions = size.predict_points(chosen["text"], template_tables, specification, points, workers)

    print("passive start-up", flush=True)
    lowest = min(specification.rows["vcr"].inputs)
    passive = size.predict_points(template_text, template_tables, specification,
                                  [(corner, lowest) for corner in specification.corners], workers, passive=True)

    faults = {}
    for name, changes in size.fault_changes(template).items():
        print(f"fault {name}", flush=True)
        text, _ = size.variant(template_text, changes)
        fault_tables = tables(name, text)
        faults[name] = (changes, size.predict_points(text, fault_tables, specification, points, workers),
                        size.late_openings(text, fault_tables, template_predictions))

    out = Path(args.sizes_out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sizes_file(chosen["text"], template_path))
    sizes.load(out)
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(args, specification, template_tables, template_predictions, candidates, chosen,
                                  chosen_predictions, passive, faults, values, out))
    print(f"wrote {out} and {report}")


def sizes_file(text, template_path):
    body = text[text.index("\nsource = ") + 1:]
    body = body.split("\n", 1)[1]
    header = (f"# Generated by `{COMMAND}` from {template_path} and {LIMITS}, with no seed and no trials.\n"
              f"# Step 1 sized the two switches by its hand equations and kept every other size of the template.\n"
              f"# Widths and lengths are in um. w is the total width of all fingers.\n\n"
              f'source = "{COMMAND}: switches from the hand equations of sizing step 1, the rest from {template_path}"\n')
    return header + body


def report_text(args, specification, tables, predictions, candidates, chosen, chosen_predictions, passive, faults,
                values, out):
    parts = [
        "# Sizing step 1",
        "",
        f"This page is generated by `{COMMAND}` from `{args.sizes}` and `{args.limits}`"
        + (f", against `{args.values}`" if args.values else "") + ". It is rewritten by `make hand`.",
        "",
        "The hand equations work from device figures that ngspice measured on the kit's models at each "
        "corner, one run per corner. The figures below give the layout case, with the wiring capacitance "
        "of the extracted Rectifier v1 on each comparator net and switch gate.",
        "",
        "## Device figures",
        "",
    ]
    rows = []
    for name, found in tables.items():
        switch_n, switch_p = "switch_n", "switch_p"
        rows.append([name, figure(devices.threshold(found, "n1", 1.0), 3), figure(devices.threshold(found, "p1", 1.0), 3),
                     figure(devices.on_resistance(found, switch_n, 3.0), 0),
                     figure(devices.on_resistance(found, switch_p, 3.0), 0),
                     figure(1e15 * devices.charge(found, switch_n, 3.0), 2),
                     figure(1e-3 * found.resistor, 2), figure(1e12 * found.load, 1)])
    parts += [table(["corner", "VT n V", "VT p V", "Ron n Ohm um", "Ron p Ohm um", "Qg n fC/um",
                     "rppd segment kOhm", "CL pF"], rows), "",
              "Thresholds are at 100 nA times W/L with 1 V across the device, both at L = 1 um. The on-resistance "
              "is at 3.0 V of gate drive with 50 mV across the switch, and the gate charge is from 0 to 3.0 V "
              "with drain and source at vss.", ""]

    parts += ["## Switch sizes", "",
              "Each pair of widths was predicted at the worst point of each judged row of the template. A pair "
              "is kept when it stays inside every limit by the margins of `ottsize/size.py` (0.01 of VCR, 2 "
              "points of PCE, 1 point of reverse charge, 10 mV of ripple), and the kept pair with the least "
              "`vcmp` current is chosen. The least margin is in units of each row's own margin.", ""]
    rows = [[f"{entry['width_n']:g}", f"{entry['width_p']:g}", figure(entry["least"], 2), figure(entry["current"], 1),
             "chosen" if entry is chosen else ""] for entry in candidates]
    parts += [table(["switch_n um", "switch_p um", "least margin", "largest vcmp uA", ""], rows), ""]
    kept = sum(1 for entry in candidates if entry["least"] >= 0)
    note = (f"{kept} of {len(candidates)} pairs keep every margin" if kept else
            "No pair keeps every margin, so the pair with the largest least margin is chosen")
    parts += [f"{note}. A pair with a point that has no prediction scores minus infinity. The chosen "
              f"sizes are written to `{out}`. They have not been simulated.", ""]

    for title, found in (("Predictions of the template", predictions), ("Predictions of the chosen switches", chosen_predictions)):
        parts += [f"## {title}", "", prediction_table(found, LINK), "", prediction_table(found, TIMING), "",
                  prediction_table(found, LINES), "", judged(specification, found), ""]
        missing = failures(found)
        if missing:
            parts += ["Points without a prediction:", ""] + missing + [""]

    if values is not None:
        lines = size.against(specification, predictions, values)
        parts += ["## Against the block", "",
                  f"The measured figures are those of {VALUES_RUN}. The difference is relative to the measured figure.", ""]
        rows = [[line["row"], where(line["point"]), figure(line["predicted"], 4), f"{line['measured']:.4g}",
                 f"{100 * line['difference']:.1f} %"] for line in lines]
        parts += [table(["row", "point", "predicted", "measured", "difference"], rows), ""]
        top = size.largest(lines)
        parts += ["Of the predicted points, the three largest differences are "
                  + ", ".join(f"{line['row']} at {where(line['point'])} ({100 * line['difference']:.0f} %)" for line in top)
                  + "."]
        missing = sorted({line["point"] for line in lines if math.isnan(line["predicted"])})
        if missing:
            parts += [f"Step 1 has no prediction at {', '.join(where(point) for point in missing)}."]
        parts += [""]

    parts += ["## Passive start-up", "",
              "VREC of the passive bridge at the lowest input, with the switches held off, and what it leaves "
              "over the thresholds of the two bias diodes.", ""]
    rows = [[where(point), figure(found, 3) if isinstance(found, str) else figure(found["vrec"], 3),
             "none" if isinstance(found, str) else figure(found["headroom"], 3)] for point, found in passive.items()]
    parts += [table(["point", "passive VREC V", "headroom V"], rows), ""]

    parts += ["## Sizing faults", "",
              "Each faulted copy is predicted twice. The first prediction finds the copy's own operating "
              "point with the input peak at its target, as the amplitude loop of the steady bench does. The "
              "second is the first-order reverse charge of the plan, half the slope times the square of the "
              "late opening, with the copy's comparator at the template's operating point.", ""]
    for name, (changes, found, late) in faults.items():
        about, rows_failed = size.FAULTS[name]
        change = ", ".join(f"{key} = {value:g}" for key, value in changes.items())
        parts += [f"### {about}", "", f"The copy has {change}. It must fail {', '.join(rows_failed)}.", "",
                  prediction_table(found, FAULT), ""]
        if any(not isinstance(figures, str) for figures in found.values()):
            parts += [judged(specification, found), ""]
        missing = failures(found)
        if missing:
            parts += ["Points without a prediction:", ""] + missing + [""]
        parts += ["First-order reverse charge at the template's operating point:", "",
                  prediction_table(late, LATE), ""]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ottsize")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("size", help="runs a step of the sizing flow")
    command.add_argument("--step", choices=["hand"], required=True)
    command.add_argument("--sizes", default=TEMPLATE, help="template sizes file")
    command.add_argument("--limits", default=LIMITS)
    command.add_argument("--values", default=VALUES, help="signoff's spec/values.csv to compare against")
    command.add_argument("--sizes-out", default="build/size/hand/rectifier.sizes.toml")
    command.add_argument("--report", default="build/size/hand/report.md")
    command.add_argument("--folder", default="build/size/hand/runs")
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        hand_step(args)
    except (HandError, devices.DeviceError, sizes.SizesError, study.StudyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
