#!/usr/bin/env python3
"""Logic bench: dewtap_ctrl in Icarus, closed on the loop plant."""

import os
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dewtap.held import phase_averages  # noqa: E402
from dewtap.loops import BANK_RESET, Comparator, Loop, Plant  # noqa: E402
from dewtap.prbs import prbs7, prbs15  # noqa: E402
from dewtap.training import (FLAG_NAMES, STATUS_IDLE, STATUS_READY, STATUS_TRAINING, SimulationError,  # noqa: E402
                             serializer_bytes, simulate, train)

DLL_CODES = np.arange(0.0, 64.0, 0.5)
# The duty curve is given at the bank's reset code and read at code - (bank - 4) x step, so it
# spans the fine codes shifted by the bank's whole reach.
DCC_CODES = np.arange(-96.0, 128.0, 0.5)

# loop gains at the balance, filter time constants
DLL_GAIN_V = 2.0e-3
DCC_GAIN_V = 2.0e-3
DLL_SETTLE_NS = 35.0
DCC_SETTLE_NS = 20.0
TRIM_STEP_V = 0.5e-3

# The trim keeps a trial only while the offset left is positive, so an offset 1 nV above a whole
# trim step is cancelled to that nanovolt.
EXACT_TRIM_V = 2 * TRIM_STEP_V + 1e-9

# 45 % clock at the fastest corner: 50 ps to correct at 3.62 ps a step from mid code 15.5, and
# about 0.8 mV of sense output a picosecond
FAST_STEP_PS = 3.62
FAST_DCC_GAIN_V = 0.8e-3 * FAST_STEP_PS
FAST_DUTY_BALANCE = 15.5 + 50.0 / FAST_STEP_PS
MID_CODE_ERROR_PS = 2.0

# A bank code is six fine units, and the fine step at typical is about 3.6 ps. The corrector's own
# shift under mismatch reads up to 23.8 ps at one sigma, so 71.4 ps at 3 sigma.
BANK_STEP = 6.0
TYPICAL_STEP_PS = 3.6
SHIFT_3SIGMA_PS = 3 * 23.8

DLL_BALANCE = 31.3
COLD_TRAINING_LIMIT_US = 20.0
HALF_STEP = 0.5
TOLERANCE = 1e-9

PRESETS = ((0, 32, 0), (0, 26, 6), (3, 21, 8), (0, 22, 10))

DLL_TIMEOUT = 1 << 0
DLL_RAIL = 1 << 1
DCC_TIMEOUT = 1 << 2
DCC_RAIL = 1 << 3
TRIM_RAIL = 1 << 5
DLL_FLAGS = DLL_TIMEOUT | DLL_RAIL
DCC_FLAGS = DCC_TIMEOUT | DCC_RAIL
BANK_LOW = 0
BANK_HIGH = 15
RESEARCHES = 4


def multiplier_signal(codes, balance, gain_v=DLL_GAIN_V, limit_v=40e-3):
    """Filtered product of the replica pair, linear at quadrature and flattening away from it."""
    return limit_v * np.tanh(gain_v * (balance - codes) / limit_v)


def sense_signal(codes, balance, gain_v=DCC_GAIN_V, limit_v=150e-3):
    """Low-passed mux clock, nearly linear in duty over the corrector's range."""
    return limit_v * np.tanh(gain_v * (balance - codes) / limit_v)


def make_plant(dll_balance=DLL_BALANCE, dcc_balance=16.2, dll_path_codes=0.0, dcc_path_codes=0.0,
               comparator_v=0.0, dcc_gain_v=DCC_GAIN_V, bank_step=BANK_STEP):
    """Plant with the duty balance given at the bank's reset code."""
    dll = Loop.chopped(DLL_CODES, multiplier_signal(DLL_CODES, dll_balance), dll_path_codes * DLL_GAIN_V,
                       DLL_SETTLE_NS)
    dcc = Loop.chopped(DCC_CODES, sense_signal(DCC_CODES, dcc_balance, dcc_gain_v), dcc_path_codes * dcc_gain_v,
                       DCC_SETTLE_NS, bank_step)
    return Plant(dll, dcc, Comparator(comparator_v, TRIM_STEP_V))


def seen(dcc_balance, bank, bank_step=BANK_STEP):
    """Duty balance as the corrector sees it at a bank code."""
    return dcc_balance + (bank - BANK_RESET) * bank_step


