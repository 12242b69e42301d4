REAM core alone into DC sources, two-tone with the phase pair
* ----------------------------------------------------------------------------
* im3_core.sp  core IM3 into DC sources at the TIA input level
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream_core.spice
.include ../ip/ream_couple.spice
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
* Core, couplings and bias
* ============================================================================
xcouple rfp rfn lop lon inj_en gp gn jp jn qp qn vbg vbj cs iqr vdd 0 ream_couple
xcore   tp tn gp gn jp jn qp qn vbg vbj cs igt 0 ream_core
xbias   vdd 0 igt vbg vbj iqr ion iop icm ibl ivc ream_bias

* quad outputs held at the TIA input level
vtp    tp     0  {vtia}
vtn    tn     0  {vtia}

* The TIA's bias outputs go into mid-rail sources. Each output is its own
* mirror device, so its level does not reach the core's bias.
vion   ion    0  0.9
viop   iop    0  0.9
vicm   icm    0  0.9
vibl   ibl    0  0.9
vivc   ivc    0  0.9

* ============================================================================
* Runs
* ============================================================================
.tran 1p 400n 190n {tmax}

.control
set num_threads=1
save i(vtp) i(vtn)

run
wrdata twotone_0.txt i(vtp) i(vtn)

alterparam phase = 180
reset
run
wrdata twotone_180.txt i(vtp) i(vtn)
.endc
.end
