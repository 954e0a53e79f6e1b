"""Loop plant for the training logic: loop curves, the comparator and their filtered decisions."""

import math

import numpy as np

TRIM_LOW = -16
TRIM_HIGH = 15

# the corrector's offset bank, four bits, reset four codes above its lowest
BANK_RESET = 4
BANK_HIGH = 15


def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def interpolate(x, xs, ys):
    """Piecewise-linear y(x), extended along the end segments."""
    if x <= xs[0]:
        slope = (ys[1] - ys[0]) / (xs[1] - xs[0])
        return ys[0] + slope * (x - xs[0])
    if x >= xs[-1]:
        slope = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
        return ys[-1] + slope * (x - xs[-1])
    return float(np.interp(x, xs, ys))


def settle(v_now, v_target, elapsed_ns, tau_ns):
    """First-order filter output after elapsed_ns toward a constant target."""
    return v_target + (v_now - v_target) * math.exp(-elapsed_ns / tau_ns)


class Loop:
    """Comparator input of one loop against its applied code, in each chop phase.

    codes are applied codes (code + half / 2) and volts the comparator input at each of them
    without the comparator's own offset, one array per chop phase, taken at the offset bank's
    reset code. bank_step is how far the balance moves, in codes, for each step of the bank code
    (the duty loop's bank; the delay loop has none). bank_shifts, when given, holds that move for
    every bank code from 0 to BANK_HIGH on its own, zero at the reset code, and replaces bank_step
    in v.
    """

    def __init__(self, codes, volts, settle_ns, bank_step=1.0, bank_shifts=None):
        self.codes = _finite_array(codes, "codes")
        if self.codes.size < 2:
            raise ValueError("a loop needs at least two codes")
        if np.any(np.diff(self.codes) <= 0):
            raise ValueError("codes must rise strictly")

        if len(volts) != 2:
            raise ValueError("volts must hold one curve for each chop phase")
        self.volts = tuple(_finite_array(curve, f"volts[{phase}]") for phase, curve in enumerate(volts))
        for phase, curve in enumerate(self.volts):
            if curve.size != self.codes.size:
                raise ValueError(f"volts[{phase}] has {curve.size} points for {self.codes.size} codes")

        self.settle_ns = _finite_number(settle_ns, "settle_ns")
        if self.settle_ns <= 0:
            raise ValueError("settle_ns must be positive")
        self.bank_step = _finite_number(bank_step, "bank_step")
        self.bank_shifts = None
        if bank_shifts is not None:
            shifts = _finite_array(bank_shifts, "bank_shifts")
            if shifts.size != BANK_HIGH + 1:
                raise ValueError(f"bank_shifts needs one shift for each bank code 0 to {BANK_HIGH}, got {shifts.size}")
            if shifts[BANK_RESET] != 0:
                raise ValueError(f"bank_shifts must be zero at the reset code, got {shifts[BANK_RESET]}")
            if np.any(np.diff(shifts) < 0):
                raise ValueError("bank_shifts must not fall with the bank code")
            self.bank_shifts = shifts

    @classmethod
    def chopped(cls, codes, signal, path_v, settle_ns, bank_step=1.0, bank_shifts=None):
        """Loop from its chopped signal s(code) and the path offset that the chop does not swap."""
        signal = _finite_array(signal, "signal")
        path_v = _finite_number(path_v, "path_v")
        return cls(codes, (signal + path_v, -signal + path_v), settle_ns, bank_step, bank_shifts)

    def v(self, code, phase, bank=BANK_RESET):
        """v(code, phase) = (-1)^phase s(code - (bank - reset) bank_step) + v_path, or the bank's own shift."""
        if phase not in (0, 1):
            raise ValueError(f"chop phase must be 0 or 1, got {phase!r}")
        if isinstance(bank, bool) or int(bank) != bank or not 0 <= bank <= BANK_HIGH:
            raise ValueError(f"bank must be an integer from 0 to {BANK_HIGH}, got {bank!r}")
        if self.bank_shifts is None:
            shift = (bank - BANK_RESET) * self.bank_step
        else:
            shift = self.bank_shifts[int(bank)]
        shifted = _finite_number(code, "code") - shift
        return interpolate(shifted, self.codes, self.volts[phase])

    def balance(self, phase, offset_v=0.0):
        """Applied code where a noiseless tracker of this phase settles.

        That is where v(code, phase) + offset_v crosses zero falling in phase 0 and rising in
        phase 1, whose decisions the logic inverts. None when it never does inside the codes.
        """
        if phase not in (0, 1):
            raise ValueError(f"chop phase must be 0 or 1, got {phase!r}")
        total = (self.volts[phase] + offset_v) * (-1) ** phase
        for k in range(total.size - 1):
            if total[k] > 0 >= total[k + 1]:
                fraction = total[k] / (total[k] - total[k + 1])
                return float(self.codes[k] + fraction * (self.codes[k + 1] - self.codes[k]))
        return None


