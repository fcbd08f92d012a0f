# =============================================================================
# profiles.py: strike current profiles and their PWL sources
# =============================================================================

import functools
import math
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy

from bulksense.characterise.measure import MeasureError, read_wrdata
from bulksense.characterise.run import KIT_NAME, batch

PS = 1e-12

# crossing levels, share of the peak
LOW   = 0.1
HALF  = 0.5
HIGH  = 0.9

FORMS   = ("dexp", "trapezoid")
FIGURES = ("rise", "width", "fall")

# solver grid
SAMPLES_PER_EDGE = 400
GRID_LIMIT       = 1_000_000
SOLVE_ROUNDS     = 30
SOLVE_RESIDUAL   = 1e-7

# PWL source
TAIL_END   = 1e-4          # share of the peak where the source is cut to zero
PWL_ERROR  = 2e-4          # share of the peak between the PWL and the shape
PWL_POINTS = 400
PWL_SHARE  = 0.002         # error allowed in the PWL's own rise, width and fall

# ngspice deck
DECK_PEAK  = 1e-3
DECK_DELAY = 100e-12
DECK_LOAD  = 1e3
DECK_STEP  = 0.1e-12
DECK_TAIL  = 100e-12


class ProfileError(ValueError):
    pass


@dataclass(frozen=True)
class Profile:
    name:     str
    rise_ps:  float        # 10 % to 90 %
    width_ps: float        # at half amplitude
    fall_ps:  float        # 90 % to 10 %
    form:     str = "dexp"

    def targets(self):
        return (self.rise_ps * PS, self.width_ps * PS, self.fall_ps * PS)


DEXP = Profile("dexp", 8.2, 124.0, 330.0)
P50  = Profile("p50",  8.0, 50.0,  8.0, "trapezoid")


# -----------------------------------------------------------------------------
# Rise, width and fall of a sampled pulse
# -----------------------------------------------------------------------------

def arrays(times, values):
    try:
        time = numpy.asarray(times, dtype=float)
        value = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ProfileError("waveform holds a value that is not a number") from None
    if time.ndim != 1 or value.ndim != 1 or len(time) != len(value):
        raise ProfileError(f"waveform has {time.size} times and {value.size} values")
    if len(time) < 2:
        raise ProfileError(f"waveform has only {len(time)} points")
    if not (numpy.isfinite(time).all() and numpy.isfinite(value).all()):
        raise ProfileError("waveform holds a value that is not finite")
    if (numpy.diff(time) < 0).any():
        raise ProfileError("waveform time runs backwards")
    return time, value


def rising_at(time, value, level, peak_index):
    index = int(numpy.argmax(value[:peak_index + 1] >= level))
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def falling_at(time, value, level, peak_index):
    below = value[peak_index:] <= level
    if not below.any():
        raise ProfileError(f"waveform never falls back below {level / value[peak_index]:.0%} of its peak")
    index = peak_index + int(numpy.argmax(below))
    share = (value[index - 1] - level) / (value[index - 1] - value[index])
    return time[index - 1] + share * (time[index] - time[index - 1])


def measure(times, values):
    """Rise (10 % to 90 %), width at half amplitude and fall (90 % to 10 %)."""
    time, value = arrays(times, values)
    peak_index = int(numpy.argmax(value))
    peak = value[peak_index]
    if peak <= 0:
        raise ProfileError("waveform has no peak")
    if value[0] >= LOW * peak:
        raise ProfileError(f"waveform starts at {value[0] / peak:.0%} of its peak, not below {LOW:.0%}")

    # the 10 % fall first, so that a pulse without a tail names its fault
    low_fall = falling_at(time, value, LOW * peak, peak_index)
    high_fall = falling_at(time, value, HIGH * peak, peak_index)
    half_fall = falling_at(time, value, HALF * peak, peak_index)
    low_rise = rising_at(time, value, LOW * peak, peak_index)
    half_rise = rising_at(time, value, HALF * peak, peak_index)
    high_rise = rising_at(time, value, HIGH * peak, peak_index)
    return (float(high_rise - low_rise), float(half_fall - half_rise), float(low_fall - high_fall))


