bias generator with its loads, start-up, hold settling and noise
.options method=trap
.param running=1 closed=1 thold=20n vstart=0.35
.csparam thold={thold}

vsupply vdd 0 {vdd}
vload vddl 0 {vdd}

* pd falls at 100 ns in the transient and stays low for the operating point
vpdin pdin 0 pulse({vdd*running} {vdd} 100n 50p 50p 10u 20u)
xdrive pd pdin vddl 0 sg13g2_inv_2

xbias vdd 0 pd nb pb vmid nbp bias

* ring_ctrl unit mirrors, the first one measured at 0.6 V of drain
xunit1 sense nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit2 drain nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsense sense 0 0.6
vdrain drain 0 0.6
hsense current 0 vsense 1

* pump mirrors on the rppd core, six nmos units, the first one measured
xpump1 psense_n nbp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpump2 drain nbp 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xpump3 drain nbp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vpsense_n psense_n 0 0.6

* ring_ctrl mirrors, seven nmos units
xring0 drain nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xring1 drain nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xring2 drain nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xring3 drain nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xring4 drain nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xring5 drain nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xring6 drain nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* buffer mirrors, two pmos units, the first one measured
xbuffer1 psense pb vddl vddl sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xbuffer2 pdrain pb vddl vddl sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
vpsense psense 0 0.6
vpdrain pdrain 0 0.6
hpsense pcurrent 0 vpsense 1

* routes, about 400 um to the pump and ring_ctrl and 200 um to the buffers
xwire1 nb 0 cparasitic C=40f
xwire4 nbp 0 cparasitic C=40f
xwire2 pb 0 cparasitic C=20f
xwire3 vmid 0 cparasitic C=30f

* the pump's hold gates onto the loop filter, sized as in cp, closed unless a hold
* test opens them until thold; the test precharges vctrl and vc1 to vstart first
vhold holdin 0 pwl(0 {vdd*(1 - closed)} {thold} {vdd*(1 - closed)} {thold + 50p} 0)
xhold hold holdin vddl 0 sg13g2_inv_2
xhold_bar hold_bar hold vddl 0 sg13g2_inv_2
xholdn1 vmid hold vctrl 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdp1 vmid hold_bar vctrl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdn2 vmid hold vc1 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xholdp2 vmid hold_bar vc1 vddl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xfilter vctrl vc1 0 lpf
vprecharge pre 0 {vstart}
vloadin loadin 0 pwl(0 {vdd*(1 - closed)} {thold - 1n} {vdd*(1 - closed)} {thold - 1n + 50p} 0)
xload load_bar loadin vddl 0 sg13g2_inv_2
xload_bar load load_bar vddl 0 sg13g2_inv_2
xloadn1 pre load vctrl 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xloadp1 pre load_bar vctrl vddl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xloadn2 pre load vc1 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xloadp2 pre load_bar vc1 vddl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* a unit whose gate is an ideal copy of nb, for the consumer's own noise
xown odrain ogate 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vogate ogate 0 0.45
vodrain odrain 0 0.6
hown ocurrent 0 vodrain 1

vnoise nin 0 dc 0 ac 1
rnoise nin 0 1meg

.control
* operating points and noise at tight tolerances, since the regulated nodes
* leave a loose op off by percent; transients at the defaults
option reltol=1e-6 abstol=1e-15 vntol=1e-9
op
set opplot = $curplot
let iop = -i(vsense)
let i_pump_unit_ua = -i(vpsense_n)*1e6
echo "i_pump_unit_ua = $&i_pump_unit_ua"
let ipop = i(vpsense)
let vnbop = v(nb)
let vmidop = v(vmid)
let i_unit_ua = iop*1e6
let i_unit_p_ua = ipop*1e6
let vnb = v(nb)
let vpb = v(pb)
let vmid = v(vmid)
let vmid_error_mv = (v(vmid) - v(vdd)/2)*1e3
let power_uw = -i(vsupply)*v(vdd)*1e6
echo "i_unit_ua = $&i_unit_ua"
echo "i_unit_p_ua = $&i_unit_p_ua"
echo "vnb = $&vnb"
echo "vpb = $&vpb"
echo "vmid = $&vmid"
echo "vmid_error_mv = $&vmid_error_mv"
echo "power_uw = $&power_uw"

