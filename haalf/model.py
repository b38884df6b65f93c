import dataclasses
import math
from collections.abc import Mapping

import control
import numpy as np

from haalf import ladder, measure
from haalf.ladder import LadderError

TARGET = ladder.CUTOFF
GROUPS = {"temperature", "rails", "cell", "cells", "noise", "nodes", "source", "common_residual"}
FIELDS = ladder.CELL_FIELDS + ladder.COUPLING_FIELDS


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Prediction:
    cutoff: float  # Hz, at the rails of the parameter set
    scale: float  # g that puts the cutoff at the target, over the g of the set
    dc_gain_db: float  # tuned to the target
    passband_error_db: float  # tuned to the target, DC to the band edge, DC gain included
    noise_rms: float  # A, output noise integrated to the tuned cutoff
    dynamic_range_db: float


# PARAMETER SET

def _number(group, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{group}.{name} is not a number: {value!r}")
    return float(value)


def read_noise(parameters):
    """Cell output noise over frequency, as arrays, from the [noise] group."""
    noise = parameters.get("noise")
    if not isinstance(noise, Mapping) or set(noise) != {"frequency", "density"}:
        raise ModelError("[noise] needs exactly frequency and density, the cell's output noise in A/rtHz")
    frequency = np.array([_number("noise", "frequency", value) for value in noise["frequency"]])
    density = np.array([_number("noise", "density", value) for value in noise["density"]])
    if frequency.size < 2 or frequency.size != density.size:
        raise ModelError(f"[noise] has {frequency.size} frequencies and {density.size} densities")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density <= 0):
        raise ModelError("[noise] frequencies must rise from above zero, and densities be positive")
    return frequency, density


def _cell(group, values):
    if not isinstance(values, Mapping) or set(values) != set(FIELDS):
        raise ModelError(f"[{group}] needs exactly {', '.join(FIELDS)}")
    return {name: _number(group, name, value) for name, value in values.items()}


def read(parameters):
    """The ladder, the noise of each cell and the temperature of one parameter set.

    A set holds temperature (K), [cell] (g, go, cin, cout, cf, cr of one
    cell per side at the filter's rails), [noise] (the cell's differential
    short-circuit output noise over frequency), [nodes] (the passive core's
    capacitance, four diagonal values and matrices over nodes 1 to 4 and
    OUT), [source], optionally [rails] (vreg, vregq, vtune, for the record)
    and common_residual. Where the ladder's nodes sit at different DC
    levels, [cells] holds a table for each of the nine cells, read at its
    own input and output levels, with its noise density on the frequencies
    of [noise], and these take the place of [cell].
    """
    if not isinstance(parameters, Mapping):
        raise ModelError(f"a parameter set is a table, not {type(parameters).__name__}")
    unknown = sorted(set(parameters) - GROUPS)
    if unknown:
        raise ModelError(f"unknown parameter groups {unknown}")
    for group in ("temperature", "cell", "noise", "nodes"):
        if group not in parameters:
            raise ModelError(f"parameter set has no {group}")
    temperature = _number("set", "temperature", parameters["temperature"])
    if not 200 < temperature < 450:
        raise ModelError(f"temperature of {temperature} K is outside the kit's range")
    _cell("cell", parameters["cell"])
    rails = parameters.get("rails", {})
    if not isinstance(rails, Mapping):
        raise ModelError("[rails] is a table")
    for name, value in rails.items():
        _number("rails", name, value)
    frequency, density = read_noise(parameters)
    densities = np.tile(density, (len(ladder.CELL_NAMES), 1))
    ladder_part = {key: parameters[key] for key in ("cell", "nodes", "source", "common_residual") if key in parameters}
    try:
        filter_ = ladder.from_parameters(ladder_part)
    except (LadderError, TypeError, ValueError) as error:
        raise ModelError(str(error)) from None

    # CELLS AT THEIR OWN LEVELS
    if "cells" in parameters:
        cells = parameters["cells"]
        if not isinstance(cells, Mapping) or set(cells) != set(ladder.CELL_NAMES):
            raise ModelError(f"[cells] needs a table for each of {', '.join(ladder.CELL_NAMES)}")
        own = {}
        for index, name in enumerate(ladder.CELL_NAMES):
            values = dict(cells[name]) if isinstance(cells[name], Mapping) else {}
            listed = values.pop("density", None)
            try:
                own[name] = ladder.Cell(**_cell(f"cells.{name}", values))
            except LadderError as error:
                raise ModelError(f"cells.{name}: {error}") from None
            if not isinstance(listed, list) or len(listed) != frequency.size:
                raise ModelError(f"cells.{name} needs a density at each of the {frequency.size} noise frequencies")
            densities[index] = [_number(f"cells.{name}", "density", value) for value in listed]
            if np.any(densities[index] <= 0):
                raise ModelError(f"cells.{name} has a density that is not positive")
        filter_ = dataclasses.replace(filter_, cells=own)
    return filter_, (frequency, densities), temperature


