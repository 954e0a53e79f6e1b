#!/usr/bin/env python3
"""Picture of the routed logic from the stock flow's GDS, on its routing layers."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import layout_png  # noqa: E402

# Hollow and light patterns keep the dense routing readable and the file small.
LAYERS = (
    ("met1", 68, 20, "#1f77b4", 1),
    ("met2", 69, 20, "#e377c2", 1),
    ("met3", 70, 20, "#ff7f0e", 1),
    ("met4", 71, 20, "#2ca02c", 1),
    ("met5", 72, 20, "#7f7f7f", 1),
)

WIDTH = 1000
HEIGHT = 760
SIZE_LIMIT = 300 * 1024


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        sys.exit(f"logic_png: no GDS at {arguments.gds} (make flow writes it)")
    # The 88 pin names would cover the routing, so they are left out.
    layout_png.render(arguments.gds, arguments.png, "dewtap_ctrl", WIDTH, HEIGHT, LAYERS, labels=())
    if arguments.png.stat().st_size > SIZE_LIMIT:
        sys.exit(f"logic_png: {arguments.png} is over {SIZE_LIMIT // 1024} kB")


if __name__ == "__main__":
    main()
