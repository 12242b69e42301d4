REAM model block runs: core two-tone with its bias held, both modes
* ----------------------------------------------------------------------------
* model_core.sp  core IM3 into the TIA input level
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

* ============================================================================
* Settings
* ============================================================================
* The levels and the quad's current come from the model's operating point at
* the same corner, and the TIA's input resistance at the IF, capacitance at
* the RF and common-mode impedance at the beat from its AC runs.
.param vdd    = 1.8
.param inj    = 1
.param vtia   = 0.954
.param vbg    = 1.316
.param vbj    = 0.742
.param viqr   = 1.393
.param vigt   = 0.717
.param idc    = 0.673m
.param rin    = 51
.param cin    = 3p
.param rcm    = 240
.param ccm    = 160p
.param flo    = 2.4g
.param fif    = 10meg
.param f1     = {flo + fif}
.param f2     = {flo + fif + 5meg}
.param ptone  = -27
.param atone  = {sqrt(0.8*pow(10,ptone/10))/2}
.param phase  = 0
.param alo    = 0.3
.param tedge  = 25p
.param tlo    = {1/flo}
.param tmax   = 2p
.param tstop  = 400n

.options reltol=1e-5

* ============================================================================
* Sources
* ============================================================================
vdd    vdd    0  {vdd}
vinj   injsrc 0  {inj*vdd}
rinj   injsrc inj_en 1k

vt1p   rf1p   0    sin(0 {atone} {f1} 0 0 {phase})
vt2p   rfsp   rf1p sin(0 {atone} {f2})
vt1n   rf1n   0    sin(0 {-atone} {f1} 0 0 {phase})
vt2n   rfsn   rf1n sin(0 {-atone} {f2})
rrfp   rfsp   rfp 50
rrfn   rfsn   rfn 50

vlop   losp   0  pwl(0 0 {tedge/2} {alo} {tlo/2-tedge/2} {alo} {tlo/2+tedge/2} {-alo} {tlo-tedge/2} {-alo} {tlo} 0) r=0
vlon   losn   0  pwl(0 0 {tedge/2} {-alo} {tlo/2-tedge/2} {-alo} {tlo/2+tedge/2} {alo} {tlo-tedge/2} {alo} {tlo} 0) r=0
rlop   losp   lop 50
rlon   losn   lon 50

* ============================================================================
* Core with its couplings
* ============================================================================
* The core is ream_core of the netlist under sign-off, so the quad's own IM3,
* its mixing of the pair's even-order current and a drawn core's wiring and
* diffusions all come from it. Its fingers are joined into one instance per
* device (model/blocks.py), because an extraction with an instance per
* finger runs six times slower. The bias nodes are held at their
* operating-point levels, because the quad gate bias behind XCQG settles over
* about 100 ns after the LO starts and would leave a tone-linear transient in
* the window.
* CORE_BLOCK
xcouple rfp rfn lop lon inj_en gp gn jp jn qp qn vbg vbj cs iqr vdd 0 ream_couple
xcore   op on gp gn jp jn qp qn vbg vbj cs igt 0 ream_core_block
vbgs   vbg    0  {vbg}
vbjs   vbj    0  {vbj}
viqr   iqr    0  {viqr}
vigt   igt    0  {vigt}

* TIA inputs
* The quad's DC current comes from sources, as from the TIA's bleeders, so the
* outputs sit at the TIA input level. Each output sees the input resistance
* at the IF and the capacitance at the RF; rcm and ccm add what the TIA shows
* in common mode at the beat, several times its differential impedance. With
* the resistance alone the normal-mode intercept read 0.8 dB higher than into
* DC sources.
ibop   vdd    op {idc}
ibon   vdd    on {idc}
vsop   op     opl 0
vson   on     onl 0
rop    opl    tc {rin}
ron    onl    tc {rin}
cop    opl    tc {cin}
con    onl    tc {cin}
rcm    tc     tp {rcm}
ccm    tc     tp {ccm}
vtp    tp     0  {vtia}

* ============================================================================
* Runs
* ============================================================================
* The window is the last 200 ns, one period of the 5 MHz product. With the
* bias held, the tone-linear leak into it is 2 % of the normal-mode IM3 at
* 200 ns and 0.2 % at 300 ns.
.tran 1p {tstop} {tstop-210n} {tmax}

.control
set num_threads=1
save i(vsop) i(vson)

* Normal mode takes tone 1 at 0 and 180 degrees, so a beat from an
* unbalanced drawn core drops out of its small IM3; test mode's IM3 is large
* enough for one run.
run
let iout = i(vson) - i(vsop)
wrdata model_core_normal_0.txt iout
alterparam phase = 180
reset
run
let iout = i(vson) - i(vsop)
wrdata model_core_normal_180.txt iout
alterparam inj = 0
alterparam phase = 0
reset
run
let iout = i(vson) - i(vsop)
wrdata model_core_test_0.txt iout
.endc
.end
