import numpy as np
import scipy.signal
from scipy import integrate, interpolate, optimize

HALF_POWER_DB = 10 * np.log10(2)  # 3.0103 dB
FULL_SCALE_PEAK = 100e-6  # A, differential
FULL_SCALE_RMS = FULL_SCALE_PEAK / np.sqrt(2)


class MeasurementError(Exception):
    pass


# INPUT CHECKS

def _sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasurementError(f"frequency {frequency.shape} and response {response.shape} do not match")
    if frequency.size < 2:
        raise MeasurementError("sweep has fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasurementError("sweep holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    return frequency, response


def _magnitude_db(response):
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasurementError("response is zero at some frequency")
    return 20 * np.log10(magnitude)


def _inside(frequency, at):
    # Sweep ends written by ngspice can miss the deck value in the last
    # digit, so a point that close to an end is taken as on it.
    slack = 1e-9 * at
    if not frequency[0] - slack <= at <= frequency[-1] + slack:
        raise MeasurementError(f"{at:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return min(max(at, frequency[0]), frequency[-1])


def _db_at(frequency, level_db, at):
    return np.interp(np.log10(_inside(frequency, at)), np.log10(frequency), level_db)


# FREQUENCY RESPONSE

def cutoff_frequency(frequency, response):
    """The -3.0103 dB point against the gain at the lowest swept frequency.

    Raises when the magnitude never falls that far, as with a filter whose
    cells are off at the low end of the tune range.
    """
    frequency, response = _sweep(frequency, response)
    level_db = _magnitude_db(response)
    target_db = level_db[0] - HALF_POWER_DB

    below = np.flatnonzero(level_db < target_db)
    if below.size == 0:
        raise MeasurementError(
            f"no -3 dB point up to {frequency[-1]:g} Hz"
            f" (gain {level_db[0]:.2f} dB at {frequency[0]:g} Hz, {level_db[-1]:.2f} dB at the end)"
        )
    index = below[0]

    # A cubic spline of dB on log frequency is used between the two points
    # because a straight line reads 0.6 % low at 20 points a decade.
    log_frequency = np.log10(frequency)
    spline = interpolate.CubicSpline(log_frequency, level_db)
    crossing = optimize.brentq(
        lambda value: spline(value) - target_db, log_frequency[index - 1], log_frequency[index]
    )
    return float(10 ** crossing)


def butterworth_response(frequency, cutoff, order=4):
    numerator, denominator = scipy.signal.butter(order, 2 * np.pi * cutoff, analog=True)
    _, response = scipy.signal.freqs(numerator, denominator, worN=2 * np.pi * np.asarray(frequency, dtype=float))
    return response


def passband_error(frequency, response, cutoff=100e6, band_edge=80e6):
    """Largest magnitude error in dB against the ideal Butterworth of DC gain 1 up to band_edge."""
    frequency, response = _sweep(frequency, response)
    band = (frequency > 0) & (frequency <= band_edge)
    if not np.any(band):
        raise MeasurementError(f"no swept point at or below {band_edge:g} Hz")
    ideal = butterworth_response(frequency[band], cutoff)
    error_db = _magnitude_db(response[band]) - 20 * np.log10(np.abs(ideal))
    return float(np.max(np.abs(error_db)))


def attenuation(frequency, response, at=200e6):
    """Loss in dB at `at` against the ideal DC gain of 1, positive when the output is smaller."""
    frequency, response = _sweep(frequency, response)
    return float(-_db_at(frequency, _magnitude_db(response), at))


# TRANSIENT TONES

def _uniform_periods(time, record, frequency, cycles, samples_per_cycle):
    time = np.asarray(time, dtype=float)
    record = np.asarray(record, dtype=float)
    if time.ndim != 1 or time.shape != record.shape:
        raise MeasurementError(f"time {time.shape} and signal {record.shape} do not match")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(record))):
        raise MeasurementError("transient record holds a non-finite value")
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a whole number of periods, not {cycles}")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the record")

    # A time point written twice at a breakpoint would stop the spline, so
    # the last sample of each repeated time is kept.
    keep = np.append(np.diff(time) > 0, True)
    time, record = time[keep], record[keep]

    cycles = int(cycles)
    span = cycles / frequency
    start = time[-1] - span
    if start < time[0]:
        raise MeasurementError(
            f"record of {time[-1] - time[0]:g} s is shorter than {cycles} periods of {frequency:g} Hz"
        )
    count = cycles * samples_per_cycle
    grid = start + np.arange(count) * (span / count)
    return interpolate.CubicSpline(time, record)(grid)


def tone_amplitude(time, signal, frequency, cycles, samples_per_cycle=64):
    """Peak amplitude of one tone over the last `cycles` periods of a transient record."""
    uniform = _uniform_periods(time, signal, frequency, cycles, samples_per_cycle)
    spectrum = np.fft.rfft(uniform)
    return float(2 * np.abs(spectrum[int(cycles)]) / uniform.size)


