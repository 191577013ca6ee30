#!/usr/bin/env python3
# ============================================================================
# sat.py : saturation margin of every biased device
# ============================================================================
"""Vds - Vdsat of each device that is meant to be saturated, at the trip.

The whole comparator with the DC fixture's sources and its offset servo
closed, at codes +0, +63 and -63 (levels 64, 127, 0), CM 0.9 and 1.1 V, and
-40, 27 and 125 C inside one run. Stage 2 comes from
$SIGNOFF_NETLIST (the bench's cell), the other blocks from their schematics
in cells/: the drawn core's extracted devices do not keep the schematic's
names, and the margins are a property of the sizes and bias. Prints margin_v = N for every
device and condition (abs(vds) - abs(vdsat), BSIM4's own vdsat), with a dbg
line that names it. Exits non-zero when ngspice fails or a value is missing.
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
HD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                        "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
CELLS = ("bias", "testsw", "preamp", "shunt", "dac", "stage2", "outbuf")
NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"

# ---------------------------------------------------------------- devices
DEVICES = {
    "xbias": [("xmn0", NFET)],
    "xpre": [("xm1a", LVT), ("xm1b", LVT), ("xm2a", LVT), ("xm2b", LVT), ("xmt", NFET),
             ("xm3", PFET), ("xm5", PFET), ("xmf1", NFET), ("xmf2", NFET),
             ("xms1", NFET), ("xms2", NFET)],
    "xsh": [("xms1a", NFET), ("xms1b", NFET), ("xms1c", NFET), ("xms1d", NFET),
            ("xms2a", NFET), ("xms2b", NFET), ("xms2c", NFET), ("xms2d", NFET),
            ("xmc1", NFET), ("xmc2", NFET), ("xmpf", PFET), ("xmff", NFET), ("xmfs", NFET),
            ("xmpo", PFET), ("xmnd", NFET), ("xmfb1", NFET), ("xmfb2", NFET),
            ("xmfb3", NFET), ("xmfb4", NFET), ("xmfb5", NFET)],
    "xdac": [("xmsd", PFET), ("xmss", NFET), ("xmsc", NFET), ("xmnk", NFET), ("xmnp", PFET), ("xmsrc", PFET), ("xmr0", NFET), ("xmr1", NFET), ("xmr2", NFET), ("xmr3", NFET)],
    "xs2": [("xm4a", PFET), ("xm4b", PFET), ("xm6a", PFET), ("xm6b", PFET), ("xmc4", PFET),
            ("xmc6", PFET), ("xm7", NFET), ("xm8", NFET), ("xmc7", NFET), ("xmc8", NFET),
            ("xmpb", PFET), ("xmpn", NFET), ("xmnb", NFET), ("xmpd", PFET),
            ("xmpe", NFET), ("xmnp", PFET)],
}
# o1's clamps carry no current at the trip, so no margin applies to them
OFF_AT_TRIP = {"xs2": ("xmcl", "xmch")}
NETLIST_CELL = "stage2"
TEMPS = (-40, 27, 125)
LEVELS = (64, 127, 0)
CMS = (0.9, 1.1)


def devices():
    """(instance path, ngspice device name) of every listed device."""
    out = []
    for inst, devs in DEVICES.items():
        for name, model in devs:
            out.append(("%s.%s" % (inst, name), "m.xdut.%s.%s.m%s" % (inst, name, model)))
    return out


def deck(header, netlist):
    lines = ["sat bench: saturation margin at the trip",
             ".include %s" % header,
             ".include %s" % HD_CELLS,
             ".include %s" % netlist]
    lines += [".include %s" % os.path.join(ROOT, "cells", "%s.spice" % c)
              for c in CELLS if c != NETLIST_CELL]
    lines += [".include %s" % os.path.join(ROOT, "cells", "docslice.spice"),
              ".param cm=1.0",
              ".include %s" % os.path.join(ROOT, "benches", "sources.inc"),
              "xdut vdd 0 inp inn vcm ibias test clk c6 c5 c4 c3 c2 c1 c0 out drvoff docslice",
              "xff clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1",
              "eobs obs 0 xdut.xob.ob 0 1",
              ".control",
              "alter vkserv dc = 1"]
    for temp in TEMPS:
        lines.append("option temp = %d" % temp)
        for cm in CMS:
            lines += ["alter vinp dc = %g" % cm, "alter vinn dc = %g" % cm,
                      "alter vcmx dc = %g" % cm]
            for level in LEVELS:
                lines += ["alter vlvl dc = %d" % level, "op"]
                for label, dev in devices():
                    lines += ["let m = abs(@%s[vds]) - abs(@%s[vdsat])" % (dev, dev),
                              "echo sat %d %g %d %s $&m" % (temp, cm, level, label)]
                lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, expected):
    """Margins from the log, in order; each expected line must be there once."""
    found = []
    for line in text.splitlines():
        if not line.startswith("sat "):
            continue
        words = line.split()
        if len(words) != 6:
            raise ValueError("unparsed line: %s" % line)
        value = float(words[5])
        if value != value or abs(value) > 10:
            raise ValueError("margin out of range: %s" % line)
        found.append((tuple(words[1:5]), value))
    if len(found) != expected:
        raise ValueError("%d margins read, %d expected" % (len(found), expected))
    return found


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as f:
        if not re.search(r"^\.subckt\s+%s\s" % NETLIST_CELL, f.read(), re.M | re.I):
            raise ValueError("%s has no subcircuit %s" % (netlist, NETLIST_CELL))
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    path = os.path.join(folder, "sat.sp")
    with open(path, "w") as f:
        f.write(deck(header, netlist))
    log = path + ".log"
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0 or re.search(r"^\s*(Error|error:)|Timestep too small|singular matrix",
                                      text, re.M):
        raise RuntimeError("ngspice failed on %s (see %s)" % (path, log))
    margins = parse(text, len(TEMPS) * len(CMS) * len(LEVELS) * len(devices()))
    worst = min(margins, key=lambda m: m[1])
    print("dbg worst %s at temp %s cm %s level %s: %.4f V" % (
        worst[0][3], worst[0][0], worst[0][1], worst[0][2], worst[1]))
    for (temp, cm, level, label), value in margins:
        print("dbg temp %s cm %s level %s %s" % (temp, cm, level, label))
        print("margin_v = %.4f" % value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError, RuntimeError) as err:
        print("sat: %s" % err, file=sys.stderr)
        sys.exit(1)