def flag_text(flags):
    return "+".join(name for bit, name in enumerate(FLAG_NAMES) if flags >> bit & 1) or "none"


def held(codes, loop):
    return codes[f"{loop}_code"] + codes[f"{loop}_half"] / 2


def within_half_step(value, balance):
    return abs(value - balance) <= HALF_STEP + TOLERANCE


class Case:
    def __init__(self):
        self.checks = []
        self.figures = []
        self.reset_unknowns = None

    def check(self, name, passed):
        self.checks.append((name, bool(passed)))

    def figure(self, text):
        self.figures.append(text)

    def trained(self, codes, dll_balance, dcc_balance, label="", flags=0, bank=BANK_RESET):
        """dcc_balance is the duty balance as the corrector sees it at the bank code expected."""
        self.check(f"{label}ready", codes["ready"])
        self.check(f"{label}flags {flag_text(flags)}", codes["flags"] == flags)
        self.check(f"{label}bank {bank}", codes["dcc_bank"] == bank)
        self.check(f"{label}registers read the ports", not codes.get("register_mismatches", ["unread"]))
        self.check(f"{label}dll within half a step", within_half_step(held(codes, "dll"), dll_balance))
        self.check(f"{label}dcc within half a step", within_half_step(held(codes, "dcc"), dcc_balance))
        self.figure(f"{label}dll {held(codes, 'dll'):.1f} for {dll_balance:.2f}, "
                    f"dcc {held(codes, 'dcc'):.1f} for {dcc_balance:.2f}, trim {codes['trim'] + codes['trim_half'] / 2:+.1f}, "
                    f"bank {codes['dcc_bank']}, flags {flag_text(codes['flags'])}")

    def refused(self, codes, flags, other, bank=None, label=""):
        """Not ready, every bit of flags set and every bit of other clear."""
        self.check(f"{label}never ready", not codes["ready"])
        for bit, name in enumerate(FLAG_NAMES):
            if flags >> bit & 1:
                self.check(f"{label}{name} set", codes["flags"] >> bit & 1)
            if other >> bit & 1:
                self.check(f"{label}{name} clear", not codes["flags"] >> bit & 1)
        if bank is not None:
            self.check(f"{label}bank {bank}", codes["dcc_bank"] == bank)
        self.figure(f"{label}flags {flag_text(codes['flags'])}, dll {held(codes, 'dll'):.1f}, "
                    f"dcc {held(codes, 'dcc'):.1f}, bank {codes['dcc_bank']}, "
                    f"trim {codes['trim'] + codes['trim_half'] / 2:+.1f}")

    @property
    def passed(self):
        return bool(self.checks) and all(passed for _, passed in self.checks)

    def missed(self):
        return [name for name, passed in self.checks if not passed]


# training cases

def cold_training(work):
    case = Case()
    dll_balance, dcc_balance = DLL_BALANCE, 16.2
    result = train(make_plant(dll_balance, dcc_balance), work)
    case.trained(result.cold, dll_balance, dcc_balance)
    case.check("training time", result.training_us <= COLD_TRAINING_LIMIT_US)
    case.trained(result.final, dll_balance, dcc_balance, "after idle, ")
    case.figure(f"training {result.training_us:.2f} us, idle return {result.idle_return_us:.2f} us")
    return case


def offsets(comparator_codes, path_codes):
    def run(work):
        case = Case()
        dll_balance, dcc_balance = 33.6, 14.7
        comparator_v = comparator_codes * DLL_GAIN_V
        plant = make_plant(dll_balance, dcc_balance, path_codes, path_codes, comparator_v)
        result = train(plant, work, idle_return=False)
        case.trained(result.cold, dll_balance, dcc_balance)
        residual = plant.comparator.v_cmp(result.cold["trim"], result.cold["trim_half"])
        case.check("trim residual within half a step", -TOLERANCE <= residual <= TRIM_STEP_V / 2 + TOLERANCE)
        case.figure(f"comparator {comparator_v * 1e3:+.1f} mV left {residual * 1e3:+.2f} mV, "
                    f"path {path_codes:+.0f} codes, training {result.training_us:.2f} us")
        return case
    return run


