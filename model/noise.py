"""Noise part of the model: closed-loop transfers, bandwidth, peaking, output phase noise and jitter (estimates)."""

from dataclasses import dataclass
from numbers import Real

import numpy as np
from scipy import constants, optimize, signal

from .parameters import REFERENCE_HZ

BANDS = (0, 1, 2, 3)
CHANNELS = np.linspace(29.0, 30.2, 61)
BANDWIDTH_LIMITS = (0.8e6, 1.5e6)
JITTER_BAND = (10e3, 40e6)
OFFSETS = np.logspace(3, 8, 201)
SOURCES = ("reference", "pump", "filter", "oscillator", "residue")

# frequency grids
SEARCH_GRID = np.logspace(2, 10, 401)
POINTS_PER_DECADE = 200


def check(p):
    """Raise ValueError unless every field the noise part reads is a finite number in its range and every band is
    tabulated."""
    def number(name, value, low=0.0, strict=True):
        if isinstance(value, bool) or not isinstance(value, Real) or not np.isfinite(value):
            raise ValueError(f"{name} is {value!r}, not a finite number")
        if value < low or (strict and value == low):
            raise ValueError(f"{name} is {value!r}, out of range")

    for name in ("icp_up", "icp_dn", "r", "c1", "temperature"):
        number(name, getattr(p, name))
    for name in ("c2", "c_vctrl", "reference_jitter", "pump_noise"):
        number(name, getattr(p, name), strict=False)
    oscillator_table(p.oscillator_noise)

    if not isinstance(p.tuning, dict) or sorted(p.tuning) != list(BANDS):
        raise ValueError(f"tuning holds bands {sorted(p.tuning) if isinstance(p.tuning, dict) else p.tuning!r}, "
                         f"not {list(BANDS)}")
    for band, curve in p.tuning.items():
        try:
            control, hertz = (np.asarray(column, dtype=float) for column in curve)
        except (TypeError, ValueError):
            raise ValueError(f"band {band}'s tuning is not two numeric arrays") from None
        if control.ndim != 1 or control.shape != hertz.shape or control.size < 2:
            raise ValueError(f"band {band}'s tuning arrays differ in shape or hold fewer than two points")
        if not (np.all(np.isfinite(control)) and np.all(np.isfinite(hertz))):
            raise ValueError(f"band {band}'s tuning holds a non-finite value")
        if np.any(np.diff(control) <= 0) or np.any(np.diff(hertz) <= 0):
            raise ValueError(f"band {band}'s tuning does not rise with vctrl")


def oscillator_table(value):
    """Offsets and levels of the free-running oscillator's L(f): one (offset Hz, L ratio) point, or two or more such
    points at rising offsets."""
    try:
        points = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        points = None
    if points is not None and points.shape == (2,):
        points = points[None, :]
    if points is None or points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 1:
        raise ValueError(f"oscillator_noise is {value!r}, not (offset Hz, L ratio) or a table of such points")
    offsets, levels = points[:, 0], points[:, 1]
    if not (np.all(np.isfinite(points)) and np.all(offsets > 0) and np.all(levels > 0)):
        raise ValueError(f"oscillator_noise holds an offset or level that is not a positive number: {value!r}")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("oscillator_noise's offsets do not rise")
    return offsets, levels


def oscillator_level(value, f):
    """L(f) as a power ratio: a 1/f^2 line through a single point, or a table read on log scales between its points,
    1/f^3 below the first and 1/f^2 above the last."""
    offsets, levels = oscillator_table(value)
    f = np.asarray(f, dtype=float)
    if offsets.size == 1:
        return levels[0] * (offsets[0] / f) ** 2
    inside = np.exp(np.interp(np.log(f), np.log(offsets), np.log(levels)))
    below = levels[0] * (offsets[0] / f) ** 3
    above = levels[-1] * (offsets[-1] / f) ** 2
    return np.where(f < offsets[0], below, np.where(f > offsets[-1], above, inside))


