loop filter: resistor and capacitors from its admittances, and the resistor's noise
* parameters from ruban.jitter: control, fmeasure, fstart, fstop, per_decade
.options method=trap

vin in 0 dc 0 ac 1
rin in 0 1meg

* vc1 held: vctrl sees R and C2
xfirst vctrl_a vc1_a 0 lpf
va vctrl_a 0 dc {control} ac 1
vb vc1_a 0 dc {control}
hsense sense 0 va 1

* vctrl held: vc1 sees R and C1
xsecond vctrl_b vc1_b 0 lpf
vc vctrl_b 0 dc {control}
vd vc1_b 0 dc {control} ac 1

.csparam fmeasure={fmeasure} fstart={fstart} fstop={fstop} per_decade={per_decade}

.control
ac lin 1 $&fmeasure $&fmeasure
let omega = 2*pi*frequency
let r_ohm = 1/real(-i(va))
let c2_f = imag(-i(va))/omega
let c1_f = imag(-i(vd))/omega
let r_check_ohm = 1/real(-i(vd))
echo "r_ohm = $&r_ohm"
echo "r_check_ohm = $&r_check_ohm"
echo "c1_f = $&c1_f"
echo "c2_f = $&c2_f"
noise v(sense) vin dec $&per_decade $&fstart $&fstop
setplot previous
wrdata noise_resistor onoise_spectrum
.endc
.end
