import math
from dataclasses import dataclass
import numpy as np

@dataclass
class Reading:
    iip3_dbm: float
    lower_dbc: float
    upper_dbc: float

def read(time, voltage, tones, emf, source_ohm, start, stop):
    f1, f2 = tones
    freqs = [f1, f2, 2*f1-f2, 2*f2-f1, f2-f1, 2*f1, 2*f2, f1+f2]
    t = np.asarray(time); v = np.asarray(voltage)
    w = (t >= start) & (t <= stop)
    t, v = t[w], v[w]
    cols = [np.ones_like(t)]
    for f in freqs:
        cols += [np.cos(2*np.pi*f*t), np.sin(2*np.pi*f*t)]
    A = np.array(cols).T
    x, *_ = np.linalg.lstsq(A, v, rcond=None)
    amp = [math.hypot(x[1+2*i], x[2+2*i]) for i in range(len(freqs))]
    fund = (amp[0] + amp[1]) / 2
    lower, upper = 20*math.log10(amp[2]/amp[0]), 20*math.log10(amp[3]/amp[1])
    worst = max(lower, upper)
    pav = 10*math.log10(emf**2/(8*source_ohm)/1e-3)
    return Reading(pav - worst/2, lower, upper)
