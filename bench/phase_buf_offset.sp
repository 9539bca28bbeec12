phase buffer input offset: differential input at which the output crosses vdd/2
* parameter from ruban.phase_buf: cm (V)

vsupply vdd 0 {vdd}
vcommon common 0 {cm}
vdifference difference 0 0
ehalf_p inp common difference 0 0.5
ehalf_n inn common difference 0 -0.5
xbuffer vdd 0 inp inn out phase_buf
xload load out vdd 0 sg13g2_inv_4

.control
dc vdifference -40m 40m 0.05m
let level = v(out)/v(vdd)
meas dc offset find v(difference) when level=0.5
let offset_mv = 1e3*offset
print offset_mv
.endc
.end
