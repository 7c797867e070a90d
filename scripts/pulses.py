"""PWL text of a detector pulse train: 10 ns trapezoids with 2 ns edges, in amperes."""

import sys


def pwl(first_us, spacing_us, charges_fc):
    points = ["0 0"]
    for number, charge in enumerate(charges_fc):
        start = (first_us + number * spacing_us) * 1e-6
        level = charge * 1e-15 / 10e-9
        for offset, value in ((0, 0), (2e-9, level), (10e-9, level), (12e-9, 0)):
            points.append(f"{start + offset:.9g} {value:.6g}")
    return " ".join(points)


if __name__ == "__main__":
    first, spacing, *charges = (float(word) for word in sys.argv[1:])
    print(f"vqdet qdet 0 pwl({pwl(first, spacing, charges)})")
