import pytest

from haalf import testbench
from haalf.testbench import SimulationError
from haalf.tuning import TuneResult


class FakeBench(testbench.Testbench):
    """A testbench whose tuning answers at once: the cutoff is 200 MHz per volt."""

    def __init__(self):
        self.targets = []

    def tune(self, target=100e6):
        self.targets.append(target)
        return TuneResult(target / 200e6, target, 1)


@pytest.fixture
def bench(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FC_MHZ", raising=False)
    monkeypatch.delenv("SIGNOFF_VTUNE", raising=False)
    return FakeBench()


@pytest.mark.parametrize("target, vtune", [("80", 0.4), ("120.0", 0.6)])
def test_tune_point_tunes_to_a_given_cutoff(bench, monkeypatch, target, vtune):
    monkeypatch.setenv("SIGNOFF_FC_MHZ", target)
    assert bench.tune_point() == (pytest.approx(vtune), pytest.approx(float(target) * 1e6))
    assert bench.targets == [pytest.approx(float(target) * 1e6)]


def test_tune_point_takes_a_given_tune_voltage_untuned(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VTUNE", "0.55")
    assert bench.tune_point() == (0.55, None)
    assert bench.targets == []


def test_tune_point_defaults_to_100_mhz(bench):
    assert bench.tune_point() == (pytest.approx(0.5), pytest.approx(100e6))


@pytest.mark.parametrize("settings", [{"SIGNOFF_FC_MHZ": "80", "SIGNOFF_VTUNE": "0.3"}, {"SIGNOFF_VTUNE": "0.5x"},
                                      {"SIGNOFF_FC_MHZ": "nan"}, {"SIGNOFF_FC_MHZ": "-80"}, {"SIGNOFF_VTUNE": ""}])
def test_tune_point_rejects_garbled_or_double_settings(bench, monkeypatch, settings):
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(SimulationError):
        bench.tune_point()
