from haalf import measure
from haalf.testbench import Testbench, report, tone

FULL_SCALE = measure.FULL_SCALE_PEAK
FUNDAMENTAL = 10e6

bench = Testbench()
vtune, cutoff = bench.tune_point()
circuit = bench.circuit(vtune, [tone(FULL_SCALE, FUNDAMENTAL)])
data = bench.simulate("thd", circuit, "tran 0.05n 500n 0 0.05n",
                      ["i(vloadp)", "i(vloadn)", "v(vreg)", "v(xdut.vregq)"]).plot("transient analysis")
time = data["time"]
output = data["i(vloadp)"] - data["i(vloadn)"]
rail = data["v(vreg)"].real
difference = rail - data["v(xdut.vregq)"].real

# The ripple is the rail's tone at twice the signal frequency, where the square-law supply
# current of the cells lands. The regulator's slow settling after the tone starts is not ripple.
if cutoff is not None:
    report(fc_mhz=cutoff / 1e6)
report(vtune_v=vtune,
       thd_dbc=measure.total_harmonic_distortion(time, output, FUNDAMENTAL, harmonics=5, cycles=4),
       vreg_ripple_mv=1e3 * measure.tone_amplitude(time, rail, 2 * FUNDAMENTAL, cycles=8),
       rail_difference_mv=1e3 * measure.tone_amplitude(time, difference, 2 * FUNDAMENTAL, cycles=8))
