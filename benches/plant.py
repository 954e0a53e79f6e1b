#!/usr/bin/env python3
"""Plant bench: the loop plants that the model trains on, against the transistor loop decks."""

import os
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dll_loop  # noqa: E402
import duty_loop  # noqa: E402
import pulses  # noqa: E402


class BenchError(RuntimeError):
    pass


def worst(errors, what):
    """Largest magnitude of a set of signed errors, keeping its sign. None fails."""
    errors = list(errors)
    if not errors or any(error is None for error in errors):
        raise BenchError(f"{what}: a chop phase has no balance on one of the curves")
    return max(errors, key=abs)


def applied_code(balance, full_scale):
    """Nearest applied code (code, half) to a balance, inside the code range."""
    steps = min(max(round(2 * balance), 0), 2 * full_scale)
    return steps // 2, steps % 2


def delay_figures(found):
    return {
        "dll_balance_error_codes": abs(worst((found["balance_error_0"], found["balance_error_1"]),
                                             "delay loop")),
        "dll_chopped_balance_error_codes": abs(found["balance_error"]),
        "dll_curve_error_mv": found["curve_error_max_mv"],
        "dll_plant_balance": found["plant_balance"],
        "dll_transistor_balance": found["transistor_balance"],
        "dll_plant_cpu_seconds": found["plant_cpu_seconds"],
        "dll_transistor_cpu_seconds": found["transistor_cpu_seconds"],
    }


def duty_figures(found):
    figures = {}
    for name in ("model", "bench"):
        part = found[name]
        figures[f"dcc_{name}_balance_error_codes"] = abs(worst(part["balance_error"].values(),
                                                               f"duty loop, {name} plant"))
        figures[f"dcc_{name}_curve_error_mv"] = part["volts_error_max"] * 1e3
    for phase in (0, 1):
        plant_balance, loop_balance = found["model"]["balance"][phase]
        figures[f"dcc_plant_balance_{phase}"] = plant_balance
        figures[f"dcc_transistor_balance_{phase}"] = loop_balance
    figures.update({f"dcc_{part}_cpu_seconds": seconds for part, seconds in found["cpu"].items()})
    return figures


def main():
    try:
        header, netlist = pulses.signoff_environment()
        work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="plant_"))
        work.mkdir(parents=True, exist_ok=True)

        delay = dll_loop.compare_plant(header, netlist, work / "dll")
        figures = delay_figures(delay)

        # The corrector's step follows the locked tuning, so the duty loop is compared at the
        # transistor delay loop's own balance.
        dll_code, dll_half = applied_code(delay["transistor_balance"], 2 ** dll_loop.BITS - 1)
        figures.update(duty_figures(duty_loop.compare_with_loop(header, netlist, work / "duty",
                                                                dll_code, dll_half)))
        figures["dll_code_for_duty"] = dll_code + dll_half / 2
    except (BenchError, dll_loop.BenchError, duty_loop.BenchError, pulses.BenchError, ValueError,
            OSError) as error:
        sys.exit(f"plant: {error}")

    times = os.times()
    figures["cpu_seconds"] = times.user + times.system + times.children_user + times.children_system
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
