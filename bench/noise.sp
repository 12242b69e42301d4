REAM noise figure estimate from two .noise runs with the quad held
* ----------------------------------------------------------------------------
* noise.sp  DSB noise figure estimate
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd  = 1.8
.param inj  = 1
.param hold = 0.3

* KLU gives wrong .noise results.
.options sparse

* ============================================================================
* Sources
* ============================================================================
vdd    vdd    0  {vdd}
vinj   injsrc 0  {inj*vdd}
rinj   injsrc inj_en 1k

* RF, 100 ohm differential
vrfp   rfsp   0  dc 0 ac 1
vrfn   rfsn   0  dc 0 ac -1
rrfp   rfsp   rfp 50
rrfn   rfsn   rfn 50

* LO ports idle at their source impedance
rlop   lop    0  50
rlon   lon    0  50

* ============================================================================
* Mixer, built from its blocks as in ream
* ============================================================================
* The quad gates are held at the coupling network's bias plus and minus hold,
* because a DC level on LOP and LON would not pass the coupling capacitors.
xcouple rfp rfn lop lon inj_en gp gn jp jn qpb qnb vbg vbj cs iqr vdd 0 ream_couple
vholdp  qp qpb {hold}
vholdn  qn qnb {-hold}
xcore   qop qon gp gn jp jn qp qn vbg vbj cs igt 0 ream_core
xtia    tp tn ifp ifn ifp ifn cm cm ion iop icm ibl ivc vdd 0 bg bg tr tr ream_tia
xbias   vdd 0 igt vbg vbj iqr ion iop icm ibl ivc ream_bias

* quad output currents, read as voltages
vquadp  tp qop 0
vquadn  tn qon 0
hquadp  quadp 0 vquadp 1
hquadn  quadn 0 vquadn 1

* TIA test current, open at DC
itia    tn tp dc 0 ac 1

* IF load
cifp    ifp   0  1p
cifn    ifn   0  1p
rif     ifp   ifn 40k

* ============================================================================
* Runs
* ============================================================================
.control
set num_threads=1
set wr_vecnames

op
let quad_p = i(vquadp)
let quad_n = i(vquadn)
wrdata noise_op.txt quad_p quad_n

* Gm stage and couplings at f_LO + 10 MHz, as current into the TIA inputs
noise v(quadp, quadn) vrfp lin 1 2.41g 2.41g 1
wrdata noise_rf.txt all

* TIA at 10 MHz with the quad output impedance at its inputs
noise v(ifp, ifn) itia lin 1 10meg 10meg 1
wrdata noise_if.txt all
.endc
.end
