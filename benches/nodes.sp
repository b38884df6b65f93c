lpf_core node capacitance per side at the tt 100 MHz rail

* SUPPLIES AND RANGE
vsupply vdd 0 {vdd}
vreg vreg 0 1.28
vregq vregq 0 1.28
ven en 0 0
ven_n en_n 0 {vdd}

* SOURCE
* The mixer's pin capacitance is part of node 1 in the filter, so the bench keeps it.
rsource inp inn 100k
csourcep inp 0 0.1p
csourcen inn 0 0.1p

* PROBE CURRENTS
* One node at a time carries 1 A of AC current in on its p side and out on its n side. The inner
* nodes are reached by their names in the core.
i1p 0 inp dc 0 ac 0
i1n inn 0 dc 0 ac 0
i2p 0 xcore.n2p dc 0 ac 0
i2n xcore.n2n 0 dc 0 ac 0
i3p 0 xcore.n3p dc 0 ac 0
i3n xcore.n3n 0 dc 0 ac 0
i4p 0 xcore.n4p dc 0 ac 0
i4n xcore.n4n 0 dc 0 ac 0

* CORE
* The outputs sit at the trip point, where the next stage holds them in the filter.
xcore inp inn outp outn en en_n vreg vregq vdd 0 lpf_core
voutp outp 0 0.64
voutn outn 0 0.64

.control
set num_threads=1
save inp inn xcore.n2p xcore.n2n xcore.n3p xcore.n3n xcore.n4p xcore.n4n
op
if abs(v(inp) - 0.64) > 0.3 | abs(v(inp) - v(inn)) > 0.05
  echo operating point of node 1 out of range
  quit 1
end

* NODE SWEEP
* At 2 GHz the gyrators through the neighbouring nodes take about 2 fF off each reading.
foreach node 1 2 3 4
  alter i{$node}p acmag=1
  alter i{$node}n acmag=1
  ac lin 1 2e9 2e9
  if $node = 1
    let admittance = 1 / (v(inp) - v(inn))
  else
    let admittance = 1 / (v(xcore.n{$node}p) - v(xcore.n{$node}n))
  end
  let capacitance = 2 * imag(admittance) / (2 * pi * 2e9) * 1e15
  echo "node{$node}_ff = $&capacitance"
  alter i{$node}p acmag=0
  alter i{$node}n acmag=0
end
.endc
.end
