import numpy as np
import pytest

from haalf.measure import (
    FULL_SCALE_RMS,
    MeasurementError,
    attenuation,
    butterworth_response,
    cutoff_frequency,
    dynamic_range,
    integrated_noise,
    lowest_attenuation,
    loop_gain,
    lowest_dynamic_range,
    phase_margin,
    return_difference_minimum,
    passband_error,
    tone_amplitude,
    total_harmonic_distortion,
    worst,
    worst_distortion,
    worst_passband_error,
)

SWEEP = np.logspace(6, 9, 61)  # 1 MHz to 1 GHz, 20 points a decade


def db(value):
    return 10 ** (value / 20)


def jittered_time(stop, mean_step, seed):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / mean_step) + 10) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# CUTOFF

@pytest.mark.parametrize("cutoff", [100e6, 37e6, 81e6, 123e6])
def test_cutoff_of_butterworth(cutoff):
    response = butterworth_response(SWEEP, cutoff)
    assert cutoff_frequency(SWEEP, response) == pytest.approx(cutoff, rel=5e-4)
    coarse = SWEEP[::2]
    assert cutoff_frequency(coarse, butterworth_response(coarse, cutoff)) == pytest.approx(cutoff, rel=3e-3)


def test_cutoff_is_against_own_low_frequency_gain():
    response = 0.5 * butterworth_response(SWEEP, 100e6)
    assert cutoff_frequency(SWEEP, response) == pytest.approx(100e6, rel=0.002)
    assert cutoff_frequency(SWEEP, db(6) * response) == pytest.approx(100e6, rel=0.002)


def test_cutoff_of_peaked_response():
    # Q = 2 second order peaks by 6.3 dB, so a +3 dB crossing and a crossing
    # 3 dB below the peak both come before the true -3 dB point.
    natural, quality = 50e6, 2.0
    s = 2j * np.pi * SWEEP
    omega = 2 * np.pi * natural
    response = omega**2 / (s**2 + s * omega / quality + omega**2)
    linear = 2 - 1 / quality**2
    expected = natural * np.sqrt((linear + np.sqrt(linear**2 + 4)) / 2)
    assert cutoff_frequency(SWEEP, response) == pytest.approx(expected, rel=1e-3)


def test_no_cutoff_in_sweep_fails():
    with pytest.raises(MeasurementError, match="no -3 dB point"):
        cutoff_frequency(SWEEP[SWEEP < 90e6], butterworth_response(SWEEP[SWEEP < 90e6], 100e6))
    with pytest.raises(MeasurementError, match="no -3 dB point"):
        cutoff_frequency(SWEEP, np.full(SWEEP.size, 1e-9 + 0j))


def test_bad_sweep_fails():
    response = butterworth_response(SWEEP, 100e6)
    with pytest.raises(MeasurementError):
        cutoff_frequency(SWEEP[::-1], response[::-1])
    with pytest.raises(MeasurementError):
        cutoff_frequency(SWEEP, np.where(SWEEP > 50e6, np.nan, response))
    with pytest.raises(MeasurementError):
        cutoff_frequency(SWEEP[:-1], response)


# IDEAL RESPONSE

def test_butterworth_points():
    response = butterworth_response([1.0, 100e6, 200e6], 100e6)
    assert abs(response[0]) == pytest.approx(1.0, abs=1e-12)
    assert abs(response[1]) == pytest.approx(1 / np.sqrt(2), rel=1e-9)
    assert abs(response[2]) ** 2 == pytest.approx(1 / (1 + 2**8), rel=1e-9)


# PASSBAND ERROR

def test_passband_error_of_ideal_is_zero():
    assert passband_error(SWEEP, butterworth_response(SWEEP, 100e6)) < 1e-9


@pytest.mark.parametrize("gain_db", [0.5, -0.5])
def test_passband_error_counts_dc_gain(gain_db):
    response = db(gain_db) * butterworth_response(SWEEP, 100e6)
    assert passband_error(SWEEP, response) == pytest.approx(0.5, abs=1e-9)


