#!/usr/bin/env python3
# ============================================================================
# plots.py : datasheet plots from a sign-off run's values
# ============================================================================
"""Usage: python3 doc/plots.py VALUES.csv OUTFOLDER

Reads the values.csv that `signoff run signoff/docslice.toml` leaves in
build/signoff/docslice/spec/ (columns row, where, value, unit, netlist; the
values of one row and one where in the order the bench printed them) and
writes four PNGs into OUTFOLDER:

    plot_trim.png    trim transfer and step, row trim_transfer
    plot_drift.png   trimmed offset at -40, 27 and 125 C, rows offset_room, drift
    plot_delay.png   delay against overdrive, row delay_overdrive
    plot_model.png   model minus transistors, row model_agreement_all

Every row and every count is checked before anything is drawn: a missing
file, a missing row, corner or sample, a wrong unit, a wrong count of
values or an unreadable line ends the script with exit status 1, one line
on stderr and no PNG written.
"""
import csv
import math
import os
import sys

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "#2a7f3f", "ss": "#1f5fbf", "ff": "#c0392b"}
LEVELS = 128
CENTRE_LOW, CENTRE_HIGH = 63, 64          # levels of code -0 and +0
TEMPS_C = (-40, 27, 125)
OVERDRIVES_MV = (2, 5, 10, 20, 50)
DRIFT_SAMPLES = 10
MODEL_SAMPLES = 4
MODEL_SERIES_MV = (0, 12, -12)            # the model bench's cases, in its order
MODEL_TEMPS_C = (-40, 0, 27, 85, 125)     # and its temperatures
DRIFT_LIMIT_MV = 2.0
MODEL_LIMIT_MV = 0.3
HEADER = ["row", "where", "value", "unit", "netlist"]
SIZE_IN, DPI = (6.4, 4.0), 100             # 640 x 400 pixels


class Unfit(Exception):
    """values.csv cannot give a whole plot."""


# ---------------------------------------------------------------- reading
def read_values(path):
    """{row: {"unit": set, "netlist": set, "where": {where: [values]}}}"""
    if not os.path.isfile(path):
        raise Unfit("no file %s" % path)
    try:
        return parse(path)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise Unfit("%s: %s" % (path, error))


def parse(path):
    table = {}
    with open(path, newline="") as stream:
        lines = csv.reader(stream)
        header = next(lines, None)
        if header != HEADER:
            raise Unfit("%s: header %s, expected %s" % (path, ",".join(header or []), ",".join(HEADER)))
        for fields in lines:
            number = lines.line_num
            if len(fields) != len(HEADER):
                raise Unfit("%s line %d: %d fields, expected %d" % (path, number, len(fields), len(HEADER)))
            row, where, text, unit, netlist = (field.strip() for field in fields)
            if not row or not where or not netlist:
                raise Unfit("%s line %d: an empty row, where or netlist" % (path, number))
            try:
                value = float(text)
            except ValueError:
                raise Unfit("%s line %d: value '%s' of %s is not a number" % (path, number, text, row))
            if not math.isfinite(value):
                raise Unfit("%s line %d: value '%s' of %s is not finite" % (path, number, text, row))
            entry = table.setdefault(row, {"unit": set(), "netlist": set(), "where": {}})
            entry["unit"].add(unit)
            entry["netlist"].add(netlist)
            entry["where"].setdefault(where, []).append(value)
    return table


def take(table, row, unit, wheres, count):
    """{where: values} of one row, exactly the wheres given, count values each."""
    if row not in table:
        raise Unfit("no row %s" % row)
    entry = table[row]
    if entry["unit"] != {unit}:
        raise Unfit("row %s in %s, expected %s" % (row, " and ".join(sorted(entry["unit"])), unit))
    missing = [where for where in wheres if where not in entry["where"]]
    if missing:
        raise Unfit("row %s has no values at %s" % (row, ", ".join(missing)))
    extra = [where for where in entry["where"] if where not in wheres]
    if extra:
        raise Unfit("row %s has values at unexpected %s" % (row, ", ".join(extra)))
    for where in wheres:
        found = len(entry["where"][where])
        if found != count:
            hint = " (values.csv lists a value repeated within one run once)" if found < count else ""
            raise Unfit("row %s at %s holds %d values, expected %d%s" % (row, where, found, count, hint))
    return {where: entry["where"][where] for where in wheres}


