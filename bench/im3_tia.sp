REAM TIA two-tone IIP3 with a linear current drive
* ----------------------------------------------------------------------------
* im3_tia.sp  TIA alone, two-tone and input impedance
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
* gconv is the IF current per side at the TIA inputs per volt of differential
* RF source EMF, both as amplitudes. tools/im3_split.py sets it from the
* core-alone run of the same mode. The default is that run's normal-mode
* figure at tt (1.076 mS).
.param vdd   = 1.8
.param inj   = 1
.param gconv = 1.076m
.param f1    = 10meg
.param f2    = 15meg
.param ptone = -27
.param vemf  = {sqrt(0.8*pow(10, ptone/10))}
.param itone = {gconv*vemf}
.param phase = 0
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
itone1 tn tp sin(0 {itone} {f1} 0 0 {phase})
itone2 tn tp sin(0 {itone} {f2})
izin   tn tp dc 0 ac 1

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
* Output starts at 190 ns so that the 200 to 400 ns window is covered.
.tran 1p 400n 190n {tmax}

.control
set num_threads=1
save v(ifp) v(ifn) v(tp) v(tn)

* closed-loop input impedance per side, half the differential one
ac lin 1 20meg 20meg
let zin = (v(tp) - v(tn))/2
wrdata zin.txt zin

run
wrdata twotone_0.txt v(ifp) v(ifn)
let swing = (v(tp) - v(tn))/2
wrdata tia_swing.txt swing

* tone 1 turned over, for the phase pair
alterparam phase = 180
reset
run
wrdata twotone_180.txt v(ifp) v(ifn)
.endc
.end
