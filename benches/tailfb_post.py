#!/usr/bin/env python3
# ============================================================================
# tailfb_post.py : peak tail-feedback loop gain from benches/tailfb.sp
# ============================================================================
"""For each level L the deck writes tian_vL and tian_iL (v(S), v(fb),
i(vz): S is the loop's input side, fb its output side). Prints
loop_gain_db = peak of 20 log10 abs(T) over frequency, one line per level.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tian  # noqa: E402

LEVELS = (64, 127, 0)


def main(folder):
    peaks = []
    for level in LEVELS:
        vrun = tian.read_run(os.path.join(folder, "tian_v%d" % level))
        irun = tian.read_run(os.path.join(folder, "tian_i%d" % level))
        freq, gain = tian.loop_gain(vrun, irun)
        k = max(range(len(gain)), key=lambda j: abs(gain[j]))
        print("dbg level %d peak at %.4g Hz" % (level, freq[k]))
        peaks.append(tian.peak_db(gain))
    for p in peaks:
        print("loop_gain_db = %.3f" % p)
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