def samples(count):
    return ["%s sample %d" % (corner, n) for corner in CORNERS for n in range(1, count + 1)]


# ---------------------------------------------------------------- curves
def trim_curve(offsets):
    """Offsets (mV) from the code centre at the 128 levels, and the 127
    steps offset(k) - offset(k+1). values.csv keeps one copy of a value
    printed twice in a run, so the row is the offset at each level, which
    falls strictly with the level, not the steps, which repeat."""
    if len(offsets) != LEVELS:
        raise Unfit("%d trim levels, expected %d" % (len(offsets), LEVELS))
    steps = [offsets[k] - offsets[k + 1] for k in range(LEVELS - 1)]
    return offsets, steps


def drift_lines(room, ends):
    """{where: offsets at TEMPS_C}; room holds one value a sample, ends two
    (-40 C, then 125 C)."""
    return {where: [ends[where][0], room[where][0], ends[where][1]] for where in room}


def delay_curves(values):
    """(rise, fall) in ns at OVERDRIVES_MV from rise, fall, rise, fall, ..."""
    if len(values) != 2 * len(OVERDRIVES_MV):
        raise Unfit("%d delays, expected %d" % (len(values), 2 * len(OVERDRIVES_MV)))
    return values[0::2], values[1::2]


def model_cases(values):
    """{series offset: errors at MODEL_TEMPS_C} from one sample's values,
    printed case by case, each at every temperature."""
    count = len(MODEL_TEMPS_C)
    if len(values) != len(MODEL_SERIES_MV) * count:
        raise Unfit("%d model values, expected %d" % (len(values), len(MODEL_SERIES_MV) * count))
    return {s: values[k * count:(k + 1) * count] for k, s in enumerate(MODEL_SERIES_MV)}


def gather(table):
    """Every curve of every plot, checked; nothing is drawn before this."""
    trim = take(table, "trim_transfer", "mV", list(CORNERS), LEVELS)
    room = take(table, "offset_room", "mV", samples(DRIFT_SAMPLES), 1)
    ends = take(table, "drift", "mV", samples(DRIFT_SAMPLES), 2)
    # one nominal delay curve a corner, from the model bench's nominal run
    delay = take(table, "delay_overdrive", "ns", list(CORNERS), 2 * len(OVERDRIVES_MV))
    model = take(table, "model_agreement_all", "mV", samples(MODEL_SAMPLES),
                 len(MODEL_SERIES_MV) * len(MODEL_TEMPS_C))
    return {
        "trim": {corner: trim_curve(trim[corner]) for corner in CORNERS},
        "drift": drift_lines(room, ends),
        "delay": {corner: delay_curves(delay[corner]) for corner in CORNERS},
        "model": {where: model_cases(values) for where, values in model.items()},
    }


def netlists(table, *rows):
    return ", ".join(sorted(set().union(*(table[row]["netlist"] for row in rows))))


def source_name(path):
    """The run folder's name when path is NAME/spec/values.csv of a sign-off
    run, else the path."""
    folder = os.path.dirname(os.path.abspath(path))
    run = os.path.dirname(folder)
    if os.path.basename(folder) == "spec" and os.path.exists(os.path.join(run, ".signoff")):
        return "run %s" % os.path.basename(run)
    shown = os.path.relpath(path)
    return path if shown.startswith("..") else shown