* phase weight of relative current noise through the loop (crossover 1.4 MHz,
* zero and pole 6.4 times away), ring frequency following the square root of current
define loop(f) (8.796e6^2/6.4)*(1+j(2*pi*f)/(8.796e6/6.4))/((j(2*pi*f))^2*(1+j(2*pi*f)/(6.4*8.796e6)))
define weight(f) mag(1/(1+loop(f)))^2/(4*f*f)

* unit nmos at nb, 10 kHz to 10 MHz and 10 to 25 MHz
noise v(current) vnoise dec 50 10k 10meg
setplot previous
set low = $curplot
let sn = onoise_spectrum
let power = integ(sn^2)
let phase = integ(sn^2*weight(frequency))
let n = length(sn)
let total = power[n-1]
let wander = phase[n-1]
let in_10k_pa = sn[0]*1e12
let in_100k_pa = sn[50]*1e12
let in_1m_pa = sn[100]*1e12
let in_10m_pa = sn[150]*1e12
noise v(current) vnoise lin 16 10meg 25meg
setplot previous
set high = $curplot
let sn = onoise_spectrum
let power = integ(sn^2)
let phase = integ(sn^2*weight(frequency))
let n = length(sn)
let total = power[n-1] + {$low}.total
let wander = phase[n-1] + {$low}.wander
let in_25m_pa = sn[n-1]*1e12

* the same unit with an ideal gate
let gate = {$opplot}.vnbop
alter vogate dc = $&gate
noise v(ocurrent) vnoise dec 50 10k 10meg
setplot previous
set ownlow = $curplot
let sn = onoise_spectrum
let power = integ(sn^2)
let phase = integ(sn^2*weight(frequency))
let n = length(sn)
let total = power[n-1]
let wander = phase[n-1]
noise v(ocurrent) vnoise lin 16 10meg 25meg
setplot previous
set ownhigh = $curplot
let sn = onoise_spectrum
let power = integ(sn^2)
let phase = integ(sn^2*weight(frequency))
let n = length(sn)
let total = power[n-1] + {$ownlow}.total
let wander = phase[n-1] + {$ownlow}.wander

* unit pmos at pb
noise v(pcurrent) vnoise dec 50 10k 10meg
setplot previous
set plow = $curplot
let power = integ(onoise_spectrum^2)
let total = power[length(power)-1]
noise v(pcurrent) vnoise lin 16 10meg 25meg
setplot previous
let power = integ(onoise_spectrum^2)
let ptotal = power[length(power)-1] + {$plow}.total

let iunit = {$opplot}.iop
let in_rel_ppm = sqrt({$high}.total)/10e-6*1e6
let own_rel_ppm = sqrt({$ownhigh}.total)/10e-6*1e6
let bias_rel_ppm = sqrt({$high}.total - {$ownhigh}.total)/10e-6*1e6
let ip_rel_ppm = sqrt(ptotal)/10e-6*1e6
let jitter_unit_ps = sqrt({$high}.wander)/(2*pi*iunit)*1e12
let jitter_bias_ps = sqrt({$high}.wander - {$ownhigh}.wander)/(2*pi*iunit)*1e12
let in_10k_pa = {$low}.in_10k_pa
let in_100k_pa = {$low}.in_100k_pa
let in_1m_pa = {$low}.in_1m_pa
let in_10m_pa = {$low}.in_10m_pa
let in_25m_pa = {$high}.in_25m_pa
echo "in_10k_pa = $&in_10k_pa"
echo "in_100k_pa = $&in_100k_pa"
echo "in_1m_pa = $&in_1m_pa"
echo "in_10m_pa = $&in_10m_pa"
echo "in_25m_pa = $&in_25m_pa"
echo "in_rel_ppm = $&in_rel_ppm"
echo "own_rel_ppm = $&own_rel_ppm"
echo "bias_rel_ppm = $&bias_rel_ppm"
echo "ip_rel_ppm = $&ip_rel_ppm"
echo "jitter_unit_ps = $&jitter_unit_ps"
echo "jitter_bias_ps = $&jitter_bias_ps"

