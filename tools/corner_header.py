#!/usr/bin/env python3
"""Write plain-ngspice corner headers for the design benches in benches/blocks."""

import pathlib
import sys

COMBINED = "/opt/pdk/sky130A/libs.tech/combined"

# name: process, vdd, temperature, resistor and capacitor corner
CORNERS = {
    "tt_025C_1v80": ("tt", 1.8, 25, "typical", "typical"),
    "ss_100C_1v71": ("ss", 1.71, 100, "high", "high"),
    "ff_n40C_1v89": ("ff", 1.89, -40, "low", "low"),
}

NOMINAL = {"typical": "nom"}


def header(name):
    process, vdd, temp, res, cap = CORNERS[name]
    models = ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]
    rescap = f"res_{res}__cap_{cap}"
    # the parameter files call the typical corner nom
    res_parameters, cap_parameters = (NOMINAL.get(res, res), NOMINAL.get(cap, cap))
    lines = [f"* {name}, written by tools/corner_header.py"]
    lines += [f".param {p}=1" for p in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    lines += [f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
              f".include {COMBINED}/continuous/parameters_res_{res_parameters}.spice",
              f".include {COMBINED}/continuous/parameters_cap_{cap_parameters}.spice"]
    lines += [f".include {COMBINED}/continuous/models_{model}.spice" for model in models]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rescap}.spice",
              f".include {COMBINED}/rescap/{rescap}__lin.spice",
              f".temp {temp}",
              f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/corners")
    folder.mkdir(parents=True, exist_ok=True)
    for name in CORNERS:
        path = folder / f"{name}.spice"
        path.write_text(header(name))
        for line in path.read_text().splitlines():
            if line.startswith(".include") and not pathlib.Path(line.split()[1]).exists():
                sys.exit(f"corner_header: {line.split()[1]} is not in the kit")


if __name__ == "__main__":
    main()
