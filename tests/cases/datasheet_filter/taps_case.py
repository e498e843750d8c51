"""Writes filter_taps.csv, a tap study in the layout of doc/filter_taps.csv with a light and a heavy load at
each corner: python3 taps_case.py."""

import csv
from pathlib import Path

CONDITIONS = ("typ_1ff", "typ_100ff", "slow_1ff", "slow_100ff")
# extracted over schematic width of each condition
SCALES = (0.96, 0.97, 0.97, 0.97)
WINDOWS = {"wv_filtw1_1": (200, 500), "wv_filtw2_1": (500, 1200)}

# cell, length, N and P width (um), high and low width (ps) at each condition, tap input (fF), chosen
ROWS = [
    ("wv_filtw1_1", 0.29, 0.64, 0.94, (232.4, 232.1, 262.4, 258.1, 362.9, 363.0, 402.9, 398.0), 5.55, ""),
    ("wv_filtw1_1", 0.3, 0.64, 0.94, (241.2, 240.8, 271.2, 266.8, 376.7, 376.7, 416.7, 411.7), 5.69, ""),
    ("wv_filtw1_1", 0.31, 0.64, 0.94, (249.6, 249.3, 279.6, 275.3, 390.4, 390.8, 430.4, 425.8), 5.83, "yes"),
    ("wv_filtw1_1", 0.3, 0.32, 0.47, (295.3, 260.3, 325.3, 286.3, 462.1, 416.4, 470.1, 451.4), 2.84, ""),
    ("wv_filtw2_1", 0.65, 0.64, 0.94, (578.0, 617.0, 608.0, 643.0, 929.0, 977.0, 969.0, 1012.0), 12.10, "yes"),
]


def rows():
    header = (["cell", "length_um", "n_width_um", "p_width_um"]
              + [f"{case}_{sense}_ps" for case in CONDITIONS for sense in ("high", "low")]
              + [f"{case}_{sense}_extracted_ps" for case in CONDITIONS for sense in ("high", "low")]
              + ["lower_margin", "upper_margin", "typ_tap_input_ff", "chosen"])
    found = [header]
    for cell, length, n_width, p_width, widths, tap_input, chosen in ROWS:
        extracted = [width * SCALES[index // 2] for index, width in enumerate(widths)]
        least, greatest = WINDOWS[cell]
        found.append([cell, f"{length:g}", f"{n_width:g}", f"{p_width:g}"]
                     + [f"{width:.1f}" for width in widths] + [f"{width:.1f}" for width in extracted]
                     + [f"{min(extracted) / least:.3f}", f"{greatest / max(extracted):.3f}", f"{tap_input:.2f}",
                        chosen])
    return found


if __name__ == "__main__":
    with open(Path(__file__).resolve().parent / "filter_taps.csv", "w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows(rows())
