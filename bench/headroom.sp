REAM headroom of the saturated devices
* ----------------------------------------------------------------------------
* headroom.sp  VDS - VDSAT at the operating point and over one LO period
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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

* operating point
op
echo "# device type vds vdsat" > headroom_op.txt
foreach dev xcore.xgm.xmt xcore.xgm.xm1 xcore.xgm.xm2 xcore.xgm.xm7 xcore.xgm.xm8 xcore.xquad.xmq1 xcore.xquad.xmq2 xcore.xquad.xmq3 xcore.xquad.xmq4 xtia.xota.xmt xtia.xota.xmn1 xtia.xota.xmn2 xtia.xota.xmq1 xtia.xota.xmq2
  let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "$dev n $&vds $&vdsat" >> headroom_op.txt
end
foreach dev xtia.xota.xm1 xtia.xota.xm2
  let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "$dev n $&vds $&vdsat" >> headroom_op.txt
end
foreach dev xtia.xota.xmp1 xtia.xota.xmp2 xtia.xota.xmc1 xtia.xota.xmc2 xtia.xmbp xtia.xmbn
  let vds = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  echo "$dev p $&vds $&vdsat" >> headroom_op.txt
end

* injection switch overdrive
let vgs = @m.xdut.xcouple.xswp.msky130_fd_pr__nfet_01v8[vgs]
let vth = @m.xdut.xcouple.xswp.msky130_fd_pr__nfet_01v8[vth]
echo "# switch vgs vth" > headroom_switch.txt
echo "xcouple.xswp $&vgs $&vth" >> headroom_switch.txt

* one LO period after 30 ns with the LO and an RF tone running
save @m.xdut.xcore.xgm.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm7.msky130_fd_pr__nfet_01v8[vdsat]
tran 1p 30.417n 30n 2p
let mt_vds = @m.xdut.xcore.xgm.xmt.msky130_fd_pr__nfet_01v8[vds]
let mt_vdsat = @m.xdut.xcore.xgm.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let m1_vds = @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vds]
let m1_vdsat = @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_vds = @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vds]
let m2_vdsat = @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m7_vds = @m.xdut.xcore.xgm.xm7.msky130_fd_pr__nfet_01v8[vds]
let m7_vdsat = @m.xdut.xcore.xgm.xm7.msky130_fd_pr__nfet_01v8[vdsat]
wrdata headroom_lo.txt mt_vds mt_vdsat m1_vds m1_vdsat m2_vds m2_vdsat m7_vds m7_vdsat
.endc
.end
