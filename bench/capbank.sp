* shunt cap_cmim bank at 2.45 GHz, its capacitance over the 32 codes and the stress on its switches

Xdut outp outn b0 b1 b2 b3 b4 vss bank_ref

* drains at 0.45 V with ac on outp alone for the code sweep, half-wave sines for the stress runs
Vp outp wave_p dc 0.45 ac 1
Vn outn wave_n dc 0.45
Bp wave_p vss V = 1.3 * max(0, sin(2 * pi * 2.45e9 * time))
Bn wave_n vss V = 1.3 * max(0, -sin(2 * pi * 2.45e9 * time))

* bits, set by the control section
Vb0 b0 vss 0
Vb1 b1 vss 0
Vb2 b2 vss 0
Vb3 b3 vss 0
Vb4 b4 vss 0
Vdd vdd 0 {vdd}
Vss vss 0 0

* the unit switch's threshold, from a kit device outside the cell
Xvth dvth gvth vss vss sg13_lv_nmos w=16u l=0.13u ng=8
Vdvth dvth vss 0.05
Vgvth gvth vss 0.4

.control
set num_threads=1
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2

* results live in the constant plot, which every analysis can see
setplot const
let rail = 0
let vth_v = 0
let conductance = vector(32)
let susceptance = vector(32)
let vpeak_v = 0
let lowest = 1e3
let off_bias = -1e3
let probed = 0
let code = 0

op
let rail = v(vdd)
let vth_v = @n.xvth.nsg13_lv_nmos[vth]
echo "vth_v = $&vth_v"

* admittance into outp at each code, outn at ac ground
while code lt 32
    foreach bit 0 1 2 3 4
        let level = rail * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
        alter vb$bit dc = $&level
    end
    ac lin 1 2.45e9 2.45e9
    let conductance[code] = real(-i(vp))
    let susceptance[code] = imag(-i(vp))
    destroy
    let code = code + 1
end
let c_ff = 1e15 * susceptance / (2 * pi * 2.45e9)
let q = susceptance / conductance

* capacitance and q of every code, for the datasheet
let code = 0
while code lt 32
    let code_c = c_ff[code]
    let code_q = q[code]
    echo "code_c_ff = $&code_c"
    echo "code_q = $&code_q"
    let code = code + 1
end

* linearity against the straight line through codes 0 and 31
let lsb = (c_ff[31] - c_ff[0]) / 31
let step = 0
while step lt 31
    let dnl_lsb = (c_ff[step + 1] - c_ff[step]) / lsb - 1
    echo "dnl_lsb = $&dnl_lsb"
    let step = step + 1
end
let inl = (c_ff - c_ff[0]) / lsb - vector(32)
let inl_lsb = vecmax(inl)
if vecmin(inl) lt -inl_lsb
    let inl_lsb = vecmin(inl)
end
echo "inl_lsb = $&inl_lsb"

let c_min_ff = vecmin(c_ff)
let c_max_ff = vecmax(c_ff)
let q_min = vecmin(q)
echo "c_min_ff = $&c_min_ff"
echo "c_max_ff = $&c_max_ff"
echo "q_min = $&q_min"

* every off unit presents the same capacitance, and the msb holds 16 of the
* 32 units with the spare, so the msb off is half of c(0)
let off_ratio = (c_ff[0] / 2) / (c_ff[0] / 2 + c_ff[16] - c_ff[0])
echo "off_ratio = $&off_ratio"

* unit nodes and their gates, the spare last
set units = ( )
set gates = ( )
foreach bit 0 1 2 3 4
    let unit = 0
    while unit lt 2^$bit
        set units = ( $units n{$bit}_$&unit )
        set gates = ( $gates b$bit )
        let unit = unit + 1
    end
end
set units = ( $units nspare )
set gates = ( $gates vss )

* stress at codes 0 and 31, the drains starting from 0 V, over the last 2 ns (about 5 periods).
* reltol is 1e-5 because at 1e-3 the integration error leaks about 50 nA into
* each floating off node and drags it below vss within a few hundred ns
option reltol=1e-5
alter vp dc = 0
alter vn dc = 0
foreach code 0 31
    let level = rail * $code / 31
    foreach bit 0 1 2 3 4
        alter vb$bit dc = $&level
    end
    tran 2p 4n 2n 2p
    let index = 1
    while index le $#units
        set node = $units[$&index]
        set gate = $gates[$&index]
        let probed = probed + (length(v(xdut.$node)) gt 0)
        let inner = v(xdut.$node)
        let drive = v($gate)
        let vpeak_v = larger(vpeak_v, vecmax(abs(v(outp) - inner)))
        let vpeak_v = larger(vpeak_v, vecmax(abs(v(outn) - inner)))
        let vpeak_v = larger(vpeak_v, vecmax(abs(inner - v(vss))))
        let vpeak_v = larger(vpeak_v, vecmax(abs(drive - inner)))
        let vpeak_v = larger(vpeak_v, vecmax(abs(drive - v(vss))))
        let lowest = smaller(lowest, vecmin(inner - v(vss)))
        if vecmax(drive - v(vss)) lt rail / 2
            let off_bias = larger(off_bias, vecmax(drive - smaller(inner, v(vss))))
        end
        let index = index + 1
    end
    destroy
end

* a node that the cell lacks leaves the count short, and its figures unprinted
if probed eq 2 * $#units
    let forward_mv = -1000 * lowest
    let off_margin_mv = 1000 * (vth_v - off_bias)
    echo "vpeak_v = $&vpeak_v"
    echo "forward_mv = $&forward_mv"
    echo "off_margin_mv = $&off_margin_mv"
end
.endc
.end
