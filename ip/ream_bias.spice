* -----------------------------------------------------------------------------
* ream_bias.spice  threshold-referenced bias with start-up
* -----------------------------------------------------------------------------
.subckt ream_bias VDD VSS IGT IGG IGI IQR ION IOP ICM IBL IVC

* reference core
* The current is VGS(M1)/R1. The threshold falls with temperature as the
* poly resistor does, and the slow corner raises both, so the output moves
* only a few percent over the corners where a constant-gm loop moves 2x.
XM1   Y X VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ gm/ID 13, 5 uA, VGS 0.69 V (0.74 ss_cold, 0.65 ff_hot)
XR1A  X T VSS sky130_fd_pr__res_high_po w=0.35 l=13.5                                         $ R1 with a tap for the injection reference
XR1B  T VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.5                                       $ 35 kohm in all with four heads, VGS(M1)/20 uA
XM2   X G VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9          $ gm/ID 14, 20 uA into R1, Vsd-Vdsat 0.86 V ss_cold
XM3   G G VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9          $ gm/ID 14, 20 uA master diode, Vdsat 0.11 V
XM4   Y G VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16        $ quarter of M3, 5 uA into M1
XM5   G Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ gm/ID 4.4, 20 uA, low gm for loop bandwidth

* loop compensation
* M1 runs at a quarter of the master current and M5 at low gm/ID to keep the
* unity-gain frequency near 5 MHz, below the pole of the mirror gate G.
XC1   Y VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56                                                 $ 6.3 pF, phase margin 61 deg at ss_cold

* sink reference
XM6   N G VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9          $ as M3, 20 uA
XM7   N N VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16        $ gm/ID 13, 20 uA, VGS 0.69 V

* sourced outputs
XMGT  IGT G VDD VDD sky130_fd_pr__pfet_01v8 w=53.6 l=1 nf=10 ad=7.77 as=9.33 pd=56.4 ps=67.7     $ 22.3 uA, MT's reference and the share that XMIX takes back
XMGG  IGG G VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=1 nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9   $ 4 x M3, 80 uA for the RF gate replica
XMON  ION G VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9        $ as M3
XMCM  ICM G VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9        $ as M3
XMVC  IVC G VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9        $ as M3

* sunk outputs
XMOP  IOP N VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16      $ as M7, Vds-Vdsat 0.49 V at the low pin end
XMBL  IBL N VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16      $ as XMOP

* injection reference
* IB_INJ must rise steeply from tt to hot, because M7's even-order
* coefficient falls and the pair's third-order term grows. XMIF sits deep in
* weak inversion on a tap at 0.58 of VGS(M1), so its current follows the
* threshold about as exp(-0.4 VT/nVt), 0.12x at ss_cold and 3.5x at ff_hot
* of its 0.37 uA at tt.
* XMGF adds a flat share that the cold corner needs. XMGX and the mirror
* XMXD/XMIX take a copy of M7 and M8's current from the rising share, over
* MT's mirror ratio, out of MT's reference, so the pair's current holds.
XMGF  IGI G VDD VDD sky130_fd_pr__pfet_01v8 w=30.9 l=1 nf=5 ad=5.38 as=5.38 pd=35.1 ps=35.1        $ flat share, 12.9 uA
XMIF  NI T VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=105.8 ps=126.96       $ 0.37 uA at tt
XMID  NI NI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ gm/ID 22, long for the ratio's mismatch
XMGI  IGI NI VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=2 nf=24 ad=6.96 as=7.54 pd=55 ps=59.6          $ rising share, 24 x XMID, 9 uA at tt
XMGX  XD NI VDD VDD sky130_fd_pr__pfet_01v8 w=6.8 l=2 nf=3 ad=1.31 as=1.31 pd=8.2 ps=8.2           $ 3.4 x XMID, about I78/68 of the rising share
XMXD  XD XD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ 1.3 uA at tt
XMIX  IGT XD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ as XMXD, out of MT's reference

* quad gate source
* XMQR sits 0.15 V below VDD at ss_cold. It is mirrored from its own master
* at a quarter of the density of M3, which brings its VDSAT from 98 to 60 mV.
XMQS  GQ N VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16      $ as XMOP, 20 uA into the master
XMQM  GQ GQ VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=1 nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9   $ gm/ID 17, a quarter of the density of M3
XMQR  IQR GQ VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=1 nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9   $ as XMQM, 20 uA

* start-up
* With no current in the core, S is pulled up and MS3 draws current out of G.
* MS2 senses X, so S falls only once R1 carries most of its current, and
* MS3 is then cut off.
XMS1  S VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak pull-up, 0.8 to 1.5 uA
XMS2  S X VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ as M1, 5 uA against the 1.5 uA of MS1
XMS3  G S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ 7 to 10 uA kick, below the 20 uA of M5

* est. wire loads
CG    G VSS 100f
CX    X VSS 10f
CY    Y VSS 10f
CN    N VSS 20f
.ends ream_bias
