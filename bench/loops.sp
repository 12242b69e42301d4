REAM TIA loop gains by Tian's method
* -----------------------------------------------------------------------------
* loops.sp  TIA loop gains in both quad states
* -----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd  = 1.8
.param held = 0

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

* lo ports idle at their source impedance
RLOP  LOP    0 50
RLON  LON    0 50

* ============================================================================
* Mixer with the TIA loops broken
* ============================================================================
* The quad gates sit at the coupling network's bias plus and minus hold, since
* a DC level on LOP and LON would not pass the coupling capacitors. held = 0 is
* the LO midpoint, held = 1 holds one switch of each pair on by 0.3 V.
xcouple RFP RFN LOP LON INJ_EN GP GN JP JN QPB QNB VBG VBJ CS IQR VDD VSS ream_couple
VHOLDP QP QPB {0.3*held}
VHOLDN QN QNB {-0.3*held}
xcore   TP TN GP GN JP JN QP QN VBG VBJ CS IGT VSS ream_core
xtia    TP TN OP ON IFP IFN CMO CMI ION IOP ICM IBL IVC VDD VSS BGO BGI TRO TRI ream_tia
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

* output common-mode probe
VPRC  CMI CMO dc 0 ac 0
IPRC  0   CMI dc 0 ac 0

* bleeder reference follower probe
VPRB  BGI BGO dc 0 ac 0
IPRB  0   BGI dc 0 ac 0

* input common-mode probe
VPRT  TRI TRO dc 0 ac 0
IPRT  0   TRI dc 0 ac 0

* differential test current into tp and out of tn, for the input impedance
IZIN  TN  TP  dc 0 ac 0

* ============================================================================
* Analyses
* ============================================================================
.control
set num_threads=1

foreach held 0 1
  set state = mid
  if $held = 1
    set state = held
  end
  alterparam held = $held
  reset
  op
  print v(op) v(on) v(cmo) v(tp) v(tn) v(ivc) v(bgo) v(tro)
  let tail = @m.xtia.xota.xmt.msky130_fd_pr__nfet_01v8[id]
  let cascode = @m.xtia.xota.xmc1.msky130_fd_pr__pfet_01v8[id]
  echo "tail $&tail" > ota_op_{$state}.txt
  echo "cascode $&cascode" >> ota_op_{$state}.txt

  * closed-loop input impedance and the fold nodes, loops closed
  alter @izin[acmag] = 1
  ac lin 1 20meg 20meg
  let zin = (v(tp) - v(tn))/2
  wrdata zin_{$state}.txt zin
  ac dec 40 1meg 10g
  wrdata fold_{$state}.txt v(tp) v(tn) v(xtia.xota.fa) v(xtia.xota.fb)
  alter @izin[acmag] = 0

  * differential, voltage then current
  alter @vprp[acmag] = 0.5
  alter @vprn[acmag] = 0.5
  ac dec 40 1k 10g
  wrdata diff_voltage_{$state}.txt v(op) v(on) v(ifp) v(ifn) i(vprp) i(vprn)
  alter @vprp[acmag] = 0
  alter @vprn[acmag] = 0
  alter @iprp[acmag] = 0.5
  alter @iprn[acmag] = 0.5
  ac dec 40 1k 10g
  wrdata diff_current_{$state}.txt v(op) v(on) v(ifp) v(ifn) i(vprp) i(vprn)
  alter @iprp[acmag] = 0
  alter @iprn[acmag] = 0

  * output common mode, voltage then current
  alter @vprc[acmag] = 1
  ac dec 40 1k 10g
  wrdata cmfb_voltage_{$state}.txt v(cmo) v(cmi) i(vprc)
  alter @vprc[acmag] = 0
  alter @iprc[acmag] = 1
  ac dec 40 1k 10g
  wrdata cmfb_current_{$state}.txt v(cmo) v(cmi) i(vprc)
  alter @iprc[acmag] = 0

  * bleeder reference follower
  alter @vprb[acmag] = 1
  ac dec 40 1k 10g
  wrdata bleed_voltage_{$state}.txt v(bgo) v(bgi) i(vprb)
  alter @vprb[acmag] = 0
  alter @iprb[acmag] = 1
  ac dec 40 1k 10g
  wrdata bleed_current_{$state}.txt v(bgo) v(bgi) i(vprb)
  alter @iprb[acmag] = 0

  * input common mode
  alter @vprt[acmag] = 1
  ac dec 40 1k 10g
  wrdata icm_voltage_{$state}.txt v(tro) v(tri) i(vprt)
  alter @vprt[acmag] = 0
  alter @iprt[acmag] = 1
  ac dec 40 1k 10g
  wrdata icm_current_{$state}.txt v(tro) v(tri) i(vprt)
  alter @iprt[acmag] = 0
end
.endc
.end
