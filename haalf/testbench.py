import os
from pathlib import Path

import numpy as np

from haalf import kit, measure, raw, tuning

CELL_FILES = ["tgate", "rangebuf", "erramp", "qtune", "tunereg", "haalf"]
TARGET_CUTOFF = 100e6


class SimulationError(Exception):
    pass


class Testbench:
    """The filter between the mixer model and the next-stage cell, simulated through the sign-off header."""

    def __init__(self, slow=0):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        self.slow = slow

    # DECK
    def circuit(self, vtune, sources, supply=None):
        includes = [f".include {self.header}", f".include {self.netlist}"]
        includes += [f".include {kit.ROOT / 'cells' / name}.spice" for name in CELL_FILES]
        supply = supply or f"dc {self.vdd}"
        return "\n".join(includes + [
            f"vsupply supply 0 {supply}",
            "rsupply supply vdd 0.5",
            f"vtunesource tunesource 0 dc {vtune:.6f}",
            "rtune tunesource vtune 1k",
            f"vslowsource slowsource 0 dc {self.slow * self.vdd}",
            "rslow slowsource slow 1k",

            "* MIXER MODEL",
            *[f"iinp{index} 0 iinp {positive}\niinn{index} 0 iinn {negative}"
              for index, (positive, negative) in enumerate(sources)],
            "rsource iinp iinn 100k",
            "csourcep iinp 0 0.1p",
            "csourcen iinn 0 0.1p",

            "xdut iinp iinn ioutp ioutn slow vtune vreg vdd 0 haalf",

            "* NEXT STAGE",
            "vloadp ioutp loadp 0",
            "vloadn ioutn loadn 0",
            "xload loadp loadn loadp loadn vreg xdut.vregq 0 ota",
        ])

    def simulate(self, name, circuit, analysis, vectors):
        """Runs one deck and returns its raw file; a failed run raises."""
        deck = self.folder / f"{name}.sp"
        raw_path = self.folder / f"{name}.raw"
        if raw_path.exists():
            raw_path.unlink()
        deck.write_text("\n".join([
            f"haalf {name}", circuit,
            ".control", "set num_threads=1", "set filetype=binary",
            analysis,
            f"write {raw_path.name} {' '.join(vectors)}",
            ".endc", ".end", "",
        ]))
        try:
            kit.run_ngspice(deck, timeout=1800)
        except RuntimeError as error:
            raise SimulationError(str(error)) from None
        if not raw_path.exists():
            raise SimulationError(f"{deck} wrote no {raw_path.name}")
        return raw.read_raw(raw_path)

    # AC RESPONSE
    def response(self, vtune, start=1e6, stop=1e9, points=40, name="ac"):
        circuit = self.circuit(vtune, [("dc 0 ac 0.5", "dc 0 ac -0.5")])
        data = self.simulate(name, circuit, f"ac dec {points} {start} {stop}",
                             ["i(vloadp)", "i(vloadn)"]).plot("ac analysis")
        return data["frequency"].real, data["i(vloadp)"] - data["i(vloadn)"]

    def tune(self, target=TARGET_CUTOFF):
        """Tune voltage for the target cutoff, found by a counted search of AC runs."""
        def cutoff_of(vtune):
            frequency, gain = self.response(vtune, name="tune")
            return measure.cutoff_frequency(frequency, gain)
        return tuning.tune(cutoff_of, target=target)

    def tune_point(self):
        """Tune voltage and cutoff for the row's point.

        SIGNOFF_FC_MHZ asks for a cutoff in the fast range and SIGNOFF_VTUNE for a tune voltage,
        whose cutoff is then not measured (None). Without either the filter is tuned to 100 MHz.
        """
        target = os.environ.get("SIGNOFF_FC_MHZ")
        given = os.environ.get("SIGNOFF_VTUNE")
        if target is not None and given is not None:
            raise SimulationError("the row gives both fc_mhz and vtune")
        text = target if target is not None else given
        try:
            value = None if text is None else float(text)
        except ValueError:
            raise SimulationError(f"unreadable tune setting {text!r}") from None
        if value is not None and not (np.isfinite(value) and value > 0):
            raise SimulationError(f"tune setting {text!r} is not a positive number")
        if given is not None:
            return value, None
        tuned = self.tune() if value is None else self.tune(target=value * 1e6)
        return tuned.vtune, tuned.cutoff


def tone(amplitude, frequency):
    """Sine sources for the two input pins, for a differential peak amplitude."""
    half = amplitude / 2
    return (f"dc 0 sin(0 {half:g} {frequency:g})", f"dc 0 sin(0 {-half:g} {frequency:g})")


def report(**figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
