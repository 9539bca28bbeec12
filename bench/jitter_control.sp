ring control and bias noise into vring held at its running voltage
* parameters from ruban.jitter: code, control, vring, fstart, fstop, per_decade
.options method=trap

vsupply vdd 0 {vdd}
vin in 0 dc 0 ac 1
rin in 0 1meg
vpd pd_bar 0 {vdd}
xdrive_pd pd pd_bar vdd 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xw_nb nb 0 cparasitic c=20f
xw_nbp nbp 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=15f

* the pump's mirrors on nbp, as in the core
xpump vdd 0 up upb dn dnb pump_out pump_c1 nbp hold vmid cp
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 0
vpump_out pump_out 0 {control}
vpump_c1 pump_c1 0 {control}

.param fine={code - 32*floor(code/32)}
vfine0 n0 0 {vdd*(fine - 2*floor(fine/2))}
vfine1 n1 0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
vfine2 n2 0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
vfine3 n3 0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
vfine4 n4 0 {vdd*(floor(fine/16) - 2*floor(fine/32))}
vctrl vctrl 0 {control}

* ring control on the bias, vring held and its current read
xctrl vdd 0 nb n0 n1 n2 n3 n4 vctrl vring ring_ctrl
vfeed vring 0 {vring}
hfeed total 0 vfeed 1

* the same ring control on a noiseless copy of nb, for its own share
xown vdd 0 nb_own n0 n1 n2 n3 n4 vctrl vring_own ring_ctrl
vnb_own nb_own 0 0
vfeed_own vring_own 0 {vring}
hfeed_own own 0 vfeed_own 1

.csparam fstart={fstart} fstop={fstop} per_decade={per_decade}

.control
op
let level = v(nb)
let ring_ua = i(vfeed)*1e6
echo "ring_ua = $&ring_ua"
alter vnb_own dc = $&level
noise v(total) vin dec $&per_decade $&fstart $&fstop 1
setplot previous
write noise_total.raw all
noise v(own) vin dec $&per_decade $&fstart $&fstop 1
setplot previous
write noise_own.raw all
.endc
.end
