REAM quad alone on a linear transconductor, two-tone with the phase pair
* ----------------------------------------------------------------------------
* im3_quad.sp  quad IM3 with an ideal RF pair, into DC sources
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream_quad.spice
.include ../ip/ream_couple.spice
.include ../ip/ream_bias.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd   = 1.8
.param inj   = 1
.param vtia  = 1.112
.param vcs   = 0.245
.param idc   = 0.67m
.param gm1   = 3.47m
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
* Quad on a linear pair, couplings and bias
* ============================================================================
* The RF pair is replaced by its DC current and a linear transconductance,
* both taken from the mixer's operating point. CS is held where the pair
* puts it, because the quad gate replica is stacked on it.
xcouple rfp rfn lop lon inj_en gp gn jp jn qp qn vbg vbj cs iqr vdd 0 ream_couple
xquad   dp dn qp qn tp tn 0 ream_quad
xbias   vdd 0 igt vbg vbj iqr ion iop icm ibl ivc ream_bias
idp    dp     0  {idc}
idn    dn     0  {idc}
gdp    dp     0  gp gn {gm1/2}
gdn    dn     0  gn gp {gm1/2}
vcs    cs     0  {vcs}
cdp    dp     0  20f
cdn    dn     0  20f
vigt   igt    0  0.7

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
