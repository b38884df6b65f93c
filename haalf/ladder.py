import dataclasses
import math
from collections.abc import Mapping

import control
import numpy as np

from haalf import measure

TIME_CONSTANTS = (0.3827, 1.0824, 1.5772, 1.5307)  # over 2 pi fc
CUTOFF = 100e6
BAND_EDGE = 80e6
SOURCE_RESISTANCE = 100e3  # ohm, between iinp and iinn
SOURCE_CAPACITANCE = 0.1e-12  # F, each pin to ground
SWEEP = np.unique(np.concatenate((np.logspace(4, 9, 201), np.linspace(1e6, BAND_EDGE, 80))))

# NODES
# Nodes 1 to 4 are the integrator nodes, and OUT is the next stage's input.
NODE_COUNT = 5
OUT = 4
STRAIGHT = -1  # an inverting cell drives its own side
CROSSED = 1

# CONNECTIONS
# name, input node, output node, polarity
CONNECTIONS = (
    ("xdamp", 0, 0, STRAIGHT),  # termination, input tied to output
    ("x21", 1, 0, STRAIGHT),
    ("x12", 0, 1, CROSSED),
    ("x32", 2, 1, STRAIGHT),
    ("x23", 1, 2, CROSSED),
    ("x43", 3, 2, STRAIGHT),
    ("x34", 2, 3, CROSSED),
    ("xout", 3, OUT, CROSSED),
    ("xload", OUT, OUT, STRAIGHT),  # next stage, input tied to output
)
CELL_NAMES = tuple(name for name, *_ in CONNECTIONS)
CELL_FIELDS = ("g", "go", "cin", "cout")


class LadderError(Exception):
    pass


def _finite(name, value):
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise LadderError(f"{name} is not finite: {value!r}")
    return array


@dataclasses.dataclass(frozen=True)
class Cell:
    """One transconductor, all per side: g and the residual output conductance go in S, cin and cout in F.

    A field may be an array, one entry a sample, and the ladder is then solved
    for every sample at once.
    """
    g: object
    go: object = 0.0
    cin: object = 0.0
    cout: object = 0.0

    def __post_init__(self):
        for field in CELL_FIELDS:
            try:
                value = _finite(field, getattr(self, field))
            except (TypeError, ValueError) as error:
                raise LadderError(f"cell {field} is not a number: {getattr(self, field)!r}") from error
            object.__setattr__(self, field, value)
        if np.any(self.g <= 0):
            raise LadderError(f"cell g must be positive, not {self.g}")
        if np.any(self.cin < 0) or np.any(self.cout < 0):
            raise LadderError(f"cell capacitance must not be negative (cin {self.cin}, cout {self.cout})")

    @classmethod
    def from_mapping(cls, values):
        if not isinstance(values, Mapping):
            raise LadderError(f"a cell is a table of {', '.join(CELL_FIELDS)}, not {values!r}")
        missing = [field for field in CELL_FIELDS if field not in values]
        unknown = sorted(set(values) - set(CELL_FIELDS))
        if missing or unknown:
            raise LadderError(f"cell parameters missing {missing}, unknown {unknown}")
        return cls(**{field: values[field] for field in CELL_FIELDS})

    def scaled(self, factor):
        """The same cell on another rail: g and go follow the rail together, capacitances stay."""
        return dataclasses.replace(self, g=self.g * factor, go=self.go * factor)


