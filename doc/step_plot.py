#!/usr/bin/env python3
# ============================================================================
# step_plot.py : D1's closed-loop step from the core bench's waveform
# ============================================================================
"""Usage: python3 doc/step_plot.py CORE_FILE OUT.png [LABEL]

Reads CORE_FILE, a core_L file of benches/core.sp (`signoff run
signoff/docslice_core.toml` leaves build/signoff/docslice_core/spec/core/ss/
core_64 at ss, level 64), with benches/core_post.py's reader, and draws the
steps of D1 at the rise and at the fall of marker st1 (0.4 uA into D1, up
then down) normalised to (v - initial) / (final - initial) over the first
30 ns after each edge. Initial and final values and each step's overshoot
are core_post.py's own: its windows between neighbouring edges of any
marker, its overshoot over the whole step. LABEL goes into the title.

Prints each step's size and overshoot. A missing or garbled file, st1
without exactly one rise then one fall, a step core_post.py will not
measure or a next edge within the 30 ns ends the script with exit status
1, one line on stderr and no PNG written.
"""
import collections
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import core_post  # noqa: E402

MARKER, NODE = "st1", "D1"
STEP_UA = 0.4                              # gd1 of benches/core.sp
SPAN_S = 30e-9                             # drawn after each edge
LIMIT_PCT = 10.0                           # core_loop_overshoot, locked max
MIN_SAMPLES = 10                           # in the drawn span
COLOURS = {"up": "#1f5fbf", "down": "#2a7f3f", "limit": "#c0392b"}
SIZE_IN, DPI = (6.4, 4.0), 100             # 640 x 400 pixels

Step = collections.namedtuple("Step", "direction pct initial final ns norm")


class Unfit(Exception):
    """The file cannot give the plot."""


# ---------------------------------------------------------------- reading
def neighbours(time, cols, t_edge):
    """Edges of any marker either side of t_edge, or the run's ends: the
    bounds of the step's windows, as in core_post.measure."""
    every = sorted(t for marker, _, _ in core_post.LOOPS
                   for t, _ in core_post.edges(time, cols[marker]))
    k = every.index(t_edge)
    t_prev = every[k - 1] if k > 0 else time[0]
    t_next = every[k + 1] if k + 1 < len(every) else time[-1]
    return t_prev, t_next


def normalised(time, y, t_edge, initial, final):
    """Time after the edge in ns and (v - initial) / (final - initial)
    over the first SPAN_S after it."""
    ns, norm = [], []
    for t, v in zip(time, y):
        if t_edge <= t <= t_edge + SPAN_S:
            ns.append(1e9 * (t - t_edge))
            norm.append((v - initial) / (final - initial))
    if len(ns) < MIN_SAMPLES:
        raise Unfit("%d samples in the %g ns after the edge at %.4g s, expected at least %d"
                    % (len(ns), 1e9 * SPAN_S, t_edge, MIN_SAMPLES))
    return ns, norm


def steps(path):
    """[Step] of D1 at the rise, then at the fall, of st1."""
    if not os.path.isfile(path):
        raise Unfit("no file %s" % path)
    try:
        time, cols = core_post.read_run(path)
    except (OSError, ValueError) as error:
        raise Unfit(str(error))
    marks = core_post.edges(time, cols[MARKER])
    if [d for _, d in marks] != [1, -1]:
        raise Unfit("%s: marker %s: expected one rise then one fall, found %s"
                    % (path, MARKER, [d for _, d in marks]))
    found = []
    for t_edge, d in marks:
        direction = "up" if d > 0 else "down"
        t_prev, t_next = neighbours(time, cols, t_edge)
        if t_next - t_edge <= SPAN_S:
            raise Unfit("%s: next edge %.4g s after the %s step of %s, within the %g ns drawn"
                        % (path, t_next - t_edge, direction, MARKER, 1e9 * SPAN_S))
        try:
            pct, initial, final, _ = core_post.overshoot(time, cols[NODE], t_prev, t_edge, t_next)
        except ValueError as error:
            raise Unfit("%s: %s step %s: %s" % (path, NODE, direction, error))
        ns, norm = normalised(time, cols[NODE], t_edge, initial, final)
        found.append(Step(direction, pct, initial, final, ns, norm))
    return found


def source_name(path):
    shown = os.path.relpath(path)
    return path if shown.startswith("..") else shown


# ---------------------------------------------------------------- drawing
def draw(found, label, source, out):
    """Writes out through a temporary file: no PNG unless it is whole."""
    try:
        import matplotlib
    except ImportError:
        raise Unfit("matplotlib is missing (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for step in found:
        axis.plot(step.ns, step.norm, color=COLOURS[step.direction], linewidth=1.3,
                  label="%s step, %+.2f mV: overshoot %.1f %%"
                  % (step.direction, 1e3 * (step.final - step.initial), step.pct))
    axis.axhline(1.0, color="0.3", linestyle="--", linewidth=0.9, label="final value")
    axis.axhline(1.0 + LIMIT_PCT / 100, color=COLOURS["limit"], linestyle="--", linewidth=0.9,
                 label="+%g %%: overshoot limit" % LIMIT_PCT)
    axis.axhline(0.0, color="0.6", linewidth=0.6)
    axis.set_xlim(0, 1e9 * SPAN_S)
    axis.set_xlabel("time after the edge of %s (ns)" % MARKER)
    axis.set_ylabel("(%s - initial) / (final - initial)" % NODE)
    title = "%s closed-loop step, %g uA" % (NODE, STEP_UA)
    axis.set_title("%s, %s" % (title, label) if label else title, fontsize=10)
    axis.grid(True, color="0.9", linewidth=0.6)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=8, loc="lower right")
    fig.text(0.01, 0.012, "generated by doc/step_plot.py from %s" % source,
             fontsize=6.5, color="0.4", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    folder = os.path.dirname(os.path.abspath(out))
    part = out + ".part"
    try:
        os.makedirs(folder, exist_ok=True)
        fig.savefig(part, dpi=DPI, format="png")
        os.replace(part, out)
    except OSError as error:
        if os.path.exists(part):
            os.remove(part)
        raise Unfit("cannot write %s: %s" % (out, error))
    finally:
        plt.close(fig)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 doc/step_plot.py CORE_FILE OUT.png [LABEL]", file=sys.stderr)
        return 2
    path, out = argv[1], argv[2]
    label = argv[3] if len(argv) == 4 else ""
    try:
        found = steps(path)
        draw(found, label, source_name(path), out)
    except Unfit as reason:
        print("step_plot.py: %s" % reason, file=sys.stderr)
        return 1
    for step in found:
        print("%s step %s: %.3f mV, overshoot %.3f %%"
              % (NODE, step.direction, 1e3 * (step.final - step.initial), step.pct))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
