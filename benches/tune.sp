haalf tuning range
.param vtune=0.55 slow=0
.include $ROOT/cells/lpf_core.spice
.include $ROOT/cells/tunereg.spice
.include $ROOT/cells/qtune.spice
.include $ROOT/cells/haalf.spice

* SUPPLY AND PINS
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vtunesource tunesource 0 {vtune}
rtune tunesource vtune 1k
vslowsource slowsource 0 {slow*vdd}
rslow slowsource slow 1k

* MIXER MODEL
iinp 0 iinp dc 0 ac 0.5
iinn 0 iinn dc 0 ac -0.5
rsource iinp iinn 100k
csourcep iinp 0 0.1p
csourcen iinn 0 0.1p

xdut iinp iinn ioutp ioutn slow vtune vreg vdd 0 haalf

* NEXT STAGE
vloadp ioutp loadp 0
vloadn ioutn loadn 0
xload loadp loadn loadp loadn vreg xdut.vregq 0 ota

.control
set num_threads=1
ac dec 20 1 2g
let gain = db(i(vloadp) - i(vloadn))
meas ac gain_low find gain at=1
let edge = gain_low - 3.0103
* No -3 dB point fails the measure and voids the run, as it must.
meas ac fc when gain=edge fall=1
let fc_mhz = fc / 1e6
echo "fc_mhz = $&fc_mhz"
.endc
.end