@dataclasses.dataclass(frozen=True)
class Ladder:
    """The leap-frog core with its mixer source and next-stage load.

    node_capacitance holds what each of nodes 1 to 4 carries per side besides
    the cells and the source (MIM, switches, wires). common_residual is a
    fraction of g added to the residual of every cell, the load included,
    as the Q rail gives it.
    """
    cells: Mapping
    node_capacitance: tuple
    output_capacitance: float = 0.0
    source_resistance: float = SOURCE_RESISTANCE  # inf for no source
    source_capacitance: float = SOURCE_CAPACITANCE
    common_residual: object = 0.0

    def __post_init__(self):
        if not isinstance(self.cells, Mapping):
            raise LadderError("cells must map each cell name to a Cell")
        missing = [name for name in CELL_NAMES if name not in self.cells]
        unknown = sorted(set(self.cells) - set(CELL_NAMES))
        if missing or unknown:
            raise LadderError(f"ladder cells missing {missing}, unknown {unknown}")
        for name in CELL_NAMES:
            if not isinstance(self.cells[name], Cell):
                raise LadderError(f"{name} is not a Cell: {self.cells[name]!r}")
        capacitance = tuple(self.node_capacitance)
        if len(capacitance) != 4:
            raise LadderError(f"four node capacitances are needed, not {len(capacitance)}")
        for index, value in enumerate(capacitance):
            if not (np.isscalar(value) and math.isfinite(value) and value >= 0):
                raise LadderError(f"node {index + 1} capacitance of {value!r} is not a capacitance")
        object.__setattr__(self, "node_capacitance", tuple(float(value) for value in capacitance))
        for name in ("output_capacitance", "source_capacitance"):
            value = getattr(self, name)
            if not (np.isscalar(value) and math.isfinite(value) and value >= 0):
                raise LadderError(f"{name} of {value!r} is not a capacitance")
        if not (np.isscalar(self.source_resistance) and self.source_resistance > 0):
            raise LadderError(f"source resistance of {self.source_resistance!r} is not a resistance")
        object.__setattr__(self, "common_residual", _finite("common residual", self.common_residual))

    def scaled(self, factor):
        factor = np.asarray(factor, dtype=float)
        cells = {name: cell.scaled(factor) for name, cell in self.cells.items()}
        return dataclasses.replace(self, cells=cells)


def uniform_ladder(cell, node_capacitance, **options):
    return Ladder({name: cell for name in CELL_NAMES}, node_capacitance, **options)


def ideal_ladder(g, cutoff=CUTOFF, residual=0.0):
    """Cells without parasitics and no source, with Ci = tau_i g / (2 pi fc)."""
    capacitance = tuple(tau * g / (2 * np.pi * cutoff) for tau in TIME_CONSTANTS)
    return uniform_ladder(Cell(g=g, go=residual * g), capacitance,
                          source_resistance=math.inf, source_capacitance=0.0)


def from_parameters(parameters):
    """A ladder from a parameter set, such as one corner's block simulations read from TOML.

    The set holds [cell] (g, go, cin, cout, used for all nine cells), [nodes]
    capacitance (four values per side) and optionally output_capacitance,
    [source] resistance and capacitance, and common_residual.
    """
    if not isinstance(parameters, Mapping):
        raise LadderError(f"a parameter set is a table, not {type(parameters).__name__}")
    known = {"cell", "nodes", "source", "common_residual"}
    unknown = sorted(set(parameters) - known)
    if unknown:
        raise LadderError(f"unknown parameter groups {unknown}")
    for group in ("cell", "nodes"):
        if group not in parameters:
            raise LadderError(f"parameter set has no [{group}]")
    nodes = parameters["nodes"]
    if not isinstance(nodes, Mapping) or "capacitance" not in nodes:
        raise LadderError("[nodes] needs capacitance, four values per side")
    unknown = sorted(set(nodes) - {"capacitance", "output_capacitance"})
    if unknown:
        raise LadderError(f"unknown [nodes] entries {unknown}")
    options = {"output_capacitance": nodes.get("output_capacitance", 0.0)}
    source = parameters.get("source", {})
    if not isinstance(source, Mapping) or set(source) - {"resistance", "capacitance"}:
        raise LadderError(f"[source] takes resistance and capacitance, not {source!r}")
    if "resistance" in source:
        options["source_resistance"] = source["resistance"]
    if "capacitance" in source:
        options["source_capacitance"] = source["capacitance"]
    options["common_residual"] = parameters.get("common_residual", 0.0)
    capacitance = nodes["capacitance"]
    if isinstance(capacitance, (str, bytes)) or not hasattr(capacitance, "__len__"):
        raise LadderError(f"node capacitance must be four values, not {capacitance!r}")
    return uniform_ladder(Cell.from_mapping(parameters["cell"]), tuple(capacitance), **options)


# NODE EQUATIONS

