* operating point: seven 560 um stacks a branch with drv_pa, chokes, tank and feed as parameters
.include ../bench/inductors.lib

* vpa and vdd come from the corner; the cascode bias is a fraction of vdd,
* as the bias cell's divider gives it
.param casc_ratio=0.8333 rl=100 f0=2.45g edge=40p
.param lchoke=8n ltank=14n ctank=0.06p rfeed=0 cwire=1f
.param period={1 / f0}

Vpa vpa 0 {vpa}
Rfeedp vpa fp {max(rfeed, 1u)}
Rfeedn vpa fn {max(rfeed, 1u)}
Xchokep fp outp ind_lumped l={lchoke}
Xchoken fn outn ind_lumped l={lchoke}
Xtank outp outn ind_lumped l={ltank}
Ctank outp outn {ctank}
Rload outp outn {rl}

* the amplifier's drain wiring, estimated until its layout is extracted
Cwirep outp 0 {cwire}
Cwiren outn 0 {cwire}

* lo phases, driver supply and cascode bias
Vlop lop 0 pulse(0 {vdd} 0 {edge} {edge} {period / 2 - edge} {period})
Vlon lon 0 pulse({vdd} 0 0 {edge} {edge} {period / 2 - edge} {period})
Vdrive drive 0 {vdd}
Vcascode cascode 0 {casc_ratio * vdd}

Xdrvp lop 0 gp drive 0 drv_pa
Xdrvn lon 0 gn drive 0 drv_pa

* each branch's drain current through its own sense source
Vsensep outp dp 0
Vsensen outn dn 0

Xp1 dp gp cascode mp 0 0 stack_560
Xp2 dp gp cascode mp 0 0 stack_560
Xp3 dp gp cascode mp 0 0 stack_560
Xp4 dp gp cascode mp 0 0 stack_560
Xp5 dp gp cascode mp 0 0 stack_560
Xp6 dp gp cascode mp 0 0 stack_560
Xp7 dp gp cascode mp 0 0 stack_560

Xn1 dn gn cascode mn 0 0 stack_560
Xn2 dn gn cascode mn 0 0 stack_560
Xn3 dn gn cascode mn 0 0 stack_560
Xn4 dn gn cascode mn 0 0 stack_560
Xn5 dn gn cascode mn 0 0 stack_560
Xn6 dn gn cascode mn 0 0 stack_560
Xn7 dn gn cascode mn 0 0 stack_560

.control
set num_threads=1
save v(vpa) i(vpa) v(drive) i(vdrive) v(lop) i(vlop) v(lon) i(vlon)
save v(gp) v(gn) v(dp) v(dn) i(vsensep) i(vsensen) v(outp) v(outn)
let period = 1 / 2.45e9
let window_periods = 8
let window_start = 12 * period
let finish = window_start + window_periods * period
let stress_from = window_start
let stress_to = finish
* echo gives six digits, so the run goes on 1 ps past the window
let stop = finish + 1e-12
tran 1p $&stop

let rail = v(drive)[0]
let half = rail / 2

* power from vpa, from the drivers' supply and from the two lo sources
let supply = v(vpa) * -i(vpa)
meas tran pvpa avg supply from=$&window_start to=$&finish
let drive_power = v(drive) * -i(vdrive)
meas tran pdrive avg drive_power from=$&window_start to=$&finish
let lo_power = v(lop) * -i(vlop) + v(lon) * -i(vlon)
meas tran plo avg lo_power from=$&window_start to=$&finish

* stacks' loss, all of it and the part while the switch gates are above 90 % of the rail
let full_on = 0.9 * rail
let on_p = v(gp) gt full_on
let on_n = v(gn) gt full_on
let stack_power_p = v(dp) * i(vsensep)
let stack_power_n = v(dn) * i(vsensen)
meas tran pstack_p avg stack_power_p from=$&window_start to=$&finish
meas tran pstack_n avg stack_power_n from=$&window_start to=$&finish
let on_power_p = stack_power_p * on_p
let on_power_n = stack_power_n * on_n
meas tran pon_p avg on_power_p from=$&window_start to=$&finish
meas tran pon_n avg on_power_n from=$&window_start to=$&finish
let on_square_p = i(vsensep) * i(vsensep) * on_p
let on_square_n = i(vsensen) * i(vsensen) * on_n
meas tran square_p avg on_square_p from=$&window_start to=$&finish
meas tran square_n avg on_square_n from=$&window_start to=$&finish

* mean drain level and feed current of each branch
meas tran mean_p avg v(outp) from=$&window_start to=$&finish
meas tran mean_n avg v(outn) from=$&window_start to=$&finish
let feed = -i(vpa)
meas tran ifeed avg feed from=$&window_start to=$&finish

* drain peak of either branch
meas tran peak_p max v(outp) from=$&window_start to=$&finish
meas tran peak_n max v(outn) from=$&window_start to=$&finish

* high time of the p branch's switch gates over two periods, at half the rail
meas tran rise1 when v(gp)=$&half rise=1 td=$&window_start
meas tran rise3 when v(gp)=$&half rise=3 td=$&window_start
meas tran fall1 when v(gp)=$&half fall=1 td=$&rise1
meas tran rise2 when v(gp)=$&half rise=2 td=$&window_start
meas tran fall2 when v(gp)=$&half fall=1 td=$&rise2
let high = (fall1 - rise1) + (fall2 - rise2)
let duty_err_pct = 100 * (high / (rise3 - rise1) - 0.5)

* the load voltage crests in the middle of the p switch's off time when the
* tank is tuned to the carrier
let crest_ref = (fall1 + rise2) / 2

let pvpa_mw = 1e3 * pvpa
let pdrive_mw = 1e3 * pdrive
let plo_mw = 1e3 * plo
let pstack_mw = 1e3 * (pstack_p + pstack_n)
let pon_mw = 1e3 * (pon_p + pon_n)
let square_ma2 = 1e6 * (square_p + square_n)
let ifeed_ma = 1e3 * ifeed
let vmean_v = (mean_p + mean_n) / 2
let vpeak_v = peak_p
if peak_n gt peak_p
    let vpeak_v = peak_n
end
echo "pvpa_mw = $&pvpa_mw"
echo "pdrive_mw = $&pdrive_mw"
echo "plo_mw = $&plo_mw"
echo "pstack_mw = $&pstack_mw"
echo "pon_mw = $&pon_mw"
echo "square_ma2 = $&square_ma2"
echo "ifeed_ma = $&ifeed_ma"
echo "vmean_v = $&vmean_v"
echo "vpeak_v = $&vpeak_v"
echo "duty_err_pct = $&duty_err_pct"
echo "window_start = $&window_start"
echo "window_periods = $&window_periods"
echo "crest_ref = $&crest_ref"
rusage equations traniter tranpoints trantime
wrdata load.txt v(outp)-v(outn)
.endc
.end
