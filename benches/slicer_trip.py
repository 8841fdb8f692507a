# ============================================================================
# slicer_trip.py  trip point of threshold inverter forms over corners
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "$PDK_ROOT/sky130A/libs.tech/combined"

# fet corner, resistor and capacitor corner, supply
CORNERS = {
    "tt": ("tt", "nom", "typical", 1.80),
    "ss": ("ss", "high", "high", 1.60),
    "ff": ("ff", "low", "low", 1.95),
}
TEMPS = (-20, 27, 80)

# Threshold inverter forms, input RC, output DN, stage supply VT. The stage
# drives the slicer's next inverter, on a supply of its own.
# An input ramp over the whole supply in 250 ns, about the slope of the RC
# node where it crosses half the supply
RAMP = 250e-9

FORMS = {
    "plain": """
XMP DN RC VT VT sky130_fd_pr__pfet_01v8 W=0.84 L=6 nf=1
XMN DN RC 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1""",
    "diode": """
XMP DN RC VT VT sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1
XMN DN RC NS 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1
XMD NS NS 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1""",
    "lvt": """
XMP DN RC VT VT sky130_fd_pr__pfet_01v8_lvt W=0.62 L=5.0 nf=1
XMN DN RC 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1""",
}

FIGURE = re.compile(r"^(trip|peak|rise_in|rise_out|fall_in|fall_out)\s*=\s*([-+0-9.eE]+)", re.M)
NAMES  = {"trip", "peak", "rise_in", "rise_out", "fall_in", "fall_out"}


class TripError(Exception):
    pass


def header(corner, temp):
    fet, res, cap, vdd = CORNERS[corner]
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{cap}"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{fet}.spice",
             f".include {KIT}/continuous/parameters_res_{res}.spice",
             f".include {KIT}/continuous/parameters_cap_{'nom' if cap == 'typical' else cap}.spice"]
    lines += [f".include {KIT}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{fet}.spice", f".include {KIT}/corners/{fet}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice", f".include {KIT}/rescap/{rescap}__lin.spice",
              f".temp {temp}"]
    return "\n".join(lines), vdd


def deck(form, corner, temp):
    head, vdd = header(corner, temp)
    return f"""* trip point of the {form} threshold inverter, {corner} {temp} C
{head}
{FORMS[form]}
XLP DL DN VL VL sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1
XLN DL DN 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
VT VT 0 {vdd}
VL VL 0 {vdd}
VIN RC 0 dc 0 pwl(0 0 100n 0 {100e-9 + RAMP} {vdd} 600n {vdd} {600e-9 + RAMP} 0)
.control
set num_threads = 1
dc VIN 0 {vdd} 1m
let supply = -i(VT)
meas dc trip when v(DN) = {vdd / 2}
meas dc peak max supply
tran 0.2n 1.1u 0 0.2n
meas tran rise_in when v(RC) = {vdd / 2} rise=1
meas tran rise_out when v(DN) = {vdd / 2} fall=1
meas tran fall_in when v(RC) = {vdd / 2} fall=1
meas tran fall_out when v(DN) = {vdd / 2} rise=1
.endc
.end
"""


def parse(text):
    figures = dict(FIGURE.findall(text))
    if set(figures) != NAMES:
        raise TripError(f"ngspice printed {sorted(figures) or 'no figures'}, {sorted(NAMES)} expected")
    values = {name: float(value) for name, value in figures.items()}
    return (values["trip"], values["peak"], values["rise_out"] - values["rise_in"],
            values["fall_out"] - values["fall_in"])


def run(form, corner, temp, folder):
    path = Path(folder) / f"{form}_{corner}_{temp}.sp"
    path.write_text(deck(form, corner, temp))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise TripError(f"ngspice failed on {path.name}")
    return (form, corner, temp) + parse(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="slicer_trip.py")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if not os.environ.get("PDK_ROOT"):
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    points = [(form, corner, temp) for form in FORMS for corner in CORNERS for temp in TEMPS]
    with tempfile.TemporaryDirectory() as folder:
        try:
            with ThreadPoolExecutor(args.jobs) as pool:
                results = list(pool.map(lambda point: run(*point, folder), points))
        except (TripError, subprocess.TimeoutExpired) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    print(f"{'form':<6} {'corner':<6} {'temp':>5} {'trip_v':>7} {'of_vdd':>7} {'peak_ua':>8} "
          f"{'rise_ns':>8} {'fall_ns':>8}")
    for form, corner, temp, trip, peak, rise, fall in results:
        print(f"{form:<6} {corner:<6} {temp:>5} {trip:7.3f} {trip / CORNERS[corner][3]:7.3f} {peak * 1e6:8.3f} "
              f"{rise * 1e9:8.1f} {fall * 1e9:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
