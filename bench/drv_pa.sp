* the amplifier's branch driver at 2.45 GHz into one branch's switch gates

Xdut in force out vdd vss drv_pa

* seven slices of eight 10 um switch fingers, drain held near the mean midpoint
XL drain out vss vss sg13_lv_nmos w=560u l=0.13u ng=56
Vdrain drain vss 0.45

Vdd vdd 0 {vdd}
Vss vss 0 0
Vforce force 0 0

* the lo as the amplifier takes it: ideal pulses of 40 ps edges
Vlo in 0 pulse(0 {vdd} 0 40p 40p {0.5/2.45e9 - 40p} {1/2.45e9})

.control
set num_threads=1
save v(in) v(out) v(vdd) i(vdd) v(xdut.n1) v(xdut.mid)
let period = 1 / 2.45e9
let stress_from = 2 * period
let stress_to = 8 * period
let stop = stress_to + 1e-12
tran 1p $&stop

let rail = v(vdd)[0]
let half = rail / 2
let low = rail / 10
let high_level = rail - low

* duty cycle of out over four periods
meas tran rise1 when v(out)=$&half rise=1 td=$&stress_from
meas tran rise2 when v(out)=$&half rise=2 td=$&stress_from
meas tran rise3 when v(out)=$&half rise=3 td=$&stress_from
meas tran rise4 when v(out)=$&half rise=4 td=$&stress_from
meas tran rise5 when v(out)=$&half rise=5 td=$&stress_from
meas tran fall1 when v(out)=$&half fall=1 td=$&rise1
meas tran fall2 when v(out)=$&half fall=1 td=$&rise2
meas tran fall3 when v(out)=$&half fall=1 td=$&rise3
meas tran fall4 when v(out)=$&half fall=1 td=$&rise4
let high = (fall1 - rise1) + (fall2 - rise2) + (fall3 - rise3) + (fall4 - rise4)
let duty_err_pct = 100 * (high / (rise5 - rise1) - 0.5)
echo "duty_err_pct = $&duty_err_pct"

* 10 to 90 % edges, lo to out delay and supply power
meas tran fall_start when v(out)=$&high_level fall=1 td=$&rise1
meas tran fall_end when v(out)=$&low fall=1 td=$&fall_start
meas tran rise_start when v(out)=$&low rise=1 td=$&fall_end
meas tran rise_end when v(out)=$&high_level rise=1 td=$&rise_start
let rise_ps = 1e12 * (rise_end - rise_start)
let fall_ps = 1e12 * (fall_end - fall_start)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
meas tran lo_rise when v(in)=$&half rise=1 td=$&stress_from
meas tran out_rise when v(out)=$&half rise=1 td=$&lo_rise
let delay_ps = 1e12 * (out_rise - lo_rise)
echo "delay_ps = $&delay_ps"
meas tran supply avg i(vdd) from=$&rise1 to=$&rise5
let power_mw = -1000 * supply * rail
echo "power_mw = $&power_mw"

* out beyond either rail, zero when it stays within them, and the inner
* nodes for the record
meas tran out_high max v(out) from=$&stress_from to=$&stress_to
meas tran out_low min v(out) from=$&stress_from to=$&stress_to
let above = 1000 * (out_high - rail)
let below = -1000 * out_low
let overshoot_mv = 0
if above > overshoot_mv
    let overshoot_mv = above
end
if below > overshoot_mv
    let overshoot_mv = below
end
echo "overshoot_mv = $&overshoot_mv"
meas tran n1_high max v(xdut.n1) from=$&stress_from to=$&stress_to
meas tran n1_low min v(xdut.n1) from=$&stress_from to=$&stress_to
meas tran mid_high max v(xdut.mid) from=$&stress_from to=$&stress_to
let n1_above_mv = 1000 * (n1_high - rail)
let n1_below_mv = -1000 * n1_low
let mid_above_mv = 1000 * (mid_high - rail)
echo "n1_above_mv = $&n1_above_mv"
echo "n1_below_mv = $&n1_below_mv"
echo "mid_above_mv = $&mid_above_mv"
.endc
.end
