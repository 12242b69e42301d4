* ----------------------------------------------------------------------------
* iip2_standin.spice  behavioural REAM with known second-order terms
* ----------------------------------------------------------------------------
* Known answers (test_iip2.py computes them from these values), with m the
* IF voltage at node mix and p its beat phasor at f2 - f1:
*   TIA input common mode  cmdc + rcm*(kcm*m*m + probe current)
*   differential output    m + square*m*m + cube*m*m*m + conv*(common mode - cmdc)
*   each side              vcm +- differential/2 + cmout*m*m
.subckt ream RFP RFN LOP LON IFP IFN INJ_EN VDD VSS
+ params: gm=3.5m rf=2.5k cf=0.4p square=-1m kcm=1m rcm=200 cube=-20m conv=2m cmout=0.4m vcm=0.95 cmdc=0.9

* input
rinp RFP VSS 200
rinn RFN VSS 200
rinj INJ_EN VSS 1meg

* transconductor commutated by the LO, into a pole
bmix VSS mix I = gm*v(RFP,RFN)*v(LOP,LON)/0.6
rmix mix VSS {rf}
cmix mix VSS {cf}

* TIA inputs, fed with a common-mode beat current
vref ref VSS {cmdc}
rtp  TP ref {rcm}
rtn  TN ref {rcm}
bbtp VSS TP I = kcm*v(mix)*v(mix)
bbtn VSS TN I = kcm*v(mix)*v(mix)

* outputs
bdiff diff VSS V = v(mix) + square*v(mix)*v(mix) + cube*v(mix)*v(mix)*v(mix) + conv*(0.5*(v(TP) + v(TN)) - cmdc)
rdiff diff VSS 1meg
bifp IFP VSS V = vcm + 0.5*v(diff) + cmout*v(mix)*v(mix)
bifn IFN VSS V = vcm - 0.5*v(diff) + cmout*v(mix)*v(mix)

* supply current
bidd VDD VSS I = 3m
.ends ream
