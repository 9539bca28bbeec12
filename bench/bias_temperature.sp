bias unit currents over temperature
* tight tolerances, since the looser defaults leave the first point of a sweep
* on a poorly converged op of the regulated nodes
.options method=trap reltol=1e-6 abstol=1e-15 vntol=1e-9

vsupply vdd 0 {vdd}
vload vddl 0 {vdd}
vpdin pdin 0 {vdd}
xdrive pd pdin vddl 0 sg13g2_inv_2

xbias vdd 0 pd nb pb vmid nbp bias

* ring_ctrl unit mirrors, the first one measured at 0.6 V of drain
xunit1 sense nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit2 drain nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsense sense 0 0.6
vdrain drain 0 0.6

* pump mirrors on the rppd core, the first one measured
xpump1 psense_n nbp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpump2 drain nbp 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.52p ps=13.64u pd=11.04u
vpsense_n psense_n 0 0.6

* buffer mirror on pb
xbuffer1 psense pb vddl vddl sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
vpsense psense 0 0.6

* supply unit at 0.5 V of drain
xsupply sdrain nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsdrain sdrain 0 0.5

.control
dc temp 27 27 1
let i27 = -i(vsense)
let p27 = -i(vpsense_n)
let b27 = i(vpsense)
set middle = $curplot

dc temp -40 125 5
let unit = -i(vsense)
let pump = -i(vpsense_n)
let buffer = i(vpsense)
let n = length(unit)
let i27 = {$middle}.i27
let p27 = {$middle}.p27
let b27 = {$middle}.b27
let unit_m40_ua = unit[0]*1e6
let unit_27_ua = i27*1e6
let unit_125_ua = unit[n-1]*1e6
let unit_move_m40_pct = (unit[0]/i27 - 1)*100
let unit_move_125_pct = (unit[n-1]/i27 - 1)*100
let unit_move_pct = vecmax(abs(unit/i27 - 1))*100
let pump_m40_ua = pump[0]*1e6
let pump_27_ua = p27*1e6
let pump_125_ua = pump[n-1]*1e6
let pump_move_pct = vecmax(abs(pump/p27 - 1))*100
let buffer_27_ua = b27*1e6
let buffer_move_pct = vecmax(abs(buffer/b27 - 1))*100
echo "unit_m40_ua = $&unit_m40_ua"
echo "unit_27_ua = $&unit_27_ua"
echo "unit_125_ua = $&unit_125_ua"
echo "unit_move_m40_pct = $&unit_move_m40_pct"
echo "unit_move_125_pct = $&unit_move_125_pct"
echo "unit_move_pct = $&unit_move_pct"
echo "pump_m40_ua = $&pump_m40_ua"
echo "pump_27_ua = $&pump_27_ua"
echo "pump_125_ua = $&pump_125_ua"
echo "pump_move_pct = $&pump_move_pct"
echo "buffer_27_ua = $&buffer_27_ua"
echo "buffer_move_pct = $&buffer_move_pct"
wrdata temperature.txt unit pump buffer

* unit supply sensitivity at both ends of temperature, vdd +-25 mV about the
* corner's supply; the sweep starts one step lower since its first point is
* discarded
op
let low = v(vdd) - 0.05
let high = v(vdd) + 0.025
set low = "$&low"
set high = "$&high"
foreach t -40 125
  option temp = $t
  dc vsupply $low $high 0.025
  let supply = -i(vsdrain)
  let slope = (supply[3] - supply[1])/0.05/supply[2]*100
  if $t = -40
    set m40 = "$&slope"
    echo "unit_supply_m40_pct_per_v = $&slope"
  else
    set hot = "$&slope"
    echo "unit_supply_125_pct_per_v = $&slope"
  end
end
let cold = abs($m40)
let warm = abs($hot)
let unit_supply_pct_per_v = cold*(cold ge warm) + warm*(warm gt cold)
echo "unit_supply_pct_per_v = $&unit_supply_pct_per_v"
.endc
.end
