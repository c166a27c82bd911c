* drain charge of one off slice of each width over the rising quarter of a 2.45 GHz half sine

* the cascode bias comes from a divider of vdd
.param vcascode={vdd * 1.0 / 1.2}
.param frequency=2.45e9

Vcascode cascode 0 {vcascode}

* drain to the swing's peak of 1.2 V, switch gate, source and bulk at vss
Vd420 d420 0 sin(0 1.2 {frequency})
X420 d420 0 cascode m420 0 0 stack_420
Vd560 d560 0 sin(0 1.2 {frequency})
X560 d560 0 cascode m560 0 0 stack_560
Vd700 d700 0 sin(0 1.2 {frequency})
X700 d700 0 cascode m700 0 0 stack_700
Vd840 d840 0 sin(0 1.2 {frequency})
X840 d840 0 cascode m840 0 0 stack_840
Vd980 d980 0 sin(0 1.2 {frequency})
X980 d980 0 cascode m980 0 0 stack_980

* drain to 1.3 V, the peak at ff_cold
Vh420 h420 0 sin(0 1.3 {frequency})
Xh420 h420 0 cascode mh420 0 0 stack_420
Vh560 h560 0 sin(0 1.3 {frequency})
Xh560 h560 0 cascode mh560 0 0 stack_560
Vh700 h700 0 sin(0 1.3 {frequency})
Xh700 h700 0 cascode mh700 0 0 stack_700
Vh840 h840 0 sin(0 1.3 {frequency})
Xh840 h840 0 cascode mh840 0 0 stack_840
Vh980 h980 0 sin(0 1.3 {frequency})
Xh980 h980 0 cascode mh980 0 0 stack_980

.control
set num_threads=1
let quarter = 0.25 / 2.45e9
* a step of 5 fs moved every charge by under 0.01 %
tran 0.01p $&quarter 0 0.02p
let last = length(time) - 1
let bias = v(cascode)[last]
echo "v_cascode_v = $&bias"

* charge, capacitance and midpoint of each width
foreach width 420 560 700 840 980
    let slice_um = {$width} / 7
    let charge = -1e15 * integ(i(vd{$width}))
    let charge_high = -1e15 * integ(i(vh{$width}))
    let q = charge[last]
    let q_high = charge_high[last]
    let c_ls = q / 1.2
    let c_ls_high = q_high / 1.3
    let c_um = c_ls / slice_um
    let c_um_high = c_ls_high / slice_um
    let v_mid = v(m{$width})[last]
    let v_mid_high = v(mh{$width})[last]
    echo "q_{$width}_fc = $&q"
    echo "c_ls_{$width}_ff = $&c_ls"
    echo "c_ls_{$width}_ff_um = $&c_um"
    echo "v_mid_{$width}_v = $&v_mid"
    echo "q_{$width}_1v3_fc = $&q_high"
    echo "c_ls_{$width}_1v3_ff = $&c_ls_high"
    echo "c_ls_{$width}_1v3_ff_um = $&c_um_high"
    echo "v_mid_{$width}_1v3_v = $&v_mid_high"
end
.endc
.end
