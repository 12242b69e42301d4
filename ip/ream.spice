* -----------------------------------------------------------------------------
* ream.spice  REAM mixer top level
* -----------------------------------------------------------------------------
.include ream_core.spice
.include ream_couple.spice
.include ream_tia.spice
.include ream_bias.spice

.subckt ream RFP RFN LOP LON IFP IFN INJ_EN VDD VSS
xcouple RFP RFN LOP LON INJ_EN GP GN JP JN QP QN VBG VBJ CS IQR VDD VSS ream_couple
xcore   TP TN GP GN JP JN QP QN VBG VBJ CS IGT VSS ream_core
xtia    TP TN IFP IFN IFP IFN CM CM ION IOP ICM IBL IVC VDD VSS BG BG TR TR ream_tia
xbias   VDD VSS IGT VBG VBJ IQR ION IOP ICM IBL IVC ream_bias
.ends ream
