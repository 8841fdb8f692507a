#!/usr/bin/env python3
# ============================================================================
# phase_study.py  ring stage phases against the reference over PVT
# ============================================================================

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thinring import lock  # noqa: E402

DEFAULT = ROOT / "build" / "signoff" / "demod" / "spec" / "ring"
CORNERS = ("ss", "tt", "ff")
POINT   = re.compile(r"^([a-z]+)_temp_(-?\d+(?:\.\d+)?)$")
SAMPLE  = re.compile(r"^[a-z]+_sample_\d+$")

# tone: (title, symbol of stages 2 to 4, symbol of stage 1)
TONES = {
    "low":  ("Low tone, 1.875 MHz", "zeta", "zeta'"),
    "high": ("High tone, 2.125 MHz", "psi", "psi'"),
}


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run points
# ----------------------------------------------------------------------------

def run_point(name):
    """Corner and temperature of a PVT point folder, None for one to skip."""

    # Mismatch samples are skipped, and so is a bare corner folder, which
    # repeats the corner at its own temperature for the rows that ask for it
    if SAMPLE.match(name) or name in CORNERS:
        return None
    match = POINT.match(name)
    if not match:
        raise StudyError(f"{name}: not a run point name of the form corner_temp_T")
    corner, temperature = match.groups()
    if corner not in CORNERS:
        raise StudyError(f"{name}: corner {corner} is not one of {', '.join(CORNERS)}")
    return corner, float(temperature)


def collect(folder):
    """Figures of every PVT point, ordered by corner and then temperature."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"{folder}: no such folder")
    points = []
    for path in sorted(path for path in folder.iterdir() if path.is_dir()):
        point = run_point(path.name)
        if point is None:
            continue
        try:
            values = lock.figures(path)
        except lock.LockError as error:
            raise StudyError(f"{path.name}: {error}") from None
        points.append((point, values))
    if not points:
        raise StudyError(f"{folder}: no PVT run point")
    points.sort(key=lambda item: (CORNERS.index(item[0][0]), item[0][1]))
    return points


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def label(point):
    corner, temperature = point
    return f"{corner} {temperature:g} C"


def table(points, tone):
    """One tone's phases as a reStructuredText simple table."""
    title, symbol, prime = TONES[tone]
    heads = ("corner", "f0 MHz", "duty %", symbol, prime, "theta", "theta_eq", "PD2", "PD2_eq")
    rows = []
    for point, values in points:
        figures = (values[f"{symbol}_{tone}_deg"], values[f"{symbol}_prime_{tone}_deg"],
                   values[f"theta_{tone}_deg"], values[f"theta_eq_{tone}_deg"],
                   values[f"pd2_{tone}_deg"], values[f"pd2_eq_{tone}_deg"])
        rows.append((label(point), f"{values['f0_hz'] / 1e6:.3f}", f"{values[f'duty_{tone}_pct']:.1f}",
                     *(f"{figure:.1f}" for figure in figures)))

    # Corner to the left, numbers to the right
    widths = [max(len(row[column]) for row in [heads, *rows]) for column in range(len(heads))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                        for column, (cell, width) in enumerate(zip(cells, widths))).rstrip()

    lines = [f"{title}, phases in degrees", "", rule, line(heads), rule]
    lines += [line(row) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def largest_difference(points, tone):
    """PD2 - PD2_eq of largest size and its point, nan first where there is one."""
    differences = [(values[f"pd2_{tone}_deg"] - values[f"pd2_eq_{tone}_deg"], point) for point, values in points]
    for difference, point in differences:
        if math.isnan(difference):
            return difference, point
    return max(differences, key=lambda item: abs(item[0]))


def render(points):
    parts = [table(points, tone) for tone in TONES]
    lines = []
    for tone in TONES:
        difference, point = largest_difference(points, tone)
        size = "nan" if math.isnan(difference) else f"{difference:+.1f}"
        lines.append(f"Largest PD2 - PD2_eq at the {tone} tone is {size} degrees, at {label(point)}.")
    return "\n\n".join(parts + ["\n".join(lines)])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(argv) > 1:
            raise StudyError("usage: python3 benches/phase_study.py [FOLDER]")
        text = render(collect(argv[0] if argv else DEFAULT))
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Any other failure must still end with one error line
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"error: {type(error).__name__}: {message}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
