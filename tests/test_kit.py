import re

from conftest import ROOT
from haalf import kit

DECK = """start-up check
v1 a 0 dc 1.23456789012
r1 a 0 1k
.control
op
let level = v(a)
print level
.endc
.end
"""


def test_start_up_file_gives_hspice_mode_and_ten_digits(tmp_path):
    folder = tmp_path / "decks"
    kit.write_spice_init(folder)
    deck = folder / "check.sp"
    deck.write_text(DECK)
    log = kit.run_ngspice(deck, timeout=60)
    assert "Compatibility modes selected: hs a" in log
    assert re.search(r"^level = 1\.2345678901e\+00$", log, re.M)


def test_no_sweep_writes_its_own_start_up_file():
    for path in sorted((ROOT / "sweeps").glob("*.py")):
        assert "ngbehavior" not in path.read_text(), path.name
