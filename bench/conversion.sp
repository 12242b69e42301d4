REAM conversion gain and power, injection on and off
* ----------------------------------------------------------------------------
* conversion.sp  conversion gain and supply power
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd   = 1.8
.param inj   = 1
.param flo   = 2.4g
.param fif   = 10meg
.param frf   = {flo + fif}
.param prf   = -40
.param arf   = {sqrt(0.8*pow(10, prf/10))/2}
.param alo   = 0.3
.param tedge = 25p
.param tlo   = {1/flo}
* A 4 ps step limit gives the gain and power of a 2 ps limit within
* 0.001 dB and 0.03 % at tt and ff_hot, in half the time.
.param tmax  = 4p

* ============================================================================
* Sources
* ============================================================================
vdd    vdd    0  {vdd}
vinj   injsrc 0  {inj*vdd}
rinj   injsrc inj_en 1k

* RF, 100 ohm differential
vrfp   rfsp   0  sin(0 {arf} {frf})
vrfn   rfsn   0  sin(0 {-arf} {frf})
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
* Output starts at 190 ns so that the 200 to 300 ns window is covered.
.tran 1p 300n 190n {tmax}

.control
set num_threads=1
save v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) i(vdd)

run
let rfin = v(rfp) - v(rfn)
let ifout = v(ifp) - v(ifn)
let supply = v(vdd)
let current = -i(vdd)
wrdata conversion_normal.txt rfin ifout supply current

alterparam inj = 0
reset
run
let rfin = v(rfp) - v(rfn)
let ifout = v(ifp) - v(ifn)
let supply = v(vdd)
let current = -i(vdd)
wrdata conversion_test.txt rfin ifout supply current
.endc
.end