def duty_at_fast_step(comparator_v, mid_code_error_ps=0.0):
    def run(work):
        case = Case()
        dll_balance = 28.7
        dcc_balance = FAST_DUTY_BALANCE + mid_code_error_ps / FAST_STEP_PS
        plant = make_plant(dll_balance, dcc_balance, comparator_v=comparator_v, dcc_gain_v=FAST_DCC_GAIN_V)
        result = train(plant, work, idle_return=False)

        # the search ends at 29, within three codes of the top, so the bank steps down once
        bank = BANK_RESET - 1
        case.trained(result.cold, dll_balance, seen(dcc_balance, bank), bank=bank)
        duty_codes = [code for _, loop, _, code in result.trace if loop == "dcc"]
        case.check("dcc never at a rail", duty_codes and 0 < min(duty_codes) and max(duty_codes) < 31)
        residual = plant.comparator.v_cmp(result.cold["trim"], result.cold["trim_half"])
        case.figure(f"dcc codes {min(duty_codes, default=-1):.1f} to {max(duty_codes, default=-1):.1f}, "
                    f"comparator {comparator_v * 1e3:.1f} mV left {residual * 1e3:+.2f} mV")
        return case
    return run


def balance(value):
    """Both balances at value, on a comparator trimmed exactly, so both trackers dither on one pair."""
    def run(work):
        case = Case()
        plant = make_plant(value, value, comparator_v=EXACT_TRIM_V)
        result = train(plant, work, idle_return=False)

        # a duty search that ends at 28 steps the bank down once, a delay search has no bank
        bank = BANK_RESET - 1 if value >= 28 else BANK_RESET
        case.trained(result.cold, value, seen(value, bank), bank=bank)
        residual = plant.comparator.v_cmp(result.cold["trim"], result.cold["trim_half"])
        text = []
        for loop in ("dll", "dcc"):
            averages = phase_averages(result.trace, loop)
            case.check(f"{loop} phases on one code pair", abs(averages[0] - averages[1]) <= TOLERANCE)
            text.append(f"{loop} phases {averages[0]:.2f} and {averages[1]:.2f}")
        case.figure(", ".join(text) + f", comparator left {residual * 1e3:+.4f} mV")
        return case
    return run


def duty_at_rail(balance_seen):
    """A duty balance that the tracker reaches by dithering on full scale and the code below.

    The balance is given as the corrector sees it after the four re-searches have taken the bank
    to code 0, the only way a cold training ends near the top rail.
    """
    def run(work):
        case = Case()
        bank = BANK_RESET - RESEARCHES
        dcc_balance = balance_seen - (bank - BANK_RESET) * BANK_STEP
        result = train(make_plant(dcc_balance=dcc_balance), work, idle_return=False)
        case.trained(result.cold, DLL_BALANCE, balance_seen, flags=DCC_RAIL, bank=bank)
        case.check("training time", result.training_us <= COLD_TRAINING_LIMIT_US)
        case.figure(f"balance {dcc_balance:.1f} at bank {BANK_RESET}, training {result.training_us:.2f} us")
        return case
    return run


def bank_brings_back(dcc_balance, bank, bank_step=BANK_STEP):
    """A duty balance beyond the fine range, which the bank brings back in cold training."""
    def run(work):
        case = Case()
        plant = make_plant(dcc_balance=dcc_balance, bank_step=bank_step)
        result = train(plant, work)
        balance_seen = seen(dcc_balance, bank, bank_step)

        # a tracker dithers on a rail when the balance lies within a code of it
        rail = DCC_RAIL if not 1 <= balance_seen <= 30 else 0
        case.trained(result.cold, DLL_BALANCE, balance_seen, flags=rail, bank=bank)
        case.check("training time", result.training_us <= COLD_TRAINING_LIMIT_US)
        case.trained(result.final, DLL_BALANCE, balance_seen, "after idle, ", flags=rail, bank=bank)
        case.figure(f"bank step {bank_step:.1f} codes, training {result.training_us:.2f} us, "
                    f"idle return {result.idle_return_us:.2f} us")
        return case
    return run


def cannot_succeed(flags, other, bank=None, **plant_args):
    def run(work):
        case = Case()
        result = train(make_plant(**plant_args), work, idle_return=False)
        case.refused(result.cold, flags, other, bank)
        return case
    return run


def stuck_comparator(level_v):
    def run(work):
        case = Case()
        plant = make_plant()
        plant.comparator = Comparator(level_v, TRIM_STEP_V)
        result = train(plant, work, idle_return=False)
        case.refused(result.cold, TRIM_RAIL | DLL_TIMEOUT | DCC_TIMEOUT, 0, BANK_RESET)
        return case
    return run


