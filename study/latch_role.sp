* phase-holding latch between the two switch drivers

* vdd, mode, with_latch, width, fingers, skew and gate_load are set by latch_role.tcl,
* which also places drv_ref.spice and drv_n.spice beside the run. Mode 1 runs
* both driver chains on the lo, mode 2 the latch alone from near balance, and
* mode 3 the disabled latch at dc.

.include drv_ref.spice
.include drv_n.spice

.subckt latch da db disable disable_n vdd vss width=5u fingers=2
XNA da db sn vss sg13_lv_nmos w={width} l=0.13u ng={fingers}
XPA da db sp vdd sg13_lv_pmos w={2*width} l=0.13u ng={fingers}
XNB db da sn vss sg13_lv_nmos w={width} l=0.13u ng={fingers}
XPB db da sp vdd sg13_lv_pmos w={2*width} l=0.13u ng={fingers}
XNS sn disable_n vss vss sg13_lv_nmos w={2*width} l=0.13u ng={2*fingers}
XPS sp disable vdd vdd sg13_lv_pmos w={4*width} l=0.13u ng={2*fingers}
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

.if (with_latch == 1)
Xlatch out_p out_n disable disable_n vdd vss latch width={width} fingers={fingers}
.endif

* switch gates of both branches, drains held near the mean drain voltage
.if (gate_load == 1)
XLp drain out_p vss vss sg13_lv_nmos w=700u l=0.13u ng=350
XLn drain out_n vss vss sg13_lv_nmos w=700u l=0.13u ng=350
Vdrain drain vss 0.45
.else
Cp out_p vss 20f
Cn out_n vss 20f
.endif

.if (mode == 1)
* lon is the complement of lop, later by skew
Vlop lop 0 pulse(0 {vdd} 0 40p 40p {0.5/2.45e9 - 40p} {1/2.45e9})
Vlon lon 0 pulse({vdd} 0 {skew} 40p 40p {0.5/2.45e9 - 40p} {1/2.45e9})
Vforce force 0 0
Xdriver_p lop force out_p vdd vss drv_ref
Xdriver_n lon force out_n vdd vss drv_n
Vdisable disable 0 0
Vdisable_n disable_n 0 {vdd}
.elseif (mode == 2)
Vdisable disable 0 pwl(0 {vdd} 50p {vdd} 90p 0)
Vdisable_n disable_n 0 pwl(0 0 50p 0 90p {vdd})
.ic v(out_p)={vdd/2 + 0.05} v(out_n)={vdd/2 - 0.05}
.else
Vdisable disable 0 {vdd}
Vdisable_n disable_n 0 0
Vhold_p out_p 0 {vdd}
Vhold_n out_n 0 {vdd}
.endif

.csparam mode = {mode}
.csparam with_latch = {with_latch}

.control
set num_threads=1
set mode = $&mode
set with_latch = $&with_latch

if $mode = 1
    if $with_latch = 1
        save all @n.xlatch.xns.nsg13_lv_nmos[ids] @n.xlatch.xps.nsg13_lv_pmos[ids]
    end
    tran 2p 3.4n 0 2p
    let rail = v(vdd)[0]
    let half = rail / 2

    * duty cycle of both outputs over two settled periods
    meas tran rise1 when v(out_p)=$&half rise=1 td=2n
    meas tran rise2 when v(out_p)=$&half rise=2 td=2n
    meas tran rise3 when v(out_p)=$&half rise=3 td=2n
    meas tran fall1 when v(out_p)=$&half fall=1 td=$&rise1
    meas tran fall2 when v(out_p)=$&half fall=1 td=$&rise2
    let duty_p_pct = 100 * ((fall1 - rise1 + fall2 - rise2) / (rise3 - rise1) - 0.5)
    echo "duty_p_pct = $&duty_p_pct"
    meas tran rise1_n when v(out_n)=$&half rise=1 td=2n
    meas tran rise2_n when v(out_n)=$&half rise=2 td=2n
    meas tran rise3_n when v(out_n)=$&half rise=3 td=2n
    meas tran fall1_n when v(out_n)=$&half fall=1 td=$&rise1_n
    meas tran fall2_n when v(out_n)=$&half fall=1 td=$&rise2_n
    let duty_n_pct = 100 * ((fall1_n - rise1_n + fall2_n - rise2_n) / (rise3_n - rise1_n) - 0.5)
    echo "duty_n_pct = $&duty_n_pct"

    * out_n falling against out_p rising, searched from a quarter period early
    let early = rise1 - 0.25 / 2.45e9
    meas tran crossing when v(out_n)=$&half fall=1 td=$&early
    let skew_ps = 1e12 * (crossing - rise1)
    echo "skew_ps = $&skew_ps"

    meas tran supply avg i(vdd) from=$&rise1 to=$&rise3
    let power_mw = -1000 * supply * rail
    echo "power_mw = $&power_mw"

    if $with_latch = 1
        let series_n = abs(@n.xlatch.xns.nsg13_lv_nmos[ids])
        let series_p = abs(@n.xlatch.xps.nsg13_lv_pmos[ids])
        meas tran series_n_peak max series_n from=$&rise1 to=$&rise3
        meas tran series_p_peak max series_p from=$&rise1 to=$&rise3
        let series_n_ma = 1000 * series_n_peak
        let series_p_ma = 1000 * series_p_peak
        echo "series_n_ma = $&series_n_ma"
        echo "series_p_ma = $&series_p_ma"
    end
end

* time from the start of the release to 90 % of vdd between the nodes
if $mode = 2
    tran 1p 6n
    let split = abs(v(out_p) - v(out_n))
    let level = 0.9 * v(vdd)[0]
    meas tran resolved when split=$&level cross=1
    let regeneration_ps = 1e12 * (resolved - 50e-12)
    echo "regeneration_ps = $&regeneration_ps"
end

if $mode = 3
    op
    let supply_ua = -1e6 * (i(vdd) + i(vhold_p) + i(vhold_n) + i(vdisable))
    echo "supply_ua = $&supply_ua"
end
.endc
.end
