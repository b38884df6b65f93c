import klayout.db as db
import pytest

from layout.lpf_core import ROOT, build, fingers_of, read_subckt
from layout.wire_caps import wire_capacitance

CASES = ROOT / "tests" / "cases"


def test_wire_capacitance_sums_each_net_and_pair():
    total, pair = wire_capacitance(CASES / "wire_caps.spice")
    assert total["a"] == pytest.approx(6.0)
    assert total["b"] == pytest.approx(3.5)
    assert pair[frozenset(("a", "b"))] == pytest.approx(3.0)
    assert pair[frozenset(("b", "a"))] == pytest.approx(3.0)


def test_wire_capacitance_refuses_a_netlist_without_wires(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt bare a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(SystemExit):
        wire_capacitance(path)


def test_switch_sizes_come_from_the_netlist():
    _, devices = read_subckt(ROOT / "cells/tgate.spice", "tgate")
    nmos = next(parameters for _, _, model, parameters in devices if "nfet" in model)
    assert fingers_of(nmos) == (2, pytest.approx(14.0))


def test_missing_subcircuit_is_refused():
    with pytest.raises(SystemExit):
        read_subckt(ROOT / "cells/tgate.spice", "nothing")


def test_core_is_drawn_with_every_port_labelled(tmp_path):
    gds = tmp_path / "lpf_core.gds"
    build(gds)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    texts = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each(db.Shapes.STexts)}
    assert top.name == "lpf_core"
    assert texts == {"inp", "inn", "outp", "outn", "en", "en_n", "vreg", "vregq", "vdd", "vss"}
