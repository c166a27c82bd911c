* switch array on-resistance, gate at vdd, 50 mV across

Xdut d g 0 0 sw_ref
Vd d 0 0.05

Xlow mid g 0 0 sw_ref
Xhigh top g mid 0 sw_ref
Vtop top 0 0.05

Vg g 0 {vdd}

.control
set num_threads=1
* gate width of sw_ref in mm, dummies included
let width_mm = 50 * 2.0e-3
op
let ron_ohm_mm = 0.05 / abs(i(vd)) * width_mm
let stack_ron_ohm_mm = 0.05 / abs(i(vtop)) * width_mm
echo "ron_ohm_mm = $&ron_ohm_mm"
echo "stack_ron_ohm_mm = $&stack_ron_ohm_mm"
.endc
.end