def node_matrices(ladder):
    """C dV/dt = G V + b Iin and Iout = c V, per side, with leading sample axes where cells carry arrays.

    Iout is the current into the load cell, which sees V at OUT as its own input.
    """
    shape = np.broadcast_shapes(np.shape(ladder.common_residual),
                                *(np.shape(getattr(cell, field)) for cell in ladder.cells.values()
                                  for field in CELL_FIELDS))
    capacitance = np.zeros(shape + (NODE_COUNT, NODE_COUNT))
    conductance = np.zeros(shape + (NODE_COUNT, NODE_COUNT))

    # CELLS
    for name, source_node, drain_node, polarity in CONNECTIONS:
        cell = ladder.cells[name]
        conductance[..., drain_node, source_node] += polarity * cell.g
        conductance[..., drain_node, drain_node] -= cell.go + ladder.common_residual * cell.g
        capacitance[..., source_node, source_node] += cell.cin
        capacitance[..., drain_node, drain_node] += cell.cout

    # NODES AND SOURCE
    for node, value in enumerate(ladder.node_capacitance):
        capacitance[..., node, node] += value
    capacitance[..., OUT, OUT] += ladder.output_capacitance
    conductance[..., 0, 0] -= 2 / ladder.source_resistance  # half of the differential resistor per side
    capacitance[..., 0, 0] += ladder.source_capacitance

    inputs = np.zeros(NODE_COUNT)
    inputs[0] = 1.0
    load = ladder.cells["xload"]
    outputs = np.zeros(shape + (NODE_COUNT,))
    outputs[..., OUT] = load.g + load.go + ladder.common_residual * load.g
    return capacitance, conductance, inputs, outputs


def state_space(ladder):
    """The ladder as a control.StateSpace, with nodes that carry no capacitance solved away."""
    capacitance, conductance, inputs, outputs = node_matrices(ladder)
    if capacitance.ndim != 2:
        raise LadderError("state_space takes one sample, not an array of them")
    diagonal = np.diag(capacitance)
    dynamic = np.flatnonzero(diagonal > 0)
    static = np.flatnonzero(diagonal == 0)

    # KRON REDUCTION
    # A node without capacitance obeys 0 = G V, so its voltage is a fixed mix of the others.
    if static.size:
        block = conductance[np.ix_(static, static)]
        if abs(np.linalg.det(block)) < 1e-30:
            raise LadderError(f"nodes {static + 1} have neither capacitance nor a conductance to solve them")
        mix = -np.linalg.solve(block, conductance[np.ix_(static, dynamic)])
        if np.any(inputs[static]):
            raise LadderError("node 1 must carry capacitance, because the source drives it")
        reduced = conductance[np.ix_(dynamic, dynamic)] + conductance[np.ix_(dynamic, static)] @ mix
        output_row = outputs[dynamic] + outputs[static] @ mix
    else:
        reduced = conductance
        output_row = outputs

    inverse = np.diag(1 / diagonal[dynamic])
    return control.ss(inverse @ reduced, inverse @ inputs[dynamic, None], output_row[None, :], [[0.0]])


def frequency_response(ladder, frequency=SWEEP):
    """Iout/Iin at each frequency, from the node equations solved directly (every sample at once)."""
    capacitance, conductance, inputs, outputs = node_matrices(ladder)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    system = 1j * omega[:, None, None] * capacitance[..., None, :, :] - conductance[..., None, :, :]
    right = np.broadcast_to(inputs, system.shape[:-1])[..., None]
    voltages = np.linalg.solve(system, right)[..., 0]
    return np.einsum("...n,...fn->...f", outputs, voltages)


def dc_gain(ladder):
    capacitance, conductance, inputs, outputs = node_matrices(ladder)
    right = np.broadcast_to(inputs, outputs.shape)[..., None]
    return np.einsum("...n,...n->...", outputs, np.linalg.solve(-conductance, right)[..., 0])


# FIGURES

def cutoff(ladder, frequency=SWEEP):
    response = frequency_response(ladder, frequency)
    if response.ndim == 1:
        return measure.cutoff_frequency(frequency, response)
    return np.array([measure.cutoff_frequency(frequency, row) for row in response.reshape(-1, len(frequency))]
                    ).reshape(response.shape[:-1])


def passband_error(ladder, target=CUTOFF, band_edge=BAND_EDGE, frequency=SWEEP):
    response = frequency_response(ladder, frequency)
    if response.ndim == 1:
        return measure.passband_error(frequency, response, cutoff=target, band_edge=band_edge)
    return np.array([measure.passband_error(frequency, row, cutoff=target, band_edge=band_edge)
                     for row in response.reshape(-1, len(frequency))]).reshape(response.shape[:-1])


