from haalf import measure
from haalf.testbench import Testbench, report

bench = Testbench()
tuned = bench.tune()
frequency, gain = bench.response(tuned.vtune, start=1e6, stop=400e6, points=100, name="pass")
report(vtune_v=tuned.vtune, fc_mhz=measure.cutoff_frequency(frequency, gain) / 1e6,
       err_db=measure.passband_error(frequency, gain),
       atten_200m_db=measure.attenuation(frequency, gain, at=200e6))
