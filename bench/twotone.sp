REAM two-tone IIP3 with tone phases turned over
* ----------------------------------------------------------------------------
* twotone.sp  two-tone third-order intercept
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd    = 1.8
.param inj    = 1
.param flo    = 2.4g
.param f1     = {flo + 10meg}
.param f2     = {flo + 15meg}
.param ptone  = -27
.param atone  = {sqrt(0.8*pow(10,ptone/10))/2}
.param phase  = 0
.param phase2 = 0
.param phases = 2
.param alo    = 0.3
.param tedge  = 25p
.param tlo    = {1/flo}
.param tmax   = 2p
.param reltol = 1e-5
.param window = 400n
.param tstop  = 600n
.param tsave  = {tstop-window-10n}

* signoff sim finds a parameter for --at only in an expression without
* spaces, so atone is written without them and ptone can be swept.

* The control block gets the tolerance, so a record can halve it, and the
* run scheme, which it writes for meas/twotone.py.
.csparam rtol   = {reltol}
.csparam runs   = {phases}
.csparam wstart = {tstop-window}
.csparam wstop  = {tstop}

* ============================================================================
* Sources
* ============================================================================
vdd    vdd    0  {vdd}
vinj   injsrc 0  {inj*vdd}
rinj   injsrc inj_en 1k

* RF, two tones in series on each side of 100 ohm differential
vt1p   rf1p   0    sin(0 {atone} {f1} 0 0 {phase})
vt2p   rfsp   rf1p sin(0 {atone} {f2} 0 0 {phase2})
vt1n   rf1n   0    sin(0 {-atone} {f1} 0 0 {phase})
vt2n   rfsn   rf1n sin(0 {-atone} {f2} 0 0 {phase2})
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
* The window is the last 400 ns, two periods of the 5 MHz product, read
* through a triangle (meas/twotone.py). The quad gate bias and the TIA input
* level still settle in it, and a triangle lets the gain's drift leak into
* the products only through its curvature. A 200 ns window is read plainly.
.tran 1p {tstop} {tsave} {tmax}

.control
set num_threads=1
option reltol=$&rtol
save v(ifp) v(ifn)
echo "phases $&runs start $&wstart stop $&wstop" > twotone_scheme.txt

* tone 1 at 0 and 180 degrees
run
wrdata twotone_0.txt v(ifp) v(ifn)
alterparam phase = 180
reset
run
wrdata twotone_180.txt v(ifp) v(ifn)

* tone 2 turned over as well
if $&runs = 4
  alterparam phase2 = 180
  reset
  run
  wrdata twotone_180_180.txt v(ifp) v(ifn)
  alterparam phase = 0
  reset
  run
  wrdata twotone_0_180.txt v(ifp) v(ifn)
end
.endc
.end
