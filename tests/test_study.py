# =============================================================================
# test_study.py: strike profiles, threshold search and bench waves
# =============================================================================

import math

import pytest

from bulksense.characterise.measure import MeasureError, Waveform
from bulksense.study import profiles, search, waves
from bulksense.study.profiles import DEXP, P50, Profile, ProfileError
from bulksense.study.search import Result, SearchError

VDD = 1.2

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------


def corners_wave(corners, end, step=1e-12):
    """Samples every step of the straight lines through (time, value) corners."""
    count = int(round(end / step))
    time = [index * step for index in range(count + 1)]
    values = []
    for moment in time:
        for (first, low), (second, high) in zip(corners, corners[1:]):
            if first <= moment <= second:
                share = (moment - first) / (second - first) if second > first else 1.0
                values.append(low + share * (high - low))
                break
        else:
            values.append(corners[-1][1])
    return time, values


def bench(end=2e-9, **signals):
    time = None
    vectors = {}
    for name, corners in signals.items():
        time, vectors[name] = corners_wave(corners, end)
    return Waveform("bench.txt", time, vectors)


def write_wrdata(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


class Step:
    """Trips at and above a threshold, counting its runs."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.calls = []

    def __call__(self, amplitude):
        self.calls.append(amplitude)
        return amplitude >= self.threshold


# -----------------------------------------------------------------------------
# Strike profiles
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("profile", [DEXP, P50], ids=lambda profile: profile.name)
def test_profile_shape_meets_its_times(profile):
    times, values = profiles.shape(profile)
    assert max(values) == 1.0
    assert values[0] == 0.0 and values[-1] == 0.0
    assert profiles.measure(times, values) == pytest.approx(profile.targets(), rel=0.02)
    profiles.check(profile, times, values)


@pytest.mark.parametrize("profile", [DEXP, P50], ids=lambda profile: profile.name)
def test_profile_in_ngspice_meets_its_times(profile, tmp_path):
    measured = profiles.measure_in_ngspice(profile, tmp_path)
    assert measured == pytest.approx(profile.targets(), rel=0.02)


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(ProfileError, match="not on the PATH"):
        profiles.measure_in_ngspice(P50, tmp_path, ngspice="no-such-ngspice")


@pytest.mark.parametrize("profile", [DEXP, P50], ids=lambda profile: profile.name)
def test_pwl_source_is_short_and_returns_to_zero(profile):
    text = profiles.pwl(profile, 2e-3, 100e-12)
    assert text.startswith("pwl(") and text.endswith(")")
    numbers = [float(field) for field in text[4:-1].split()]
    moments, currents = numbers[0::2], numbers[1::2]
    assert len(moments) <= 400
    assert moments[0] == 0 and currents[0] == 0 and currents[-1] == 0
    assert all(later > earlier for earlier, later in zip(moments, moments[1:]))
    assert max(currents) == pytest.approx(2e-3)
    assert moments[-1] < 2e-9


def test_dexp_shape_constants():
    rise, delay, fall = profiles.solve(DEXP)
    assert fall == pytest.approx(150e-12, rel=0.02)
    assert 0 < rise < 8.2e-12 and 0 < delay < 124e-12


def test_swapped_rise_and_fall_fail():
    # the reference shape played backwards has its rise and fall swapped
    times, values = profiles.shape(DEXP)
    end = times[-1]
    backwards = ([end - moment for moment in reversed(times)], list(reversed(values)))
    with pytest.raises(ProfileError, match="rise .* fall"):
        profiles.check(DEXP, *backwards)

    swapped = Profile("swapped", DEXP.fall_ps, DEXP.width_ps, DEXP.rise_ps)
    with pytest.raises(ProfileError):
        profiles.check(DEXP, *profiles.shape(swapped))


@pytest.mark.parametrize("profile", [
    Profile("narrow", 8.2, 5.0, 330.0),
    Profile("narrow", 8.0, 5.0, 8.0, "trapezoid"),
    Profile("negative", -8.2, 124.0, 330.0),
    Profile("unknown", 8.2, 124.0, 330.0, "nokit"),
], ids=["dexp", "trapezoid", "negative", "form"])
def test_impossible_profile_fails(profile):
    with pytest.raises(ProfileError):
        profiles.shape(profile)


@pytest.mark.parametrize("times, values, message", [
    ([], [], "only 0 points"),
    ([0.0], [0.0], "only 1 points"),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], "no peak"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.5, 0.4], "never falls"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, math.nan, 0.0], "not finite"),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.5, 0.0], "backwards"),
    ([0.0, 1.0, 2.0], [0.0, "garbled", 0.0], "not a number"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "3 times and 2 values"),
    ([0.0, 1.0, 2.0], [0.5, 1.0, 0.0], "starts at"),
])
def test_garbled_waveform_fails_measure(times, values, message):
    with pytest.raises(ProfileError, match=message):
        profiles.measure(times, values)


def test_charge_per_peak():
    assert 160e-12 <= profiles.charge_per_peak(DEXP) <= 180e-12
    assert profiles.charge_per_peak(P50) == pytest.approx(50e-12, rel=0.01)


# -----------------------------------------------------------------------------
# Threshold search
# -----------------------------------------------------------------------------


def test_search_finds_a_step_threshold():
    trips = Step(3.7e-4)
    result = search.search(trips, 1e-5, 1e-2, search.runs_needed(1e-5, 1e-2, 0.01))
    assert trips.threshold <= result.threshold <= 1.01 * trips.threshold
    assert result.below < trips.threshold
    assert result.threshold / result.below - 1 <= 0.01
    assert [amplitude for amplitude, _ in result.record] == trips.calls
    assert result.record[:2] == [(1e-2, True), (1e-5, False)]


@pytest.mark.parametrize("threshold", [1.1e-5, 2e-4, 3.7e-4, 9.9e-3, 1e-2])
@pytest.mark.parametrize("tolerance", [0.01, 0.05])
def test_search_never_runs_more_than_needed(threshold, tolerance):
    needed = search.runs_needed(1e-5, 1e-2, tolerance)
    trips = Step(threshold)
    result = search.search(trips, 1e-5, 1e-2, needed + 3, tolerance)
    assert len(trips.calls) <= needed
    assert threshold <= result.threshold <= (1 + tolerance) * threshold


def test_least_threshold_in_any_order():
    found = {}
    for position, threshold in (("x12", 4e-4), ("x3", 2.5e-4)):
        found[position] = search.search(Step(threshold), 1e-5, 1e-2, 16)
    forward = {position: found[position] for position in ("x12", "x3")}
    backward = {position: found[position] for position in ("x3", "x12")}
    assert search.least(forward)[0] == search.least(backward)[0] == "x3"
    assert search.least(forward)[1] == found["x3"].threshold

    assert search.least({"b": 1.0, "a": 1.0}) == ("a", 1.0)
    assert search.least({"a": 1.0, "b": 1.0}) == ("a", 1.0)
    with pytest.raises(SearchError):
        search.least({})
    with pytest.raises(SearchError):
        search.least({"a": math.nan})


def test_bracket_that_never_trips_fails():
    trips = Step(2e-2)
    with pytest.raises(SearchError, match="top of the bracket never trips"):
        search.search(trips, 1e-5, 1e-2, 16)
    assert trips.calls == [1e-2]


def test_bracket_whose_bottom_trips_fails():
    trips = Step(1e-6)
    with pytest.raises(SearchError, match="bottom of the bracket trips"):
        search.search(trips, 1e-5, 1e-2, 16)
    assert trips.calls == [1e-2, 1e-5]


def test_short_run_count_fails_before_any_run():
    needed = search.runs_needed(1e-5, 1e-2, 0.01)
    trips = Step(3.7e-4)
    with pytest.raises(SearchError, match=f"would need {needed} runs, count is {needed - 1}"):
        search.search(trips, 1e-5, 1e-2, needed - 1)
    assert trips.calls == []


def test_failed_run_propagates():
    def broken(amplitude):
        raise RuntimeError("ngspice exit 1")

    with pytest.raises(RuntimeError, match="ngspice exit 1"):
        search.search(broken, 1e-5, 1e-2, 16)
    with pytest.raises(SearchError, match="not True or False"):
        search.search(lambda amplitude: None, 1e-5, 1e-2, 16)


def test_result_keeps_its_record():
    result = Result(2.0, 1.0, [(4.0, True), (1.0, False), (2.0, True)])
    assert result.runs == 3


# -----------------------------------------------------------------------------
# Bench waves
# -----------------------------------------------------------------------------


def test_waveform_that_never_crosses_fails():
    time, values = corners_wave([(0, 0.0), (2e-9, 0.3)], 2e-9)
    with pytest.raises(MeasureError, match="bench.txt: never crosses"):
        waves.first_crossing(time, values, 0.6, True, 0.0, 2e-9, "bench.txt")


def test_crossing_after_the_window_fails():
    time, values = corners_wave([(0, 0.0), (1.0e-9, 0.0), (1.2e-9, 1.2)], 2e-9)
    assert waves.first_crossing(time, values, 0.6, True, 0.0, 2e-9, "bench.txt") == pytest.approx(1.1e-9)
    with pytest.raises(MeasureError, match="after the end of the window"):
        waves.first_crossing(time, values, 0.6, True, 0.0, 1.0e-9, "bench.txt")


def test_crossing_before_start_is_not_counted():
    time, values = corners_wave([(0, 0.0), (0.2e-9, 1.2), (0.4e-9, 0.0), (1.2e-9, 1.2)], 2e-9)
    assert waves.first_crossing(time, values, 0.6, True, 0.15e-9, 2e-9, "bench.txt") == pytest.approx(0.8e-9)


NAMES = ["v(flag)", "v(bulk)"]


def test_truncated_garbled_and_missing_output_fail(tmp_path):
    path = write_wrdata(tmp_path / "bench.txt", ["time"] + NAMES,
                        [[0, 0, 1.2], [1e-9, 0, 1.2], [1.5e-9, 0, 1.2]])
    with pytest.raises(MeasureError, match="truncated"):
        waves.read(path, NAMES, 2e-9)
    path.write_text("time v(flag) v(bulk)\n0 0 1.2\n1e-9 0 garbled\n2e-9 0 1.2\n")
    with pytest.raises(MeasureError, match="line 3 is not numeric"):
        waves.read(path, NAMES, 2e-9)
    with pytest.raises(MeasureError, match="no ngspice output"):
        waves.read(tmp_path / "absent.txt", NAMES, 2e-9)
    with pytest.raises(MeasureError, match="stop time"):
        waves.read(path, NAMES, None)


def test_garbled_wave_fails():
    data = Waveform("bench.txt", [0.0, 1e-9, 2e-9], {"v(q)": [1.2, math.nan, 1.2], "v(y)": [1.2, 0.0]})
    with pytest.raises(MeasureError, match="bench.txt v\\(q\\)"):
        waves.set_seen(data, "v(q)", VDD, True, 0.0)
    with pytest.raises(MeasureError, match="2 values against 3"):
        waves.set_seen(data, "v(y)", VDD, True, 0.0)
    with pytest.raises(MeasureError, match="no vector v\\(z\\)"):
        waves.stays_low(data, "v(z)", VDD, 0.0)


def test_set_seen_from_either_rest_level():
    data = bench(**{"v(high)": [(0, 1.2), (1.0e-9, 1.2), (1.1e-9, 0.0), (1.3e-9, 1.2)],
                    "v(low)": [(0, 0.0), (1.0e-9, 0.0), (1.1e-9, 0.5), (1.3e-9, 0.0)],
                    "v(quiet)": [(0, 1.2), (2e-9, 1.2)]})
    assert waves.set_seen(data, "v(high)", VDD, True, 0.5e-9)
    assert not waves.set_seen(data, "v(low)", VDD, False, 0.5e-9)
    assert not waves.set_seen(data, "v(quiet)", VDD, True, 0.5e-9)
    with pytest.raises(MeasureError, match="rest level"):
        waves.set_seen(data, "v(quiet)", VDD, False, 0.5e-9)


def test_flag_time_is_none_only_over_a_whole_window():
    data = bench(**{"v(flag)": [(0, 0.0), (1.2e-9, 0.0), (1.3e-9, 1.2), (2e-9, 1.2)]})
    assert waves.flag_time(data, "v(flag)", VDD, 0.5e-9, 1.0e-9) == pytest.approx(0.75e-9, abs=1e-12)
    assert waves.flag_time(data, "v(flag)", VDD, 0.5e-9, 0.5e-9) is None
    with pytest.raises(MeasureError, match="bench.txt v\\(flag\\): truncated"):
        waves.flag_time(data, "v(flag)", VDD, 0.5e-9, 2.0e-9)
    with pytest.raises(MeasureError, match="already set"):
        waves.flag_time(data, "v(flag)", VDD, 1.5e-9, 0.2e-9)


def test_recovery_and_clear_time_of_known_waves():
    # flag at 1.2 V from 0.5 ns, bulk back above 1.15 V at 1.215 ns, reset_n low at 1.6 ns
    data = bench(**{"v(flag)": [(0, 0.0), (0.49e-9, 0.0), (0.51e-9, 1.2), (1.7e-9, 1.2), (1.8e-9, 0.0)],
                    "v(bulk)": [(0, 1.2), (0.4e-9, 1.2), (0.45e-9, 0.7), (1.3e-9, 1.2)],
                    "v(reset_n)": [(0, 1.2), (1.59e-9, 1.2), (1.61e-9, 0.0)]})
    assert waves.recovery(data, "v(flag)", "v(bulk)", VDD, 0.05) == pytest.approx(0.715e-9, abs=1e-12)
    assert waves.clear_time(data, "v(reset_n)", "v(flag)", VDD) == pytest.approx(0.19e-9, abs=1e-12)
    assert waves.droop(data, "v(bulk)", VDD, 0.0) == pytest.approx(0.5)
    assert waves.stays_low(data, "v(flag)", VDD, 1.9e-9)
    assert not waves.stays_low(data, "v(flag)", VDD, 0.2e-9)


def test_recovery_and_clear_time_fail_when_never():
    data = bench(**{"v(flag)": [(0, 0.0), (0.5e-9, 1.2), (2e-9, 1.2)],
                    "v(bulk)": [(0, 1.2), (0.4e-9, 0.7), (2e-9, 1.0)],
                    "v(reset_n)": [(0, 1.2), (1.0e-9, 0.0)],
                    "v(idle)": [(0, 0.0), (2e-9, 0.0)]})
    with pytest.raises(MeasureError, match="bench.txt v\\(bulk\\): never recovers"):
        waves.recovery(data, "v(flag)", "v(bulk)", VDD)
    with pytest.raises(MeasureError, match="bench.txt v\\(idle\\): never crosses"):
        waves.recovery(data, "v(idle)", "v(bulk)", VDD)
    with pytest.raises(MeasureError, match="bench.txt v\\(flag\\): never falls"):
        waves.clear_time(data, "v(reset_n)", "v(flag)", VDD)
    with pytest.raises(MeasureError, match="not set"):
        waves.clear_time(data, "v(reset_n)", "v(idle)", VDD)


@pytest.mark.parametrize("dips", [(0.9, 0.6), (0.6, 0.9)])
def test_droop_picks_the_least_bulk(dips):
    first, second = dips
    data = bench(**{"v(bulk)": [(0, 1.2), (0.5e-9, first), (0.8e-9, 1.2), (1.2e-9, second), (1.5e-9, 1.2)]})
    assert waves.droop(data, "v(bulk)", VDD, 0.0) == pytest.approx(0.6)
    assert waves.droop(data, "v(bulk)", VDD, 1.0e-9) == pytest.approx(VDD - second)
