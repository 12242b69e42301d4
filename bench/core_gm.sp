REAM core conversion transconductance at 10 MHz IF
* ----------------------------------------------------------------------------
* core_gm.sp  conversion transconductance of ream_core
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream_core.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd   = 1.8
.param vq    = 1.298
.param vtia  = 0.954
.param flo   = 2.4g
.param fif   = 10meg
.param frf   = {flo + fif}
.param prf   = -40
.param arf   = {sqrt(0.8*pow(10, prf/10))/2}
.param alo   = 0.3
.param tedge = 25p
.param tlo   = {1/flo}
.param tmax  = 2p

* ============================================================================
* Sources
* ============================================================================
vdd    vdd    0    {vdd}

* bias currents as ream_bias delivers them
iigt   vdd    igt  20u
ivbg   vdd    vbg  80u
ivbj   vdd    vbj  19.1u

* RF, 100 ohm differential, coupled to gates biased from VBG
vrfp   rfsp   0    sin(0 {arf} {frf})
vrfn   rfsn   0    sin(0 {-arf} {frf})
rrfp   rfsp   rfp  50
rrfn   rfsn   rfn  50
ccgp   rfp    gp   2p
ccgn   rfn    gn   2p
rbgp   vbg    gp   12k
rbgn   vbg    gn   12k

* injection gates, bias only
rbjp   vbj    jp   25k
rbjn   vbj    jn   25k

* LO on the quad gate bias, square wave starting at its midpoint
vlop   losp   0    pwl(0 {vq} {tedge/2} {vq+alo} {tlo/2-tedge/2} {vq+alo} {tlo/2+tedge/2} {vq-alo} {tlo-tedge/2} {vq-alo} {tlo} {vq}) r=0
vlon   losn   0    pwl(0 {vq} {tedge/2} {vq-alo} {tlo/2-tedge/2} {vq-alo} {tlo/2+tedge/2} {vq+alo} {tlo-tedge/2} {vq+alo} {tlo} {vq}) r=0
rlop   losp   qp   50
rlon   losn   qn   50

* outputs held at the TIA input level
vop    op     0    {vtia}
von    on     0    {vtia}

* ============================================================================
* Core
* ============================================================================
xdut   op on gp gn jp jn qp qn vbg vbj cs igt 0 ream_core

* ============================================================================
* Run
* ============================================================================
* Output starts at 190 ns so that the 200 to 300 ns window is covered.
.tran 1p 300n 190n {tmax}

.control
set num_threads=1
save v(gp) v(gn) i(vop) i(von)
run
let gates = v(gp) - v(gn)
let output = i(vop) - i(von)
let common = i(vop) + i(von)
wrdata core_gm.txt gates output common
.endc
.end
