* current-mode class-D amplifier with ideal switches and lumped inductors
.include ../bench/inductors.lib

.param qu=10 ql=2
.param vpa=0.6 rl=100 f0=2.45g lchoke=2u
.param w0={6.283185307179586 * f0}
.param ltank={rl / (ql * w0)}
.param period={1 / f0}

* the chokes' 2 lchoke across the tank is tuned out with the capacitor, so
* that the tank resonates at f0 as with ideal current-source chokes
.param lshunt={ltank * 2 * lchoke / (ltank + 2 * lchoke)}
.param ctank={1 / (w0 * w0 * lshunt)}

* lossless chokes, started at the lossless amplifier's current
Vpa vpa 0 {vpa}
Xchokep vpa outp ind_lumped l={lchoke} q=1e12 ic={3.141592653589793 ** 2 * vpa / (4 * rl)}
Xchoken vpa outn ind_lumped l={lchoke} q=1e12 ic={3.141592653589793 ** 2 * vpa / (4 * rl)}

Xtank outp outn ind_lumped l={ltank} q={qu}
Ctank outp outn {ctank}
Rload outp outn {rl}

* both switches change state at the same time point, because each compares
* the one drive against the same threshold with the opposite sign
Sp outp 0 lo 0 ideal
Sn outn 0 0 lo ideal
Vlo lo 0 pulse(-1 1 0 1p 1p {period / 2 - 1p} {period})
.model ideal sw vt=0 vh=0.1 ron=1m roff=1g

.control
set num_threads=1
let period = 1 / 2.45e9
let window_periods = 20
* 1960 periods is 800 ns, which echo prints in full
let window_start = 1960 * period
let finish = window_start + window_periods * period
let earlier = window_start - 100 * period
let earlier_end = earlier + window_periods * period
let saved = earlier - period
let stop = finish + period
tran 1p $&stop $&saved 1p uic

let supply = 0.6 * -i(vpa)
meas tran pvpa avg supply from=$&window_start to=$&finish
meas tran pvpa_earlier avg supply from=$&earlier to=$&earlier_end
meas tran vpeak max v(outp) from=$&window_start to=$&finish
let pvpa_mw = 1e3 * pvpa
let drift_pct = 100 * (pvpa - pvpa_earlier) / pvpa
let vpeak_v = vpeak
echo "pvpa_mw = $&pvpa_mw"
echo "drift_pct = $&drift_pct"
echo "vpeak_v = $&vpeak_v"
echo "window_start = $&window_start"
echo "window_periods = $&window_periods"
wrdata load.txt v(outp)-v(outn)
.endc
.end