def test_passband_error_of_detuned_filter():
    edge = 80e6
    frequency = np.union1d(SWEEP, [edge])
    assert frequency.size == SWEEP.size + 1
    expected = 10 * np.log10((1 + (edge / 100e6) ** 8) / (1 + (edge / 110e6) ** 8))
    response = butterworth_response(frequency, 110e6)
    assert passband_error(frequency, response) == pytest.approx(expected, rel=1e-6)
    assert passband_error(SWEEP, butterworth_response(SWEEP, 50e6), cutoff=50e6) < 1e-9


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3), (0.6, -0.3), (-0.3, 0.6)])
def test_passband_error_picks_largest_either_order(first, second):
    error_db = np.where(SWEEP < 10e6, first, second)
    response = db(error_db) * butterworth_response(SWEEP, 100e6)
    assert passband_error(SWEEP, response) == pytest.approx(0.6, abs=1e-9)


def test_passband_error_stops_at_band_edge():
    error_db = np.where(SWEEP > 85e6, 3.0, 0.2)
    response = db(error_db) * butterworth_response(SWEEP, 100e6)
    assert passband_error(SWEEP, response) == pytest.approx(0.2, abs=1e-9)
    assert passband_error(SWEEP, response, band_edge=90e6) == pytest.approx(3.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        passband_error(SWEEP, response, band_edge=0.5e6)


# ATTENUATION

def test_attenuation_of_ideal_at_200_mhz():
    response = butterworth_response(SWEEP, 100e6)
    assert 200e6 not in SWEEP
    assert attenuation(SWEEP, response) == pytest.approx(10 * np.log10(1 + 2**8), abs=0.02)
    assert attenuation(SWEEP, response) == pytest.approx(24.1, abs=0.05)


def test_attenuation_is_against_unit_dc_gain():
    response = 0.5 * butterworth_response(SWEEP, 100e6)
    assert attenuation(SWEEP, response) == pytest.approx(24.10 + 6.02, abs=0.03)
    assert attenuation(SWEEP, butterworth_response(SWEEP, 100e6), at=50e6) == pytest.approx(
        10 * np.log10(1 + 0.5**8), abs=0.01
    )


def test_attenuation_outside_sweep_fails():
    with pytest.raises(MeasurementError, match="outside"):
        attenuation(SWEEP[SWEEP < 150e6], butterworth_response(SWEEP[SWEEP < 150e6], 100e6))


# TONES AND DISTORTION

def test_tone_amplitude_from_uneven_steps():
    time = jittered_time(300e-9, 0.1e-9, seed=1)
    start = 1.5 * np.exp(-time / 10e-9)
    record = 0.2 + start + 0.37 * np.sin(2 * np.pi * 10e6 * time + 0.4) + 0.02 * np.sin(2 * np.pi * 400e6 * time)
    assert tone_amplitude(time, record, 10e6, cycles=2) == pytest.approx(0.37, rel=1e-4)
    assert tone_amplitude(time, record, 400e6, cycles=40) == pytest.approx(0.02, rel=5e-4)
    with pytest.raises(MeasurementError, match="shorter"):
        tone_amplitude(time, record, 10e6, cycles=4)
    with pytest.raises(MeasurementError, match="whole"):
        tone_amplitude(time, record, 10e6, cycles=1.5)


def distorted_sine(time, second, third):
    phase = 2 * np.pi * 10e6 * time
    return 50e-6 * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase + 1.1))


@pytest.mark.parametrize("second, third", [(0.01, 0.005), (0.005, 0.01)])
def test_thd_of_known_harmonics(second, third):
    time = jittered_time(1000e-9, 0.2e-9, seed=2)
    record = distorted_sine(time, second, third)
    expected = 20 * np.log10(np.hypot(0.01, 0.005))
    assert expected == pytest.approx(-39.03, abs=0.01)
    assert total_harmonic_distortion(time, record, 10e6) == pytest.approx(expected, abs=0.02)
    assert total_harmonic_distortion(time, record, 10e6, cycles=8, window="hann") == pytest.approx(expected, abs=0.05)


