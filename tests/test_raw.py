import re
import numpy as np
import pytest

from haalf.measure import cutoff_frequency, integrated_noise, tone_amplitude
from haalf.raw import RawFileError, read_raw

BOLTZMANN = 1.380649e-23

# RC DECK VALUES
R_SOURCE = 1e3
R_LOAD = 10e3
CAPACITANCE = 159.155e-12
R_THEVENIN = R_SOURCE * R_LOAD / (R_SOURCE + R_LOAD)
DC_GAIN = R_LOAD / (R_SOURCE + R_LOAD)
POLE = 1 / (2 * np.pi * R_THEVENIN * CAPACITANCE)


def rc_response(frequency):
    return DC_GAIN / (1 + 1j * frequency / POLE)


# GOOD FILES

@pytest.mark.parametrize("name", ["rc_ac_ascii.raw", "rc_ac_binary.raw"])
def test_ac_file_matches_rc_circuit(name, cases):
    raw = read_raw(cases / name, require=["frequency", "v(out)", "i(vload)"])
    plot = raw.plot("AC Analysis")
    frequency = plot["frequency"]
    assert plot.complex
    assert frequency.dtype == float and frequency.size == 41
    assert frequency[0] == pytest.approx(10e3) and frequency[-1] == pytest.approx(100e6)
    np.testing.assert_allclose(plot["V(OUT)"], rc_response(frequency), rtol=1e-4)
    np.testing.assert_allclose(plot["i(vload)"], plot["v(out)"] / R_LOAD, rtol=1e-9)
    assert cutoff_frequency(frequency, plot["v(out)"]) == pytest.approx(POLE, rel=2e-3)


def test_ascii_and_binary_agree(cases):
    ascii_plot = read_raw(cases / "rc_ac_ascii.raw").plots[0]
    binary_plot = read_raw(cases / "rc_ac_binary.raw").plots[0]
    assert list(ascii_plot.vectors) == list(binary_plot.vectors) == ["frequency", "v(out)", "i(vload)"]
    for name in ascii_plot.vectors:
        np.testing.assert_allclose(ascii_plot[name], binary_plot[name], rtol=1e-12)


@pytest.mark.parametrize("name", ["rc_noise_ascii.raw", "rc_noise_binary.raw"])
def test_noise_file_of_two_plots(name, cases):
    raw = read_raw(cases / name)
    assert [plot.name for plot in raw.plots] == ["noise spectral density curves", "integrated noise"]
    frequency = raw["frequency"]
    density = raw["onoise_spectrum"]
    total = raw.plot("integrated noise")["v(onoise_total)"]

    thermal = np.sqrt(4 * BOLTZMANN * 300.15 * R_THEVENIN)
    assert density[0] == pytest.approx(thermal, rel=1e-3)
    assert total.shape == (1,)
    assert integrated_noise(frequency, density, 100e6) == pytest.approx(total[0], rel=0.01)


def test_transient_tone_matches_ac(cases):
    raw = read_raw(cases / "rc_tran_binary.raw")
    assert raw.plots[0].name == "transient analysis"
    time = raw["time"]
    assert np.ptp(np.diff(time)) > 0  # ngspice steps are not uniform
    assert tone_amplitude(time, raw["v(in)"], 1e6, cycles=2) == pytest.approx(1.0, rel=1e-4)
    assert tone_amplitude(time, raw["v(out)"], 1e6, cycles=2) == pytest.approx(abs(rc_response(1e6)), rel=2e-3)


def test_vector_in_two_plots_needs_a_plot(cases):
    raw = read_raw(cases / "rc_ac_twice.raw")
    assert len(raw.plots) == 2
    with pytest.raises(RawFileError, match="2 plots"):
        raw["v(out)"]
    with pytest.raises(RawFileError, match="2 plots named"):
        raw.plot("ac analysis")
    np.testing.assert_allclose(raw.plots[0]["v(out)"], raw.plots[1]["v(out)"], rtol=1e-12)


# FAILURES

def test_missing_file_fails(cases):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(cases / "absent.raw")


def test_absent_vector_fails(cases):
    raw = read_raw(cases / "rc_ac_binary.raw")
    with pytest.raises(RawFileError, match="v\\(outp\\)"):
        raw["v(outp)"]
    with pytest.raises(RawFileError, match="v\\(outp\\)"):
        raw.plots[0]["v(outp)"]
    with pytest.raises(RawFileError, match="i\\(vload2\\)"):
        read_raw(cases / "rc_ac_binary.raw", require=["v(out)", "i(vload2)"])
    with pytest.raises(RawFileError, match="0 plots named"):
        raw.plot("transient analysis")


GARBLED = {
    "garbled_empty.raw": "empty",
    "garbled_header_only.raw": "holds 0 bytes, header needs 1968",
    "garbled_binary_truncated.raw": "holds 1868 bytes, header needs 1968",
    "garbled_ascii_truncated.raw": "holds 96 fields, header needs 164",
    "garbled_binary_points_high.raw": "header needs 2016",
    "garbled_binary_points_low.raw": "48 bytes after the binary data are not a new plot",
    "garbled_binary_tail.raw": "7 bytes after the binary data are not a new plot",
    "garbled_ascii_points_low.raw": "holds 164 fields, header needs 160",
    "garbled_ascii_variables_high.raw": "No. Variables says 4, header lists 3",
    "garbled_ascii_value.raw": "point 0 has a garbled value",
    "garbled_second_plot_header.raw": "unexpected header line 'Bimary:'",
}


def test_every_garbled_case_is_listed(cases):
    assert sorted(path.name for path in cases.glob("garbled_*.raw")) == sorted(GARBLED)


@pytest.mark.parametrize("name, message", GARBLED.items())
def test_garbled_file_fails(name, message, cases):
    with pytest.raises(RawFileError, match=re.escape(message)):
        read_raw(cases / name)
