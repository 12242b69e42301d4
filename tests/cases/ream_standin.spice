* ----------------------------------------------------------------------------
* ream_standin.spice  behavioural REAM with known gain, IIP3 and coupling
* ----------------------------------------------------------------------------
* ngspice takes x^n of a negative x as |x|^n, so powers are written as products.
* Known answers (standin.py beside this file computes them from these values):
*   voltage gain  gm*rf*(2/pi)*sinc(pi*2.4G*25p), pin to output, normal mode
*   test mode     gain times test_gain, cubic term cubic_test
*   IIP3          sqrt(4/(3|cubic|)) at the pins, 0.8 of the source EMF
*   supply        coupling*v(VDD) added to the differential output
*   power         VDD times idd_normal or idd_test
.subckt ream RFP RFN LOP LON IFP IFN INJ_EN VDD VSS
+ params: gm=3.5m rf=2.5k cf=50f test_gain=0.95 cubic_normal=-0.25 cubic_test=-1.3
+ beat=5m square=2m coupling=17.5m idd_normal=3.2m idd_test=3.0m vcm=0.95

* input and mode
rinp RFP VSS 200
rinn RFN VSS 200
rinj INJ_EN VSS 1meg
bmode mode VSS V = v(INJ_EN) > 0.5*v(VDD) ? 1 : 0
rmode mode VSS 1meg

* transconductor, commutated by the LO, into a pole
bmix VSS mix I = gm*(1 - (1 - test_gain)*(1 - v(mode)))
+ * ((v(RFP,RFN) + (cubic_test + (cubic_normal - cubic_test)*v(mode))*v(RFP,RFN)*v(RFP,RFN)*v(RFP,RFN)) * v(LOP,LON)/0.6
+ + beat*v(RFP,RFN)*v(RFP,RFN))
rmix mix VSS {rf}
cmix mix VSS {cf}

* output with even order and supply coupling
bout diff VSS V = v(mix) + square*v(mix)*v(mix) + coupling*v(VDD)
rout diff VSS 1meg
bifp IFP VSS V = vcm + 0.5*v(diff)
bifn IFN VSS V = vcm - 0.5*v(diff)

* TIA input level
btp TP VSS V = 0.5*v(VDD) + 10m
btn TN VSS V = 0.5*v(VDD) - 10m
rtp TP VSS 1meg
rtn TN VSS 1meg

* VCM replica level
bivc IVC VSS V = vcm - 20m
rivc IVC VSS 1meg

* supply current
bidd VDD VSS I = idd_test + (idd_normal - idd_test)*v(mode)
.ends ream