def kept_while_idle(case, result):
    names = ("dll_code", "dll_half", "dcc_code", "dcc_half", "dcc_bank", "trim", "trim_half")
    case.check("codes kept while idle", all(result.idle.get(name) == result.cold[name] for name in names))


def idle_drift(work):
    case = Case()
    dll_before, dcc_before = 31.4, 24.3
    dll_after, dcc_after = dll_before + 8, dcc_before - 5
    plant = make_plant(dll_before, dcc_before)
    drifted = make_plant(dll_after, dcc_after)
    result = train(plant, work, drift=(drifted.dll, drifted.dcc), prbs="prbs7")
    case.trained(result.cold, dll_before, dcc_before, "before idle, ")
    case.check("idle stops data", result.idle.get("nonzero_bytes") == 0)
    kept_while_idle(case, result)
    case.trained(result.final, dll_after, dcc_after, "after idle, ")
    case.figure(f"idle return {result.idle_return_us:.2f} us")
    return case


def drift_beyond_reach(dll_move, dcc_move, flags, other, dll_before=31.4, dcc_before=27.3, bank=BANK_RESET):
    """A drift in idle that a tracker cannot follow within its time-out.

    dcc_before is the duty balance as the corrector sees it at the bank code that cold training
    is expected to end on.
    """
    def run(work):
        case = Case()
        at_reset = dcc_before - (bank - BANK_RESET) * BANK_STEP
        plant = make_plant(dll_before, at_reset)
        drifted = make_plant(dll_before + dll_move, at_reset + dcc_move)
        result = train(plant, work, drift=(drifted.dll, drifted.dcc))
        case.trained(result.cold, dll_before, dcc_before, "before idle, ", bank=bank)
        kept_while_idle(case, result)
        case.refused(result.final, flags, other, bank, "after idle, ")
        case.figure(f"drift {dll_move:+.1f} delay and {dcc_move:+.1f} duty codes")
        return case
    return run


def duty_drift_returns(dcc_balance, dcc_move):
    """A duty balance near the top at cold training, which the bank moves down, then a drift in
    idle that the tracker follows on its return without a search."""
    def run(work):
        case = Case()
        bank = BANK_RESET - 1
        plant = make_plant(DLL_BALANCE, dcc_balance)
        drifted = make_plant(DLL_BALANCE, dcc_balance + dcc_move)
        result = train(plant, work, drift=(drifted.dll, drifted.dcc))
        case.trained(result.cold, DLL_BALANCE, seen(dcc_balance, bank), "before idle, ", bank=bank)
        kept_while_idle(case, result)
        case.trained(result.final, DLL_BALANCE, seen(dcc_balance + dcc_move, bank), "after idle, ", bank=bank)
        case.figure(f"balance {dcc_balance:.1f} at bank {BANK_RESET}, drift {dcc_move:+.1f} duty codes, "
                    f"training {result.training_us:.2f} us, idle return {result.idle_return_us:.2f} us")
        return case
    return run


def shifted_clock(clock_error_ps, shift_ps, bank):
    """A 45 % or 55 % clock at the typical step with the corrector's own shift added to what the
    corrector must correct. clock_error_ps is the high time to add (+50 ps for 45 %)."""
    def run(work):
        case = Case()
        dcc_balance = 15.5 + (clock_error_ps + shift_ps) / TYPICAL_STEP_PS
        plant = make_plant(dcc_balance=dcc_balance)
        result = train(plant, work, idle_return=False)
        case.trained(result.cold, DLL_BALANCE, seen(dcc_balance, bank), bank=bank)
        case.check("training time", result.training_us <= COLD_TRAINING_LIMIT_US)
        case.figure(f"balance {dcc_balance:.2f} at bank {BANK_RESET}, training {result.training_us:.2f} us")
        return case
    return run


def preset_while_idle(work):
    case = Case()
    dll_balance, dcc_balance = 30.6, 17.4
    result = train(make_plant(dll_balance, dcc_balance), work, preset=2, idle_preset=3, prbs="prbs15")
    cold = result.cold
    case.check("preset 2 before idle", (cold["seg_pre"], cold["seg_main"], cold["seg_post"]) == PRESETS[2])
    case.check("preset 3 after idle", tuple(result.segments) == PRESETS[3])
    case.check("idle stops data", result.idle.get("nonzero_bytes") == 0)
    kept_while_idle(case, result)
    case.trained(result.final, dll_balance, dcc_balance, "after idle, ")
    case.figure(f"segments {tuple(result.segments)}")
    return case


