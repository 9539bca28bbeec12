pump current and pump noise with both switches on
* parameters from ruban.jitter: control, fstart, fstop, per_decade
.options method=trap

vsupply vdd 0 {vdd}
vin in 0 dc 0 ac 1
rin in 0 1meg
vpd pd_bar 0 {vdd}
xdrive_pd pd pd_bar vdd 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xw_nb nb 0 cparasitic c=20f
vhold hold 0 0

* static pump, switches set by the sources, output held at the control voltage
xpump vdd 0 up upb dn dnb out c1 nbp hold vmid cp
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vout out 0 {control}
vc1 c1 0 {control}
hout sense 0 vout 1

.csparam fstart={fstart} fstop={fstop} per_decade={per_decade} supply={vdd}

.control
* up alone, down alone
alter vdn dc = 0
alter vdnb dc = $&supply
op
let up_ua = i(vout)*1e6
echo "up_ua = $&up_ua"
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
op
let down_ua = -i(vout)*1e6
echo "down_ua = $&down_ua"

* both on, as during the reset pulse in lock
alter vup dc = $&supply
alter vupb dc = 0
noise v(sense) vin dec $&per_decade $&fstart $&fstop
setplot previous
wrdata noise_pump onoise_spectrum

.endc
.end
