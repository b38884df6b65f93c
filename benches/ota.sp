ota transconductor at the 100 MHz point on the Q rail
.include $ROOT/cells/qtune.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vreg vreg 0 1.25

* Q RAIL
xqtune vreg vregq vregqm vdd 0 qtune

* BIAS CELL
* Its trip point is copied into the DC sources below in .control, so no wire carries its noise.
xbias tripp tripn tripp tripn vreg vregq 0 ota

* REFERENCE CELLS
* Eight cells in parallel stand for the ladder. The rail search sets their mean g to 0.663 mS
* (drawn C1 of 0.4035 pF per side times 2 pi 100 MHz over 0.3827), so under mismatch the DUT's g
* spreads about this rail as a ladder cell would.
vrefinp refinp 0 dc 0.6 ac 0
vrefinn refinn 0 dc 0.6 ac 0
vrefoutp refoutp 0 dc 0.6 ac 0
vrefoutn refoutn 0 dc 0.6 ac 0
xref1 refinp refinn refoutp refoutn vreg vregq 0 ota
xref2 refinp refinn refoutp refoutn vreg vregq 0 ota
xref3 refinp refinn refoutp refoutn vreg vregq 0 ota
xref4 refinp refinn refoutp refoutn vreg vregq 0 ota
xref5 refinp refinn refoutp refoutn vreg vregq 0 ota
xref6 refinp refinn refoutp refoutn vreg vregq 0 ota
xref7 refinp refinn refoutp refoutn vreg vregq 0 ota
xref8 refinp refinn refoutp refoutn vreg vregq 0 ota

* DEVICE UNDER TEST
vinp inp 0 dc 0.6 ac 0
vinn inn 0 dc 0.6 ac 0
voutp outp 0 dc 0.6 ac 0
voutn outn 0 dc 0.6 ac 0
xdut inp inn outp outn vreg vregq 0 ota

* MISMATCH-FREE PROBE
* Idle until the mismatch is switched off in .control, then run on a copy of the sample's vregq.
vhold hold 0 1.25
xholdbias holdtripp holdtripn holdtripp holdtripn vreg hold 0 ota
vholdinp holdinp 0 dc 0.6 ac 0
vholdinn holdinn 0 dc 0.6 ac 0
vholdoutp holdoutp 0 dc 0.6 ac 0
vholdoutn holdoutn 0 dc 0.6 ac 0
xhold holdinp holdinn holdoutp holdoutn vreg hold 0 ota

* OUTPUT CURRENT SENSE
* v(sense) is i(voutp) - i(voutn) in amperes, through noiseless controlled sources.
hsensep sensep 0 voutp 1
hsensen sense sensep voutn -1

* TEMPERATURE
btemp kelvin 0 v=temper+273.15

.control
set num_threads=1
save vdd vregq tripp tripn holdtripp holdtripn kelvin sense vinp#branch vinn#branch voutp#branch voutn#branch vrefoutp#branch vrefoutn#branch
set gtarget = 0.663e-3
set omega = 628318530.7

* SEARCH BOUNDS
op
let vdd_v = v(vdd)
let kelvin_v = v(kelvin)
set vdd_v = "$&vdd_v"
set kelvin_v = "$&kelvin_v"
set vlow = 0.9
set vhigh = $vdd_v
set ok = 1

* RAIL SEARCH
* Bisection on vreg for a mean reference g of gtarget, 16 halvings of the 0.9 V to vdd span (under 15 uV).
* A point whose trip voltages or g are out of range stops the search, and the closing check fails.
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
  let vq = v(vregq)
  set vq = "$&vq"
  alter vrefinp dc=$tp
  alter vrefinn dc=$tn
  alter vrefoutp dc=$tp
  alter vrefoutn dc=$tn
  alter vrefinp acmag=0.5
  alter vrefinn acmag=0.5
  alter vrefinn acphase=180
  ac lin 1 100e6 100e6
  let gnow = -real(i(vrefoutp) - i(vrefoutn))/8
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
* The last pass evaluated vlow, which must give g within 0.2 % of the target.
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

* INPUT DRIVE AT THE FOUND RAIL
alter vrefinp acmag=0
alter vrefinn acmag=0
alter vinp dc=$tp
alter vinn dc=$tn
alter voutp dc=$tp
alter voutn dc=$tn
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vinn acphase=180
ac lin 1 100e6 100e6
let vregq_v = $vq
let drop_mv = 1e3*($vmid - $vq)
set vregq_v = "$&vregq_v"
set drop_mv = "$&drop_mv"
let g = -real(i(voutp) - i(voutn))
let g_ms = g*1e3
let vreg_v = $vmid
let yin = -(i(vinp) - i(vinn))
let cin_ff = imag(yin)/$omega*1e15
set g = "$&g"
set g_ms = "$&g_ms"
set vreg_v = "$&vreg_v"
set cin_ff = "$&cin_ff"

* DIFFERENTIAL OUTPUT DRIVE
alter vinp acmag=0
alter vinn acmag=0
alter voutp acmag=0.5
alter voutn acmag=0.5
alter voutn acphase=180
ac lin 1 100e6 100e6
let yout = -(i(voutp) - i(voutn))
let residual_pct = 100*real(yout)/$g
let cout_ff = imag(yout)/$omega*1e15
set residual_pct = "$&residual_pct"
set cout_ff = "$&cout_ff"

* COMMON-MODE OUTPUT DRIVE
alter voutn acphase=0
alter voutp acmag=1
alter voutn acmag=1
ac lin 1 100e6 100e6
let gc = -real(i(voutp) + i(voutn))/2
let gc_ratio = gc/$g
set gc_ratio = "$&gc_ratio"

* OUTPUT CURRENT NOISE
* Inputs and outputs sit on ideal sources, so only the DUT's devices reach v(sense).
alter voutp acmag=0
alter voutn acmag=0
alter vinp acmag=1
* The noise analysis keeps no data under the node list above.
save all
noise v(sense) vinp lin 1 10e6 10e6
let density = onoise_spectrum
let boltzmann = 1.380649e-23
let gamma = density^2/(16*boltzmann*$kelvin_v*$g)
set gamma = "$&gamma"

* COMMON PART
* With the mismatch switched off, the probe cell on the sample's vregq gives the residual that
* every cell of this sample shares. Without mismatch it equals residual_pct. The reset restores
* every source of the deck, so the rail is set again.
alterparam mc_mm_switch=0
reset
alter vreg dc=$vmid
alter vhold dc=$vregq_v
alter vholdoutp acmag=0.5
alter vholdoutn acmag=0.5
alter vholdoutn acphase=180
op
let htp = v(holdtripp)
let htn = v(holdtripn)
set htp = "$&htp"
set htn = "$&htn"
alter vholdinp dc=$htp
alter vholdinn dc=$htn
alter vholdoutp dc=$htp
alter vholdoutn dc=$htn
ac lin 1 100e6 100e6
let yhold = -(i(vholdoutp) - i(vholdoutn))
let common_pct = 100*real(yhold)/$g
set common_pct = "$&common_pct"

echo "g_ms = $g_ms"
echo "vregq_v = $vregq_v"
echo "drop_mv = $drop_mv"
echo "common_pct = $common_pct"
echo "vreg_v = $vreg_v"
echo "residual_pct = $residual_pct"
echo "gc_ratio = $gc_ratio"
echo "cin_ff = $cin_ff"
echo "cout_ff = $cout_ff"
echo "gamma = $gamma"
.endc
.end
