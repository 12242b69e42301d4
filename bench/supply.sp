REAM rejection of a 1 MHz supply tone
* ----------------------------------------------------------------------------
* supply.sp  supply rejection referred to the RF input
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd     = 1.8
.param inj     = 1
.param asupply = 10m
.param fsupply = 1meg
.param flo     = 2.4g
.param frf     = {flo + 10meg}
.param prf     = -40
.param arf     = {sqrt(0.8*pow(10, prf/10))/2}
.param alo     = 0.3
.param tedge   = 25p
.param tlo     = {1/flo}
* An 8 ps step limit gives the rejection, input level and offset of a 4 ps
* limit within 0.15 dB and 0.1 mV over six samples at tt, in two thirds of
* the time.
.param tmax    = 8p

* ============================================================================
* Sources
* ============================================================================
vdd    vdd    0  dc {vdd} sin({vdd} {asupply} {fsupply})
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
* Run
* ============================================================================
* Output starts at 190 ns so that the 0.2 to 1.2 us window is covered.
.tran 1p 1.2u 190n {tmax}

.control
set num_threads=1
save v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) v(xdut.tp) v(xdut.tn) v(xdut.ivc)
run
let rfin = v(rfp) - v(rfn)
let ifout = v(ifp) - v(ifn)
let supply = v(vdd)
let tia_cm = (v(xdut.tp) + v(xdut.tn))/2
let vcm = v(xdut.ivc)
wrdata supply.txt rfin ifout supply tia_cm vcm
.endc
.end
