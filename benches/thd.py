from haalf import measure
from haalf.testbench import Testbench, report, tone

FULL_SCALE = measure.FULL_SCALE_PEAK
FUNDAMENTAL = 10e6

bench = Testbench()
tuned = bench.tune()
circuit = bench.circuit(tuned.vtune, [tone(FULL_SCALE, FUNDAMENTAL)])
data = bench.simulate("thd", circuit, "tran 0.05n 500n 0 0.05n",
                      ["i(vloadp)", "i(vloadn)", "v(vreg)"]).plot("transient analysis")
time = data["time"]
output = data["i(vloadp)"] - data["i(vloadn)"]
rail = data["v(vreg)"].real
settled = time >= 100e-9
report(vtune_v=tuned.vtune,
       thd_dbc=measure.total_harmonic_distortion(time, output, FUNDAMENTAL, harmonics=5, cycles=4),
       vreg_ripple_mv=1e3 * (rail[settled].max() - rail[settled].min()) / 2)
