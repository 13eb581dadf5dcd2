# ============================================================================
# reference_case.py    reference tables for the startup analysis tests
# ============================================================================
"""Writes the table of the startup bench for a reference charging through
10 ohm into 100 nF, with reset released a given time after it is applied."""

import numpy as np

VDD = 1.8
VREF = 1.2
TAU = 1e-6


def write_reference(path, release):
    """A reference table: run time 0 is 100 ns before reset release, cal_done 380 ns after it."""
    time = np.arange(0, 600e-9, 1e-9)
    absolute = release - 100e-9 + time
    vref = VREF * (1 - np.exp(-absolute / TAU))
    rst_n = np.where(time >= 100e-9, VDD, 0.0)
    done = np.where(time >= 480e-9, VDD, 0.0)
    lines = ["time v(vref) v(vref_source) v(cal_done) v(rst_n)"]
    lines += [f"{t:.6e} {v:.9e} {VREF:.6e} {d:.3e} {r:.3e}" for t, v, d, r in zip(time, vref, done, rst_n)]
    path.write_text("\n".join(lines) + "\n")
    return path
