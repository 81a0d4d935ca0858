import argparse
import importlib
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Kit  # noqa: E402

CELLS = ["nswitch", "tgate", "tgate_sh", "mdac_caps", "comparator", "ota", "stage_decoder", "stage"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=CELLS)
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)
    work = os.path.join(arguments.out, "pcells")
    os.makedirs(work, exist_ok=True)
    kit = Kit(os.path.abspath(work))
    for name in arguments.cells:
        top = getattr(importlib.import_module(name), name)(kit)
        library = gdstk.Library(name)
        library.add(top, *top.dependencies(True))
        library.write_gds(os.path.join(arguments.out, name + ".gds"))
        print(f"{name}: {top.bounding_box()}")


if __name__ == "__main__":
    main()
