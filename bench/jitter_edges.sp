reference and divider paths: edge slopes at the detector and noise of each path's input stage at its switching point
* parameters from ruban.jitter: control, f_out, f_ref, ndiv, crossing, fstart, fstop, per_decade
* the divider's dynamic nodes have no dc path, so every node gets a shunt
.options method=trap rshunt=1e12

vsupply vdd 0 {vdd}
vpd pd_bar 0 {vdd}
xdrive_pd pd pd_bar vdd 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xw_nb nb 0 cparasitic c=20f
xw_nbp nbp 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=15f

* reference through kit buffers into the detector and the sampler, as on the pin
vref_edge ref_drive 0 pulse(0 {vdd} {0.5/f_ref} 50p 50p {0.5/f_ref - 50p} {1/f_ref})
xref_buffer ref_mid ref_drive vdd 0 sg13g2_inv_2
xref_driver ref ref_mid vdd 0 sg13g2_inv_4
xw_ref ref 0 cparasitic c=20f

* ring clock through kit buffers, as the clock buffer drives it, into the divider at N = ndiv
vclock_edge clock_drive 0 pulse(0 {vdd} {0.25/f_out} 30p 30p {0.5/f_out - 30p} {1/f_out})
xclock_buffer clock_mid clock_drive vdd 0 sg13g2_inv_2
xclock_driver clk0 clock_mid vdd 0 sg13g2_inv_8
xw_clk0 clk0 0 cparasitic c=15f
.param nbits={ndiv - 8}
vrst rst_bar 0 pwl(0 0 {2.4/f_out} 0 {2.4/f_out + 30p} {vdd})
xrst rst rst_bar vdd 0 sg13g2_inv_1
vnd0 nd0_bar 0 {vdd*(1 - (nbits - 2*floor(nbits/2)))}
vnd1 nd1_bar 0 {vdd*(1 - (floor(nbits/2) - 2*floor(nbits/4)))}
vnd2 nd2_bar 0 {vdd*(1 - (floor(nbits/4) - 2*floor(nbits/8)))}
vnd3 nd3_bar 0 {vdd*(1 - (floor(nbits/8) - 2*floor(nbits/16)))}
xnd0 nd0 nd0_bar vdd 0 sg13g2_inv_1
xnd1 nd1 nd1_bar vdd 0 sg13g2_inv_1
xnd2 nd2 nd2_bar vdd 0 sg13g2_inv_1
xnd3 nd3 nd3_bar vdd 0 sg13g2_inv_1
xdiv vdd 0 clk0 rst nd0 nd1 nd2 nd3 fb c0 c1 c2 c3 c4 c5 divider
xw_fb fb 0 cparasitic c=10f
xw_c0 c0 0 cparasitic c=6f
xw_c1 c1 0 cparasitic c=6f
xw_c2 c2 0 cparasitic c=6f
xw_c3 c3 0 cparasitic c=6f
xw_c4 c4 0 cparasitic c=6f
xw_c5 c5 0 cparasitic c=6f

* detector with the pump as its load, and the sampler on ref with its clocks still
venable enable 0 {vdd}
xpfd vdd 0 ref fb enable pup pupb pdn pdnb pfd
xw_up pup 0 cparasitic c=4f
xw_upb pupb 0 cparasitic c=4f
xw_dn pdn 0 cparasitic c=4f
xw_dnb pdnb 0 cparasitic c=4f
vhold hold 0 0
xload vdd 0 pup pupb pdn pdnb load_out load_c1 nbp hold vmid cp
vload_out load_out 0 {control}
vload_c1 load_c1 0 {control}
vstill still 0 0
xsmp vdd 0 ref still still still still still still still still still still c0 c1 c2 c3 c4 c5
+ s0 s1 s2 s3 s4 s5 s6 s7 k0 k1 k2 k3 k4 k5 j0 j1 j2 j3 j4 j5 sampler

* the detector's flop alone with its clock held, and the clock buffer with its inputs held
vflop_clock flop_clock 0 dc 0 ac 1
xflop flop_q flop_qn flop_clock vdd vdd vdd 0 sg13g2_dfrbp_1
vbuffer_input buffer_inp 0 dc {crossing} ac 1
vbuffer_other buffer_inn 0 dc {crossing}
xbuffer vdd 0 buffer_inp buffer_inn buffer_out clock_buf
xw_buffer buffer_out 0 cparasitic c=15f

.param stop={2.4/f_out + (ndiv + 0.5)/f_out}
.csparam stop={stop} f_out={f_out} fstart={fstart} fstop={fstop} per_decade={per_decade} supply={vdd}

.control
* the flop's first clock inverter at its switching point
dc vflop_clock 0 $&supply 5m
let half = supply/2
meas dc switching when v(xflop.clkneg)=$&half
echo "switching_v = $&switching"
set level = "$&switching"
alter vflop_clock dc = $level
noise v(xflop.clkneg) vflop_clock dec $&per_decade $&fstart $&fstop 1
setplot previous
write noise_flop.raw all
noise v(xbuffer.stage1_p,xbuffer.stage1_n) vbuffer_input dec $&per_decade $&fstart $&fstop 1
setplot previous
write noise_buffer.raw all

* edge slopes at the detector's pins where its flops switch
let step = 1/(200*f_out)
tran $&step $&stop 0 $&step
let ref_rate = deriv(v(ref))
let fb_rate = deriv(v(fb))
meas tran ref_slope find ref_rate when v(ref)=$level rise=1
meas tran fb_slope find fb_rate when v(fb)=$level rise=1
echo "ref_slope = $&ref_slope"
echo "fb_slope = $&fb_slope"
.endc
.end
