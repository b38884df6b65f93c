tuning regulator loop gain with the filter as its load
.param vtune=0.55 slow=0
.include ../cells/tunereg.spice
.include ../cells/lpf_core.spice
.include ../cells/qtune.spice

* SUPPLY AND CONTROLS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_pin 0.5
vtune_source vtune_drive 0 {vtune}
rtune vtune_drive vtune_pin 1k
vslow_source slow_drive 0 {slow*vdd}
rslow slow_drive slow_pin 1k

* REGULATOR
* The loop is broken between vreg and the divider top. vprobe and iprobe carry the two
* injections of the double-injection method, so the source and load impedances at the break drop out.
xreg vtune_pin vreg vreg_sense vdd_pin 0 tunereg
vprobe vreg_sense vreg dc 0 ac 1
iprobe 0 vreg dc 0 ac 0

* FILTER
xbuf slow_pin en en_n vdd_pin 0 rangebuf
xq vreg vregq vregqm vdd_pin 0 qtune
xcore iinp iinn outp outn en en_n vreg vregq vdd_pin 0 lpf_core

* MIXER SOURCE
rsource iinp iinn 100k
csourcep iinp 0 0.1p
csourcen iinn 0 0.1p

* NEXT STAGE
voutp outp loadp 0
voutn outn loadn 0
xnext loadp loadn loadp loadn vreg vregq 0 ota

.control
set num_threads=1
save vreg vreg_sense vprobe#branch vsupply#branch xreg.gate

* OPERATING POINT
op
let erramp_out_v = v(xreg.gate)
let vreg_v = v(vreg)
let supply_ma = -i(vsupply)*1e3
print erramp_out_v vreg_v supply_ma

* VOLTAGE INJECTION
ac dec 40 10 1g
let tv = -v(vreg)/v(vreg_sense)

* CURRENT INJECTION
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let iy = -i(vprobe)
let ti = (1 - iy)/iy

* LOOP GAIN AND MARGIN
* A loop whose gain is not near zero phase at the bottom of the sweep has the wrong polarity.
* Its magnitude is zeroed so that the crossover measures fail and the run is void.
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
* The margin is the angle between T and -1 at the crossover, with the phase folded into
* -180 to 180 degrees. With the Q loop closed the phase of T can rise towards +180, and
* 180 plus the unwrapped phase then reads over 180 deg for a loop close to -1.
let phase = cph(t)*180/pi
let folded = phase - 360*floor((phase + 180)/360)
let pmvec = 180 - abs(folded)
if abs(phase[0]) > 90
  echo the loop gain has the wrong sign at the lowest frequency
  let tmag = tmag*0
end
meas ac pm_first find pmvec when tmag=1 fall=1
meas ac pm_last find pmvec when tmag=1 fall=last
meas ac crossover_hz when tmag=1 fall=1
let fc_mhz = crossover_hz/1e6
if pm_last < pm_first
  let pm_deg = pm_last
else
  let pm_deg = pm_first
end
print pm_deg fc_mhz
.endc
.end
