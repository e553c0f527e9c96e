"""Fits the behavioural oscillator and divider to one corner and writes their .param include."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

BANDS = 4
REFERENCE = 0.35
DEGREE = 3

# nominal curves and settings
NOMINAL_START = 2.78e9
NOMINAL_SPACING = 0.09e9
NOMINAL_GAIN = 125e6
NOMINAL_SPAN = (0.35, 1.40)
DEFAULTS = {
    "vco_swing": 1.2,
    "vco_idd": 4.0e-3,
    "vco_ib": 100e-6,
    "vco_cvctrl": 100e-15,
    "divider_delay": 250e-12,
    "divider_width": 4,
    "divider_sample": 24,
}

# the counter runs 1..N and N can be 28, so both must land inside every interval
LAST_CYCLE = 27

# a cubic that misses its own table by more than this is not a tuning curve
WORST_RESIDUAL = 0.01


class FitError(ValueError):
    pass


def _curve(band, points):
    try:
        vctrl, ghz = (np.asarray(column, dtype=float) for column in points)
    except (TypeError, ValueError):
        raise FitError(f"band {band}: the table is not a pair of vctrl and frequency columns") from None
    if vctrl.ndim != 1 or vctrl.shape != ghz.shape:
        raise FitError(f"band {band}: vctrl and frequency differ in length")
    if len(vctrl) < 2:
        raise FitError(f"band {band}: at least two points are needed")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(ghz))):
        raise FitError(f"band {band}: the table holds a value that is not a number")
    if len(np.unique(vctrl)) != len(vctrl):
        raise FitError(f"band {band}: a vctrl value repeats")
    if np.any(ghz < 1) or np.any(ghz > 10):
        raise FitError(f"band {band}: frequencies must be in GHz")
    order = np.argsort(vctrl)
    return vctrl[order], ghz[order]


def tuning(table):
    """Cubic (or lower, for short tables) frequency against vctrl for each band, with its span and residual."""
    if sorted(table) != list(range(BANDS)):
        raise FitError(f"the tuning table needs bands 0..{BANDS - 1}, got {sorted(table)}")
    values, residuals = {}, {}
    for band in range(BANDS):
        vctrl, ghz = _curve(band, table[band])
        degree = min(DEGREE, len(vctrl) - 1)
        offset = vctrl - REFERENCE
        coefficients = np.polynomial.polynomial.polyfit(offset, ghz * 1e9, degree)
        coefficients = np.concatenate([coefficients, np.zeros(DEGREE + 1 - len(coefficients))])
        slope = np.polynomial.polynomial.polyval(offset, np.polynomial.polynomial.polyder(coefficients))
        if np.any(slope <= 0):
            raise FitError(f"band {band}: the fitted frequency does not rise with vctrl everywhere")
        miss = np.max(np.abs(np.polynomial.polynomial.polyval(offset, coefficients) / (ghz * 1e9) - 1))
        if miss > WORST_RESIDUAL:
            raise FitError(f"band {band}: the cubic misses the table by {miss:.2%}")
        for order, value in enumerate(coefficients):
            values[f"vco_band{band}_a{order}"] = float(value)
        values[f"vco_band{band}_low"] = float(vctrl[0])
        values[f"vco_band{band}_high"] = float(vctrl[-1])
        residuals[band] = float(miss)
    return values, residuals


def nominal_tuning():
    values = {}
    for band in range(BANDS):
        coefficients = [NOMINAL_START + NOMINAL_SPACING * band, NOMINAL_GAIN, 0.0, 0.0]
        for order, value in enumerate(coefficients):
            values[f"vco_band{band}_a{order}"] = value
        values[f"vco_band{band}_low"], values[f"vco_band{band}_high"] = NOMINAL_SPAN
    return values


def parameters(table=None, **settings):
    """Every parameter that vco.spice and divider.spice read, from a tuning table and plain numbers.

    settings take the names of DEFAULTS without their prefix (swing, idd, ib, cvctrl, delay, width,
    sample). delay is a list or one value in seconds; a list is averaged.
    """
    unknown = set(settings) - {name.split("_", 1)[1] for name in DEFAULTS}
    if unknown:
        raise FitError(f"unknown settings: {', '.join(sorted(unknown))}")
    values = {"vco_vref": REFERENCE}
    residuals = {}
    if table is None:
        values.update(nominal_tuning())
    else:
        fitted, residuals = tuning(table)
        values.update(fitted)
    for name, default in DEFAULTS.items():
        values[name] = settings.get(name.split("_", 1)[1], default)

    delays = np.atleast_1d(np.asarray(values["divider_delay"], dtype=float))
    if delays.size == 0 or not np.all(np.isfinite(delays)) or np.any(delays <= 0) or np.any(delays > 2e-9):
        raise FitError("divider delay must be between 0 and 2 ns")
    values["divider_delay"] = float(np.mean(delays))
    for name in ("divider_width", "divider_sample"):
        value = values[name]
        if isinstance(value, bool) or not float(value).is_integer() or not 1 <= value <= LAST_CYCLE:
            raise FitError(f"{name} must be a whole cycle from 1 to {LAST_CYCLE}")
        values[name] = int(value)
    for name in ("vco_swing", "vco_idd", "vco_ib", "vco_cvctrl"):
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise FitError(f"{name} must be positive")
    return values, residuals


def frequency_ghz(values, band, vctrl):
    """The frequency that vco.spice makes from these parameters, for checks in Python."""
    prefix = f"vco_band{band}"
    coefficients = [values[f"{prefix}_a{order}"] for order in range(DEGREE + 1)]
    held = min(max(vctrl, values[f"{prefix}_low"]), values[f"{prefix}_high"])
    offset = held - values["vco_vref"]
    slope = np.polynomial.polynomial.polyval(offset, np.polynomial.polynomial.polyder(coefficients))
    return (np.polynomial.polynomial.polyval(offset, coefficients) + slope * (vctrl - held)) / 1e9


def include(values, source, residuals=None):
    lines = [f"* generated by behavioural/fit.py from {source}, do not edit"]
    for band, miss in sorted((residuals or {}).items()):
        lines.append(f"* band {band}: the cubic meets the table within {miss * 1e6:.0f} ppm")
    for name, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.10g}"
        lines.append(f".param {name}={text}")
    return "\n".join(lines) + "\n"


def read_table(path):
    """A CSV tuning table with the columns band, vctrl and frequency_ghz."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} does not exist")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"band", "vctrl", "frequency_ghz"} <= set(reader.fieldnames):
            raise FitError(f"{path.name}: the header must name band, vctrl and frequency_ghz")
        for line, row in enumerate(reader, start=2):
            try:
                band = int(row["band"])
                point = (float(row["vctrl"]), float(row["frequency_ghz"]))
            except (TypeError, ValueError):
                raise FitError(f"{path.name}, line {line}: not a band and two numbers") from None
            table.setdefault(band, ([], []))
            table[band][0].append(point[0])
            table[band][1].append(point[1])
    return table


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", help="CSV with band, vctrl, frequency_ghz (nominal curves if left out)")
    parser.add_argument("--delay", type=float, nargs="+", help="oscillator edge to fdiv edge, s (averaged)")
    parser.add_argument("--width", type=int, help="fdiv pulse width, oscillator cycles")
    parser.add_argument("--sample", type=int, help="cycle of the interval in which P is latched")
    parser.add_argument("--swing", type=float, help="differential swing at the tank nodes, V peak-to-peak")
    parser.add_argument("--idd", type=float, help="supply current at the nominal ib, A")
    parser.add_argument("--out", required=True, help="the .param file to write")
    options = parser.parse_args(arguments)

    settings = {name: getattr(options, name) for name in ("delay", "width", "sample", "swing", "idd")
                if getattr(options, name) is not None}
    try:
        table = read_table(options.tuning) if options.tuning else None
        values, residuals = parameters(table, **settings)
    except FitError as error:
        print(f"fit failed: {error}", file=sys.stderr)
        return 1
    source = Path(options.tuning).name if options.tuning else "its nominal curves"
    Path(options.out).write_text(include(values, source, residuals))
    return 0


if __name__ == "__main__":
    sys.exit(main())