def check(profile, times, values, tolerance=0.02):
    measured = measure(times, values)
    faults = []
    for figure, found, wanted in zip(FIGURES, measured, profile.targets()):
        if abs(found / wanted - 1) > tolerance:
            faults.append(f"{figure} {found / PS:.4g} ps against {wanted / PS:.4g} ps")
    if faults:
        raise ProfileError(f"{profile.name}: " + ", ".join(faults)
                           + f" (tolerance {tolerance:.0%})")
    return measured


# -----------------------------------------------------------------------------
# Three-parameter exponential shape
# -----------------------------------------------------------------------------

def exponential(profile, rise, delay, fall):
    """Unit-peak samples of (1 - exp(-t/rise)) exp(-max(0, t - delay)/fall), times in ps."""
    fine = min(profile.rise_ps, profile.fall_ps) / SAMPLES_PER_EDGE
    coarse = profile.fall_ps / SAMPLES_PER_EDGE
    head_end = delay + 10 * rise
    tail_end = head_end + fall * math.log(10 / TAIL_END)
    count = head_end / fine + (tail_end - head_end) / coarse
    if not count < GRID_LIMIT:
        raise ProfileError(f"{profile.name}: shape ({rise:.4g}, {delay:.4g}, {fall:.4g}) ps "
                           f"needs {count:.3g} grid points")
    head = numpy.arange(0.0, head_end, fine)
    tail = numpy.arange(head_end, tail_end + coarse, coarse)
    time = numpy.union1d(numpy.concatenate([head, tail]), [delay])
    value = -numpy.expm1(-time / rise) * numpy.exp(-numpy.maximum(0.0, time - delay) / fall)
    return time, value / value.max()


def solve(profile):
    """Shape constants (rise, delay, fall) in seconds that meet the profile's three times."""
    targets = numpy.array([profile.rise_ps, profile.width_ps, profile.fall_ps])
    if profile.form != "dexp":
        raise ProfileError(f"{profile.name}: a {profile.form} profile has no exponential shape")
    if not (numpy.isfinite(targets).all() and (targets > 0).all()):
        raise ProfileError(f"{profile.name}: times must be positive, not {tuple(targets)}")
    return tuple(value * PS for value in solved(profile))


@functools.lru_cache(maxsize=None)
def solved(profile):
    # Newton rounds in (log rise, delay, log fall), so that the time constants stay positive
    targets = numpy.array([profile.rise_ps, profile.width_ps, profile.fall_ps])
    unknowns = numpy.array([math.log(profile.rise_ps / math.log(9)),
                            max(profile.width_ps - profile.fall_ps / math.log(9) * math.log(2), 0.0),
                            math.log(profile.fall_ps / math.log(9))])
    steps = numpy.array([1e-5, 1e-5 * profile.width_ps, 1e-5])

    def residual(point):
        rise, delay, fall = math.exp(point[0]), point[1], math.exp(point[2])
        return numpy.array(measure(*exponential(profile, rise, delay, fall))) / targets - 1

    for _ in range(SOLVE_ROUNDS):
        try:
            error = residual(unknowns)
            if numpy.abs(error).max() < SOLVE_RESIDUAL:
                return math.exp(unknowns[0]), float(unknowns[1]), math.exp(unknowns[2])
            slopes = numpy.empty((3, 3))
            for column in range(3):
                moved = unknowns.copy()
                moved[column] += steps[column]
                slopes[:, column] = (residual(moved) - error) / steps[column]
            change = numpy.linalg.solve(slopes, -error)
        except (ProfileError, numpy.linalg.LinAlgError):
            break
        if not numpy.isfinite(change).all():
            break
        change[[0, 2]] = numpy.clip(change[[0, 2]], -1.0, 1.0)
        unknowns = unknowns + change
        unknowns[1] = max(unknowns[1], 0.0)
    raise ProfileError(f"{profile.name}: no shape meets rise {profile.rise_ps:g} ps, "
                       f"width {profile.width_ps:g} ps and fall {profile.fall_ps:g} ps")


