#!/usr/bin/env python3
"""Write plain-ngspice corner headers for the design benches in benches/blocks."""

import os
import pathlib
import sys

# name: process, vdd, temperature, resistor and capacitor corner
CORNERS = {
    "tt_025C_1v80": ("tt", 1.8, 25, "typical", "typical"),
    "ss_100C_1v71": ("ss", 1.71, 100, "high", "high"),
    "ff_n40C_1v89": ("ff", 1.89, -40, "low", "low"),
}

NOMINAL = {"typical": "nom"}

MODELS = ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]
STANDARD_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class KitError(Exception):
    pass


def kit_root(environ):
    root = environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the SKY130 kit cannot be found")
    kit = pathlib.Path(root) / environ.get("PDK", "sky130A")
    if not kit.is_dir():
        raise KitError(f"{kit} is not a folder; set PDK_ROOT and PDK to the installed kit")
    return kit


def header_includes(kit, name):
    process, _, _, res, cap = CORNERS[name]
    combined = kit / "libs.tech" / "combined"
    rescap = f"res_{res}__cap_{cap}"

    # the parameter files call the typical corner nom
    res_parameters, cap_parameters = (NOMINAL.get(res, res), NOMINAL.get(cap, cap))
    paths = [combined / "continuous" / f"parameters_fet_{process}.spice",
             combined / "continuous" / f"parameters_res_{res_parameters}.spice",
             combined / "continuous" / f"parameters_cap_{cap_parameters}.spice"]
    paths += [combined / "continuous" / f"models_{model}.spice" for model in MODELS]
    paths += [combined / "corners" / f"{process}.spice",
              combined / "corners" / process / "specialized_cells.spice",
              combined / "rescap" / f"{rescap}.spice",
              combined / "rescap" / f"{rescap}__lin.spice"]
    return paths


def header(kit, name):
    _, vdd, temp, _, _ = CORNERS[name]
    lines = [f"* {name}, written by tools/corner_header.py"]
    lines += [f".param {p}=1" for p in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    lines += [f".include {path}" for path in header_includes(kit, name)]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def standard_cells(kit):
    return f"* sky130_fd_sc_hd, written by tools/corner_header.py\n.include {kit / STANDARD_CELLS}\n"


def check(paths):
    missing = [path for path in dict.fromkeys(paths) if not path.is_file()]
    if missing:
        listed = "\n  ".join(str(path) for path in missing)
        raise KitError(f"{len(missing)} kit files are missing:\n  {listed}")


def write(folder, environ):
    kit = kit_root(environ)

    # every file is checked before anything is written, so a broken kit leaves no header behind
    paths = [kit / STANDARD_CELLS]
    for name in CORNERS:
        paths += header_includes(kit, name)
    check(paths)

    folder.mkdir(parents=True, exist_ok=True)
    for name in CORNERS:
        (folder / f"{name}.spice").write_text(header(kit, name))
    (folder / "standard_cells.spice").write_text(standard_cells(kit))


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/corners")
    try:
        write(folder, os.environ)
    except KitError as error:
        sys.exit(f"corner_header: {error}")


if __name__ == "__main__":
    main()