class Loop:
    """The linear loop at one N, with Kvco at a band and vctrl: the given point, or by default the one that the band
    search's rule picks."""

    def __init__(self, p, n, point=None):
        check(p)
        if isinstance(n, bool) or not isinstance(n, Real) or not np.isfinite(n) or n <= 0:
            raise ValueError(f"N is {n!r}, not a positive number")
        self.p = p
        self.n = float(n)
        self.band, self.vctrl = p.operating_point(self.n) if point is None else checked_point(p, point)
        self.kvco = p.kvco(self.band, self.vctrl)
        if not self.kvco > 0:
            raise ValueError(f"Kvco is {self.kvco:.4g} Hz/V at band {self.band} and {self.vctrl:.3f} V")
        self.kpd = p.icp / (2 * np.pi)
        self.kv = 2 * np.pi * self.kvco
        self.c2 = p.c2 + p.c_vctrl
        self.f0 = self.n * REFERENCE_HZ

    def impedance(self, f):
        """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))), in ohm."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        r, c1, c2 = self.p.r, self.p.c1, self.c2
        return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))

    def open_loop(self, f):
        """G(s) = Kpd Z(s) Kv / (s N), with Kpd = Icp / 2 pi and Kv = 2 pi Kvco."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.kpd * self.impedance(f) * self.kv / (s * self.n)

    def closed_loop(self, f):
        """H = G / (1 + G), 1 at DC."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error(self, f):
        """1 - H = 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(f))

    def divider(self, f):
        """vctrl over the resistor's own voltage: C1 / (C1 + C2 + s R C1 C2)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.p.c1 / (self.p.c1 + self.c2 + s * self.p.r * self.p.c1 * self.c2)

    def transfers(self, f):
        """Each source's transfer to the output phase, from its own node:
        reference and residue N H (rad/rad), pump N H / Kpd (rad/A), filter Kv/s . divider . (1 - H) (rad/V),
        oscillator 1 - H."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        closed, error = self.closed_loop(f), self.error(f)
        return {
            "reference": self.n * closed,
            "pump": self.n * closed / self.kpd,
            "filter": self.kv / s * self.divider(f) * error,
            "oscillator": error,
            "residue": self.n * closed,
        }

    def densities(self, f, residue=None):
        """One-sided density of each source at its own node: reference (2 pi fref)^2 S_t, pump S_i, filter 4kTR,
        oscillator 2 L(f) free running, residue (2 pi fref)^2 S_residue."""
        f = np.asarray(f, dtype=float)
        phase = (2 * np.pi * REFERENCE_HZ) ** 2
        return {
            "reference": np.full(f.shape, phase * self.p.reference_jitter),
            "pump": np.full(f.shape, float(self.p.pump_noise)),
            "filter": np.full(f.shape, 4 * constants.k * self.p.temperature * self.p.r),
            "oscillator": 2 * oscillator_level(self.p.oscillator_noise, f),
            "residue": phase * residue_density(residue, f),
        }


def checked_point(p, point):
    """A (band, vctrl) that the parameters' tuning holds, with vctrl inside the control range."""
    try:
        band, vctrl = point
    except (TypeError, ValueError):
        raise ValueError(f"the operating point is {point!r}, not (band, vctrl)") from None
    if band not in p.tuning:
        raise ValueError(f"band {band!r} has no tuning curve")
    if isinstance(vctrl, bool) or not isinstance(vctrl, Real) or not np.isfinite(vctrl):
        raise ValueError(f"vctrl is {vctrl!r}, not a finite number")
    if not p.control_low <= vctrl <= p.control_high:
        raise ValueError(f"vctrl {vctrl:.3f} V lies outside the control range")
    return band, float(vctrl)


def residue_density(residue, f):
    """Residue at the detector input in s^2/Hz, one-sided: None (none), a white level, a function of offset, or a
    table (frequencies, densities) read linearly and held at its ends. The residue is the open-loop cancellation
    error, the divider edge's lead less the DTC's delay, before the loop acts on it."""
    f = np.asarray(f, dtype=float)
    if residue is None:
        return np.zeros(f.shape)
    if isinstance(residue, Real) and not isinstance(residue, bool):
        density = np.full(f.shape, float(residue))
    elif callable(residue):
        density = np.broadcast_to(np.asarray(residue(f), dtype=float), f.shape).copy()
    else:
        frequencies, values = table(residue)
        density = np.interp(f, frequencies, values)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the residue density is negative or not finite")
    return density


