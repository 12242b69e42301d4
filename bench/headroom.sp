REAM headroom of the saturated devices
* ----------------------------------------------------------------------------
* headroom.sp  VDS - VDSAT at the operating point and over one LO period
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd   = 1.8
.param flo   = 2.4g
.param frf   = {flo + 10meg}
.param prf   = -27
.param arf   = {sqrt(0.8*pow(10, prf/10))/2}
.param alo   = 0.3
.param tedge = 25p
.param tlo   = {1/flo}

* ============================================================================
* Sources, mixer and load
* ============================================================================
vdd    vdd    0  {vdd}
vinj   injsrc 0  {vdd}
rinj   injsrc inj_en 1k

vrfp   rfsp   0  sin(0 {arf} {frf})
vrfn   rfsn   0  sin(0 {-arf} {frf})
rrfp   rfsp   rfp 50
rrfn   rfsn   rfn 50

vlop   losp   0  pwl(0 0 {tedge/2} {alo} {tlo/2-tedge/2} {alo} {tlo/2+tedge/2} {-alo} {tlo-tedge/2} {-alo} {tlo} 0) r=0
vlon   losn   0  pwl(0 0 {tedge/2} {-alo} {tlo/2-tedge/2} {-alo} {tlo/2+tedge/2} {alo} {tlo-tedge/2} {alo} {tlo} 0) r=0
rlop   losp   lop 50
rlon   losn   lon 50

xdut   rfp rfn lop lon ifp ifn inj_en vdd 0 ream
cifp   ifp    0  1p
cifn   ifn    0  1p
rif    ifp    ifn 40k

* ============================================================================
* Runs
* ============================================================================
* The LO sources sit at 0 V in the operating point, which is the LO midpoint,
* where both devices of each quad pair conduct and the M1/M2 drains are lowest.
.control
set num_threads=1

* probe lists
* The core's fingers are listed by meas.headroom from the netlist that is
* simulated, in place of the two marker lines below.
set tia_nfet  = ( xtia.xota.xmt xtia.xota.xmn1 xtia.xota.xmn2 xtia.xota.xmq1 xtia.xota.xmq2 )
set tia_lvt   = ( xtia.xota.xm1 xtia.xota.xm2 )
set tia_pfet  = ( xtia.xota.xmp1 xtia.xota.xmp2 xtia.xota.xmc1 xtia.xota.xmc2 xtia.xmbp xtia.xmbn )
set bias_pfet = ( xbias.xmgt xbias.xmgg xbias.xmgf xbias.xmgi xbias.xmgx xbias.xmqr xbias.xmon xbias.xmcm xbias.xmvc )
set bias_nfet = ( xbias.xmop xbias.xmbl xbias.xmqs xbias.xmif xbias.xmix )
set replica   = ( xcouple.xmqr )

* operating point
op
echo "# device type vds vdsat" > headroom_op.txt
foreach dev $tia_nfet $bias_nfet
  let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "$dev n $&vds $&vdsat" >> headroom_op.txt
end
foreach dev $tia_lvt $replica
  let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "$dev n $&vds $&vdsat" >> headroom_op.txt
end
foreach dev $tia_pfet $bias_pfet
  let vds = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  echo "$dev p $&vds $&vdsat" >> headroom_op.txt
end

* core fingers at the operating point
* CORE_OP

* stack levels, for doc/stack.rst
let cs = v(xdut.cs)
let drain = v(xdut.xcore.dp)
let replica = v(xdut.xcouple.qt)
let gate = v(xdut.iqr)
let tia = v(xdut.tp)
let supply = v(vdd)
echo "cs $&cs" > headroom_levels.txt
echo "m1_drain $&drain" >> headroom_levels.txt
echo "replica_source $&replica" >> headroom_levels.txt
echo "quad_gate $&gate" >> headroom_levels.txt
echo "tia_input $&tia" >> headroom_levels.txt
echo "vdd $&supply" >> headroom_levels.txt

* injection switch overdrive
let vgs = @m.xdut.xcouple.xswp.msky130_fd_pr__nfet_01v8[vgs]
let vth = @m.xdut.xcouple.xswp.msky130_fd_pr__nfet_01v8[vth]
echo "# switch vgs vth" > headroom_switch.txt
echo "xcouple.xswp $&vgs $&vth" >> headroom_switch.txt

* one LO period after 30 ns with the LO and an RF tone running
* CORE_LO
.endc
.end
