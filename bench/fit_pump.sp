pump up and down currents over vctrl, with the bias cell feeding the pump
* vctrl is forced by a source whose current is the pump's: up alone on in the
* first sweep, dn alone on in the second
.param sweep_low=0 sweep_high={vdd} sweep_step=0.005
.csparam sweep_low={sweep_low} sweep_high={sweep_high} sweep_step={sweep_step} supply={vdd}

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* bias powered up through a kit inverter
vpd pd_bar 0 {vdd}
xpd pd pd_bar vdd_logic 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xwire_nb nb 0 cparasitic c=20f
xwire_vmid vmid 0 cparasitic c=15f

* switch levels through kit inverters, as the detector drives them
vup up_level 0 {vdd}
xup_bar upb up_level vdd_logic 0 sg13g2_inv_1
xup up upb vdd_logic 0 sg13g2_inv_1
vdn dn_level 0 0
xdn_bar dnb dn_level vdd_logic 0 sg13g2_inv_1
xdn dn dnb vdd_logic 0 sg13g2_inv_1
vhold hold_bar 0 {vdd}
xhold hold hold_bar vdd_logic 0 sg13g2_inv_1

xcp vdd 0 up upb dn dnb vctrl vc1 nbp hold vmid cp
xfilter vctrl vc1 0 lpf
vforce vctrl 0 0.6

.control
op
let vmid_v = v(vmid)
print vmid_v
dc vforce $&sweep_low $&sweep_high $&sweep_step
wrdata pump_up.txt i(vforce)
alter vup dc=0
alter vdn dc=$&supply
dc vforce $&sweep_low $&sweep_high $&sweep_step
wrdata pump_down.txt i(vforce)
.endc
.end