def test_thd_counts_only_listed_harmonics():
    time = jittered_time(500e-9, 0.2e-9, seed=3)
    phase = 2 * np.pi * 10e6 * time
    record = distorted_sine(time, 0.01, 0.005) + 50e-6 * 0.03 * np.sin(6 * phase)
    assert total_harmonic_distortion(time, record, 10e6, harmonics=5) == pytest.approx(-39.03, abs=0.02)
    assert total_harmonic_distortion(time, record, 10e6, harmonics=6) == pytest.approx(
        20 * np.log10(np.sqrt(0.01**2 + 0.005**2 + 0.03**2)), abs=0.02
    )


def test_thd_fails_without_tone_or_record():
    time = jittered_time(500e-9, 0.2e-9, seed=4)
    with pytest.raises(MeasurementError):
        total_harmonic_distortion(time, np.zeros(time.size), 10e6)
    with pytest.raises(MeasurementError, match="shorter"):
        total_harmonic_distortion(time, distorted_sine(time, 0.01, 0.005), 1e6)


# NOISE

def test_integrated_white_noise():
    frequency = np.logspace(0, 9, 181)
    density = np.full(frequency.size, 2e-12)
    upper = 123.4e6
    assert upper not in frequency
    assert integrated_noise(frequency, density, upper) == pytest.approx(2e-12 * np.sqrt(upper - 1.0), rel=1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        integrated_noise(frequency, density, 2e9)


def test_dynamic_range():
    assert FULL_SCALE_RMS == pytest.approx(70.71e-6, rel=1e-4)
    assert dynamic_range(FULL_SCALE_RMS, 0.195e-6) == pytest.approx(51.19, abs=0.01)
    with pytest.raises(MeasurementError):
        dynamic_range(FULL_SCALE_RMS, 0.0)
    with pytest.raises(MeasurementError):
        dynamic_range(FULL_SCALE_RMS, float("nan"))


# WORST OF A SET

def test_worst_of_corner_figures_either_order():
    errors = {"tt": 0.3, "slow_cold": 0.8, "fast_hot": 0.5}
    assert worst_passband_error(errors) == ("slow_cold", 0.8)
    assert worst_passband_error(dict(reversed(list(errors.items())))) == ("slow_cold", 0.8)
    assert worst_passband_error([0.2, 0.9]) == (1, 0.9)
    assert worst_passband_error([0.9, 0.2]) == (0, 0.9)


def test_lowest_is_worst_either_order():
    assert lowest_attenuation({"tt": 24.1, "fast_hot": 21.7}) == ("fast_hot", 21.7)
    assert lowest_attenuation({"fast_hot": 21.7, "tt": 24.1}) == ("fast_hot", 21.7)
    assert lowest_dynamic_range([51.2, 49.5]) == (1, 49.5)
    assert lowest_dynamic_range([49.5, 51.2]) == (0, 49.5)


def test_worst_distortion_is_least_negative():
    assert worst_distortion({"tt": -41.0, "slow_hot": -36.5}) == ("slow_hot", -36.5)
    assert worst_distortion({"slow_hot": -36.5, "tt": -41.0}) == ("slow_hot", -36.5)


def test_worst_fails_on_empty_or_missing_figure():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError, match="slow_cold"):
        worst({"tt": 0.3, "slow_cold": float("nan")})
    with pytest.raises(MeasurementError):
        worst([float("nan"), 0.3], largest_is_worst=False)


# LOOP GAIN

def two_pole_loop(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 9, 901)
    gain = two_pole_loop(frequency, 1e4, 100.0, 1e6)
    margin, crossover = phase_margin(frequency, gain)
    # Crossover near sqrt(GBW * second pole) for a GBW of 1 MHz, margin about 52 degrees.
    exact = np.sqrt((np.sqrt(5) - 1) / 2) * 1e6
    assert crossover == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(np.degrees(np.arctan(1e6 / exact)), abs=0.3)


