from haalf import measure
from haalf.testbench import Testbench, report

bench = Testbench()
tuned = bench.tune()

# The sweep starts at 10 kHz because a direct-conversion channel reaches down to DC.
# The output current is read as a voltage by noiseless current-controlled sources.
circuit = bench.circuit(tuned.vtune, [("dc 0 ac 0.5", "dc 0 ac -0.5")]) + "\n" + "\n".join([
    "hsensep sensep 0 vloadp 1",
    "hsensen sensen 0 vloadn 1",
])
data = bench.simulate("noise", circuit, "noise v(sensep, sensen) iinp0 dec 40 10k 1g\nsetplot noise1",
                      ["onoise_spectrum"]).plot("noise spectral density curves")
frequency = data["frequency"].real
density = data["onoise_spectrum"].real
noise = measure.integrated_noise(frequency, density, upper=tuned.cutoff)
report(vtune_v=tuned.vtune, noise_ua=noise * 1e6,
       dr_db=measure.dynamic_range(measure.FULL_SCALE_RMS, noise))
