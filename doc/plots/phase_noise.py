"""CK's closed-loop phase noise by source, from the model bench's spectrum, as a PNG for the datasheet.

Usage: python3 doc/plots/phase_noise.py [build/model/phase_noise_ss.csv] [doc/plots/phase_noise_ss.png] [--run TEXT]
"""

import argparse
import csv
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.phase_noise import F_HIGH, F_LOW, SOURCES, jitter_s  # noqa: E402

WIDTH, HEIGHT = 830, 515
LEFT, RIGHT, TOP, BOTTOM = 78, 600, 52, 440           # plot area, px
FONT = "DejaVu-Sans"
NAMES = {"ring_thermal": "ring, thermal", "ring_flicker": "ring, flicker", "bias": "bias",
         "pump": "pump", "resistor": "filter resistor", "reference": "reference", "total": "total"}
COLOURS = {"ring_thermal": "#1f77b4", "ring_flicker": "#17becf", "bias": "#d62728", "pump": "#ff7f0e",
           "resistor": "#2ca02c", "reference": "#9467bd", "total": "#000000"}
SPAN_DB = 90                                           # the y axis spans this much below its top


def read_spectrum(path):
    """(frequencies in Hz, {source or 'total': L(f) in dBc/Hz}) from the model bench's CSV."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise ValueError(f"{path}: no spectrum")
    header = rows[0]
    wanted = ["frequency_hz", *(f"{name}_dbc" for name in SOURCES), "total_dbc"]
    if header != wanted:
        raise ValueError(f"{path}: columns {header}, expected {wanted}")
    table = np.array([[float(x) for x in row] for row in rows[1:]])
    f = table[:, 0]
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError(f"{path}: frequencies must be positive and rising")
    levels = {name: table[:, index + 1] for index, name in enumerate([*SOURCES, "total"])}
    return f, levels


def rms_ps(f, level):
    """rms jitter in ps of one L(f) curve over the file's band; -inf dBc/Hz counts as no noise."""
    s_phi = np.where(np.isfinite(level), 2 * 10 ** (np.where(np.isfinite(level), level, 0) / 10), 0.0)
    return jitter_s(f, s_phi) * 1e12


def axis_range(levels):
    """Top and bottom of the y axis in dB: the total's highest value rounded up to 10 dB, SPAN_DB below."""
    top = 10 * math.ceil(np.max(levels["total"][np.isfinite(levels["total"])]) / 10)
    return top, top - SPAN_DB


def x_pixel(f, low=F_LOW, high=F_HIGH):
    return LEFT + (RIGHT - LEFT) * np.log10(np.asarray(f, float) / low) / math.log10(high / low)


def y_pixel(level, top, bottom):
    return TOP + (BOTTOM - TOP) * (top - np.asarray(level, float)) / (top - bottom)


def segments(x, y, low, high):
    """Pieces of the polyline (x, y) inside low <= y <= high, cut where it leaves; non-finite y breaks it."""
    pieces, piece = [], []
    for index in range(len(x)):
        inside = math.isfinite(y[index]) and low <= y[index] <= high
        if index and math.isfinite(y[index]) and math.isfinite(y[index - 1]):
            x0, y0, x1, y1 = x[index - 1], y[index - 1], x[index], y[index]
            was = low <= y0 <= high
            if was != inside:
                edge = low if min(y0, y1) < low else high
                piece.append((x0 + (x1 - x0) * (edge - y0) / (y1 - y0), edge))
        if inside:
            piece.append((x[index], y[index]))
        elif len(piece) > 1:
            pieces.append(piece)
            piece = []
        else:
            piece = []
    if len(piece) > 1:
        pieces.append(piece)
    return pieces


def _text(x, y, words, size=13, anchor="start", colour="#000000"):
    words = words.replace("\\", "\\\\").replace("'", "\\'")
    return [f"fill '{colour}'", "stroke none", f"font-size {size}", f"text-anchor {anchor}",
            f"text {x:.1f},{y:.1f} '{words}'"]


