# First cut at tt, 100 MHz point: ota bench figures per side and the lpf_core node loads.
common_residual = 0.0

[cell]
g = 0.581e-3
go = -5.98e-6
cin = 42.7e-15
cout = 68.6e-15

[nodes]
capacitance = [31.3e-15, 779.0e-15, 1236.0e-15, 1262.0e-15]
output_capacitance = 10.0e-15

[source]
resistance = 100.0e3
capacitance = 0.1e-12
