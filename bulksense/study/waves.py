# =============================================================================
# waves.py: set, flag, droop and recovery from strike benches
# =============================================================================

import bisect
import math

from bulksense.characterise.measure import MeasureError, crossing, read_wrdata

# band around the supply that counts as a recovered bulk, V
RECOVERY_MARGIN = 0.05

# share of the supply below which a flag counts as cleared
CLEAR_SHARE = 0.1


# -----------------------------------------------------------------------------
# Reading and checking
# -----------------------------------------------------------------------------

def read(path, names, stop):
    """Transient table from wrdata, refused when it ends before stop."""
    if stop is None or not stop > 0:
        raise MeasureError(f"{path}: a transient needs its stop time, not {stop!r}")
    return read_wrdata(path, names, stop)


def checked(time, values, source):
    if len(time) < 2:
        raise MeasureError(f"{source}: only {len(time)} time points")
    if len(values) != len(time):
        raise MeasureError(f"{source}: {len(values)} values against {len(time)} time points")
    for value in list(time) + list(values):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"{source}: {value!r} is not a finite sample")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{source}: time runs backwards")
    return time, values


def vector(wave, name):
    return checked(wave.time, wave[name], f"{wave.source} {name}")


def covers(time, moment, source):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{source}: {moment:.4g} s is outside the wave "
                           f"({time[0]:.4g} s to {time[-1]:.4g} s)")


def value_at(time, values, moment):
    index = bisect.bisect_right(time, moment)
    if index >= len(time):
        return values[-1]
    if index == 0:
        return values[0]
    span = time[index] - time[index - 1]
    share = (moment - time[index - 1]) / span if span > 0 else 1.0
    return values[index - 1] + share * (values[index] - values[index - 1])


def find(time, values, level, rising, start):
    """First crossing at or after start, or None."""
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before, after = values[index - 1], values[index]
        passed = (before < level <= after) if rising else (before > level >= after)
        if passed:
            share = (level - before) / (after - before)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            if moment >= start:
                return moment
    return None


# -----------------------------------------------------------------------------
# Crossings in a window
# -----------------------------------------------------------------------------

def first_crossing(time, values, level, rising, start, stop, source):
    checked(time, values, source)
    moment = find(time, values, level, rising, start)
    sense = "rising" if rising else "falling"
    if moment is None:
        if time[-1] < stop:
            raise MeasureError(f"{source}: truncated at {time[-1]:.4g} s, "
                               f"before the window ends at {stop:.4g} s")
        raise MeasureError(f"{source}: never crosses {level:.4g} V {sense} after {start:.4g} s")
    if moment > stop:
        raise MeasureError(f"{source}: crossing after the end of the window "
                           f"({sense} {level:.4g} V at {moment:.4g} s, window ends {stop:.4g} s)")
    return moment


def set_seen(wave, output, vdd, before_level_high, start):
    """True when the chain output leaves its rest level and passes half the supply."""
    time, values = vector(wave, output)
    source = f"{wave.source} {output}"
    covers(time, start, source)
    rest = value_at(time, values, start)
    if (rest > 0.5 * vdd) != before_level_high:
        wanted = "high" if before_level_high else "low"
        raise MeasureError(f"{source}: at {rest:.4g} V at {start:.4g} s, not at its {wanted} rest level")
    return find(time, values, 0.5 * vdd, not before_level_high, start) is not None


def flag_time(wave, flag, vdd, start, window):
    """Time from start until the flag rises through half the supply, None if not in the window."""
    time, values = vector(wave, flag)
    source = f"{wave.source} {flag}"
    covers(time, start, source)

    # a wave that stops early could hide a late flag, so only a whole window reads as no flag
    stop = start + window
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{source}: truncated at {time[-1]:.4g} s, "
                           f"before the window ends at {stop:.4g} s")
    if value_at(time, values, start) >= 0.5 * vdd:
        raise MeasureError(f"{source}: flag already set at {start:.4g} s")
    moment = find(time, values, 0.5 * vdd, True, start)
    if moment is None or moment > stop:
        return None
    return moment - start


# -----------------------------------------------------------------------------
# Bulk droop and recovery
# -----------------------------------------------------------------------------

def droop(wave, bulk, vdd, start):
    """Largest drop of the bulk below the supply after start, V."""
    time, values = vector(wave, bulk)
    source = f"{wave.source} {bulk}"
    covers(time, start, source)
    after = [value for moment, value in zip(time, values) if moment >= start]
    return vdd - min([value_at(time, values, start)] + after)


def recovery(wave, flag, bulk, vdd, margin=RECOVERY_MARGIN):
    """Time from the flag rising until the bulk is back within margin of the supply for good."""
    time, flags = vector(wave, flag)
    _, bulks = vector(wave, bulk)
    if not margin > 0:
        raise MeasureError(f"{wave.source}: recovery margin {margin!r} V must be positive")
    raised = crossing(time, flags, 0.5 * vdd, True, source=f"{wave.source} {flag}")

    outside = [index for index, value in enumerate(bulks) if abs(value - vdd) > margin]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"{wave.source} {bulk}: never recovers within {margin:g} V "
                           f"of {vdd:g} V and stays there")
    edge = vdd - margin if bulks[last] < vdd else vdd + margin
    before, after = bulks[last], bulks[last + 1]
    share = (edge - before) / (after - before)
    recovered = time[last] + share * (time[last + 1] - time[last])
    return max(0.0, recovered - raised)


# -----------------------------------------------------------------------------
# Flag clear and quiet
# -----------------------------------------------------------------------------

def clear_time(wave, reset_n, flag, vdd):
    """Time from reset_n falling through half the supply until the flag is below a tenth."""
    time, resets = vector(wave, reset_n)
    _, flags = vector(wave, flag)
    released = crossing(time, resets, 0.5 * vdd, False, source=f"{wave.source} {reset_n}")
    source = f"{wave.source} {flag}"
    level = CLEAR_SHARE * vdd
    if value_at(time, flags, released) <= level:
        raise MeasureError(f"{source}: flag is not set when {reset_n} falls at {released:.4g} s")
    cleared = find(time, flags, level, False, released)
    if cleared is None:
        raise MeasureError(f"{source}: never falls below {level:.4g} V after {reset_n} falls")
    return cleared - released


def stays_low(wave, flag, vdd, start):
    """True when the flag stays below half the supply from start to the end of the wave."""
    time, values = vector(wave, flag)
    covers(time, start, f"{wave.source} {flag}")
    after = [value for moment, value in zip(time, values) if moment >= start]
    return max([value_at(time, values, start)] + after) < 0.5 * vdd
