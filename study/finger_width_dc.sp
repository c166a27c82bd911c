* finger width candidates: on-resistance, and midpoint, drain and gate at 2.45 GHz

* the cascode gate's bias in the amplifier
.param vcascode=1.0

Von on 0 {vdd}
Vcascode cascode 0 {vcascode}

* on-resistance, both gates on, 50 mV from d to s
Xron2 ron2 on on mron2 0 0 stack_w2
Vron2 ron2 0 0.05
Xron4 ron4 on on mron4 0 0 stack_w4
Vron4 ron4 0 0.05
Xron6 ron6 on on mron6 0 0 stack_w6
Vron6 ron6 0 0.05
Xron8 ron8 on on mron8 0 0 stack_w8
Vron8 ron8 0 0.05
Xron10 ron10 on on mron10 0 0 stack_w10
Vron10 ron10 0 0.05

* midpoint, both gates on, d and s at ac ground
Xmid2 0 on on mid2 0 0 stack_w2
Vmid2 mid2 0 dc 0 ac 1
Xmid4 0 on on mid4 0 0 stack_w4
Vmid4 mid4 0 dc 0 ac 1
Xmid6 0 on on mid6 0 0 stack_w6
Vmid6 mid6 0 dc 0 ac 1
Xmid8 0 on on mid8 0 0 stack_w8
Vmid8 mid8 0 dc 0 ac 1
Xmid10 0 on on mid10 0 0 stack_w10
Vmid10 mid10 0 dc 0 ac 1

* drain, switch off, cascode gate at its bias, d at 0.6 V
Xdrain2 drain2 0 cascode mdrain2 0 0 stack_w2
Vdrain2 drain2 0 dc 0.6 ac 1
Xdrain4 drain4 0 cascode mdrain4 0 0 stack_w4
Vdrain4 drain4 0 dc 0.6 ac 1
Xdrain6 drain6 0 cascode mdrain6 0 0 stack_w6
Vdrain6 drain6 0 dc 0.6 ac 1
Xdrain8 drain8 0 cascode mdrain8 0 0 stack_w8
Vdrain8 drain8 0 dc 0.6 ac 1
Xdrain10 drain10 0 cascode mdrain10 0 0 stack_w10
Vdrain10 drain10 0 dc 0.6 ac 1

* switch gate, both gates on, d and s at 0
Xgate2 0 gate2 on mgate2 0 0 stack_w2
Vgate2 gate2 0 dc {vdd} ac 1
Xgate4 0 gate4 on mgate4 0 0 stack_w4
Vgate4 gate4 0 dc {vdd} ac 1
Xgate6 0 gate6 on mgate6 0 0 stack_w6
Vgate6 gate6 0 dc {vdd} ac 1
Xgate8 0 gate8 on mgate8 0 0 stack_w8
Vgate8 gate8 0 dc {vdd} ac 1
Xgate10 0 gate10 on mgate10 0 0 stack_w10
Vgate10 gate10 0 dc {vdd} ac 1

.control
set num_threads=1
op
* width of one device in mm
let ron_w2_ohm_mm = 0.05 / abs(i(vron2)) * 0.100
let ron_w4_ohm_mm = 0.05 / abs(i(vron4)) * 0.096
let ron_w6_ohm_mm = 0.05 / abs(i(vron6)) * 0.096
let ron_w8_ohm_mm = 0.05 / abs(i(vron8)) * 0.096
let ron_w10_ohm_mm = 0.05 / abs(i(vron10)) * 0.100
echo "ron_w2_ohm_mm = $&ron_w2_ohm_mm"
echo "ron_w4_ohm_mm = $&ron_w4_ohm_mm"
echo "ron_w6_ohm_mm = $&ron_w6_ohm_mm"
echo "ron_w8_ohm_mm = $&ron_w8_ohm_mm"
echo "ron_w10_ohm_mm = $&ron_w10_ohm_mm"

ac lin 1 2.45g 2.45g
let omega = 2 * pi * 2.45e9
let c_mid_w2_ff = 1e15 * imag(-i(vmid2)) / omega
let c_drain_w2_ff = 1e15 * imag(-i(vdrain2)) / omega
let c_gate_w2_ff = 1e15 * imag(-i(vgate2)) / omega
let r_gate_w2_ohm = real(1 / -i(vgate2))
let c_mid_w4_ff = 1e15 * imag(-i(vmid4)) / omega
let c_drain_w4_ff = 1e15 * imag(-i(vdrain4)) / omega
let c_gate_w4_ff = 1e15 * imag(-i(vgate4)) / omega
let r_gate_w4_ohm = real(1 / -i(vgate4))
let c_mid_w6_ff = 1e15 * imag(-i(vmid6)) / omega
let c_drain_w6_ff = 1e15 * imag(-i(vdrain6)) / omega
let c_gate_w6_ff = 1e15 * imag(-i(vgate6)) / omega
let r_gate_w6_ohm = real(1 / -i(vgate6))
let c_mid_w8_ff = 1e15 * imag(-i(vmid8)) / omega
let c_drain_w8_ff = 1e15 * imag(-i(vdrain8)) / omega
let c_gate_w8_ff = 1e15 * imag(-i(vgate8)) / omega
let r_gate_w8_ohm = real(1 / -i(vgate8))
let c_mid_w10_ff = 1e15 * imag(-i(vmid10)) / omega
let c_drain_w10_ff = 1e15 * imag(-i(vdrain10)) / omega
let c_gate_w10_ff = 1e15 * imag(-i(vgate10)) / omega
let r_gate_w10_ohm = real(1 / -i(vgate10))
echo "c_mid_w2_ff = $&c_mid_w2_ff"
echo "c_drain_w2_ff = $&c_drain_w2_ff"
echo "c_gate_w2_ff = $&c_gate_w2_ff"
echo "r_gate_w2_ohm = $&r_gate_w2_ohm"
echo "c_mid_w4_ff = $&c_mid_w4_ff"
echo "c_drain_w4_ff = $&c_drain_w4_ff"
echo "c_gate_w4_ff = $&c_gate_w4_ff"
echo "r_gate_w4_ohm = $&r_gate_w4_ohm"
echo "c_mid_w6_ff = $&c_mid_w6_ff"
echo "c_drain_w6_ff = $&c_drain_w6_ff"
echo "c_gate_w6_ff = $&c_gate_w6_ff"
echo "r_gate_w6_ohm = $&r_gate_w6_ohm"
echo "c_mid_w8_ff = $&c_mid_w8_ff"
echo "c_drain_w8_ff = $&c_drain_w8_ff"
echo "c_gate_w8_ff = $&c_gate_w8_ff"
echo "r_gate_w8_ohm = $&r_gate_w8_ohm"
echo "c_mid_w10_ff = $&c_mid_w10_ff"
echo "c_drain_w10_ff = $&c_drain_w10_ff"
echo "c_gate_w10_ff = $&c_gate_w10_ff"
echo "r_gate_w10_ohm = $&r_gate_w10_ohm"
.endc
.end