def table(residue):
    try:
        frequencies, values = (np.asarray(column, dtype=float) for column in residue)
    except (TypeError, ValueError):
        raise ValueError(f"the residue is {type(residue).__name__}, not a level, function or table") from None
    if frequencies.ndim != 1 or frequencies.shape != values.shape or frequencies.size < 2:
        raise ValueError("the residue table's columns differ in shape or hold fewer than two points")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the residue table's frequencies do not rise")
    return frequencies, values


def white_residue(rms):
    """White level in s^2/Hz of a residue of rms seconds a reference cycle: S = 2 rms^2 / fref."""
    return 2 * rms ** 2 / REFERENCE_HZ


def residue_spectrum(errors, segment=4096):
    """One-sided density in s^2/Hz of a residue sampled once a reference cycle (Welch, Hann, mean removed), as a
    table (frequencies, densities)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 64 or not np.all(np.isfinite(errors)):
        raise ValueError("the residue needs at least 64 finite cycles")
    return signal.welch(errors, fs=REFERENCE_HZ, nperseg=min(segment, errors.size), detrend="constant")


@dataclass
class Response:
    """Closed-loop response at one channel."""
    n: float
    band: int
    vctrl: float
    kvco: float
    bandwidth_hz: float
    peaking_db: float
    peak_hz: float
    crossover_hz: float
    phase_margin_deg: float


def response(p, n, point=None):
    """Bandwidth where |H| falls through 1/sqrt 2 for the last time, peaking max 20 log |H|, crossover |G| = 1 and
    phase margin 180 + arg G there, at the given (band, vctrl) or the rule's."""
    loop = Loop(p, n, point)
    magnitude = np.abs(loop.closed_loop(SEARCH_GRID))
    if not np.all(np.isfinite(magnitude)):
        raise ValueError(f"the closed loop is not finite at N = {n}")

    above = np.flatnonzero(magnitude >= 2 ** -0.5)
    if above.size == 0 or above[-1] == SEARCH_GRID.size - 1:
        raise ValueError(f"no -3 dB point between {SEARCH_GRID[0]:.0f} Hz and {SEARCH_GRID[-1]:.0f} Hz")
    last = above[-1]
    bandwidth = 10 ** optimize.brentq(lambda x: abs(loop.closed_loop(10 ** x)) ** 2 - 0.5,
                                      np.log10(SEARCH_GRID[last]), np.log10(SEARCH_GRID[last + 1]), xtol=1e-12)

    top = int(np.argmax(magnitude))
    peak_hz, peak = SEARCH_GRID[top], magnitude[top]
    if 0 < top < SEARCH_GRID.size - 1:
        refined = optimize.minimize_scalar(lambda x: -abs(loop.closed_loop(10 ** x)), method="bounded",
                                           bounds=(np.log10(SEARCH_GRID[top - 1]), np.log10(SEARCH_GRID[top + 1])),
                                           options={"xatol": 1e-9})
        if -refined.fun > peak:
            peak_hz, peak = 10 ** refined.x, -refined.fun

    crossover = 10 ** optimize.brentq(lambda x: np.log(abs(loop.open_loop(10 ** x))),
                                      np.log10(SEARCH_GRID[0]), np.log10(SEARCH_GRID[-1]), xtol=1e-12)
    margin = 180 + np.degrees(np.angle(loop.open_loop(crossover)))
    return Response(loop.n, loop.band, loop.vctrl, loop.kvco, float(bandwidth), float(20 * np.log10(peak)),
                    float(peak_hz), float(crossover), float(margin))


@dataclass
class WorstResponse:
    """Lowest and highest bandwidth and highest peaking over the channels, each with its channel."""
    lowest: Response
    highest: Response
    peaking: Response

    @property
    def bandwidth(self):
        """The end with the least room to the bandwidth limits, or the furthest outside them."""
        low, high = BANDWIDTH_LIMITS
        if self.lowest.bandwidth_hz - low <= high - self.highest.bandwidth_hz:
            return self.lowest
        return self.highest


