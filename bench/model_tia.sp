REAM model block runs: TIA two-tone on a linear current drive
* ----------------------------------------------------------------------------
* model_tia.sp  TIA two-tone on a linear current drive
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
* itone is the IF current per side at the TIA inputs for each tone, taken
* from the model's quad run at the same corner.
.param vdd   = 1.8
.param inj   = 1
.param fif   = 10meg
.param f1    = {fif}
.param f2    = {fif + 5meg}
.param itone = 40u
.param hold  = 0.3
.param tmax  = 50p

.options reltol=1e-5

* ============================================================================
* Sources
* ============================================================================
vdd    vdd    0  {vdd}
vinj   injsrc 0  {inj*vdd}
rinj   injsrc inj_en 1k

* RF at rest, 100 ohm differential
vrfp   rfsp   0  0
vrfn   rfsn   0  0
rrfp   rfsp   rfp 50
rrfn   rfsn   rfn 50

* LO ports idle at their source impedance
rlop   lop    0  50
rlon   lon    0  50

* tone currents, into tp and out of tn
itone1 tn tp sin(0 {itone} {f1})
itone2 tn tp sin(0 {itone} {f2})

* ============================================================================
* Mixer, built from its blocks as in ream
* ============================================================================
* The quad gates are held at the coupling network's bias plus and minus hold,
* because a DC level on LOP and LON would not pass the coupling capacitors.
xcouple rfp rfn lop lon inj_en gp gn jp jn qpb qnb vbg vbj cs iqr vdd 0 ream_couple
vholdp  qp qpb {hold}
vholdn  qn qnb {-hold}
xcore   tp tn gp gn jp jn qp qn vbg vbj cs igt 0 ream_core
xtia    tp tn ifp ifn ifp ifn cm cm ion iop icm ibl ivc vdd 0 bg bg tr tr ream_tia
xbias   vdd 0 igt vbg vbj iqr ion iop icm ibl ivc ream_bias

* IF load
cifp    ifp   0  1p
cifn    ifn   0  1p
rif     ifp   ifn 40k

* ============================================================================
* Runs
* ============================================================================
* The 100 to 300 ns window holds one period of the 5 MHz beat. Output
* starts at 90 ns so that the window is covered.
.tran 1p 300n 90n {tmax}

.control
set num_threads=1
save v(ifp) v(ifn)
run
let vout = v(ifp) - v(ifn)
wrdata model_tia.txt vout
.endc
.end