def idle_asked_in_training(work):
    case = Case()
    dll_balance, dcc_balance = 32.2, 15.6
    saved = simulate(work, "idle_request_run", {"plant": make_plant(dll_balance, dcc_balance), "preset": 2,
                                                "request_at_us": 3.0, "idle_us": 1.0, "limit_us": 100.0},
                     test_module="logic_sequences")
    entered, kept = saved["entered"], saved["kept"]
    case.check("asked while training", saved["training_when_asked"])
    status = saved["status"]
    case.check("idle after training", entered["idle"] and not entered["ready"]
               and status & (STATUS_IDLE | STATUS_READY | STATUS_TRAINING) == STATUS_IDLE)
    case.check("no flag in idle", entered["flags"] == 0)
    case.check("codes kept while idle", all(kept[name] == entered[name] for name in
                                            ("dll_code", "dll_half", "dcc_code", "dcc_half", "dcc_bank",
                                             "trim", "trim_half")))
    case.check("trained codes in idle", within_half_step(held(entered, "dll"), dll_balance)
               and within_half_step(held(entered, "dcc"), dcc_balance))
    case.trained(saved["final"], dll_balance, dcc_balance, "after idle, ")
    case.figure(f"training ended after {saved['training_us']:.2f} us, STATUS {status:#04x} in idle")
    return case


# register, serializer and reset cases

def refused_write(work):
    case = Case()
    saved = simulate(work, "register_run", {"plant": make_plant(), "limit_us": 100.0},
                     test_module="logic_sequences")
    for name, passed in saved["checks"].items():
        case.check(name.replace("_", " "), passed)
    held = sum(passed for _, passed in case.checks)
    case.figure(f"{held} of {len(case.checks)} register checks held")
    return case


def prbs_stream(kind):
    length, generator, count = {"prbs7": (7, prbs7, 64), "prbs15": (15, prbs15, 512)}[kind]

    def run(work):
        case = Case()
        data = np.frombuffer(serializer_bytes(work, count, kind), dtype=np.uint8)
        bits = np.unpackbits(data, bitorder="little")
        errors = int(np.count_nonzero(bits != generator(bits.size)))
        case.check(f"{kind} from its seed", errors == 0)

        # the same stream from whatever state its first bits set
        state = sum(int(bits[length - 1 - k]) << k for k in range(length))
        resumed = generator(bits.size - length, state) if state else np.ones(bits.size - length)
        off_sequence = int(np.count_nonzero(bits[length:] != resumed))
        case.figure(f"{bits.size} bits, {errors} off {kind} from its seed, {off_sequence} off its recurrence")
        return case
    return run


def reset_in_training(work):
    case = Case()
    saved = simulate(work, "reset_run", {"plant": make_plant(), "preset": 2, "reset_at_us": 3.0,
                                         "limit_us": 100.0}, test_module="logic_sequences")
    unknown = saved["unknown"]
    case.reset_unknowns = sum(sum(bits.values()) for bits in unknown.values())
    status = saved["status_after_reset"]
    codes = saved["codes_after_retraining"]
    case.check("no unknown output", case.reset_unknowns == 0)
    case.check("reset taken in training", saved["training_when_reset"])
    case.check("outputs as after the first reset", saved["same_as_first_reset"])
    wrong = sorted({name for names in saved["wrong_reset_values"].values() for name in names})
    case.check("reset values as specified", not wrong)
    if wrong:
        case.figure("wrong in reset: " + ", ".join(wrong))
    case.check("not ready or training after reset", status & 0x7 == 0)
    case.check("trains again", codes["ready"] and codes["flags"] == 0)
    named = sorted({name for bits in unknown.values() for name in bits})
    case.figure(f"{case.reset_unknowns} unknown output bits{' on ' + ', '.join(named) if named else ''}, "
                f"reset {saved['reset_after_us']:.2f} us into training")
    if saved["differences"]:
        case.figure("differs on " + ", ".join(sorted(saved["differences"])))
    return case


