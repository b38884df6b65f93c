ladder common-mode loop gain through node 4
.include $ROOT/cells/lpf_core.spice
.include $ROOT/cells/qtune.spice

* SUPPLIES AND RANGE
vsupply vdd 0 {vdd}
vreg vreg 0 1.25
xq vreg vregq vregqm vdd 0 qtune
ven en 0 0
ven_n en_n 0 {vdd}

* FILTER
xcore inp inn outp outn en en_n vreg vregq vdd 0 lpf_core

* MIXER MODEL
rsource inp inn 100k
csourcep inp 0 0.1p
csourcen inn 0 0.1p

* NEXT STAGE
xnext outp outn outp outn vreg vregq 0 ota

* COMMON-MODE INJECTION
* Equal currents into both sides of nodes 3 and 4. The sources reach the core's inner nodes by
* their flattened names, because lpf_core has no ports there.
i3p 0 xcore.n3p dc 0 ac 0
i3n 0 xcore.n3n dc 0 ac 0
i4p 0 xcore.n4p dc 0 ac 0 pulse(0 2u 10n 1n 1n 20n 1)
i4n 0 xcore.n4n dc 0 ac 0 pulse(0 2u 10n 1n 1n 20n 1)

* RAIL PROBE
* A bias cell and a probe cell give the cell g for the rail search, as in the ota bench.
xbias tripp tripn tripp tripn vreg vregq 0 ota
vinp probeinp 0 dc 0.6 ac 0
vinn probeinn 0 dc 0.6 ac 0
voutp probeoutp 0 dc 0.6 ac 0
voutn probeoutn 0 dc 0.6 ac 0
xprobe probeinp probeinn probeoutp probeoutn vreg vregq 0 ota

.control
set num_threads=1
save vdd tripp tripn voutp#branch voutn#branch inp inn xcore.n2p xcore.n2n xcore.n3p xcore.n3n xcore.n4p xcore.n4n
set gtarget = 0.663e-3

* SEARCH BOUNDS
op
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"
set vlow = 0.9
set vhigh = $vdd_v
set ok = 1

* RAIL SEARCH
* Bisection on vreg for g = gtarget, 16 halvings, then the closing check on the last point.
set step = 0
repeat 17
  if $step lt 16
    let vmid = ($vlow + $vhigh)/2
  else
    let vmid = $vlow
  end
  set vmid = "$&vmid"
  alter vreg dc=$vmid
  op
  let tp = v(tripp)
  let tn = v(tripn)
  set tp = "$&tp"
  set tn = "$&tn"
  let inrange = (tp gt 0.05) & (tp lt $vmid - 0.05) & (tn gt 0.05) & (tn lt $vmid - 0.05)
  if inrange = 0
    echo trip point out of range at vreg $vmid: $tp $tn
    set ok = 0
    break
  end
  alter vinp dc=$tp
  alter vinn dc=$tn
  alter voutp dc=$tp
  alter voutn dc=$tn
  alter vinp acmag=0.5
  alter vinn acmag=0.5
  alter vinn acphase=180
  ac lin 1 100e6 100e6
  let gnow = -real(i(voutp) - i(voutn))
  set gnow = "$&gnow"
  if $step lt 16
    if $gnow lt $gtarget
      set vlow = $vmid
    else
      set vhigh = $vmid
    end
  end
  let stepnext = $step + 1
  set step = "$&stepnext"
end

* CLOSING CHECK
if $ok = 1
  let gerror = abs($gnow/$gtarget - 1)
  if gerror gt 2e-3
    echo rail search did not converge: g = $gnow at vreg $vmid
    set ok = 0
  end
end
* A failed search ends the run on a failed measure, so no figure is printed.
if $ok = 0
  meas ac search_failed find frequency when frequency=1
  let vreg_v = search_failed
  quit 1
end
alter vinp acmag=0
alter vinn acmag=0

* OPERATING POINT
* The operating point solver also finds the balanced state of a latching ladder, so the node
* common modes are read at the end of a transient that kicks node 4 by a few millivolts.
tran 1n 500n
let cm1 = (v(inp) + v(inn))/2
let cm2 = (v(xcore.n2p) + v(xcore.n2n))/2
let cm3 = (v(xcore.n3p) + v(xcore.n3n))/2
let cm4 = (v(xcore.n4p) + v(xcore.n4n))/2
let cmall = vector(4)
let last = length(cm1) - 1
let cmall[0] = cm1[last]
let cmall[1] = cm2[last]
let cmall[2] = cm3[last]
let cmall[3] = cm4[last]
let cm_spread_mv = (vecmax(cmall) - vecmin(cmall))*1e3
set cm_spread_mv = "$&cm_spread_mv"
let vreg_v = $vmid
set vreg_v = "$&vreg_v"

* FORWARD PATH, INJECTION AT NODE 3
* Node 4 carries no injection, so its common mode follows x34 alone.
alter i3p acmag=1
alter i3n acmag=1
ac lin 1 1 1
let forward = real((v(xcore.n4p) + v(xcore.n4n))/(v(xcore.n3p) + v(xcore.n3n)))
set forward = "$&forward"

* RETURN PATH, INJECTION AT NODE 4
* Nodes 1 to 3 carry no injection, so node 3 follows node 4 through x43 and the rest of the ladder.
alter i3p acmag=0
alter i3n acmag=0
alter i4p acmag=1
alter i4n acmag=1
ac lin 1 1 1
let return = real((v(xcore.n3p) + v(xcore.n3n))/(v(xcore.n4p) + v(xcore.n4n)))
set return = "$&return"

* LOOP GAIN
* The loop is cut at the gates of x43, which draw no current at DC, so the product of the two
* transfers is the loop gain.
let loop_gain = $forward*$return
set loop_gain = "$&loop_gain"

echo "vreg_v = $vreg_v"
echo "cm_spread_mv = $cm_spread_mv"
echo "loop_gain = $loop_gain"
.endc
.end
