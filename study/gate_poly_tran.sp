* gate poly in the amplifier: seven stacks a branch, each branch's own drv_ref from an ideal lo
.include ../bench/inductors.lib

.param vcascode=1.0 rl=100 f0=2.45g edge=40p
.param lchoke=8n ltank=14n ctank=0.065p
.param period={1 / f0}

Vpa vpa 0 {vpa}
Xchokep vpa outp ind_lumped l={lchoke}
Xchoken vpa outn ind_lumped l={lchoke}
Xtank outp outn ind_lumped l={ltank}
Ctank outp outn {ctank}
Rload outp outn {rl}

* lo phases, the drivers' supply and the cascode bias
Vlop lop 0 pulse(0 {vdd} 0 {edge} {edge} {period / 2 - edge} {period})
Vlon lon 0 pulse({vdd} 0 0 {edge} {edge} {period / 2 - edge} {period})
Vdrive drive 0 {vdd}
Vcascode cascode 0 {vcascode}

Xdrvp lop 0 gp drive 0 drv_ref
Xdrvn lon 0 gn drive 0 drv_ref

* study/gate_poly.tcl puts stack_poly in place of stack_ref for the runs
* with the gate poly
Xp1 outp gp cascode mp 0 0 stack_ref
Xp2 outp gp cascode mp 0 0 stack_ref
Xp3 outp gp cascode mp 0 0 stack_ref
Xp4 outp gp cascode mp 0 0 stack_ref
Xp5 outp gp cascode mp 0 0 stack_ref
Xp6 outp gp cascode mp 0 0 stack_ref
Xp7 outp gp cascode mp 0 0 stack_ref

Xn1 outn gn cascode mn 0 0 stack_ref
Xn2 outn gn cascode mn 0 0 stack_ref
Xn3 outn gn cascode mn 0 0 stack_ref
Xn4 outn gn cascode mn 0 0 stack_ref
Xn5 outn gn cascode mn 0 0 stack_ref
Xn6 outn gn cascode mn 0 0 stack_ref
Xn7 outn gn cascode mn 0 0 stack_ref

.control
set num_threads=1
let period = 1 / 2.45e9
let window_periods = 8
let window_start = 12 * period
let finish = window_start + window_periods * period
* echo gives six digits, so the run goes on 1 ps past the window
let stop = finish + 1e-12
tran 1p $&stop

* power from vpa, from the drivers' supply and from the two lo sources
let supply = v(vpa) * -i(vpa)
meas tran pvpa avg supply from=$&window_start to=$&finish
let drive_power = v(drive) * -i(vdrive)
meas tran pdrive avg drive_power from=$&window_start to=$&finish
let lo_power = v(lop) * -i(vlop) + v(lon) * -i(vlon)
meas tran plo avg lo_power from=$&window_start to=$&finish

* drain and switch gate peaks of either branch
meas tran peak_p max v(outp) from=$&window_start to=$&finish
meas tran peak_n max v(outn) from=$&window_start to=$&finish
meas tran gate_p max v(gp) from=$&window_start to=$&finish
meas tran gate_n max v(gn) from=$&window_start to=$&finish

let pvpa_mw = 1e3 * pvpa
let pdrive_mw = 1e3 * pdrive
let plo_mw = 1e3 * plo
let vpeak_v = peak_p
if peak_n gt peak_p
    let vpeak_v = peak_n
end
let gate_peak_v = gate_p
if gate_n gt gate_p
    let gate_peak_v = gate_n
end
echo "pvpa_mw = $&pvpa_mw"
echo "pdrive_mw = $&pdrive_mw"
echo "plo_mw = $&plo_mw"
echo "vpeak_v = $&vpeak_v"
echo "gate_peak_v = $&gate_peak_v"
echo "window_start = $&window_start"
echo "window_periods = $&window_periods"
rusage trantime
wrdata load.txt v(outp)-v(outn)
.endc
.end