@pytest.mark.parametrize("first, second", [(-60.0, -120.0), (-80.0, -45.0)])
def test_phase_margin_picks_smallest_of_two_crossings(first, second):
    # Magnitude falls through 0 dB near 1 kHz, rises again and falls through it near 1 MHz.
    frequency = np.logspace(0, 8, 801)
    decade = np.log10(frequency)
    magnitude_db = np.interp(decade, [0, 3, 4, 5, 6, 8], [20, 0, -10, 10, 0, -40])
    phase = np.where(decade < 4.5, first, second)
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    margin, crossover = phase_margin(frequency, gain)
    assert margin == pytest.approx(180 + min(first, second))
    assert crossover == pytest.approx(1e3 if first < second else 1e6, rel=0.02)


@pytest.mark.parametrize("lead, expected", [(176.0, 4.0), (184.0, 4.0), (-187.7, 7.7), (237.5, 57.5)])
def test_phase_margin_of_phase_near_half_turn(lead, expected):
    # The margin is the angle to -1 at the crossover, whichever way the phase has turned.
    frequency = np.logspace(0, 8, 801)
    decade = np.log10(frequency)
    magnitude_db = np.interp(decade, [0, 8], [40, -40])
    phase = np.interp(decade, [0, 8], [0, 2 * lead])
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    margin, crossover = phase_margin(frequency, gain)
    assert margin == pytest.approx(expected, abs=0.1)
    assert crossover == pytest.approx(1e4, rel=0.02)


def test_phase_margin_rejects_wrong_sign_and_no_crossing():
    frequency = np.logspace(0, 9, 901)
    gain = two_pole_loop(frequency, 1e4, 100.0, 1e6)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, -gain)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, gain * 1e-5)
    with pytest.raises(MeasurementError):
        phase_margin(frequency[:-1], gain)


def test_loop_gain_of_known_return_ratio():
    # A loop of gain T cut at an ideal break: tv = ti = T.
    ratio = np.array([10.0, 1.0 + 1j, -0.5j])
    assert np.allclose(loop_gain(ratio, ratio), (ratio * ratio - 1) / (2 * ratio + 2))
    assert np.allclose(loop_gain(np.array([1e9]), np.array([3.0])), 3.0, rtol=1e-6)
    with pytest.raises(MeasurementError):
        loop_gain(ratio, ratio[:2])


# DISTANCE FROM THE CRITICAL POINT

@pytest.mark.parametrize("margin", [30.0, 45.0, 60.0])
def test_return_difference_of_unit_gain_turning_phase(margin):
    # |T| = 1 with the phase turning from 0 to -(180 - margin): the closest point is the last,
    # 2 sin(margin/2) from -1.
    frequency = np.logspace(1, 9, 801)
    phase = np.linspace(0, -(180 - margin), frequency.size)
    closest, at = return_difference_minimum(frequency, np.exp(1j * np.radians(phase)))
    assert closest == pytest.approx(2 * np.sin(np.radians(margin) / 2), rel=1e-6)
    assert at == pytest.approx(1e9)


@pytest.mark.parametrize("scale, expected", [(0.3, 0.7), (-0.3, 1.3), (1e-4, 0.9999)])
def test_return_difference_without_crossover(scale, expected):
    # A flat loop gain under one: the distance is 1 + T, whatever its sign.
    frequency = np.logspace(1, 9, 81)
    gain = np.full(frequency.size, -scale, dtype=complex)
    closest, _ = return_difference_minimum(frequency, gain)
    assert closest == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("dip_at", [20, 60])
def test_return_difference_finds_the_dip_in_either_half(dip_at):
    frequency = np.logspace(1, 9, 81)
    gain = np.full(frequency.size, 2.0, dtype=complex)
    gain[dip_at] = -0.8
    gain[80 - dip_at] = -0.5
    closest, at = return_difference_minimum(frequency, gain)
    assert closest == pytest.approx(0.2)
    assert at == pytest.approx(frequency[dip_at])


def test_return_difference_rejects_garbled_sweep():
    frequency = np.logspace(1, 9, 81)
    gain = np.ones(frequency.size, dtype=complex)
    with pytest.raises(MeasurementError):
        return_difference_minimum(frequency[:-1], gain)
    gain[5] = np.nan
    with pytest.raises(MeasurementError):
        return_difference_minimum(frequency, gain)
