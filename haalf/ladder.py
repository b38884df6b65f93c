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
# Nodes 1 to 4 are the integrator nodes, and OUT is the next stage's input. A passive core's matrices may
# carry more nodes after these (the range capacitors behind their switches), which no cell touches.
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
COUPLING_FIELDS = ("cf", "cr")  # optional, zero when a parameter set leaves them out
BOLTZMANN = 1.380649e-23


class LadderError(Exception):
    pass


def _finite(name, value):
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise LadderError(f"{name} is not finite: {value!r}")
    return array


@dataclasses.dataclass(frozen=True)
class Cell:
    """One transconductor, all per side: g and the residual output conductance go in S, the rest in F.

    cin and cout are the input and output capacitance with the other port
    grounded. cf and cr are the transcapacitances between the ports: the
    current the cell delivers into its output per input voltage is
    -g + j w cf, and into its input per output voltage j w cr, so both equal
    the input-to-output capacitance of a plain inverter. A field may be an
    array, one entry a sample, and the ladder is then solved for every
    sample at once.
    """
    g: object
    go: object = 0.0
    cin: object = 0.0
    cout: object = 0.0
    cf: object = 0.0
    cr: object = 0.0

    def __post_init__(self):
        for field in CELL_FIELDS + COUPLING_FIELDS:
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
        unknown = sorted(set(values) - set(CELL_FIELDS) - set(COUPLING_FIELDS))
        if missing or unknown:
            raise LadderError(f"cell parameters missing {missing}, unknown {unknown}")
        return cls(**{field: values[field] for field in CELL_FIELDS + COUPLING_FIELDS if field in values})

    def scaled(self, factor):
        """The same cell on another rail: g and go follow the rail together, capacitances stay."""
        return dataclasses.replace(self, g=self.g * factor, go=self.go * factor)


@dataclasses.dataclass(frozen=True)
class Ladder:
    """The leap-frog core with its mixer source and next-stage load.

    node_capacitance holds what each of nodes 1 to 4 carries per side besides
    the cells and the source (MIM, switches, wires). capacitance_matrix, if
    given, adds the capacitance matrix per side of the passive core over
    nodes 1 to 4 and OUT (an extracted core's capacitors, switches and wire
    coupling), with the coupling between nodes off the diagonal, and
    conductance_matrix the same network's loss (the range switches' channels
    in the slow range).
    common_residual is a fraction of g added to the residual of every cell,
    the load included, as the Q rail gives it.
    """
    cells: Mapping
    node_capacitance: tuple
    output_capacitance: float = 0.0
    source_resistance: float = SOURCE_RESISTANCE  # inf for no source
    source_capacitance: float = SOURCE_CAPACITANCE
    common_residual: object = 0.0
    capacitance_matrix: object = None
    conductance_matrix: object = None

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
        for name in ("capacitance_matrix", "conductance_matrix"):
            value = getattr(self, name)
            if value is None:
                continue
            label = name.replace("_", " ")
            try:
                matrix = _finite(label, value)
            except (TypeError, ValueError) as error:
                raise LadderError(f"{label} is not numbers: {value!r}") from error
            if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or matrix.shape[0] < NODE_COUNT:
                raise LadderError(f"{label} must be square and at least {NODE_COUNT} by {NODE_COUNT}, "
                                  f"not {matrix.shape}")
            if np.any(np.diag(matrix) < 0):
                raise LadderError(f"{label} has a negative diagonal: {np.diag(matrix)}")
            object.__setattr__(self, name, matrix)
        sizes = {len(matrix) for matrix in (self.capacitance_matrix, self.conductance_matrix) if matrix is not None}
        if len(sizes) > 1:
            raise LadderError(f"the capacitance and conductance matrices differ in size: {sorted(sizes)}")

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

    The set holds [cell] (g, go, cin, cout and optionally cf and cr, used for
    all nine cells), [nodes] capacitance (four values per side) and
    optionally output_capacitance, matrix and conductance (five rows of five
    each, the passive core over nodes 1 to 4 and OUT), [source]
    resistance and capacitance, and common_residual.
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
    unknown = sorted(set(nodes) - {"capacitance", "output_capacitance", "matrix", "conductance"})
    if unknown:
        raise LadderError(f"unknown [nodes] entries {unknown}")
    options = {"output_capacitance": nodes.get("output_capacitance", 0.0)}
    if "matrix" in nodes:
        options["capacitance_matrix"] = nodes["matrix"]
    if "conductance" in nodes:
        options["conductance_matrix"] = nodes["conductance"]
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

def _sample_shape(ladder):
    return np.broadcast_shapes(np.shape(ladder.common_residual),
                               *(np.shape(getattr(cell, field)) for cell in ladder.cells.values()
                                 for field in CELL_FIELDS + COUPLING_FIELDS))


def node_count(ladder):
    for matrix in (ladder.capacitance_matrix, ladder.conductance_matrix):
        if matrix is not None:
            return len(matrix)
    return NODE_COUNT


