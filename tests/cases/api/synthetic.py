#!/usr/bin/env python3
"""Synthetic parameter files for the API's tests, with answers known in closed form."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from dewtap import api, loops, model  # noqa: E402

UI = model.UI
STEP = model.STEP
SAMPLES = 8000
FREQS = np.geomspace(1e6, 1e11, 21)

# Every tap's step is a one-pole rise of UNIT_VOLTS a unit whose pulse decays by a quarter each UI,
# so a lone tap's post cursors are c_k = c_0 / 4^k.
UNIT_VOLTS = 0.0125
DECAY_RATIO = 0.25
TIME_CONSTANT = UI / math.log(1 / DECAY_RATIO)
FIRST_EDGE = 100e-12           # pre tap, then main and post one UI apart

# Loops that balance at dll 30.3 and dcc 17.2 with a 1.2 mV comparator offset.
LOOP_CODES = np.arange(0.0, 64.0, 0.5)
DLL_BALANCE = 30.3
DCC_BALANCE = 17.2
COMPARATOR_V = 1.2e-3
HELD = {"dll_code": 30, "dll_half": 1, "dcc_code": 17, "dcc_half": 0, "trim": 2,
        "trim_half": 0, "dcc_bank": 4}


def resistive(ohms):
    return model.impedance(FREQS, np.full(FREQS.size, ohms, dtype=complex))


def exponential(edge, sign):
    t = STEP * np.arange(SAMPLES) - edge
    rise = np.where(t >= 0, 1 - np.exp(-np.clip(t, 0, None) / TIME_CONSTANT), 0.0)
    return model.Wave(0.0, STEP, sign * UNIT_VOLTS * rise)


def ramp(edge, sign):
    """A step that rises linearly over one UI, whose pulse is a triangle two UI wide."""
    t = STEP * np.arange(SAMPLES) - edge
    return model.Wave(0.0, STEP, sign * UNIT_VOLTS * np.clip(t / UI, 0, 1))


def write(path, shape=exponential, corner="tt_025C_1v80", rj=0.0, dj=0.0, held=HELD, bank_shifts=None):
    """One file: three taps of the shape, a 100 ohm source and open far-end pads.

    The source and the 100 ohm termination make a Norton source of 50 ohm, and the receiver's
    100 ohm leaves the far end of a zero-length channel at exactly the step at the termination.
    """
    taps = [model.Tap(name, shape(FIRST_EDGE + k * UI, -1 if name != "main" else 1),
                      resistive(100.0), 100.0) for k, name in enumerate(api.TAPS)]
    dll = loops.Loop.chopped(LOOP_CODES, 2e-3 * (DLL_BALANCE - LOOP_CODES), 0.0, 30.0)
    dcc = loops.Loop.chopped(LOOP_CODES[:64], 2e-3 * (DCC_BALANCE - LOOP_CODES[:64]), 0.0, 20.0,
                             bank_shifts=bank_shifts)
    comparator = loops.Comparator(COMPARATOR_V, 0.5e-3)
    stamped = api.stamp(corner, "schematic", "synthetic test set")
    return api.write_parameters(path, stamped, taps, resistive(1e12), rj, dj, 2 * dj,
                                (1.2e6, 30e9), dll, dcc, comparator, model.PRESETS["P2"], held)


def main(argv=None):
    out = Path((argv or sys.argv[1:] or ["."])[0])
    print(write(out / "exponential.npz"))
    print(write(out / "ramp.npz", ramp, rj=20e-12, dj=40e-12))


if __name__ == "__main__":
    main()