CASES = [
    ("cold_training", cold_training),
    ("offsets_plus3", offsets(+3, +3)),
    ("offsets_minus3", offsets(-3, -3)),
    ("offsets_comparator_plus3_path_minus3", offsets(+3, -3)),
    ("offsets_comparator_minus3_path_plus3", offsets(-3, +3)),
    ("duty45_fast_step_1.5mV", duty_at_fast_step(1.5e-3)),
    ("duty45_fast_step_4.5mV", duty_at_fast_step(4.5e-3)),
    ("duty45_fast_step_4.5mV_mid_code_2ps_high", duty_at_fast_step(4.5e-3, MID_CODE_ERROR_PS)),
    ("balance_28.05", balance(28.05)),
    ("balance_28.95", balance(28.95)),
    ("duty_balance_30.3", duty_at_rail(30.3)),
    ("duty_balance_30.7", duty_at_rail(30.7)),
    ("duty_balance_31.6", bank_brings_back(31.6, 3)),
    ("duty_bank_high", bank_brings_back(47.4, 0)),
    ("duty_bank_low", bank_brings_back(-14.0, 7, bank_step=1.1 * BANK_STEP)),
    ("duty55_shift_3sigma", shifted_clock(-50.0, -SHIFT_3SIGMA_PS, BANK_RESET + 4)),
    ("duty45_shift_3sigma", shifted_clock(50.0, SHIFT_3SIGMA_PS, BANK_RESET - 4)),
    ("dll_balance_beyond_range", cannot_succeed(DLL_TIMEOUT | DLL_RAIL, DCC_FLAGS, dll_balance=70.0)),
    ("dcc_balance_beyond_range", cannot_succeed(DCC_TIMEOUT | DCC_RAIL, DLL_FLAGS, BANK_RESET + RESEARCHES,
                                                dcc_balance=-30.0)),
    ("dcc_beyond_bank_high", cannot_succeed(DCC_TIMEOUT | DCC_RAIL, DLL_FLAGS, BANK_LOW, dcc_balance=60.0)),
    ("comparator_stuck_high", stuck_comparator(0.5)),
    ("comparator_stuck_low", stuck_comparator(-0.5)),
    ("idle_drift", idle_drift),
    ("idle_drift_duty_from_29", duty_drift_returns(29.0, 2.0)),
    ("idle_drift_duty_to_31.6", drift_beyond_reach(0.0, 2.4, DCC_TIMEOUT | DCC_RAIL, DLL_FLAGS, dcc_before=29.2,
                                                   bank=BANK_LOW)),
    ("idle_drift_dll_timeout", drift_beyond_reach(25.0, 0.0, DLL_TIMEOUT, DLL_RAIL | DCC_FLAGS)),
    ("idle_drift_dcc_timeout", drift_beyond_reach(0.0, -25.0, DCC_TIMEOUT, DCC_RAIL | DLL_FLAGS)),
    ("preset_while_idle", preset_while_idle),
    ("idle_asked_in_training", idle_asked_in_training),
    ("refused_write", refused_write),
    ("prbs7", prbs_stream("prbs7")),
    ("prbs15", prbs_stream("prbs15")),
    ("reset_in_training", reset_in_training),
]


def main():
    work_root = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    failures = 0
    crashed = []
    reset_unknowns = None

    for name, run in CASES:
        try:
            case = run(work_root / name)
        except SimulationError as error:
            crashed.append(name)
            failures += 1
            lines = [line.strip() for line in str(error).splitlines() if line.strip()]
            print(f"miss  {name}: simulation failed, {lines[0]}", flush=True)
            if len(lines) > 1:
                print(f"      {lines[-1]}", flush=True)
            continue
        except Exception:
            crashed.append(name)
            failures += 1
            print(f"miss  {name}: bench error", flush=True)
            traceback.print_exc()
            continue

        if case.reset_unknowns is not None:
            reset_unknowns = case.reset_unknowns
        if not case.passed:
            failures += 1
        verdict = "pass" if case.passed else "miss"
        detail = "; ".join(case.figures)
        missed = case.missed()
        if missed:
            detail += ("; " if detail else "") + "missed " + ", ".join(missed)
        print(f"{verdict}  {name}: {detail}", flush=True)

    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    used = os.times()
    print(f"cpu_seconds = {used.user + used.system + used.children_user + used.children_system:.0f}")
    if reset_unknowns is not None:
        print(f"reset_unknowns = {reset_unknowns}")
    if crashed:
        print(f"logic bench: simulation failed in {', '.join(crashed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
