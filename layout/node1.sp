lpf_core node-1 capacitance per side at the tt 100 MHz rail

* SUPPLIES AND RANGE
vsupply vdd 0 {vdd}
vreg vreg 0 1.28
vregq vregq 0 1.28
ven en 0 0
ven_n en_n 0 {vdd}

* SOURCE
* The mixer's pin capacitance is part of the node-1 estimate, so the bench keeps it.
rsource inp inn 100k
csourcep inp 0 0.1p
csourcen inn 0 0.1p
iinp 0 inp dc 0 ac 1
iinn inn 0 dc 0 ac 1

* CORE
* The outputs sit at the trip point, which leaves node 1 as it is in the filter.
xcore inp inn outp outn en en_n vreg vregq vdd 0 lpf_core
voutp outp 0 0.64
voutn outn 0 0.64

.control
set num_threads=1
save inp inn
op
if abs(v(inp) - 0.64) > 0.3 | abs(v(inp) - v(inn)) > 0.05
  echo operating point of node 1 out of range
  quit 1
end
* At 2 GHz the feedback through node 2 takes about 2 fF off the reading.
ac lin 1 2e9 2e9
let admittance = 1 / (v(inp) - v(inn))
let node1 = 2 * imag(admittance) / (2 * pi * 2e9) * 1e15
echo "node1_ff = $&node1"
.endc
.end