def node_matrices(ladder):
    """C dV/dt = G V + b Iin and Iout = c V + d dV/dt, per side, with leading sample axes where cells carry arrays.

    Iout is the current into the load cell, which sees V at OUT as its own
    input, so it carries the load's capacitive current d dV/dt as well.
    """
    shape = _sample_shape(ladder)
    count = node_count(ladder)
    capacitance = np.zeros(shape + (count, count))
    conductance = np.zeros(shape + (count, count))

    # CELLS
    # A crossed cell's input is the other side of its input node, so its transcapacitances change sign.
    for name, source_node, drain_node, polarity in CONNECTIONS:
        cell = ladder.cells[name]
        conductance[..., drain_node, source_node] += polarity * cell.g
        conductance[..., drain_node, drain_node] -= cell.go + ladder.common_residual * cell.g
        capacitance[..., source_node, source_node] += cell.cin
        capacitance[..., drain_node, drain_node] += cell.cout
        capacitance[..., drain_node, source_node] += polarity * cell.cf
        capacitance[..., source_node, drain_node] += polarity * cell.cr

    # NODES AND SOURCE
    for node, value in enumerate(ladder.node_capacitance):
        capacitance[..., node, node] += value
    capacitance[..., OUT, OUT] += ladder.output_capacitance
    if ladder.capacitance_matrix is not None:
        capacitance += ladder.capacitance_matrix
    if ladder.conductance_matrix is not None:
        conductance -= ladder.conductance_matrix
    conductance[..., 0, 0] -= 2 / ladder.source_resistance  # half of the differential resistor per side
    capacitance[..., 0, 0] += ladder.source_capacitance

    # OUTPUT
    inputs = np.zeros(count)
    inputs[0] = 1.0
    load = ladder.cells["xload"]
    polarity = dict((name, sign) for name, _, _, sign in CONNECTIONS)["xload"]
    outputs = np.zeros(shape + (count,))
    outputs[..., OUT] = load.g + load.go + ladder.common_residual * load.g
    charge = np.zeros(shape + (count,))
    charge[..., OUT] = load.cin + load.cout + polarity * (load.cf + load.cr)
    return capacitance, conductance, inputs, outputs, charge


def noise_inputs(count=NODE_COUNT):
    """Injection vectors of each cell's output noise current, and the direct share of it in Iout.

    The load's own noise current is drawn from OUT inside the load, so it
    also reaches Iout directly, with the opposite sign.
    """
    vectors = np.zeros((len(CONNECTIONS), count))
    direct = np.zeros(len(CONNECTIONS))
    for index, (name, _, drain_node, _) in enumerate(CONNECTIONS):
        vectors[index, drain_node] = 1.0
        if name == "xload":
            direct[index] = -1.0
    return vectors, direct


def state_space(ladder, noise=False):
    """The ladder as a control.StateSpace, with nodes that carry no capacitance solved away.

    Input 0 is Iin. With noise, one more input follows for each cell in the
    order of CONNECTIONS, the current its output noise delivers into its
    output node.
    """
    capacitance, conductance, inputs, outputs, charge = node_matrices(ladder)
    if capacitance.ndim != 2:
        raise LadderError("state_space takes one sample, not an array of them")
    injections = inputs[:, None]
    direct = np.zeros((1, 1))
    if noise:
        vectors, through = noise_inputs(len(inputs))
        injections = np.column_stack([inputs, vectors.T])
        direct = np.concatenate([[0.0], through])[None, :]
    stored = np.any(capacitance != 0, axis=0) | np.any(capacitance != 0, axis=1)
    dynamic = np.flatnonzero(stored)
    static = np.flatnonzero(~stored)
    if inputs[static].any():
        raise LadderError("node 1 must carry capacitance, because the source drives it")
    if charge[static].any():
        raise LadderError("the load's capacitance must sit on a node that stores charge")

    # KRON REDUCTION
    # A node without capacitance obeys 0 = G V + b u, so its voltage is a fixed mix of the others and the inputs.
    mix = np.zeros((static.size, dynamic.size))
    feed = np.zeros((static.size, injections.shape[1]))
    if static.size:
        block = conductance[np.ix_(static, static)]
        if abs(np.linalg.det(block)) < 1e-30:
            raise LadderError(f"nodes {static + 1} have neither capacitance nor a conductance to solve them")
        mix = -np.linalg.solve(block, conductance[np.ix_(static, dynamic)])
        feed = -np.linalg.solve(block, injections[static])
    reduced = conductance[np.ix_(dynamic, dynamic)] + conductance[np.ix_(dynamic, static)] @ mix
    driven = injections[dynamic] + conductance[np.ix_(dynamic, static)] @ feed
    output_row = outputs[dynamic] + outputs[static] @ mix
    direct = direct + outputs[static] @ feed

    # STATE EQUATIONS
    # Iout = c V + d dV/dt, and dV/dt is itself A V + B u.
    inverse = np.linalg.inv(capacitance[np.ix_(dynamic, dynamic)])
    a = inverse @ reduced
    b = inverse @ driven
    c = output_row[None, :] + charge[dynamic][None, :] @ a
    d = direct + charge[dynamic][None, :] @ b
    return control.ss(a, b, c, d)


def _solve(ladder, frequency, right):
    capacitance, conductance, _, outputs, charge = node_matrices(ladder)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    system = 1j * omega[:, None, None] * capacitance[..., None, :, :] - conductance[..., None, :, :]
    voltages = np.linalg.solve(system, np.broadcast_to(right, system.shape[:-1])[..., None])[..., 0]
    reading = outputs[..., None, :] + 1j * omega[:, None] * charge[..., None, :]
    return np.einsum("...fn,...fn->...f", reading, voltages)


def frequency_response(ladder, frequency=SWEEP):
    """Iout/Iin at each frequency, from the node equations solved directly (every sample at once)."""
    return _solve(ladder, frequency, node_matrices(ladder)[2])


def noise_gains(ladder, frequency=SWEEP):
    """Squared transfer of each cell's output noise current to Iout, rows in the order of CONNECTIONS."""
    vectors, direct = noise_inputs(node_count(ladder))
    gains = [_solve(ladder, frequency, vector) + through for vector, through in zip(vectors, direct)]
    return np.abs(np.stack(gains, axis=-2)) ** 2


def dc_gain(ladder):
    capacitance, conductance, inputs, outputs, _ = node_matrices(ladder)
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
