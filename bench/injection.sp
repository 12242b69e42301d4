REAM two-tone IIP3 against the injection bias current
* ----------------------------------------------------------------------------
* injection.sp  two-tone IIP3 with IB_INJ scaled
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd   = 1.8
.param inj   = 1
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
.param reltol = 1e-5
.param ibscale = 1
* I78 over IB_INJ at tt, MT over XMTD
.param i78ratio = 10
.param mtratio  = 68

* The tolerance is handed to the control block, so a record can halve it.
.csparam rtol = {reltol}
.csparam scale = {ibscale}

* ============================================================================
* Sources
* ============================================================================
vdd    vdd    0  {vdd}
vinj   injsrc 0  {inj*vdd}
rinj   injsrc inj_en 1k

* RF, two tones in series on each side of 100 ohm differential
vt1p   rf1p   0    sin(0 {atone} {f1} 0 0 {phase})
vt2p   rfsp   rf1p sin(0 {atone} {f2})
vt1n   rf1n   0    sin(0 {-atone} {f1} 0 0 {phase})
vt2n   rfsn   rf1n sin(0 {-atone} {f2})
rrfp   rfsp   rfp 50
rrfn   rfsn   rfn 50

* LO, square wave starting at its midpoint
vlop   losp   0  pwl(0 0 {tedge/2} {alo} {tlo/2-tedge/2} {alo} {tlo/2+tedge/2} {-alo} {tlo-tedge/2} {-alo} {tlo} 0) r=0
vlon   losn   0  pwl(0 0 {tedge/2} {-alo} {tlo/2-tedge/2} {-alo} {tlo/2+tedge/2} {alo} {tlo-tedge/2} {alo} {tlo} 0) r=0
rlop   losp   lop 50
rlon   losn   lon 50

* ============================================================================
* Mixer and IF load
* ============================================================================
* The blocks are placed one by one, as in ip/ream.spice, so that a bench
* current-controlled source can scale the bias block's IB_INJ output. It adds
* (ibscale - 1) times the sensed current at VBJ, so the injection reference
* keeps its own impedance and follows the corner as the bias block does.
* M7 and M8 draw their current out of CS beside MT, so a second source takes
* the same change, over MT's mirror ratio, out of MT's reference at IGT. The
* RF pair's current then stays put while the injection moves.
xcouple rfp rfn lop lon inj_en gp gn jp jn qp qn vbg vbj cs iqr vdd 0 ream_couple
xcore   tp tn gp gn jp jn qp qn vbg vbj cs igt 0 ream_core
xtia    tp tn ifp ifn ifp ifn cm cm ion iop icm ibl ivc vdd 0 bg bg tr tr ream_tia
xbias   vdd 0 igt vbg igi iqr ion iop icm ibl ivc ream_bias
vsense  igi    vbj 0
fscale  vdd    vbj vsense {ibscale - 1}
fhold   igt    0   vsense {(ibscale - 1)*i78ratio/mtratio}
cifp   ifp    0  1p
cifn   ifn    0  1p
rif    ifp    ifn 40k

* ============================================================================
* Runs
* ============================================================================
* Output starts at 190 ns so that the 200 to 400 ns window is covered.
.tran 1p 400n 190n {tmax}

.control
set num_threads=1
option reltol=$&rtol

* injection reference current of this run
op
let ib_inj_ua = 1e6 * i(vsense) * $&scale
print ib_inj_ua

save v(ifp) v(ifn)

run
wrdata twotone_0.txt v(ifp) v(ifn)

* tone 1 turned over, for the phase pair
alterparam phase = 180
reset
run
wrdata twotone_180.txt v(ifp) v(ifn)
.endc
.end
