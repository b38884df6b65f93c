import math
import os
import tomllib
from pathlib import Path

from haalf import characterise, ladder, measure, model
from haalf.testbench import SimulationError, Testbench, report
from haalf.tuning import TuneResult

# Probes of the core's nets in the testbench: its pins are the filter's pins, the rest are inside it.
PINS = {"inp": "iinp", "inn": "iinn", "outp": "ioutp", "outn": "ioutn"}
NETS = {net: PINS.get(net, f"xdut.xcore.{net}")
        for pair in characterise.NODE_NETS + characterise.RANGE_NETS for net in pair}


def toml_value(value):
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(float(value))


def write_parameters(path, parameters):
    lines = [f"temperature = {toml_value(parameters['temperature'])}"]
    tables = [(group, parameters[group]) for group in ("rails", "cell", "noise", "nodes", "source")]
    tables += [(f"cells.{name}", values) for name, values in parameters.get("cells", {}).items()]
    for group, values in tables:
        lines.append(f"\n[{group}]")
        lines += [f"{name} = {toml_value(value)}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def cell_bias(source_node, drain_node, polarity):
    """DC levels of a cell's inp, inn, outp and outn, from the filter's node levels."""
    positive, negative = characterise.NODE_NETS[source_node]
    if polarity == ladder.CROSSED:
        positive, negative = negative, positive
    outp, outn = characterise.NODE_NETS[drain_node]
    return tuple(node_levels[net] for net in (positive, negative, outp, outn))


# TRANSISTOR FILTER
# Tuned to 100 MHz in the fast range, its cutoff at that tune input is the reference. A run given a tune
# input and a range (--at vtune=...,slow=...) takes the cutoff there, for the tuning curves, and reads the
# blocks at 25 MHz in the slow range.
fixed = "SIGNOFF_VTUNE" in os.environ
slow = int(float(os.environ.get("SIGNOFF_SLOW", "0")))
point = characterise.POINT / 4 if slow else characterise.POINT
bench = Testbench(slow=slow)
if fixed:
    vtune = float(os.environ["SIGNOFF_VTUNE"])
    frequency, gain = bench.response(vtune, start=1e4, stop=1e9, points=40, name="tune")
    tuned = TuneResult(vtune=vtune, cutoff=measure.cutoff_frequency(frequency, gain), runs=1)
else:
    if slow:
        raise SimulationError("the bench tunes to 100 MHz in the fast range only; give vtune for the slow range")
    tuned = bench.tune()
levels = bench.simulate("op", bench.circuit(tuned.vtune, [("dc 0", "dc 0")]), "op",
                        ["v(vreg)", "v(xdut.vregq)"] + [f"v({net})" for net in NETS.values()]
                        ).plot("operating point")
vreg = float(levels["v(vreg)"][0].real)
vregq = float(levels["v(xdut.vregq)"][0].real)

# BLOCK SIMULATIONS
# The cell at the filter's own rails, and the core's capacitors and switches from the same netlist, read at
# the 100 MHz point (25 MHz in the slow range). Where the model's cutoff lands more than 10 % away from the
# point, as it does over the tuning curves, the blocks are read again at the model's cutoff, at most three
# times more. Where a node's DC level is more than 20 mV from the bias cell's trip point, the ladder's cells
# no longer share one operating point, so each is read again at its own input and output levels.
includes = [f".include {bench.header}", f".include {bench.netlist}"]
try:
    core = characterise.passive_core(bench.netlist.read_text())
except characterise.CharacterisationError as error:
    raise SimulationError(str(error)) from None
node_levels = {net: float(levels[f"v({name})"][0].real) for net, name in NETS.items()}
for reading in range(4):
    try:
        cell, noise, trip = characterise.cell_parameters(bench.folder, includes, vreg, vregq, point=point)
        capacitance, conductance = characterise.node_matrix(
            bench.folder, [f".include {bench.header}"], core, node_levels,
            vdd=bench.vdd, vreg=vreg, vregq=vregq, slow=slow, point=point)
    except characterise.CharacterisationError as error:
        raise SimulationError(str(error)) from None
    parameters = {
        "temperature": float(os.environ["SIGNOFF_TEMP"]) + 273.15,
        "rails": {"vtune": tuned.vtune, "vreg": vreg, "vregq": vregq, "slow": slow, "point": point},
        "cell": cell,
        "noise": noise,
        "nodes": {"capacitance": [0.0, 0.0, 0.0, 0.0], "matrix": capacitance.tolist(),
                  "conductance": conductance.tolist()},
        "source": {"resistance": 100e3, "capacitance": 0.1e-12},
    }
    ladder_nets = [net for pair in characterise.NODE_NETS for net in pair]
    if max(abs(node_levels[net] - trip[0]) for net in ladder_nets) > 0.02:
        parameters["cells"] = {}
        for name, source_node, drain_node, polarity in ladder.CONNECTIONS:
            try:
                own, own_noise, _ = characterise.cell_parameters(
                    bench.folder, includes, vreg, vregq, point=point, bias=cell_bias(source_node, drain_node, polarity))
            except characterise.CharacterisationError as error:
                raise SimulationError(f"{name}: {error}") from None
            if own_noise["frequency"] != noise["frequency"]:
                raise SimulationError(f"{name}: the noise sweep differs from the bias cell's")
            parameters["cells"][name] = dict(own, density=own_noise["density"])
    model_cutoff = model.cutoff(parameters)
    if abs(math.log(model_cutoff / point)) < math.log(1.1):
        break
    point = model_cutoff

record = Path(bench.folder) / "parameters.toml"
write_parameters(record, parameters)

figures = dict(vtune_v=tuned.vtune, vreg_v=vreg, vregq_v=vregq, cells_read=len(parameters.get("cells", ())) or 1,
               g_ms=cell["g"] * 1e3,
               residual_pct=100 * cell["go"] / cell["g"], node1_ff=capacitance[0, 0] * 1e15,
               switch_conductance_us=abs(conductance).max() * 1e6, point_mhz=parameters["rails"]["point"] / 1e6,
               transistor_fc_mhz=tuned.cutoff / 1e6)
if fixed:
    report(**figures, model_fc_mhz=model_cutoff / 1e6,
           fc_err_pct=model.cutoff_error_pct(model_cutoff, tuned.cutoff))
else:
    # The prediction reads the record back, so the record holds exactly what the model used.
    with open(record, "rb") as handle:
        prediction = model.predict(tomllib.load(handle))
    report(**figures,
           model_fc_mhz=prediction.cutoff / 1e6,
           fc_err_pct=model.cutoff_error_pct(prediction.cutoff, tuned.cutoff),
           model_err_db=prediction.passband_error_db,
           model_dc_db=prediction.dc_gain_db,
           model_noise_ua=prediction.noise_rms * 1e6,
           model_dr_db=prediction.dynamic_range_db)
