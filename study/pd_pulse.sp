* cascode pair at ff_cold, short power-down pulse against held force

.lib cornerMOSlv.lib mos_ff
.temp -40

.param vdd=1.26 vpa=0.63 vcas=1.0
.param f0=2.45g period={1/f0} edge=20p
.param lind=8n rind={2*3.14159265*f0*lind/10}
.param rfilt=10k cfilt=10p
.param tpd=30n tforce=2n tbias=0

Vvpa vpa 0 {vpa}

* lo phases
Vlop lop 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vlon lon 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})

* force on both switch gates
Vpd pd 0 pwl(0 0 {tpd} 0 {tpd+edge} {vdd} {tpd+tforce} {vdd} {tpd+tforce+edge} 0)
Bgp gp 0 v=max(v(lop), v(pd))
Bgn gn 0 v=max(v(lon), v(pd))

* cascode bias and filters
Vcas cas 0 pwl(0 {vcas} {tpd} {vcas} {tpd+edge} 0 {tpd+tforce+tbias} 0 {tpd+tforce+tbias+edge} {vcas})
Rfp cas cgp {rfilt}
Cfp cgp 0 {cfilt}
Rfn cas cgn {rfilt}
Cfn cgn 0 {cfilt}

* switch and cascode stacks
Xswp sp gp 0 0 sg13_lv_nmos w=750u l=0.13u ng=375
Xcap outp cgp sp 0 sg13_lv_nmos w=750u l=0.13u ng=375
Xswn sn gn 0 0 sg13_lv_nmos w=750u l=0.13u ng=375
Xcan outn cgn sn 0 sg13_lv_nmos w=750u l=0.13u ng=375

* chokes
Lchp vpa chp {lind}
Rchp chp outp {rind}
Lchn vpa chn {lind}
Rchn chn outn {rind}

* tank and load
Ltank outp tank {lind}
Rtank tank outn {rind}
Ctank outp outn 0.2p
Rload outp outn 100

.control
set num_threads=1
save v(outp) v(outn) v(cgp) v(cgn) lchp#branch lchn#branch
let period = 1/2.45e9
let vpeak_steady = 0
let ichoke_steady = 0
let vpeak_release = 0
let vpeak_release_min = 10
let ichoke_release = 0
let vcas_release = 10

* 2 ns pulse at eight phases of the lo
let k = 0
while k < 8
  let start = 30e-9 + k*period/8
  let release = start + 2e-9
  let stop = release + 10e-9
  alterparam tpd = $&start
  reset
  tran 1p $&stop 0 5p
  if k = 0
    meas tran peakp max v(outp) from=20n to=30n
    meas tran peakn max v(outn) from=20n to=30n
    meas tran chokep avg i(lchp) from=20n to=30n
    meas tran choken avg i(lchn) from=20n to=30n
    let vpeak_steady = max(vpeak_steady, max(peakp, peakn))
    let ichoke_steady = max(ichoke_steady, 1e3*max(chokep, choken))
  end
  meas tran peakp max v(outp) from=$&release to=$&stop
  meas tran peakn max v(outn) from=$&release to=$&stop
  meas tran chokep find i(lchp) at=$&release
  meas tran choken find i(lchn) at=$&release
  meas tran gatep find v(cgp) at=$&release
  meas tran gaten find v(cgn) at=$&release
  let vpeak_release = max(vpeak_release, max(peakp, peakn))
  let vpeak_release_min = min(vpeak_release_min, max(peakp, peakn))
  let ichoke_release = max(ichoke_release, 1e3*max(chokep, choken))
  let vcas_release = min(vcas_release, min(gatep, gaten))
  let k = k + 1
end

* held force
* 140 ns of the 100 ns filter takes the cascode gates below 0.3 V.
* the bias returns 2 ns after the release, with the lo at the switch gates.
alterparam tpd = 30n
alterparam tforce = 140n
alterparam tbias = 2n
reset
tran 1p 572n 0 5p
meas tran peakp max v(outp) from=30n to=572n
meas tran peakn max v(outn) from=30n to=572n
meas tran chokep find i(lchp) at=170n
meas tran choken find i(lchn) at=170n
meas tran gatep find v(cgp) at=170n
meas tran gaten find v(cgn) at=170n
let vpeak_held = max(peakp, peakn)
let ichoke_held = 1e3*max(chokep, choken)
let vcas_held = max(gatep, gaten)

echo "vpeak_steady_v = $&vpeak_steady"
echo "ichoke_steady_ma = $&ichoke_steady"
echo "vpeak_release_v = $&vpeak_release"
echo "vpeak_release_min_v = $&vpeak_release_min"
echo "ichoke_release_ma = $&ichoke_release"
echo "vcas_release_v = $&vcas_release"
echo "vpeak_held_v = $&vpeak_held"
echo "ichoke_held_ma = $&ichoke_held"
echo "vcas_held_v = $&vcas_held"
.endc
.end