# ---------------------------------------------------------------- drawing
def figure(plt, columns, footer, widths=None):
    fig, axes = plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI, squeeze=False,
                             gridspec_kw={"width_ratios": widths} if widths else None)
    fig.text(0.01, 0.012, footer, fontsize=6.5, color="0.4", ha="left", va="bottom")
    return fig, list(axes[0])


def finish(fig, folder, name):
    fig.savefig(os.path.join(folder, name), dpi=DPI)


def limit_lines(axis, limit, label):
    for sign in (1, -1):
        axis.axhline(sign * limit, color="0.3", linestyle="--", linewidth=0.9,
                     label=label if sign > 0 else None)


def plot_trim(plt, curves, footer, folder):
    fig, (transfer, step) = figure(plt, 2, footer, widths=[3, 2])
    for corner in CORNERS:
        offsets, steps = curves[corner]
        transfer.plot(range(LEVELS), offsets, color=COLOURS[corner], linewidth=1.3, label=corner)
        step.plot(range(LEVELS - 1), steps, color=COLOURS[corner], linewidth=1.1, label=corner)
    transfer.axhline(0, color="0.6", linewidth=0.6)
    transfer.set_xlabel("trim level index")
    transfer.set_ylabel("offset from code centre (mV)")
    transfer.set_title("Trim transfer", fontsize=10)
    transfer.set_xlim(0, LEVELS - 1)
    transfer.legend(fontsize=8, title="corner", title_fontsize=8)
    code = transfer.secondary_xaxis("top")
    code.set_xticks([0, 31, 63.5, 96, 127])
    code.set_xticklabels(["\u221263", "\u221232", "\u00b10", "+32", "+63"])
    code.set_xlabel("signed code", fontsize=8)
    code.tick_params(labelsize=8)
    step.set_xlabel("level index k")
    step.set_ylabel("step offset(k) - offset(k+1) (mV)")
    step.set_title("Step (corners as left)", fontsize=10)
    step.set_xlim(0, LEVELS - 2)
    for axis in (transfer, step):
        axis.grid(True, color="0.9", linewidth=0.6)
        axis.tick_params(labelsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    finish(fig, folder, "plot_trim.png")


def plot_by_sample(plt, lines, count, limit, title, ylabel, footer, folder, name, sample_legend):
    """One panel a corner; each sample a line through TEMPS_C."""
    fig, axes = figure(plt, len(CORNERS), footer)
    reach = max(1.25 * limit, 1.1 * max(abs(value) for values in lines.values() for value in values))
    markers = "os^Dvp<>h*"
    for axis, corner in zip(axes, CORNERS):
        for n in range(1, count + 1):
            values = lines["%s sample %d" % (corner, n)]
            label = ("sample %d" % n) if sample_legend else ("samples 1-%d" % count if n == 1 else None)
            axis.plot(TEMPS_C, values, color=COLOURS[corner], linewidth=0.9, alpha=0.85,
                      marker=markers[n - 1] if sample_legend else "o", markersize=3.5, label=label)
        limit_lines(axis, limit, "limit \u00b1%g mV" % limit)
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("temperature (\u00b0C)")
        axis.set_xticks(TEMPS_C)
        axis.set_ylim(-reach, reach)
        axis.grid(True, color="0.9", linewidth=0.6)
        axis.tick_params(labelsize=8)
        axis.legend(fontsize=7, loc="lower left")
    for axis in axes[1:]:
        axis.tick_params(labelleft=False)
    axes[0].set_ylabel(ylabel)
    fig.suptitle(title, fontsize=10)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    finish(fig, folder, name)


def plot_model(plt, cases, footer, folder):
    """One panel a corner; each sample's three cases (series offset 0, +12,
    -12 mV) as lines through MODEL_TEMPS_C."""
    fig, axes = figure(plt, len(CORNERS), footer)
    values = [v for by_case in cases.values() for line in by_case.values() for v in line]
    reach = max(1.25 * MODEL_LIMIT_MV, 1.1 * max(abs(v) for v in values))
    styles = {0: "-", 12: "--", -12: ":"}
    markers = "os^D"
    for axis, corner in zip(axes, CORNERS):
        for n in range(1, MODEL_SAMPLES + 1):
            by_case = cases["%s sample %d" % (corner, n)]
            for s in MODEL_SERIES_MV:
                label = None
                if corner == CORNERS[0] and s == 0:
                    label = "sample %d" % n
                axis.plot(MODEL_TEMPS_C, by_case[s], color=COLOURS[corner], linewidth=0.9,
                          linestyle=styles[s], alpha=0.85, marker=markers[n - 1], markersize=3,
                          label=label)
        limit_lines(axis, MODEL_LIMIT_MV, "limit \u00b1%g mV" % MODEL_LIMIT_MV)
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("temperature (\u00b0C)")
        axis.set_xticks(MODEL_TEMPS_C)
        axis.set_ylim(-reach, reach)
        axis.grid(True, color="0.9", linewidth=0.6)
        axis.tick_params(labelsize=7)
    for axis in axes[1:]:
        axis.tick_params(labelleft=False)
    axes[0].legend(fontsize=6, loc="lower left")
    axes[-1].text(0.98, 0.02, "series 0 mV solid, +12 dashed, -12 dotted",
                  transform=axes[-1].transAxes, fontsize=6, ha="right", va="bottom")
    axes[0].set_ylabel("model - transistors (mV)")
    fig.suptitle("Model minus transistors, trimmed offset", fontsize=10)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    finish(fig, folder, "plot_model.png")


def plot_delay(plt, curves, footer, folder):
    fig, (axis,) = figure(plt, 1, footer)
    for corner in CORNERS:
        rise, fall = curves[corner]
        axis.plot(OVERDRIVES_MV, rise, color=COLOURS[corner], marker="o", markersize=4,
                  linewidth=1.3, label="%s rise" % corner)
        axis.plot(OVERDRIVES_MV, fall, color=COLOURS[corner], marker="s", markersize=4,
                  linewidth=1.3, linestyle="--", label="%s fall" % corner)
    axis.set_xscale("log")
    axis.set_xticks(OVERDRIVES_MV)
    axis.set_xticklabels([str(vod) for vod in OVERDRIVES_MV])
    axis.minorticks_off()
    axis.set_ylim(bottom=0)
    axis.set_xlabel("overdrive after a 100 mV underdrive (mV)")
    axis.set_ylabel("delay (ns)")
    axis.set_title("Delay against overdrive, nominal circuit, 27 \u00b0C", fontsize=10)
    axis.grid(True, color="0.9", linewidth=0.6)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=8, ncol=3)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    finish(fig, folder, "plot_delay.png")


def draw(curves, table, source, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def footer(*rows):
        return "generated by doc/plots.py from values.csv of %s; netlist: %s" % (source, netlists(table, *rows))

    os.makedirs(folder, exist_ok=True)
    plot_trim(plt, curves["trim"], footer("trim_transfer"), folder)
    plot_by_sample(plt, curves["drift"], DRIFT_SAMPLES, DRIFT_LIMIT_MV,
                   "Trimmed offset against temperature, trimmed at 27 \u00b0C",
                   "offset (mV)", footer("offset_room", "drift"), folder, "plot_drift.png", False)
    plot_delay(plt, curves["delay"], footer("delay_overdrive"), folder)
    plot_model(plt, curves["model"], footer("model_agreement_all"), folder)
    plt.close("all")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 doc/plots.py VALUES.csv OUTFOLDER", file=sys.stderr)
        return 2
    path, folder = argv[1], argv[2]
    try:
        table = read_values(path)
        curves = gather(table)
    except Unfit as reason:
        print("plots.py: %s" % reason, file=sys.stderr)
        return 1
    try:
        draw(curves, table, source_name(path), folder)
    except OSError as error:
        print("plots.py: cannot write the plots: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
