REAM quad gate bias and TIA input level at the LO midpoint
* ----------------------------------------------------------------------------
* core_levels.sp  operating levels around the core, for core_gm.sp
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice

.param vdd = 1.8

* RF and LO sources at rest, injection on
vdd    vdd    0    {vdd}
vinj   inj_en 0    {vdd}
rrfp   rfp    0    50
rrfn   rfn    0    50
rlop   lop    0    50
rlon   lon    0    50

xdut   rfp rfn lop lon ifp ifn inj_en vdd 0 ream
cifp   ifp    0    1p
cifn   ifn    0    1p
rif    ifp    ifn  40k

.control
set num_threads=1
op
let vq = v(xdut.qp)
let vtia = (v(xdut.tp) + v(xdut.tn))/2
print vq vtia
.endc
.end
