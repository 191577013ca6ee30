# ============================================================================
# tian.py : loop gain from the two runs of a Tian probe
# ============================================================================
"""Loop gain from a Tian probe: vz in series with the loop (v(I) - v(O) = vz,
I the loop's input side, O its output side) and iz injected into I.

Each run is a file of ngspice's wrdata: frequency, re, im for v(I), v(O) and
i(vz).

    Tv = -v(O) / v(I)                   voltage run (vz = 1, iz = 0)
    Ti = i(vz) / (1 - i(vz))            current run (vz = 0, iz = 1)
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

T is positive at low frequency for negative feedback.
"""
import math


def read_run(path):
    """Frequencies and the complex columns v(I), v(O), i(vz) of one run."""
    freq, vi, vo, iz = [], [], [], []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            cols = line.split()
            if len(cols) != 9:
                raise ValueError("%s:%d: expected 9 columns, found %d" % (path, n, len(cols)))
            x = [float(c) for c in cols]
            if not all(math.isfinite(c) for c in x):
                raise ValueError("%s:%d: value not finite" % (path, n))
            if not (x[0] == x[3] == x[6]):
                raise ValueError("%s:%d: frequency columns differ" % (path, n))
            freq.append(x[0])
            vi.append(complex(x[1], x[2]))
            vo.append(complex(x[4], x[5]))
            iz.append(complex(x[7], x[8]))
    if len(freq) < 2:
        raise ValueError("%s: no data" % path)
    return freq, vi, vo, iz


def loop_gain(vrun, irun):
    """Frequencies, ascending, and the complex loop gain T at each."""
    fv, vi, vo, _ = vrun
    fi, _, _, iz = irun
    if len(fv) != len(fi) or any(abs(a - b) > 1e-6 * abs(a) for a, b in zip(fv, fi)):
        raise ValueError("the two runs have different frequencies")
    rows = []
    for k in range(len(fv)):
        try:
            tv = -vo[k] / vi[k]
            ti = iz[k] / (1 - iz[k])
            t = (tv * ti - 1) / (tv + ti + 2)
        except ZeroDivisionError:
            raise ValueError("loop gain undefined at %.6g Hz" % fv[k])
        if not (math.isfinite(t.real) and math.isfinite(t.imag)):
            raise ValueError("loop gain not finite at %.6g Hz" % fv[k])
        rows.append((fv[k], t))
    rows.sort(key=lambda r: r[0])
    return [r[0] for r in rows], [r[1] for r in rows]


def peak_db(gain):
    """Largest magnitude of T over frequency, in dB."""
    if not gain:
        raise ValueError("no loop gain")
    for t in gain:
        if not (math.isfinite(t.real) and math.isfinite(t.imag)) or t == 0:
            raise ValueError("loop gain not finite or zero: %r" % t)
    return max(20 * math.log10(abs(t)) for t in gain)