def total_harmonic_distortion(time, signal, fundamental, harmonics=5, cycles=4,
                              window="boxcar", samples_per_cycle=64, leakage_bins=None):
    """THD in dBc from harmonics 2 to `harmonics`, by FFT of the last whole periods.

    The record is taken over whole periods, so the rectangular window is
    exact. Any other window spreads each tone, and the power is then summed
    over `leakage_bins` bins each side (3 unless given).
    """
    if harmonics < 2:
        raise MeasurementError("THD needs at least the second harmonic")
    if harmonics >= samples_per_cycle / 2:
        raise MeasurementError(f"harmonic {harmonics} is above the Nyquist frequency of the resampled record")
    if leakage_bins is None:
        leakage_bins = 0 if window in ("boxcar", "rectangular", "rect") else 3
    if 2 * leakage_bins >= cycles:
        raise MeasurementError(f"{cycles} periods are too few to separate tones {leakage_bins} bins wide")

    uniform = _uniform_periods(time, signal, fundamental, cycles, samples_per_cycle)
    weights = scipy.signal.get_window(window, uniform.size)
    power = np.abs(np.fft.rfft(uniform * weights)) ** 2

    def tone_power(order):
        centre = order * int(cycles)
        return power[centre - leakage_bins:centre + leakage_bins + 1].sum()

    carrier = tone_power(1)
    if carrier == 0:
        raise MeasurementError(f"no tone at {fundamental:g} Hz")
    distortion = sum(tone_power(order) for order in range(2, harmonics + 1))
    if distortion == 0:
        raise MeasurementError("harmonic power is exactly zero, the record cannot be a simulated output")
    return float(10 * np.log10(distortion / carrier))


# NOISE

def integrated_noise(frequency, density, upper):
    """RMS of a noise density from the lowest swept frequency up to `upper`."""
    frequency, density = _sweep(frequency, density)
    density = np.abs(density)
    upper = _inside(frequency, upper)
    if upper <= frequency[0]:
        raise MeasurementError(f"nothing to integrate below {upper:g} Hz")

    inside = frequency < upper
    power = density[inside] ** 2
    end_power = np.interp(np.log10(upper), np.log10(frequency), density ** 2)
    return float(np.sqrt(integrate.trapezoid(np.append(power, end_power), np.append(frequency[inside], upper))))


def dynamic_range(full_scale_rms, noise_rms):
    if not (np.isfinite(noise_rms) and noise_rms > 0):
        raise MeasurementError(f"noise of {noise_rms} cannot give a dynamic range")
    if not (np.isfinite(full_scale_rms) and full_scale_rms > 0):
        raise MeasurementError(f"full scale of {full_scale_rms} cannot give a dynamic range")
    return float(20 * np.log10(full_scale_rms / noise_rms))


# LOOP GAIN

def loop_gain(voltage_ratio, current_ratio):
    """Return ratio from the two injections at one break (voltage in series, current in shunt)."""
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    if voltage_ratio.shape != current_ratio.shape:
        raise MeasurementError("the two injections do not cover the same sweep")
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Smallest phase margin over every downward unity crossing, with the crossover of that one.

    A loop whose phase at the lowest frequency is more than 90 degrees from zero has the
    wrong sign, and a gain that never falls through one has no margin to read: both raise.
    """
    frequency, gain = _sweep(frequency, gain)
    magnitude_db = _magnitude_db(gain)
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.pi / 2:
        raise MeasurementError(f"loop gain phase {np.degrees(phase[0]):.1f} deg at the lowest frequency: wrong sign")
    falls = np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))
    if falls.size == 0:
        raise MeasurementError("the loop gain never falls through one")
    margins = []
    for index in falls:
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        log_crossing = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        # The margin is the angle between the gain and -1, with the phase folded into -180 to 180
        # degrees, so a phase that has risen towards +180 reads as the small margin it is.
        folded = np.degrees(np.angle(np.exp(1j * crossing_phase)))
        margins.append((180 - abs(folded), 10 ** log_crossing))
    return min(margins)


def return_difference_minimum(frequency, gain):
    """Smallest distance of the loop gain from -1 over the sweep, |1 + T|, with its frequency.

    It exists whether or not the gain crosses one, so it judges a loop that never reaches unity.
    """
    frequency, gain = _sweep(frequency, gain)
    distance = np.abs(1 + gain.astype(complex))
    index = int(np.argmin(distance))
    return float(distance[index]), float(frequency[index])


# WORST OF A SET

def worst(values, largest_is_worst=True):
    """Worst entry of a mapping (label to figure) or a sequence, as (label or index, figure)."""
    items = list(values.items() if hasattr(values, "items") else enumerate(values))
    if not items:
        raise MeasurementError("no figures to pick a worst from")
    for label, value in items:
        if not np.isfinite(value):
            raise MeasurementError(f"figure for {label!r} is {value}")
    pick = max if largest_is_worst else min
    return pick(items, key=lambda item: item[1])


def worst_passband_error(errors):
    return worst(errors, largest_is_worst=True)


def worst_distortion(thd_values):
    return worst(thd_values, largest_is_worst=True)


def lowest_attenuation(attenuations):
    return worst(attenuations, largest_is_worst=False)


def lowest_dynamic_range(ranges):
    return worst(ranges, largest_is_worst=False)
