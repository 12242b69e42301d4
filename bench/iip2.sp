REAM two-tone IIP2 with both tones turned over and a common-mode probe current
* ----------------------------------------------------------------------------
* iip2.sp  two-tone second-order intercept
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
.param fbeat  = 5meg
.param ptone  = -27
.param atone  = {sqrt(0.8*pow(10,ptone/10))/2}
.param icm    = 5u
.param probe  = 0
.param phase  = 0
.param phase2 = 0
.param alo    = 0.3
.param tedge  = 25p
.param tlo    = {1/flo}
.param tmax   = 5p
.param reltol = 1e-5
.param window = 200n
.param tstop  = 400n
.param tsave  = {tstop-window-10n}

* signoff sim finds a parameter for --at only in an expression without
* spaces, so atone is written without them and ptone can be swept.

* The control block writes the mode, the level, the probe current and the
* window for meas/iip2.py. A probe current of 0 leaves the probe runs out.
.csparam rtol    = {reltol}
.csparam mode    = {inj}
.csparam level   = {ptone}
.csparam current = {icm}
.csparam wstart  = {tstop-window}
.csparam wstop   = {tstop}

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

* Common-mode probe current, the same into both TIA inputs
* It runs only in two more runs, copies of the first two with the probe
* turned over with tone 1. Their difference from the first two holds the
* probe alone, since the chain's drift cancels and so does the probe's
* mixing with tone 1, which lands on 5 MHz even without mismatch.
icmp   0      xdut.tp  sin(0 {probe*icm} {fbeat})
icmn   0      xdut.tn  sin(0 {probe*icm} {fbeat})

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
* The beat is read in a rectangle from 200 to 400 ns. Four phases keep the
* drift of tone 1 out of it, which the tone 1 pair alone lets in. The step
* limit is 5 ps, against the IIP3 bench's 2 ps, to hold the record's CPU.
.tran 1p {tstop} {tsave} {tmax}

.control
set num_threads=1
option reltol=$&rtol
save v(ifp) v(ifn) v(xdut.tp) v(xdut.tn)
echo "inj $&mode ptone $&level icm $&current start $&wstart stop $&wstop" > iip2_scheme.txt

* tone 1 and tone 2 each at 0 and 180 degrees
run
wrdata iip2_0_0.txt v(ifp) v(ifn) v(xdut.tp) v(xdut.tn)
alterparam phase = 180
reset
run
wrdata iip2_180_0.txt v(ifp) v(ifn) v(xdut.tp) v(xdut.tn)
alterparam phase2 = 180
reset
run
wrdata iip2_180_180.txt v(ifp) v(ifn) v(xdut.tp) v(xdut.tn)
alterparam phase = 0
reset
run
wrdata iip2_0_180.txt v(ifp) v(ifn) v(xdut.tp) v(xdut.tn)

* first two runs again with the probe current
if $&current > 0
  alterparam phase2 = 0
  alterparam probe = 1
  reset
  run
  wrdata iip2_probe_0.txt v(ifp) v(ifn) v(xdut.tp) v(xdut.tn)
  alterparam phase = 180
  alterparam probe = -1
  reset
  run
  wrdata iip2_probe_180.txt v(ifp) v(ifn) v(xdut.tp) v(xdut.tn)
end
.endc
.end
