phase buffer delay on a ring-like differential sine of a given crossing slope
.options method=trap
* parameters from ruban.phase_buf: cm (V), slope (mV/ps)
.param rate=600e6
.param amplitude={slope*1e9/(2*3.14159265*rate)}

vsupply vdd 0 {vdd}
vsource_p source_p 0 sin({cm} {amplitude/2} {rate})
vsource_n source_n 0 sin({cm} {-amplitude/2} {rate})
xsource_p source_p inp 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xsource_n source_n inn 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xbuffer vdd 0 inp inn out phase_buf
xflop flop out vdd 0 sg13g2_inv_1
xphy phy out vdd 0 sg13g2_inv_4
xwire out 0 cparasitic C=30f

.control
let period = 1/600e6
let step = period/200
let stop = 5*period
tran $&step $&stop
let start = 3*period
let difference = v(inp) - v(inn)
let level = v(out)/v(vdd)
meas tran input_rise when difference=0 rise=1 td=$&start
meas tran output_rise when level=0.5 rise=1 td=$&input_rise
meas tran input_high max difference from=$&start to=$&stop
let delay_ps = 1e12*(output_rise - input_rise)
let amplitude_mv = 1e3*input_high
print delay_ps
print amplitude_mv
.endc
.end
