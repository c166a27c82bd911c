* stand-in for the kit's sg13g2_lv_nmos_psp card with round values: 0.01 F/m2
* under both oxides, an overlap of 20 nm after extraction (29 nm before) on a
* doping of 5e25 m-3, 0.1 fF/um of outer fringe and no temperature scaling at
* 27 C

.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxo          =  3.453133e-09                toxovo        =  '3.453133e-09*sg13g2_lv_nmos_toxovo'
+ epsroxo       =  3.9                         lov           =  '2.9e-08 -((1-pre_layout)*9e-09 )'
+ lap           =  0.0                         dlq           =  0.0                         wot           =  0.0
+ dwq           =  0.0                         cfrw          =  '1e-16 / ng'                swjuncap      =  3.0
+ trj           =  27.0                        cjorbot       =  '0.001*sg13g2_lv_nmos_cjorbot'
+ cjorsti       =  1e-10                       cjorgat       =  1e-11                       vbirbot       =  0.7
+ vbirsti       =  1.0                         vbirgat       =  1.0                         pbot          =  0.5
+ psti          =  0.5                         pgat          =  0.5                         phigbot       =  1.16
+ phigsti       =  1.16                        phiggat       =  1.16
+ novo          =  5e+25                       swjunasym     =  0.0

.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ toxo          =  1e-09