class Comparator:
    """StrongARM decision with its own offset, signed trim and trim half step.

    half_step_v defaults to half of trim_step_v, because the half step moves one trim unit where a
    code step moves two.
    """

    def __init__(self, offset_v, trim_step_v, half_step_v=None, delay_ns=0.5):
        self.offset_v = _finite_number(offset_v, "offset_v")
        self.delay_ns = _finite_number(delay_ns, "delay_ns")
        if not 0 < self.delay_ns < 4:
            raise ValueError(f"delay_ns must lie between zero and one clk250 period, got {self.delay_ns}")
        self.trim_step_v = _finite_number(trim_step_v, "trim_step_v")
        if self.trim_step_v <= 0:
            raise ValueError("trim_step_v must be positive, because a higher trim lowers the offset")
        if half_step_v is None:
            half_step_v = self.trim_step_v / 2
        self.half_step_v = _finite_number(half_step_v, "half_step_v")
        if not 0 < self.half_step_v < self.trim_step_v:
            raise ValueError(f"half_step_v must lie between zero and the trim step, got {self.half_step_v}")

    def v_cmp(self, trim, trim_half=0):
        """v_cmp(trim, half) = v_os - trim * step - half * half_step."""
        if isinstance(trim, bool) or int(trim) != trim or not TRIM_LOW <= trim <= TRIM_HIGH:
            raise ValueError(f"trim must be an integer from {TRIM_LOW} to {TRIM_HIGH}, got {trim!r}")
        if trim_half not in (0, 1):
            raise ValueError(f"trim_half must be 0 or 1, got {trim_half!r}")
        return self.offset_v - trim * self.trim_step_v - trim_half * self.half_step_v

    def decide(self, v_in, trim, trim_half=0):
        """1 when v_in + v_cmp(trim, half) > 0."""
        return int(_finite_number(v_in, "v_in") + self.v_cmp(trim, trim_half) > 0)


class _Filter:
    def __init__(self, loop):
        self.loop = loop
        self.time_ns = None
        self.value = 0.0
        self.target = 0.0

    def advance(self, time_ns):
        if self.time_ns is not None:
            elapsed = time_ns - self.time_ns
            if elapsed < 0:
                raise ValueError(f"plant time ran backward from {self.time_ns} ns to {time_ns} ns")
            self.value = settle(self.value, self.target, elapsed, self.loop.settle_ns)
        self.time_ns = time_ns

    def aim(self, time_ns, code, phase, bank=BANK_RESET):
        first = self.time_ns is None
        self.advance(time_ns)
        self.target = self.loop.v(code, phase, bank)
        if first:
            self.value = self.target


class Plant:
    """Both loops and the comparator as the logic sees them through cmp_q.

    Each loop's filtered input moves toward v(code, phase) with the loop's time constant after
    every change of code or chop, so a decision taken too early reads the old value. The first
    call to apply() starts both filters settled.
    """

    def __init__(self, dll, dcc, comparator):
        for name, part, kind in (("dll", dll, Loop), ("dcc", dcc, Loop), ("comparator", comparator, Comparator)):
            if not isinstance(part, kind):
                raise TypeError(f"{name} must be a {kind.__name__}, got {type(part).__name__}")
        self.comparator = comparator
        self.filters = {"dll": _Filter(dll), "dcc": _Filter(dcc)}
        self.applied = None

    @property
    def dll(self):
        return self.filters["dll"].loop

    @property
    def dcc(self):
        return self.filters["dcc"].loop

    def apply(self, time_ns, dll_code, dcc_code, chop, dcc_bank=BANK_RESET):
        """New applied codes (code + half / 2), chop phase and duty bank code from time_ns on."""
        time_ns = _finite_number(time_ns, "time_ns")
        if chop not in (0, 1):
            raise ValueError(f"chop must be 0 or 1, got {chop!r}")
        self.filters["dll"].aim(time_ns, dll_code, chop)
        self.filters["dcc"].aim(time_ns, dcc_code, chop, dcc_bank)
        self.applied = (float(dll_code), float(dcc_code), int(chop), int(dcc_bank))

    def drift(self, time_ns, dll=None, dcc=None):
        """Swap in new loop curves at time_ns, and the filters settle toward them."""
        if self.applied is None:
            raise RuntimeError("apply() the codes before a drift")
        for name, loop in (("dll", dll), ("dcc", dcc)):
            if loop is None:
                continue
            if not isinstance(loop, Loop):
                raise TypeError(f"{name} must be a Loop")
            self.filters[name].advance(_finite_number(time_ns, "time_ns"))
            self.filters[name].loop = loop
        self.apply(time_ns, *self.applied)

    def filtered(self, time_ns, loop):
        """Filtered comparator input of one loop at time_ns."""
        stage = self.filters[loop]
        if stage.time_ns is None:
            raise RuntimeError("apply() the codes before asking for a decision")
        stage.advance(_finite_number(time_ns, "time_ns"))
        return stage.value

    def comparator_input(self, time_ns, cmp_sel, cmp_zero):
        """Input before the comparator's own offset. cmp_zero shorts it to zero."""
        if cmp_sel not in (0, 1) or cmp_zero not in (0, 1):
            raise ValueError(f"cmp_sel and cmp_zero must be 0 or 1, got {cmp_sel!r}, {cmp_zero!r}")
        v_dll = self.filtered(time_ns, "dll")
        v_dcc = self.filtered(time_ns, "dcc")
        if cmp_zero:
            return 0.0
        return v_dcc if cmp_sel else v_dll

    def decide(self, time_ns, cmp_sel, cmp_zero, cmp_trim, cmp_trim_half=0):
        """cmp_q at a strobe at time_ns."""
        return self.comparator.decide(self.comparator_input(time_ns, cmp_sel, cmp_zero), cmp_trim,
                                      cmp_trim_half)
