pump states, dump follower, working range and step charge with bias, cp and lpf
.param edge=50p lead=5n reset=250p
.csparam vdd={vdd}
.csparam lead={lead}

vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}

* bias running at the operating point
vpdin pdin 0 {vdd}
xpddrive pd pdin drive 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xholddrive hold holdin drive 0 sg13g2_inv_1
vholdin holdin 0 {vdd}

* pump inputs, each through a kit inverter from a source that alter sets for the static states
* in the transient: two cycles in phase, then dn alone for lead before 41 ns and up alone for lead after 61 ns
* both pulses end reset after the later one starts, as the detector ends them
vupin upin 0 dc {vdd} pwl(0 {vdd}
+ 1n {vdd} {1n+edge} 0 {1n+reset} 0 {1n+reset+edge} {vdd}
+ 21n {vdd} {21n+edge} 0 {21n+reset} 0 {21n+reset+edge} {vdd}
+ 41n {vdd} {41n+edge} 0 {41n+reset} 0 {41n+reset+edge} {vdd}
+ 61n {vdd} {61n+edge} 0 {61n+lead+reset} 0 {61n+lead+reset+edge} {vdd})
vupbin upbin 0 dc 0 pwl(0 0
+ 1n 0 {1n+edge} {vdd} {1n+reset} {vdd} {1n+reset+edge} 0
+ 21n 0 {21n+edge} {vdd} {21n+reset} {vdd} {21n+reset+edge} 0
+ 41n 0 {41n+edge} {vdd} {41n+reset} {vdd} {41n+reset+edge} 0
+ 61n 0 {61n+edge} {vdd} {61n+lead+reset} {vdd} {61n+lead+reset+edge} 0)
vdnin dnin 0 dc {vdd} pwl(0 {vdd}
+ 1n {vdd} {1n+edge} 0 {1n+reset} 0 {1n+reset+edge} {vdd}
+ 21n {vdd} {21n+edge} 0 {21n+reset} 0 {21n+reset+edge} {vdd}
+ {41n-lead} {vdd} {41n-lead+edge} 0 {41n+reset} 0 {41n+reset+edge} {vdd}
+ {61n+lead} {vdd} {61n+lead+edge} 0 {61n+lead+reset} 0 {61n+lead+reset+edge} {vdd})
vdnbin dnbin 0 dc 0 pwl(0 0
+ 1n 0 {1n+edge} {vdd} {1n+reset} {vdd} {1n+reset+edge} 0
+ 21n 0 {21n+edge} {vdd} {21n+reset} {vdd} {21n+reset+edge} 0
+ {41n-lead} 0 {41n-lead+edge} {vdd} {41n+reset} {vdd} {41n+reset+edge} 0
+ {61n+lead} 0 {61n+lead+edge} {vdd} {61n+lead+reset} {vdd} {61n+lead+reset+edge} 0)
xupdrive up upin drive 0 sg13g2_inv_1
xupbdrive upb upbin drive 0 sg13g2_inv_1
xdndrive dn dnin drive 0 sg13g2_inv_1
xdnbdrive dnb dnbin drive 0 sg13g2_inv_1
xcp vdd 0 up upb dn dnb pumpout vc1 nbp hold vmid cp
xlpf pumpout vc1 0 lpf
vforce pumpout 0 0.6

* ring_ctrl input: the gate of its 32/1 um proportional pair device
xload 0 pumpout 0 0 sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u m=1

* gmin stepping never converges on this deck and costs seconds before source stepping does
.options method=trap trtol=1 reltol=1e-4 gminsteps=0
.control
* vctrl is forced by vforce, so each current is the pump's own
op
let vmid_mv = v(vmid) * 1000
set vmid_value = "$&v(vmid)"
set supply = "$&vdd"
print vmid_mv

* static states: up alone, dn alone, both, neither
alter vupin dc = 0
alter vupbin dc = $supply
alter vdnin dc = $supply
alter vdnbin dc = 0
dc vforce 0 $supply 5m
wrdata state_up.txt i(vforce) v(xcp.dump)
alter vupin dc = $supply
alter vupbin dc = 0
alter vdnin dc = 0
alter vdnbin dc = $supply
dc vforce 0 $supply 5m
wrdata state_dn.txt i(vforce) v(xcp.dump)
alter vupin dc = 0
alter vupbin dc = $supply
dc vforce 0 $supply 5m
wrdata state_both.txt i(vforce) v(xcp.dump)
alter vupin dc = $supply
alter vupbin dc = 0
alter vdnin dc = $supply
alter vdnbin dc = 0
dc vforce 0 $supply 5m
wrdata state_off.txt i(vforce) v(xcp.dump)

* step charge at the ends of the range and at vmid
foreach index 0 1 2
  set forced = 0.35
  if $index = 1
    set forced = $vmid_value
  end
  if $index = 2
    set forced = 0.85
  end
  alter vforce dc = $forced
  tran 2p 75n 0 100p
  let q_phase = -1
  let q_early = 1
  let q_late = -1
  meas tran q_phase integ i(vforce) from=13n to=33n
  meas tran q_early integ i(vforce) from=33n to=53n
  meas tran q_late integ i(vforce) from=53n to=73n
  let failed = 0
  if q_phase = -1 or q_early > 0 or q_late < 0
    let failed = 1
  end
  let q_phase_fc = q_phase * 1e15
  let q_early_fc = q_early * 1e15
  let q_late_fc = q_late * 1e15
  echo "step_level_$index = $forced"
  echo "q_phase_$index = $&q_phase_fc"
  echo "q_early_$index = $&q_early_fc"
  echo "q_late_$index = $&q_late_fc"
  echo "failed_step_$index = $&failed"
end
let lead_ns = lead * 1e9
print lead_ns
.endc
.end
