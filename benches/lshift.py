#!/usr/bin/env python3
# ============================================================================
# lshift.py : phase margin of each level-shifted diode loop
# ============================================================================
"""Phase margin of the three level-shifted PMOS diode loops: the preamp's
loads M3 (D1, P1) and M5 (D2, P2), and the shunt cell's sense diode (F, PF).

Each loop is broken at the gate of its PMOS, the one point that all of the
loop's signal passes (the follower and its D-to-P bypass capacitor both end
on P). A copy of the cell's subcircuit is made with that gate on a new node
and a Tian probe between P and it; the rest of the comparator is the
project's own cells, with the DC fixture's sources, inputs at the common mode
and code +0. Two AC runs per loop give T; the margin is taken where abs(T)
falls through 1.

The preamp comes from $SIGNOFF_NETLIST (the netlist signoff simulates), the
shunt cell from its schematic. Run by signoff with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR set; exits non-zero when a simulation or
a reading fails. Prints pm_deg = N per loop.
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import tian  # noqa: E402

# (cell, instance of the broken PMOS, its gate node, name of the loop)
LOOPS = (
    ("preamp", "xm3", "P1", "load1"),
    ("preamp", "xm5", "P2", "load2"),
    ("shunt", "xmpf", "PF", "sense"),
)
HD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                        "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
OTHER_CELLS = ("bias", "testsw", "preamp", "shunt", "dac", "stage2", "outbuf")


def subckt_text(text, name):
    """The lines of '.subckt NAME ... .ends' in a netlist, continuation lines joined."""
    lines = text.replace("\n+", " ").splitlines()
    out, inside = [], False
    for line in lines:
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" \
                and words[1].lower() == name.lower():
            inside = True
        if inside:
            out.append(line)
            if words and words[0].lower().startswith(".ends"):
                return out
    raise ValueError("subcircuit %s not found" % name)


def break_loop(lines, inst, gate):
    """Move INST's gate from GATE to GATE_x and add a Tian probe (vz, iz)."""
    probed = "%s_x" % gate
    found = 0
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == inst.lower():
            if len(words) < 5 or words[2].lower() != gate.lower():
                raise ValueError("%s: gate is %s, not %s" % (inst, words[2] if len(words) > 2 else "?", gate))
            words[2] = probed
            line = " ".join(words)
            found += 1
        if words and words[0].lower().startswith(".ends"):
            out.append("vz %s %s dc 0 ac {vz_ac}" % (probed, gate))
            out.append("iz 0 %s dc 0 ac {iz_ac}" % probed)
        out.append(line)
    if found != 1:
        raise ValueError("instance %s found %d times" % (inst, found))
    return out


def deck(header, cells, cell, lines, vz_ac, iz_ac, data, name):
    """A deck with the probed cell in place of the original."""
    body = ["lshift bench: %s loop, %s injection" % (name, "voltage" if vz_ac else "current"),
            ".include %s" % header,
            ".param vz_ac=%g iz_ac=%g" % (vz_ac, iz_ac),
            ".param cm=1.0",
            ".include %s" % HD_CELLS]
    for other in OTHER_CELLS:
        if other != cell:
            body.append(".include %s" % cells[other])
    body += lines
    body += [".include %s/benches/dc_fixture.inc" % ROOT,
             ".control",
             "ac dec 20 1k 10g",
             "wrdata %s v(xdut.x%s.%s_x) v(%s) i(v.xdut.x%s.vz)" % (
                 data, INSTANCE[cell], GATE_OF[name], node_path(lines, cell, GATE_OF[name]),
                 INSTANCE[cell]),
             ".endc",
             ".end"]
    return "\n".join(body) + "\n"


INSTANCE = {"preamp": "pre", "shunt": "sh"}


def node_path(lines, cell, node):
    """Name of a cell's node seen from the top: a port takes the top's net of
    the same name (true of the preamp's P1, P2), an inner node is xdut.xINST.NODE."""
    ports = [w.lower() for w in lines[0].split()[2:]]
    if node.lower() in ports:
        return "xdut.%s" % node
    return "xdut.x%s.%s" % (INSTANCE[cell], node)
GATE_OF = {loop[3]: loop[2] for loop in LOOPS}


def run(folder, path):
    log = path + ".log"
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=f, stderr=subprocess.STDOUT,
                           env=dict(os.environ, ROOT=ROOT))
    text = open(log).read()
    if r.returncode != 0 or re.search(r"^\s*(Error|error:)|Timestep too small|singular matrix", text, re.M):
        raise RuntimeError("ngspice failed on %s (see %s)" % (path, log))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    cells = {c: os.path.join(ROOT, "cells", "%s.spice" % c) for c in OTHER_CELLS}
    sources = {"preamp": open(netlist).read(),
               "shunt": open(cells["shunt"]).read()}
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    for cell, inst, gate, name in LOOPS:
        lines = break_loop(subckt_text(sources[cell], cell), inst, gate)
        runs = []
        for kind, vz_ac, iz_ac in (("v", 1, 0), ("i", 0, 1)):
            data = os.path.join(folder, "lshift_%s_%s.txt" % (name, kind))
            path = os.path.join(folder, "lshift_%s_%s.sp" % (name, kind))
            with open(path, "w") as f:
                f.write(deck(header, cells, cell, lines, vz_ac, iz_ac, data, name))
            run(folder, path)
            runs.append(tian.read_run(data))
        freq, gain = tian.loop_gain(*runs)
        fc, pm = tian.phase_margin(freq, gain)
        print("dbg loop %s dc gain %.1f crossing %s Hz" % (
            name, abs(gain[0]), "none" if fc is None else "%.4g" % fc))
        print("pm_deg = %.2f" % pm)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError, RuntimeError) as err:
        print("lshift: %s" % err, file=sys.stderr)
        sys.exit(1)
