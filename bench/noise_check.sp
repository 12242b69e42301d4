REAM hand check of the noise bench's source term
* ----------------------------------------------------------------------------
* noise_check.sp  RF transconductance and transimpedance of the noise deck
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
.temp 27

* ============================================================================
* Runs
* ============================================================================
* The noise bench's source term is 2 (2/pi)^2 (Gm Rt)^2 4kT 100 ohm, with Gm
* the differential quad current per volt of differential source EMF at
* f_LO + 10 MHz and Rt the transimpedance per side at 10 MHz. Both come
* from the same circuit here, by AC runs.
.control
set num_threads=1
op
let gm1 = @m.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[gm]
print gm1

alter @itia[acmag] = 0
ac lin 1 2.41g 2.41g
let gate_share = mag(v(gp) - v(gn)) / mag(v(rfsp) - v(rfsn))
let gm_rf = mag(i(vquadp) - i(vquadn)) / mag(v(rfsp) - v(rfsn))
print gate_share gm_rf

alter @itia[acmag] = 1
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0
ac lin 1 10meg 10meg
let transimpedance = mag(v(ifp) - v(ifn)) / 2
print transimpedance
.endc
.end
