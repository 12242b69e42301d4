REAM model block runs: DC sweeps of the RF pair and the injection pair
* ----------------------------------------------------------------------------
* model_dc.sp  DC sweeps of M1 and M7 in place
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
* The levels are those of the mixer's operating point at the same corner.
.param vdd   = 1.8
.param inj   = 1
.param hold  = 0.3
.param vtia  = 0.954
.param vcs   = 0.278
.param vbg   = 1.316
.param vbj   = 0.742
.param vigt  = 0.7
.param viqr  = 1.3
.param step  = 10m

.options reltol=1e-6

* levels handed to the control block
.csparam cs_level    = {vcs}
.csparam drain_level = {vtia}
.csparam dstep       = {step}

* ============================================================================
* Sources
* ============================================================================
vdd    vdd    0  {vdd}
vinj   injsrc 0  {inj*vdd}
rinj   injsrc inj_en 1k

vrfp   rfsp   0  0
vrfn   rfsn   0  0
rrfp   rfsp   rfp 50
rrfn   rfsn   rfn 50
rlop   lop    0  50
rlon   lon    0  50

* ============================================================================
* Core in place, quad held, drains into DC sources
* ============================================================================
* vgp and vjp add a DC step to the M1 and M7 gates on top of their own bias.
* CS is held by vcs, so M1 sees its gate alone and M7's current leaves
* through vcs. The bias nodes are held at their levels in place of ream_bias,
* whose loops otherwise need gmin stepping at every sweep point.
xcouple rfp rfn lop lon inj_en gpb gnb jpb jnb qpb qnb vbg vbj cs iqr vdd 0 ream_couple
vgp     gp gpb 0
vgn     gn gnb 0
vjp     jp jpb 0
vjn     jn jnb 0
vholdp  qp qpb {hold}
vholdn  qn qnb {-hold}
xcore   tp tn gp gn jp jn qp qn vbg vbj cs igt 0 ream_core
vtp     tp    0  {vtia}
vtn     tn    0  {vtia}
vcs     cs    0  {vcs}

vbgs    vbg   0  {vbg}
vbjs    vbj   0  {vbj}
vigts   igt   0  {vigt}
viqrs   iqr   0  {viqr}

* bleeder and trim replicas at the TIA's levels, for the offset estimate
* OFFSET_DEVICES

* ============================================================================
* Runs
* ============================================================================
.control
set num_threads=1

op
* OFFSET_PROBES
destroy all

* M1 against its gate, at CS and drain moved by -step, 0, +step
dc vgp -60m 60m 2m
let i1 = -i(vtp)
wrdata model_m1.txt i1
destroy all

alter vcs dc = $&cs_level - $&dstep
dc vgp -60m 60m 2m
let i1 = -i(vtp)
wrdata model_m1_cs_low.txt i1
destroy all

alter vcs dc = $&cs_level + $&dstep
dc vgp -60m 60m 2m
let i1 = -i(vtp)
wrdata model_m1_cs_high.txt i1
destroy all
alter vcs dc = $&cs_level

alter vtp dc = $&drain_level - $&dstep
dc vgp -60m 60m 2m
let i1 = -i(vtp)
wrdata model_m1_drain_low.txt i1
destroy all

alter vtp dc = $&drain_level + $&dstep
dc vgp -60m 60m 2m
let i1 = -i(vtp)
wrdata model_m1_drain_high.txt i1
destroy all
alter vtp dc = $&drain_level

* M7 against its gate, as the current that it draws from CS
dc vjp -60m 60m 2m
let i7 = -i(vcs)
wrdata model_m7.txt i7
.endc
.end
