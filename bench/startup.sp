REAM bias start-up after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  bias start-up from a supply ramp
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
.param vdd  = 1.8
.param ramp = 1u

* ============================================================================
* Sources
* ============================================================================
* The operating point takes the DC value, the transient the ramp from 0 V.
vdd    vdd    0  dc {vdd} pwl(0 0 {ramp} {vdd})
rinj   vdd    inj_en 1k

* RF, 100 ohm differential, no signal
vrfp   rfsp   0  0
vrfn   rfsn   0  0
rrfp   rfsp   rfp 50
rrfn   rfsn   rfn 50

* LO held at its midpoint
vlop   losp   0  0
vlon   losn   0  0
rlop   losp   lop 50
rlon   losn   lon 50

* ============================================================================
* Mixer and IF load
* ============================================================================
xdut   rfp rfn lop lon ifp ifn inj_en vdd 0 ream
cifp   ifp    0  1p
cifn   ifn    0  1p
rif    ifp    ifn 40k

* ============================================================================
* Runs
* ============================================================================
* The target is the master current at this corner's operating point. The
* post script gives a settling time only when the start-up branch carries
* under 1 % of it at the end. Otherwise the figure is the whole run after
* the ramp, which fails the row. It gives no figure for a run whose master
* current does not start at zero.
*
* The deck has no .nodeset: ngspice loads nodeset values as the starting
* state of a uic transient, which would start the bias before the supply.
* The operating point finds the bias without a guess.

.control
set num_threads=1
save v(vdd) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xms3.msky130_fd_pr__nfet_01v8[id]

* operating point of this corner, the settling target
op
let master_op = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
echo "master current at the operating point: $&master_op A"
set master_target = $&master_op

* uic starts every node at 0 V, so the run begins with the supply off.
tran 10n 120u 0 50n uic
let supply = v(vdd)
let master = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let kick = @m.xdut.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
let target = 0 * time + $master_target
wrdata startup.txt supply master kick target
.endc
.end
