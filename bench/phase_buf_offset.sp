phase buffer input offset: differential input at which the output crosses vdd/2, swept both ways
* parameter from ruban.phase_buf: vring (V), the node pair crosses at vring/2

vsupply vdd 0 {vdd}
vcommon common 0 {vring/2}
vdifference difference 0 0
ehalf_p inp common difference 0 0.5
ehalf_n inn common difference 0 -0.5
vrail rail 0 {vring}
xbuffer vdd 0 inp inn out phase_buf
xflop q qb out 0 vdd vdd 0 sg13g2_dfrbp_1
xphy phy out vdd 0 sg13g2_inv_4

.control
op
let full = v(rail)
set full = "$&full"
dc vdifference -60m 60m 0.1m
let level = v(out)/v(vdd)
meas dc rising find v(difference) when level=0.5
set rising = "$&rising"
dc vdifference 60m -60m -0.1m
let level = v(out)/v(vdd)
meas dc falling find v(difference) when level=0.5
let offset_mv = 500*($rising + falling)
let hysteresis_mv = 1e3*($rising - falling)
print offset_mv
print hysteresis_mv

* supply current with the node pair at its two rails
dc vdifference -$full $full $full
let supply_current = -i(vsupply)
meas dc low find supply_current at=-$full
meas dc high find supply_current at=$full
let static_ua = 1e6*max(abs(low), abs(high))
print static_ua
.endc
.end