def drawing(f, levels, caption, title="CK phase noise by source, loop closed (N = 8, 800 MHz)"):
    """The plot as ImageMagick's vector graphics (MVG) lines."""
    top, bottom = axis_range(levels)
    lines = [f"viewbox 0 0 {WIDTH} {HEIGHT}", f"font '{FONT}'", "fill white", "stroke none",
             f"rectangle 0,0 {WIDTH},{HEIGHT}", "stroke-antialias true", "text-antialias true"]

    # grid and ticks
    lines += ["fill none", "stroke '#d0d0d0'", "stroke-width 1"]
    decades = [10 ** k for k in range(math.ceil(math.log10(F_LOW)), math.floor(math.log10(F_HIGH)) + 1)]
    minor = [m * d for d in [10 ** math.floor(math.log10(F_LOW)), *decades] for m in range(2, 10)
             if F_LOW < m * d < F_HIGH]
    for frequency in minor:
        x = float(x_pixel(frequency))
        lines.append(f"stroke '#ececec' line {x:.1f},{TOP} {x:.1f},{BOTTOM}")
    for frequency in decades:
        x = float(x_pixel(frequency))
        lines.append(f"stroke '#c8c8c8' line {x:.1f},{TOP} {x:.1f},{BOTTOM}")
    for level in range(bottom, top + 1, 10):
        y = float(y_pixel(level, top, bottom))
        lines.append(f"stroke '#c8c8c8' line {LEFT},{y:.1f} {RIGHT},{y:.1f}")
    lines += ["stroke '#000000'", f"rectangle {LEFT},{TOP} {RIGHT},{BOTTOM}"]
    for frequency in decades:
        x = float(x_pixel(frequency))
        label = f"{frequency / 1e6:g} MHz" if frequency >= 1e6 else f"{frequency / 1e3:g} kHz"
        lines += _text(x, BOTTOM + 18, label, anchor="middle")
    lines += _text(float(x_pixel(F_HIGH)), BOTTOM + 18, f"{F_HIGH / 1e6:g} MHz", anchor="middle")
    for level in range(bottom, top + 1, 10):
        lines += _text(LEFT - 6, float(y_pixel(level, top, bottom)) + 4, f"{level}", anchor="end")
    lines += _text(0.5 * (LEFT + RIGHT), BOTTOM + 40, "offset from CK (log)", anchor="middle")
    lines += ["push graphic-context", f"translate 20,{0.5 * (TOP + BOTTOM):.1f}", "rotate -90"]
    lines += _text(0, 0, "L(f)  [dBc/Hz]", anchor="middle")
    lines += ["pop graphic-context"]

    # one line per source, the total on top
    x = x_pixel(f)
    for name in [*SOURCES, "total"]:
        y = y_pixel(levels[name], top, bottom)
        width = 2.5 if name == "total" else 1.6
        lines += ["fill none", f"stroke '{COLOURS[name]}'", f"stroke-width {width}"]
        for piece in segments(x, y, TOP, BOTTOM):
            lines.append("polyline " + " ".join(f"{px:.1f},{py:.1f}" for px, py in piece))

    # legend with each source's rms jitter over the band
    lines += _text(RIGHT + 14, TOP + 10, f"rms, {F_LOW / 1e3:g} kHz to {F_HIGH / 1e6:g} MHz", size=12)
    for row, name in enumerate([*SOURCES, "total"]):
        y = TOP + 32 + 22 * row
        lines += ["fill none", f"stroke '{COLOURS[name]}'", f"stroke-width {2.5 if name == 'total' else 1.6}",
                  f"line {RIGHT + 14},{y - 4} {RIGHT + 38},{y - 4}"]
        lines += _text(RIGHT + 44, y, f"{NAMES[name]} {rms_ps(f, levels[name]):.1f} ps", size=12)

    lines += _text(0.5 * WIDTH, 24, title, size=15, anchor="middle")
    lines += _text(0.5 * WIDTH, HEIGHT - 10, caption, size=11, anchor="middle", colour="#404040")
    return lines


def render(lines, png):
    """Write the MVG lines as a PNG with ImageMagick (magick, or convert where only version 6 is here)."""
    tool = shutil.which("magick") or shutil.which("convert")
    if tool is None:
        raise RuntimeError("phase-noise plot: ImageMagick (magick or convert) is not on this machine")
    with tempfile.TemporaryDirectory() as folder:
        mvg = Path(folder) / "plot.mvg"
        mvg.write_text("\n".join(lines) + "\n")
        result = subprocess.run([tool, "-size", f"{WIDTH}x{HEIGHT}", f"mvg:{mvg}", f"PNG24:{png}"],
                                capture_output=True, text=True)
    if result.returncode != 0 or not Path(png).is_file():
        raise RuntimeError(f"phase-noise plot: {tool} failed: {result.stderr.strip()}")


def corner_of(csv_path):
    return Path(csv_path).stem.rsplit("_", 1)[-1]


def default_caption(csv_path):
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return f"model bench, make model CORNER={corner_of(csv_path)} at commit {commit.stdout.strip() or 'unknown'}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("csv", nargs="?", default="build/model/phase_noise_ss.csv")
    parser.add_argument("png", nargs="?", default="doc/plots/phase_noise_ss.png")
    parser.add_argument("--run", help="the caption naming the run that wrote the CSV (default: this commit)")
    args = parser.parse_args(argv)
    if not Path(args.csv).is_file():
        sys.exit(f"phase-noise plot: no spectrum at {args.csv}; run `make model CORNER=ss` first")
    f, levels = read_spectrum(args.csv)
    title = f"CK phase noise by source at {corner_of(args.csv)}, loop closed (N = 8, 800 MHz)"
    render(drawing(f, levels, args.run or default_caption(args.csv), title), args.png)
    print(f"phase-noise plot: {args.png} ({WIDTH} x {HEIGHT} px) from {args.csv}, total "
          f"{rms_ps(f, levels['total']):.1f} ps rms")


if __name__ == "__main__":
    main()
