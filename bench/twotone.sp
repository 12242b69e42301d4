REAM two-tone IIP3 with the phase pair
* ----------------------------------------------------------------------------
* twotone.sp  two-tone third-order intercept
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

* The tolerance is handed to the control block, so a record can halve it.
.csparam rtol = {reltol}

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
xdut   rfp rfn lop lon ifp ifn inj_en vdd 0 ream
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