# PREDICTIONS

def response(system, frequency):
    """Iout's transfer from every input of the system, one row an input, at each frequency."""
    return control.frequency_response(system, 2 * np.pi * np.asarray(frequency), squeeze=False).complex[0]


def signal_response(filter_, frequency):
    """Iout/Iin of the ladder, from its state-space system."""
    return response(ladder.state_space(filter_), frequency)[0]


def cell_density(noise, frequency):
    """Each cell's noise density at each frequency, interpolated in log-log and held flat beyond the ends."""
    points, densities = noise
    return np.array([np.exp(np.interp(np.log(frequency), np.log(points), np.log(row)))
                     for row in np.atleast_2d(densities)])


def output_noise(filter_, noise, temperature, frequency=ladder.SWEEP):
    """Output noise density in A/rtHz: every cell through its transfer, and the source resistor through the signal's.

    The state-space system has Iin and one noise current for each cell as
    inputs, so the noise transfers come from the same equations as the
    response.
    """
    transfer = response(ladder.state_space(filter_, noise=True), frequency)
    power = np.sum(np.abs(transfer[1:]) ** 2 * cell_density(noise, frequency) ** 2, axis=0)
    if math.isfinite(filter_.source_resistance):
        power += np.abs(transfer[0]) ** 2 * 16 * ladder.BOLTZMANN * temperature / filter_.source_resistance
    return np.sqrt(power)


def cutoff(parameters, frequency=ladder.SWEEP):
    """Cutoff of the ladder at the rails of the parameter set."""
    filter_, _, _ = read(parameters)
    try:
        return measure.cutoff_frequency(frequency, signal_response(filter_, frequency))
    except (LadderError, measure.MeasurementError) as error:
        raise ModelError(str(error)) from None


def predict(parameters, target=TARGET, frequency=ladder.SWEEP):
    """Cutoff at the set's rails, then passband error and noise with every g scaled to put the cutoff at target.

    The band edge scales with the target (80 MHz for 100 MHz).
    """
    filter_, noise, temperature = read(parameters)
    band_edge = ladder.BAND_EDGE * target / TARGET
    try:
        at_rails = measure.cutoff_frequency(frequency, signal_response(filter_, frequency))
        scale, tuned = ladder.tune(filter_, target=target)
        tuned_response = signal_response(tuned, frequency)
        tuned_cutoff = measure.cutoff_frequency(frequency, tuned_response)
        error = measure.passband_error(frequency, tuned_response, cutoff=target, band_edge=band_edge)
        noise_rms = measure.integrated_noise(frequency, output_noise(tuned, noise, temperature, frequency),
                                             upper=tuned_cutoff)
    except (LadderError, measure.MeasurementError) as error:
        raise ModelError(str(error)) from None
    return Prediction(
        cutoff=float(at_rails),
        scale=float(scale),
        dc_gain_db=float(20 * np.log10(abs(ladder.dc_gain(tuned)))),
        passband_error_db=float(error),
        noise_rms=noise_rms,
        dynamic_range_db=measure.dynamic_range(measure.FULL_SCALE_RMS, noise_rms),
    )


def cutoff_error_pct(model_cutoff, transistor_cutoff):
    """Magnitude of the model's cutoff error against the transistors, in percent."""
    if not (model_cutoff > 0 and transistor_cutoff > 0):
        raise ModelError(f"cutoffs of {model_cutoff!r} and {transistor_cutoff!r} Hz cannot be compared")
    return 100 * abs(model_cutoff / transistor_cutoff - 1)
