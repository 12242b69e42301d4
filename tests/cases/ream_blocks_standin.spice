* ----------------------------------------------------------------------------
* ream_blocks_standin.spice  linear REAM blocks with known noise
* ----------------------------------------------------------------------------
* Known answers (standin.py beside this file computes them from these values):
*   differential current into the TIA  gm*v(GP,GN), from the RF pins
*   Gm stage noise                     gn^2 * 4kT * rnoise, as that current
*   transimpedance                     rf, noise 4kT*rf from each feedback resistor
*   quad DC current                    2*ibias, through the held quad

.subckt ream_couple RFP RFN LOP LON INJ_EN GP GN JP JN QP QN VBG VBJ CS IQR VDD VSS
vgp RFP GP 0
vgn RFN GN 0
rjp JP VSS 1meg
rjn JN VSS 1meg
rqp QP VSS 10k
rqn QN VSS 10k
vqb QB VSS 1.5
rqbp QB QP 10k
rqbn QB QN 10k
rvbg VBG VSS 1meg
rvbj VBJ VSS 1meg
riqr IQR VSS 1meg
rinj INJ_EN VSS 1meg
rlop LOP VSS 1meg
rlon LON VSS 1meg
.ends ream_couple

.subckt standin_gm DP DN GP GN JP JN VBG VBJ CS IGT VSS params: gm=3.5m gn=2m rnoise=1k ibias=0.5m
gp DP VSS GP GN {-gm/2}
gn DN VSS GP GN {gm/2}
rnoise nz VSS {rnoise}
gnp DP VSS nz VSS {-gn/2}
gnn DN VSS nz VSS {gn/2}
ip DP VSS {ibias}
in DN VSS {ibias}
rigt IGT VSS 1meg
rcs CS VSS 1meg
.ends standin_gm

.subckt standin_quad DP DN QP QN OP ON VSS
* held with QP high: DP to OP, DN to ON
vp OP DP 0
vn ON DN 0
.ends standin_quad

.subckt ream_core OP ON GP GN JP JN QP QN VBG VBJ CS IGT VSS
xgm DP DN GP GN JP JN VBG VBJ CS IGT VSS standin_gm
xquad DP DN QP QN OP ON VSS standin_quad
.ends ream_core

.subckt ream_tia INP INN OP ON FP FN CMO CMI ION IOP ICM IBL IVC VDD VSS BGO BGI TRO TRI params: rf=2.5k ibias=0.5m gain=1e5
* bleeders feed the quad current, so the outputs sit at the reference
ibp VDD INP {ibias}
ibn VDD INN {ibias}
vref ref VSS 0.95
eop OP ref ref INP {gain}
eon ON ref ref INN {gain}
rfp INP FP {rf}
rfn INN FN {rf}
rcm CMO VSS 1meg
rcmi CMI VSS 1meg
rion ION VSS 1meg
riop IOP VSS 1meg
ricm ICM VSS 1meg
ribl IBL VSS 1meg
rivc IVC VSS 1meg
rbgo BGO VSS 1meg
rbgi BGI VSS 1meg
rtro TRO VSS 1meg
rtri TRI VSS 1meg
.ends ream_tia

.subckt ream_bias VDD VSS IGT IGG IGI IQR ION IOP ICM IBL IVC
rload VDD VSS 10k
.ends ream_bias
