* HAALF channel filter, top level
.subckt haalf iinp iinn ioutp ioutn slow vtune vreg vdd vss
xreg vtune vreg vreg vdd vss tunereg  $ rail sensed at the regulator output
xq vreg vregq vregqm vdd vss qtune  $ vregqm waits for the frequency-tuning master
xbuf slow en en_n vdd vss rangebuf
xcore iinp iinn ioutp ioutn en en_n vreg vregq vdd vss lpf_core
.ends haalf
