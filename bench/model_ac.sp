REAM model block runs: operating point, AC transfers and noise, quad held
* ----------------------------------------------------------------------------
* model_ac.sp  operating point, AC transfers and noise
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd  = 1.8
.param inj  = 1
.param hold = 0.3
.param ars  = 0
.param ach  = 0
.param adr  = 0
.param atia = 0
.param acm  = 0
.param flo  = 2.4g
.param fif  = 10meg

* analysis frequencies handed to the control block: the products and tones
* at the IF, the RF tone, the beat and the sum frequency
.csparam f_im_low  = {fif - 5meg}
.csparam f_im_high = {fif + 10meg}
.csparam f_tone    = {fif}
.csparam f_rf      = {flo + fif}
.csparam f_sum     = {2*(flo + fif)}
.csparam f_beat    = 5meg

* KLU gives wrong .noise results.
.options sparse

* ============================================================================
* Sources
* ============================================================================
vdd    vdd    0  {vdd}
vinj   injsrc 0  {inj*vdd}
rinj   injsrc inj_en 1k

* RF, 1 V differential EMF behind 100 ohm
vrfp   rfsp   0  dc 0 ac {ars/2}
vrfn   rfsn   0  dc 0 ac {-ars/2}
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

* quad output currents, read as voltages for .noise
vquadp  tp qop 0
vquadn  tn qon 0
hquadp  quadp 0 vquadp 1
hquadn  quadn 0 vquadn 1

* Test currents, open at DC. ichp and ichn take current from the drain side
* into CS as the pair's channels do; idr draws it out of CS as M7/M8 do.
* itia drives the TIA inputs differentially, icmp and icmn in common mode.
ichp    tp    cs dc 0 ac {ach}
ichn    tn    cs dc 0 ac {ach}
idr     cs    0  dc 0 ac {adr}
itia    tn    tp dc 0 ac {atia}
icmp    0     tp dc 0 ac {acm}
icmn    0     tn dc 0 ac {acm}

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

* operating point
op
let quad_p = i(vquadp)
let quad_n = i(vquadn)
let v_tp = v(tp)
let v_tn = v(tn)
let v_cs = v(cs)
let v_gp = v(gp)
let v_jp = v(jp)
let v_iqr = v(iqr)
let v_igt = v(igt)
let v_vbg = v(vbg)
let v_vbj = v(vbj)
let v_bg = v(bg)
let v_tr = v(tr)
let v_out = v(ifp) - v(ifn)
wrdata model_op.txt quad_p quad_n v_tp v_tn v_cs v_gp v_jp v_iqr v_igt v_vbg v_vbj v_bg v_tr v_out
wrdata noise_op.txt quad_p quad_n

* noise, Gm stage at the RF tone and TIA at the IF
alterparam ars = 1
reset
noise v(quadp, quadn) vrfp lin 1 $&f_rf $&f_rf 1
wrdata noise_rf.txt all
alterparam ars = 0
alterparam atia = 1
reset
noise v(ifp, ifn) itia lin 1 $&f_tone $&f_tone 1
wrdata noise_if.txt all
destroy all

* TIA transimpedance and input impedance
ac lin 4 $&f_im_low $&f_im_high
let zt = v(ifp) - v(ifn)
let zin = (v(tp) - v(tn))/2
wrdata model_tia_ac.txt zt zin
destroy all
ac lin 1 1k 1k
let zt = v(ifp) - v(ifn)
wrdata model_tia_dc.txt zt
destroy all
ac lin 1 $&f_rf $&f_rf
let zin = (v(tp) - v(tn))/2
wrdata model_tia_rf.txt zin
destroy all
alterparam atia = 0

* TIA input impedance per side in common mode at the beat
alterparam acm = 1
reset
ac lin 1 $&f_beat $&f_beat
let zcm = (v(tp) + v(tn))/2
wrdata model_tia_cm.txt zcm
destroy all
alterparam acm = 0

* RF transfers in both modes
alterparam ars = 1
reset
ac lin 1 $&f_rf $&f_rf
let gate = v(gp) - v(gn)
let drive = v(jp) - v(jn)
let iquad = i(vquadp) - i(vquadn)
let pin = v(rfp) - v(rfn)
wrdata model_rf_normal.txt gate drive iquad pin
destroy all
alterparam inj = 0
reset
ac lin 1 $&f_rf $&f_rf
let gate = v(gp) - v(gn)
let drive = v(jp) - v(jn)
let iquad = i(vquadp) - i(vquadn)
let pin = v(rfp) - v(rfn)
wrdata model_rf_test.txt gate drive iquad pin
destroy all
alterparam ars = 0

* transimpedances to CS at f2 - f1 and 2 f1, both modes
alterparam inj = 1
alterparam ach = 1
reset
ac lin 1 5meg 5meg
let source = v(cs)
let drain = (v(tp) + v(tn))/2
wrdata model_ch_normal_low.txt source drain
destroy all
ac lin 1 $&f_sum $&f_sum
let source = v(cs)
let drain = (v(tp) + v(tn))/2
wrdata model_ch_normal_high.txt source drain
destroy all
alterparam ach = 0
alterparam adr = 1
reset
ac lin 1 5meg 5meg
let source = v(cs)
let drain = (v(tp) + v(tn))/2
wrdata model_dr_normal_low.txt source drain
destroy all
ac lin 1 $&f_sum $&f_sum
let source = v(cs)
let drain = (v(tp) + v(tn))/2
wrdata model_dr_normal_high.txt source drain
destroy all
alterparam inj = 0
reset
ac lin 1 5meg 5meg
let source = v(cs)
let drain = (v(tp) + v(tn))/2
wrdata model_dr_test_low.txt source drain
destroy all
ac lin 1 $&f_sum $&f_sum
let source = v(cs)
let drain = (v(tp) + v(tn))/2
wrdata model_dr_test_high.txt source drain
destroy all
alterparam adr = 0
alterparam ach = 1
reset
ac lin 1 5meg 5meg
let source = v(cs)
let drain = (v(tp) + v(tn))/2
wrdata model_ch_test_low.txt source drain
destroy all
ac lin 1 $&f_sum $&f_sum
let source = v(cs)
let drain = (v(tp) + v(tn))/2
wrdata model_ch_test_high.txt source drain
.endc
.end