def tune(ladder, target=CUTOFF, tolerance=2e-4, max_steps=12):
    """Scale of every cell's g (and go) that puts the cutoff at target, and the tuned ladder.

    Secant steps on log cutoff against log scale, one per sample. A drooping
    passband makes the cutoff rise faster than the scale, so a plain ratio
    step would overshoot and ring.
    """
    log_scale = np.zeros(np.shape(node_matrices(ladder)[0])[:-2])
    log_target = np.log(target)
    previous = None
    for _ in range(max_steps):
        log_cutoff = np.log(cutoff(ladder.scaled(np.exp(log_scale))))
        miss = log_target - log_cutoff
        if np.all(np.abs(miss) <= tolerance):
            scale = np.exp(log_scale)
            return scale, ladder.scaled(scale)
        slope = np.ones_like(log_scale)
        if previous is not None:
            moved = log_scale - previous[0]
            with np.errstate(divide="ignore", invalid="ignore"):
                measured = (log_cutoff - previous[1]) / moved
            slope = np.where(np.abs(moved) > 1e-12, np.clip(measured, 0.3, 5.0), 1.0)
        previous = (log_scale, log_cutoff)
        log_scale = np.where(np.abs(miss) <= tolerance, log_scale, log_scale + miss / slope)

    # JUMPS
    # A passband that dips 3 dB under its low-frequency gain makes the cutoff jump over the target, so no
    # scale meets it. Bisection finds the jump, and such a sample is left just above it.
    unsettled = np.abs(log_target - np.log(cutoff(ladder.scaled(np.exp(log_scale))))) > tolerance
    low = np.where(unsettled, log_scale - 1.0, log_scale)
    high = np.where(unsettled, log_scale + 1.0, log_scale)
    if np.any(unsettled & ((np.log(cutoff(ladder.scaled(np.exp(low)))) >= log_target)
                           | (np.log(cutoff(ladder.scaled(np.exp(high)))) <= log_target))):
        raise LadderError(f"cutoff of {target:g} Hz not bracketed within a factor of e of the scale")
    for _ in range(50):
        middle = (low + high) / 2
        above = np.log(cutoff(ladder.scaled(np.exp(middle)))) > log_target
        high = np.where(unsettled & above, middle, high)
        low = np.where(unsettled & ~above, middle, low)
    scale = np.exp(np.where(unsettled, high, log_scale))
    return scale, ladder.scaled(scale)


# MISMATCH

def mismatch_samples(ladder, sigma_g, sigma_residual, sigma_common=0.0, samples=20, rng=None):
    """Copies of the ladder with random cells, one per sample, as one ladder with array cells.

    Every cell, the load included, draws its g (relative) and its residual
    (a fraction of g) on its own. One common residual per sample is drawn
    for all cells, as the replica's error reaches every cell through vregq.
    """
    if rng is None:
        raise LadderError("a mismatch run needs a seeded numpy generator")
    if min(sigma_g, sigma_residual, sigma_common) < 0:
        raise LadderError("a sigma cannot be negative")
    cells = {}
    for name in CELL_NAMES:
        cell = ladder.cells[name]
        g = cell.g * (1 + sigma_g * rng.standard_normal(samples))
        go = cell.go / cell.g * g + sigma_residual * g * rng.standard_normal(samples)
        cells[name] = Cell(g=g, go=go, cin=cell.cin, cout=cell.cout)
    common = ladder.common_residual + sigma_common * rng.standard_normal(samples)
    return dataclasses.replace(ladder, cells=cells, common_residual=common)


def worst_of_sets(errors):
    """Largest passband error of each set, from an array of sets by samples."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] == 0:
        raise LadderError(f"errors must be sets by samples, not shape {errors.shape}")
    return np.array([measure.worst_passband_error(row)[1] for row in errors])


def mismatch_run(ladder, sigma_g, sigma_residual, sigma_common=0.0, sets=200, samples=20, seed=20261223):
    """Worst passband error of each set of samples, every sample tuned to CUTOFF."""
    rng = np.random.default_rng(seed)
    errors = np.empty((sets, samples))
    for index in range(sets):
        drawn = mismatch_samples(ladder, sigma_g, sigma_residual, sigma_common, samples, rng)
        _, tuned = tune(drawn)
        errors[index] = passband_error(tuned)
    return worst_of_sets(errors)


def mismatch_summary(worsts, limit=1.0):
    """Median worst of the sets and the share of sets whose worst sample is within limit."""
    worsts = np.asarray(worsts, dtype=float)
    if worsts.ndim != 1 or worsts.size == 0 or not np.all(np.isfinite(worsts)):
        raise LadderError("no finite worst-of-set figures to sum up")
    return float(np.median(worsts)), float(np.mean(worsts <= limit))
