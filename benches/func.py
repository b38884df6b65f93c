import numpy as np

from haalf import measure
from haalf.testbench import Testbench, report, tone

HALF_SCALE = 50e-6
PASS_TONE = 10e6
STOP_TONE = 400e6

bench = Testbench()
tuned = bench.tune()

# Both tones at once, coherent over the last 100 ns.
circuit = bench.circuit(tuned.vtune, [tone(HALF_SCALE, PASS_TONE), tone(HALF_SCALE, STOP_TONE)])
data = bench.simulate("func", circuit, "tran 0.05n 300n 0 0.05n",
                      ["i(vloadp)", "i(vloadn)"]).plot("transient analysis")
time = data["time"]
output = data["i(vloadp)"] - data["i(vloadn)"]
passed = measure.tone_amplitude(time, output, PASS_TONE, cycles=1)
stopped = measure.tone_amplitude(time, output, STOP_TONE, cycles=40)
report(vtune_v=tuned.vtune,
       pass_gain_db=20 * np.log10(passed / HALF_SCALE),
       stop_atten_db=-20 * np.log10(stopped / HALF_SCALE))
