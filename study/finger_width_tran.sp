* finger width candidate in the amplifier: seven stacks a branch, ideal gate drive
.include ../bench/inductors.lib

.param vpa=0.6 vcascode=1.0 rl=100 f0=2.45g edge=40p
.param lchoke=8n ltank=10n ctank=0.186p
.param period={1 / f0}

Vpa vpa 0 {vpa}
Xchokep vpa outp ind_lumped l={lchoke}
Xchoken vpa outn ind_lumped l={lchoke}
Xtank outp outn ind_lumped l={ltank}
Ctank outp outn {ctank}
Rload outp outn {rl}

* the high time at half of vdd is half a period
Vgp gp 0 pulse(0 {vdd} 0 {edge} {edge} {period / 2 - edge} {period})
Vgn gn 0 pulse({vdd} 0 0 {edge} {edge} {period / 2 - edge} {period})
Vcascode cascode 0 {vcascode}

* study/finger_width.tcl puts each candidate in place of stack_w4
Xp1 outp gp cascode mp 0 0 stack_w4
Xp2 outp gp cascode mp 0 0 stack_w4
Xp3 outp gp cascode mp 0 0 stack_w4
Xp4 outp gp cascode mp 0 0 stack_w4
Xp5 outp gp cascode mp 0 0 stack_w4
Xp6 outp gp cascode mp 0 0 stack_w4
Xp7 outp gp cascode mp 0 0 stack_w4

Xn1 outn gn cascode mn 0 0 stack_w4
Xn2 outn gn cascode mn 0 0 stack_w4
Xn3 outn gn cascode mn 0 0 stack_w4
Xn4 outn gn cascode mn 0 0 stack_w4
Xn5 outn gn cascode mn 0 0 stack_w4
Xn6 outn gn cascode mn 0 0 stack_w4
Xn7 outn gn cascode mn 0 0 stack_w4

.control
set num_threads=1
* on the schematic the supply power of periods 4 to 8 was within 1e-4 of
* that of periods 32 to 40
let period = 1 / 2.45e9
let window_periods = 8
let window_start = 8 * period
let finish = window_start + window_periods * period
* echo gives six digits, so the run goes on 1 ps past the window
let stop = finish + 1e-12
tran 1p $&stop

let supply = v(vpa) * -i(vpa)
meas tran pvpa avg supply from=$&window_start to=$&finish
let pvpa_mw = 1e3 * pvpa
echo "pvpa_mw = $&pvpa_mw"
echo "window_start = $&window_start"
echo "window_periods = $&window_periods"
rusage equations traniter tranpoints trantime
wrdata load.txt v(outp)-v(outn)
.endc
.end
