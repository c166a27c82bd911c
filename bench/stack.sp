* switch and cascode slice: on-resistance, midpoint capacitance and off drain capacitance at 2.45 GHz

* both gates at vdd, 50 mV across
Xron drain_on gate gate mid_on 0 0 stack_ref
Vron drain_on 0 0.05

* both gates at vdd, ac on the midpoint, every other terminal at ac ground
Xmid 0 gate gate mid 0 0 stack_ref
Vmid mid 0 dc 0 ac 1

* off as in the amplifier's off branch: switch gate at vss, cascode gate at
* its bias, drain at 0.6 V; the bias is the amplifier's until the operating
* point records another
.param vcascode=1.0
Xoff drain_off 0 cascode mid_off 0 0 stack_ref
Voff drain_off 0 dc 0.6 ac 1

Vgate gate 0 {vdd}
Vcascode cascode 0 {vcascode}

.control
set num_threads=1
* active width of one device in mm, dummies not counted
let width_mm = 100e-3
op
let ron_ohm_mm = 0.05 / abs(i(vron)) * width_mm
echo "ron_ohm_mm = $&ron_ohm_mm"

ac lin 1 2.45e9 2.45e9
let omega = 2 * pi * 2.45e9
let conductance = real(-i(vmid))
let susceptance = imag(-i(vmid))
let c_mid_ff = 1e15 * susceptance / omega
let c_drain_ff = 1e15 * imag(-i(voff)) / omega

* the midpoint sits on two on channels, so its admittance is mostly
* conductance; where it is not, m is not on the channels and has no figure
if conductance gt susceptance
    echo "c_mid_ff = $&c_mid_ff"
end
echo "c_drain_ff = $&c_drain_ff"
.endc
.end