def worst_response(p, channels=CHANNELS, points=None):
    """Worst bandwidth at both ends and worst peaking over channels (N), each at its (band, vctrl) in points, or at
    the band search rule's operating point when points is None."""
    channels = list(channels)
    points = [None] * len(channels) if points is None else list(points)
    if len(points) != len(channels):
        raise ValueError(f"{len(channels)} channels and {len(points)} operating points")
    responses = [response(p, n, point) for n, point in zip(channels, points)]
    if not responses:
        raise ValueError("no channels")
    return WorstResponse(min(responses, key=lambda item: item.bandwidth_hz),
                         max(responses, key=lambda item: item.bandwidth_hz),
                         max(responses, key=lambda item: item.peaking_db))


def output_noise(p, n, offsets=OFFSETS, residue=None, point=None):
    """Output phase noise of each source, L(f) = |T(f)|^2 S(f) / 2 as a power ratio a hertz (estimate)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise ValueError("offsets must be positive and finite")
    loop = Loop(p, n, point)
    transfers, densities = loop.transfers(offsets), loop.densities(offsets, residue)
    return {source: np.abs(transfers[source]) ** 2 * densities[source] / 2 for source in SOURCES}


def jitter_grid(band, residue):
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"the jitter band {band} is not an interval of positive offsets")
    grid = np.logspace(np.log10(low), np.log10(high), int(np.ceil(POINTS_PER_DECADE * np.log10(high / low))) + 1)
    if residue is None or isinstance(residue, Real) or callable(residue):
        return grid
    frequencies, _ = table(residue)
    if frequencies[0] > low or frequencies[-1] < high:
        raise ValueError(f"the residue table covers {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                         f"not the jitter band {low:.4g} to {high:.4g} Hz")
    return np.union1d(grid, frequencies[(frequencies > low) & (frequencies < high)])


def jitter(p, n, residue=None, band=JITTER_BAND, point=None):
    """Rms jitter over the band, sigma = sqrt(2 integral L(f) df) / (2 pi f0), in total and by source (estimate).
    The sources are uncorrelated, so the total is their root sum square."""
    grid = jitter_grid(band, residue)
    noise = output_noise(p, n, grid, residue, point)
    f0 = n * REFERENCE_HZ
    sources = {source: float(np.sqrt(2 * np.trapezoid(level, grid)) / (2 * np.pi * f0))
               for source, level in noise.items()}
    return float(np.sqrt(sum(value ** 2 for value in sources.values()))), sources


def worst_jitter(p, channels, residues=None, points=None):
    """Channel with the highest total jitter, as (N, total s, {source: s}); residues and operating points, if given,
    one a channel."""
    channels = list(channels)
    residues = [None] * len(channels) if residues is None else list(residues)
    points = [None] * len(channels) if points is None else list(points)
    if not channels or len(residues) != len(channels) or len(points) != len(channels):
        raise ValueError(f"{len(channels)} channels, {len(residues)} residues and {len(points)} operating points")
    results = [(n, *jitter(p, n, residue, point=point)) for n, residue, point in zip(channels, residues, points)]
    return max(results, key=lambda item: item[1])


def plot(p, n, path, residue=None, offsets=OFFSETS, point=None):
    """Output phase noise by source at one channel, with each source's jitter in the legend."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not p.source:
        raise ValueError("the parameters name no run, so the plot could not say where it comes from")
    noise = output_noise(p, n, offsets, residue, point)
    total_jitter, by_source = jitter(p, n, residue, point=point)
    total = 10 * np.log10(sum(noise.values()))
    floor = total.min() - 40

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.semilogx(offsets, total, "k-", linewidth=2, label=f"total, {total_jitter * 1e12:.2f} ps")
    for index, source in enumerate(SOURCES):
        level = 10 * np.log10(np.maximum(noise[source], 1e-300))
        if level.max() > floor:
            axes.semilogx(offsets, level, color=f"C{index}", label=f"{source}, {by_source[source] * 1e12:.2f} ps")
    axes.axvspan(*JITTER_BAND, color="0.94", zorder=0)
    axes.set_ylim(floor, total.max() + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, model estimate, {p.corner}, N = {n:.4f}\n"
                   f"parameters from {p.source}, jitter 10 kHz to 40 MHz (shaded)", fontsize=8)
    axes.legend(fontsize=6, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