* hold from either end of the control range, 25.5 pF in all, to 1 % of vmid
alterparam closed=0
option reltol=1e-3 abstol=1e-12 vntol=1e-6
foreach start 0.35 0.85
  alterparam vstart=$start
  reset
  tran 0.2n 400n 0 0.5n
  let target = v(vmid)[length(v(vmid)) - 1]
  let away = (abs(v(vc1) - target) gt 0.01*target) + (abs(v(vctrl) - target) gt 0.01*target)
  let settle = (vecmax(time*(away gt 0)) - thold)*1e9
  if $start = 0.35
    echo "hold_from_low_ns = $&settle"
  else
    echo "hold_from_high_ns = $&settle"
  end
end
alterparam closed=1

* power-down state
alterparam running=0
reset
option reltol=1e-6 abstol=1e-15 vntol=1e-9
op
let pd_power_nw = -i(vsupply)*v(vdd)*1e9
let pd_vnb_mv = v(nb)*1e3
let pd_vpb_below_mv = (v(vdd) - v(pb))*1e3
let pd_vmid_mv = v(vmid)*1e3
echo "pd_power_nw = $&pd_power_nw"
echo "pd_vnb_mv = $&pd_vnb_mv"
echo "pd_vpb_below_mv = $&pd_vpb_below_mv"
echo "pd_vmid_mv = $&pd_vmid_mv"

* start-up from pd falling, against the operating point. An edge that never
* comes reads as about 1 ms and a current that never settles as the run length.
option reltol=1e-3 abstol=1e-12 vntol=1e-6
tran 0.5n 4u 0 1n
let half = v(vdd)[0]/2
let pd_fall = vecmin(time + 1e-3*(v(pd) gt half))
let bypass_fall = vecmin(time + 1e-3*((v(xbias.bypass) gt half) + (time lt pd_fall)))
let unit = -i(vsense)
let punit = i(vpsense)
let noff = abs(unit/{$opplot}.iop - 1) gt 0.01
let poff = abs(punit/{$opplot}.ipop - 1) gt 0.01
let startup_ns = (vecmax(time*((noff + poff) gt 0)) - pd_fall)*1e9
let startup_nb_ns = (vecmax(time*noff) - pd_fall)*1e9
let band = 0.01*{$opplot}.vmidop
let moff = (abs(v(vc1) - {$opplot}.vmidop) gt band) + (abs(v(vctrl) - {$opplot}.vmidop) gt band)
let vmid_settle_ns = (vecmax(time*(moff gt 0)) - pd_fall)*1e9
let bypass_ns = (bypass_fall - pd_fall)*1e9
let n = length(time)
let drift_pct = (unit[n-1]/{$opplot}.iop - 1)*100
let kick_mv = v(xbias.kick)[n-1]*1e3
echo "startup_ns = $&startup_ns"
echo "startup_nb_ns = $&startup_nb_ns"
echo "vmid_settle_ns = $&vmid_settle_ns"
echo "bypass_ns = $&bypass_ns"
echo "drift_pct = $&drift_pct"
echo "kick_mv = $&kick_mv"
wrdata startup.txt unit punit v(nb) v(pb) v(vmid) v(vc1) v(xbias.ncore) v(xbias.bypass) v(xbias.timer)
.endc
.end
