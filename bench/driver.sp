* tapered switch driver at 2.45 GHz into the gate of one branch's switches

Xdut in force out vdd vss drv_ref

* the branch's switch gates, drain held near the mean drain voltage
XL drain out vss vss sg13_lv_nmos w=700u l=0.13u ng=350
Vdrain drain vss 0.45

Vdd vdd 0 {vdd}
Vss vss 0 0

* lo: six periods, a pause with force asserted, then the lo again under force
Vlo in restart pulse(0 {vdd} 0 40p 40p {0.5/2.45e9 - 40p} {1/2.45e9} 6)
Vrestart restart 0 pulse(0 {vdd} 3.3n 40p 40p {0.5/2.45e9 - 40p} {1/2.45e9})
Vforce force 0 pwl(0 0 2.9n 0 2.94n {vdd})

.control
set num_threads=1
tran 2p 4n 0 2p
let rail = v(vdd)[0]
let half = rail / 2
let low = rail / 10
let high_level = rail - low

* duty cycle of out over two periods, once settled
meas tran rise1 when v(out)=$&half rise=1 td=1.2n
meas tran rise2 when v(out)=$&half rise=2 td=1.2n
meas tran rise3 when v(out)=$&half rise=3 td=1.2n
meas tran fall1 when v(out)=$&half fall=1 td=$&rise1
meas tran fall2 when v(out)=$&half fall=1 td=$&rise2
let high = (fall1 - rise1) + (fall2 - rise2)
let duty_err_pct = 100 * (high / (rise3 - rise1) - 0.5)
echo "duty_err_pct = $&duty_err_pct"

* 10 to 90 % edges of out, each timed within one edge after the first settled rise
meas tran fall_start when v(out)=$&high_level fall=1 td=$&rise1
meas tran fall_end when v(out)=$&low fall=1 td=$&fall_start
meas tran rise_start when v(out)=$&low rise=1 td=$&fall_end
meas tran rise_end when v(out)=$&high_level rise=1 td=$&rise_start
let edge_rise = rise_end - rise_start
let edge_fall = fall_end - fall_start
let rise_ps = 1e12 * edge_rise
let fall_ps = 1e12 * edge_fall
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* delay from the lo to out, and supply power over the same two periods
meas tran lo_rise when v(in)=$&half rise=1 td=1.2n
meas tran out_rise when v(out)=$&half rise=1 td=$&lo_rise
let delay_ps = 1e12 * (out_rise - lo_rise)
echo "delay_ps = $&delay_ps"
meas tran supply avg i(vdd) from=$&rise1 to=$&rise3
let power_mw = -1000 * supply * rail
echo "power_mw = $&power_mw"

* force asserted with the lo stopped low, then the lo running under force
meas tran force_rise when v(force)=$&half rise=1
meas tran forced_rise when v(out)=$&half rise=1 td=$&force_rise
let force_delay_ps = 1e12 * (forced_rise - force_rise)
echo "force_delay_ps = $&force_delay_ps"
meas tran forced_low min v(out) from=3.4n to=4n
let forced_mv = 1000 * (rail - forced_low)
echo "forced_mv = $&forced_mv"

* beyond either rail, at every node of the chain
let overshoot_mv = 0
foreach node xdut.n1 xdut.mid out
    meas tran node_high max v($node) from=0.3n to=4n
    meas tran node_low min v($node) from=0.3n to=4n
    let above = 1000 * (node_high - rail)
    let below = -1000 * node_low
    if above > overshoot_mv
        let overshoot_mv = above
    end
    if below > overshoot_mv
        let overshoot_mv = below
    end
end
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
