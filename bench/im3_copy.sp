REAM TIA driven by a copy of the core current, two-tone with the phase pair
* ----------------------------------------------------------------------------
* im3_copy.sp  TIA IM3 with a controlled copy of the core current
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream_core.spice
.include ../ip/ream_couple.spice
.include ../ip/ream_tia.spice
.include ../ip/ream_bias.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd   = 1.8
.param inj   = 1
.param vtia  = 1.112
.param flo   = 2.4g
.param f1    = {flo + 10meg}
.param f2    = {flo + 15meg}
.param ptone = -27
.param atone = {sqrt(0.8*pow(10, ptone/10))/2}
.param phase = 0
.param alo   = 0.3
.param tedge = 25p
.param tlo   = {1/flo}
.param tmax  = 2p

.options reltol=1e-5

* ============================================================================
* Sources
* ============================================================================
vdd    vdd    0  {vdd}
vinj   injsrc 0  {inj*vdd}
rinj   injsrc inj_en 1k

vt1p   rf1p   0    sin(0 {atone} {f1} 0 0 {phase})
vt2p   rfsp   rf1p sin(0 {atone} {f2})
vt1n   rf1n   0    sin(0 {-atone} {f1} 0 0 {phase})
vt2n   rfsn   rf1n sin(0 {-atone} {f2})
rrfp   rfsp   rfp 50
rrfn   rfsn   rfn 50

vlop   losp   0  pwl(0 0 {tedge/2} {alo} {tlo/2-tedge/2} {alo} {tlo/2+tedge/2} {-alo} {tlo-tedge/2} {-alo} {tlo} 0) r=0
vlon   losn   0  pwl(0 0 {tedge/2} {-alo} {tlo/2-tedge/2} {-alo} {tlo/2+tedge/2} {alo} {tlo-tedge/2} {alo} {tlo} 0) r=0
rlop   losp   lop 50
rlon   losn   lon 50

* ============================================================================
* Core into DC sources, TIA on the copy
* ============================================================================
xcouple rfp rfn lop lon inj_en gp gn jp jn qp qn vbg vbj cs iqr vdd 0 ream_couple
xcore   tp tn gp gn jp jn qp qn vbg vbj cs igt 0 ream_core
xbias   vdd 0 igt vbg vbj iqr ion iop icm ibl ivc ream_bias
vtp    tp     0  {vtia}
vtn    tn     0  {vtia}

* Each copy draws out of the TIA input exactly the current that the core
* draws from its source, DC included, so the bleeders see their usual load.
fcp    inp    0  vtp -1
fcn    inn    0  vtn -1
xtia   inp inn ifp ifn ifp ifn cm cm ion iop icm ibl ivc vdd 0 bg bg tr tr ream_tia

cifp   ifp    0  1p
cifn   ifn    0  1p
rif    ifp    ifn 40k

* ============================================================================
* Runs
* ============================================================================
.tran 1p 400n 190n {tmax}

.control
set num_threads=1
save v(ifp) v(ifn)

run
wrdata twotone_0.txt v(ifp) v(ifn)

alterparam phase = 180
reset
run
wrdata twotone_180.txt v(ifp) v(ifn)
.endc
.end
