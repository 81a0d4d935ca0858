#!/usr/bin/env python3
"""Junction areas and perimeters of an sg13_lv MOS, by the kit's own formulas.

Usage: mosgeo.py W_um NG [W_um NG ...]
"""
import sys

Z1 = 0.34  # um, outer diffusion length
Z2 = 0.38  # um, shared diffusion length between fingers


def geometry(width, fingers):
    finger = width / fingers
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2
    source_area = finger * (2 * Z1 + inner * Z2)
    drain_area = finger * Z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * Z1 + inner * Z2)
    drain_perimeter = (finger + Z2) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def main(arguments):
    if not arguments or len(arguments) % 2:
        sys.exit(__doc__)
    for width, fingers in zip(arguments[::2], arguments[1::2]):
        source_area, drain_area, source_perimeter, drain_perimeter = geometry(float(width), int(fingers))
        print(f"w={width}u ng={fingers} as={source_area:.3f}p ad={drain_area:.3f}p "
              f"ps={source_perimeter:.2f}u pd={drain_perimeter:.2f}u")


if __name__ == "__main__":
    main(sys.argv[1:])
