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
import cmath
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
        tv = -vo[k] / vi[k]
        ti = iz[k] / (1 - iz[k])
        rows.append((fv[k], (tv * ti - 1) / (tv + ti + 2)))
    rows.sort(key=lambda r: r[0])
    return [r[0] for r in rows], [r[1] for r in rows]


def peak_db(gain):
    """Largest magnitude of T over frequency, in dB."""
    return max(20 * math.log10(abs(t)) for t in gain)


def phase_margin(freq, gain):
    """Frequency of the first fall of abs(T) through 1, and 180 deg plus
    the phase of T there, read as on a Bode plot: the phase is followed
    from the lowest frequency to interpolate, then wrapped into
    (-180, 180] deg, so a phase that has risen through 180 deg on the way
    (an opened loop that is itself regenerative) reads as its lag.

    Returns (None, 180.0) when abs(T) stays below 1. Raises ValueError when
    T is not a negative-feedback loop at the lowest frequency.
    """
    if gain[0].real <= 0:
        raise ValueError("loop gain is not positive at %.3g Hz" % freq[0])
    phase = [cmath.phase(gain[0])]
    for t in gain[1:]:
        p = cmath.phase(t)
        while p - phase[-1] > math.pi:
            p -= 2 * math.pi
        while p - phase[-1] < -math.pi:
            p += 2 * math.pi
        phase.append(p)
    mag = [abs(t) for t in gain]
    if mag[0] < 1:
        return None, 180.0
    for k in range(1, len(mag)):
        if mag[k] < 1 <= mag[k - 1]:
            # log-linear interpolation of the crossing
            a = math.log(mag[k - 1])
            b = math.log(mag[k])
            x = a / (a - b)
            f = math.exp(math.log(freq[k - 1]) + x * (math.log(freq[k]) - math.log(freq[k - 1])))
            p = phase[k - 1] + x * (phase[k] - phase[k - 1])
            p = math.atan2(math.sin(p), math.cos(p))
            return f, 180.0 + math.degrees(p)
    raise ValueError("abs(T) does not fall through 1 below %.3g Hz" % freq[-1])
