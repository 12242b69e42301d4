* -----------------------------------------------------------------------------
* ream_core.spice  transconductor and quad, the drawn core
* -----------------------------------------------------------------------------
.include ream_gm.spice
.include ream_quad.spice

.subckt ream_core OP ON GP GN JP JN QP QN VBG VBJ CS IGT VSS
xgm   DP DN GP GN JP JN VBG VBJ CS IGT VSS ream_gm
xquad DP DN QP QN OP ON VSS ream_quad

.ends ream_core
