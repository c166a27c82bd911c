* switch sizing: one branch's driver from an ideal lo into the switch gates of one width
* study/switch_sizing.tcl puts the driver's netlist and the load's size in
* place of DRIVER, WIDTH and FINGERS, and the corner's models, temperature
* and vdd before this deck's body

.param edge=40p f0=2.45g
.param period={1 / f0}

Vlo lo 0 pulse(0 {vdd} 0 {edge} {edge} {period / 2 - edge} {period})
Vdrive drive 0 {vdd}
Vforce force 0 0

* the switch gates of seven slices as one device of the kit's model, drain at
* the midpoint's level while the switch is off
Vmid mid 0 0.45
Xdrv lo force g drive 0 DRIVER
Xload mid g 0 0 sg13_lv_nmos w=WIDTHu l=0.13u ng=FINGERS

.control
set num_threads=1
let period = 1 / 2.45e9
let window_start = 4 * period
let finish = window_start + 2 * period
let stop = finish + period
tran 1p $&stop
let rail = v(drive)[0]
let half = rail / 2
let drive_power = v(drive) * -i(vdrive)
meas tran pdrive avg drive_power from=$&window_start to=$&finish
meas tran rise1 when v(g)=$&half rise=1 td=$&window_start
meas tran rise3 when v(g)=$&half rise=3 td=$&window_start
meas tran fall1 when v(g)=$&half fall=1 td=$&rise1
meas tran rise2 when v(g)=$&half rise=2 td=$&window_start
meas tran fall2 when v(g)=$&half fall=1 td=$&rise2
let high = (fall1 - rise1) + (fall2 - rise2)
let duty_err_pct = 100 * (high / (rise3 - rise1) - 0.5)
let pdrive_mw = 1e3 * pdrive
echo "duty_err_pct = $&duty_err_pct"
echo "pdrive_mw = $&pdrive_mw"
.endc
.end
