* switch sizing candidates: on-resistance of one slice in the amplifier's bias

.param vcascode=1.0

Von on 0 {vdd}
Vcascode cascode 0 {vcascode}

* switch gate at vdd, cascode gate at its bias, 50 mV from d to s
Xron420 ron420 on cascode mron420 0 0 stack_420
Vron420 ron420 0 0.05
Xron560 ron560 on cascode mron560 0 0 stack_560
Vron560 ron560 0 0.05
Xron700 ron700 on cascode mron700 0 0 stack_700
Vron700 ron700 0 0.05
Xron840 ron840 on cascode mron840 0 0 stack_840
Vron840 ron840 0 0.05
Xron980 ron980 on cascode mron980 0 0 stack_980
Vron980 ron980 0 0.05

.control
set num_threads=1
op
let ron_420_ohm = 0.05 / abs(i(vron420))
echo "ron_420_ohm = $&ron_420_ohm"
let ron_560_ohm = 0.05 / abs(i(vron560))
echo "ron_560_ohm = $&ron_560_ohm"
let ron_700_ohm = 0.05 / abs(i(vron700))
echo "ron_700_ohm = $&ron_700_ohm"
let ron_840_ohm = 0.05 / abs(i(vron840))
echo "ron_840_ohm = $&ron_840_ohm"
let ron_980_ohm = 0.05 / abs(i(vron980))
echo "ron_980_ohm = $&ron_980_ohm"
.endc
.end