# -----------------------------------------------------------------------------
# Sampled shape and PWL source
# -----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def sampled(profile):
    """Unit-peak shape in ps, from zero back to zero."""
    if profile.form == "trapezoid":
        rise_edge = profile.rise_ps / (HIGH - LOW)
        fall_edge = profile.fall_ps / (HIGH - LOW)
        top = profile.width_ps - 0.5 * (rise_edge + fall_edge)
        if not (rise_edge > 0 and fall_edge > 0 and top >= 0):
            raise ProfileError(f"{profile.name}: no trapezoid meets rise {profile.rise_ps:g} ps, "
                               f"width {profile.width_ps:g} ps and fall {profile.fall_ps:g} ps")
        corners = [0.0, rise_edge, rise_edge + top, rise_edge + top + fall_edge]
        levels = [0.0, 1.0, 1.0, 0.0]
        if top == 0:
            del corners[2], levels[2]
        return numpy.array(corners), numpy.array(levels)
    if profile.form != "dexp":
        raise ProfileError(f"{profile.name}: unknown form {profile.form!r}, expected one of {FORMS}")

    solve(profile)
    time, value = exponential(profile, *solved(profile))
    peak_index = int(numpy.argmax(value))
    end = peak_index + int(numpy.argmax(value[peak_index:] < TAIL_END))
    time, value = time[:end + 1].copy(), value[:end + 1].copy()
    value[-1] = 0.0
    return time, value


def shape(profile):
    time, value = sampled(profile)
    return time * PS, value.copy()


def charge_per_peak(profile):
    """Charge per unit of peak current, in seconds."""
    time, value = shape(profile)
    return float(numpy.sum(0.5 * (value[1:] + value[:-1]) * numpy.diff(time)))


@functools.lru_cache(maxsize=None)
def corners(profile):
    """Fewest PWL points that stay within PWL_ERROR of the sampled shape, times in ps."""
    time, value = sampled(profile)
    keep = {0, len(time) - 1}
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        chord = value[first] + (value[last] - value[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        errors = numpy.abs(value[inner] - chord)
        worst = int(numpy.argmax(errors))
        if errors[worst] > PWL_ERROR:
            split = first + 1 + worst
            keep.add(split)
            spans += [(first, split), (split, last)]
    chosen = sorted(keep)
    time, value = time[chosen], value[chosen]

    if len(time) > PWL_POINTS:
        raise ProfileError(f"{profile.name}: PWL needs {len(time)} points, limit {PWL_POINTS}")
    check(profile, time * PS, value, PWL_SHARE)
    return time, value


def pwl(profile, peak_amps, delay_s):
    """ngspice PWL source text for a strike of the given peak, starting after delay_s."""
    if not (math.isfinite(peak_amps) and peak_amps != 0):
        raise ProfileError(f"{profile.name}: peak {peak_amps!r} A is not a usable current")
    if not (math.isfinite(delay_s) and delay_s >= 0):
        raise ProfileError(f"{profile.name}: delay {delay_s!r} s is not a usable time")
    time, value = corners(profile)
    pairs = [] if delay_s == 0 else [(0.0, 0.0)]
    pairs += [(delay_s + moment * PS, peak_amps * level) for moment, level in zip(time, value)]
    return "pwl(" + " ".join(f"{moment:.7g} {current:.7g}" for moment, current in pairs) + ")"


def duration(profile):
    """Time from the start of the strike until the source is back at zero, s."""
    return float(corners(profile)[0][-1]) * PS


# -----------------------------------------------------------------------------
# The source's own measurement in ngspice
# -----------------------------------------------------------------------------

def measure_in_ngspice(profile, folder, ngspice="ngspice"):
    """Rise, width and fall of the PWL source as ngspice plays it, s."""
    if shutil.which(ngspice) is None:
        raise ProfileError(f"{ngspice} is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = DECK_DELAY + duration(profile) + DECK_TAIL
    deck = folder / f"{profile.name}.sp"
    output = folder / f"{profile.name}.txt"
    deck.write_text("\n".join([
        f"* strike profile {profile.name} into a {DECK_LOAD:g} ohm load",
        f"istrike 0 out {pwl(profile, DECK_PEAK, DECK_DELAY)}",
        f"rload out 0 {DECK_LOAD:g}",
        f".tran {DECK_STEP:g} {stop:.6g} 0 {DECK_STEP:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {output.name} v(out)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n")

    env = dict(os.environ)
    env.update({"PDK": KIT_NAME, "OMP_NUM_THREADS": "1"})
    if output.exists():
        output.unlink()
    _, problem, _ = batch(deck.name, folder, env, ngspice)
    if problem:
        raise ProfileError(f"{profile.name}: {problem}")

    try:
        wave = read_wrdata(output, ["v(out)"], stop)
    except MeasureError as error:
        raise ProfileError(f"{profile.name}: {error}") from None
    return measure(wave.time, wave["v(out)"])
