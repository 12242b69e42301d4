REAM TIA loop gains by Tian's method
* -----------------------------------------------------------------------------
* loops.sp  TIA differential and CMFB loop gains
* -----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd = 1.8

* ============================================================================
* Supplies and static inputs
* ============================================================================
VDD   VDD    0 {vdd}
VSS   VSS    0 0
RINJ  VDD    INJ_EN 1k

* rf sources at rest
VRFP  RFS_P  0 0
VRFN  RFS_N  0 0
RRFP  RFS_P  RFP 50
RRFN  RFS_N  RFN 50

* lo held in one state
* The LO input is AC-coupled, so at DC and in AC every quad device sits at the
* replica gate level whatever these sources hold.
VLOP  LOS_P  0 0.3
VLON  LOS_N  0 -0.3
RLOP  LOS_P  LOP 50
RLON  LOS_N  LON 50

* ============================================================================
* Mixer with the TIA loops broken
* ============================================================================
xcouple RFP RFN LOP LON INJ_EN GP GN JP JN QP QN VBG VBJ CS IQR VDD VSS ream_couple
xcore   TP TN GP GN JP JN QP QN VBG VBJ CS IGT VSS ream_core
xtia    TP TN OP ON IFP IFN CMO CMI ION IOP ICM IBL IVC VDD VSS ream_tia
xbias   VDD VSS IGT VBG VBJ IQR ION IOP ICM IBL IVC ream_bias

* output load
CLP   IFP 0 1p
CLN   IFN 0 1p
RL    IFP IFN 40k

* differential probe
VPRP  IFP OP  dc 0 ac 0
VPRN  ON  IFN dc 0 ac 0
IPRP  0   IFP dc 0 ac 0
IPRN  IFN 0   dc 0 ac 0

* common-mode probe
VPRC  CMI CMO dc 0 ac 0
IPRC  0   CMI dc 0 ac 0

* ============================================================================
* Analyses
* ============================================================================
.control
set num_threads=1
op
print v(op) v(on) v(cmo) v(tp) v(tn)

* differential, voltage then current
alter @vprp[acmag] = 0.5
alter @vprn[acmag] = 0.5
ac dec 40 1k 10g
wrdata diff_voltage.txt v(op) v(on) v(ifp) v(ifn) i(vprp) i(vprn)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 0.5
alter @iprn[acmag] = 0.5
ac dec 40 1k 10g
wrdata diff_current.txt v(op) v(on) v(ifp) v(ifn) i(vprp) i(vprn)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

* common mode, voltage then current
alter @vprc[acmag] = 1
ac dec 40 1k 10g
wrdata cmfb_voltage.txt v(cmo) v(cmi) i(vprc)
alter @vprc[acmag] = 0
alter @iprc[acmag] = 1
ac dec 40 1k 10g
wrdata cmfb_current.txt v(cmo) v(cmi) i(vprc)
.endc
.end
