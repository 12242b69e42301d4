REAM model block runs: quad two-tone on a linear pair
* ----------------------------------------------------------------------------
* model_quad.sp  quad conversion and IM3 on a linear pair
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice
.include ../ip/ream_quad.spice

* ============================================================================
* Settings
* ============================================================================
* The levels, the pair's current and gm and the TIA's input resistance come
* from the model's operating point and DC sweeps at the same corner.
.param vdd   = 1.8
.param inj   = 1
.param vtia  = 0.954
.param vcs   = 0.278
.param vbg   = 1.316
.param vbj   = 0.742
.param viqr  = 1.3
.param idc   = 0.673m
.param gm1   = 3.49m
.param rin   = 51
.param flo   = 2.4g
.param fif   = 10meg
.param f1    = {flo + fif}
.param f2    = {flo + fif + 5meg}
.param ptone = -27
.param atone = {sqrt(0.8*pow(10, ptone/10))/2}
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

vt1p   rf1p   0    sin(0 {atone} {f1})
vt2p   rfsp   rf1p sin(0 {atone} {f2})
vt1n   rf1n   0    sin(0 {-atone} {f1})
vt2n   rfsn   rf1n sin(0 {-atone} {f2})
rrfp   rfsp   rfp 50
rrfn   rfsn   rfn 50

vlop   losp   0  pwl(0 0 {tedge/2} {alo} {tlo/2-tedge/2} {alo} {tlo/2+tedge/2} {-alo} {tlo-tedge/2} {-alo} {tlo} 0) r=0
vlon   losn   0  pwl(0 0 {tedge/2} {-alo} {tlo/2-tedge/2} {-alo} {tlo/2+tedge/2} {alo} {tlo-tedge/2} {alo} {tlo} 0) r=0
rlop   losp   lop 50
rlon   losn   lon 50

* ============================================================================
* Quad on a linear pair
* ============================================================================
* The pair is its DC current and a linear transconductance from the coupled
* gates, and the bias nodes are held at their operating-point levels, so the
* run carries the quad's own distortion alone. A drawn core is flat, so the
* quad here is its schematic.
xcouple rfp rfn lop lon inj_en gp gn jp jn qp qn vbg vbj cs iqr vdd 0 ream_couple
xquad   dp dn qp qn op on 0 ream_quad
idp    dp     0  {idc}
idn    dn     0  {idc}
gdp    dp     0  gp gn {gm1/2}
gdn    dn     0  gn gp {gm1/2}
cdp    dp     0  20f
cdn    dn     0  20f
vbgs   vbg    0  {vbg}
vbjs   vbj    0  {vbj}
viqr   iqr    0  {viqr}
vcss   cs     0  {vcs}

* quad outputs into the TIA input level behind its input resistance
rop    op     tp {rin}
ron    on     tn {rin}
vtp    tp     0  {vtia}
vtn    tn     0  {vtia}

* ============================================================================
* Runs
* ============================================================================
* The 100 to 300 ns window, after the couplings settle, holds one period of
* the 5 MHz beat. Output starts at 90 ns so that the window is covered.
.tran 1p 300n 90n {tmax}

.control
set num_threads=1
save i(vtp) i(vtn)
run
let iout = i(vtn) - i(vtp)
wrdata model_quad.txt iout
.endc
.end
