* -----------------------------------------------------------------------------
* ream_tia.spice  transimpedance load of the quad
* -----------------------------------------------------------------------------
.include ream_ota.spice
.include ream_cmfb.spice

.subckt ream_tia INP INN OP ON FP FN CMO CMI ION IOP ICM IBL IVC VDD VSS

* Bleeder to reference finger ratio. It is trimmed at integration against the
* Gm tail, and every bleeder size below follows from it.
.param bleed = 35

* The IVC pin node is VCM, so it is also the CMFB reference.
xota  INP INN OP ON CMI ION IOP VDD VSS ream_ota
xcmfb FP FN IVC CMO ICM VDD VSS ream_cmfb

* feedback
XRFP  INP FP VSS sky130_fd_pr__res_high_po w=2 l=14.2                                 $ 2.5 kohm, wide for matching
XRFN  INN FN VSS sky130_fd_pr__res_high_po w=2 l=14.2                                 $ as XRFP
XCFP  INP FP sky130_fd_pr__cap_mim_m3_1 w=35 l=35                                     $ 2.47 pF, pole at 26 MHz
XCFN  INN FN sky130_fd_pr__cap_mim_m3_1 w=35 l=35                                     $ as XCFP

* input shunt
XCIP  INP VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                $ 0.5 pF, 33 ohm at 2 f_LO, small for loop gain
XCIN  INN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                $ as XCIP

* bleeders
XMBP  INP G VDD VDD sky130_fd_pr__pfet_01v8 w={7.2*bleed} l=3 nf={bleed}
+ ad={floor((bleed+1)/2)*2.09} as={floor((bleed+2)/2)*2.09}
+ pd={floor((bleed+1)/2)*15} ps={floor((bleed+2)/2)*15}                               $ 0.7 mA, overdrive 0.48 V, Vds-Vdsat 0.19 V at ss_cold
XMBN  INN G VDD VDD sky130_fd_pr__pfet_01v8 w={7.2*bleed} l=3 nf={bleed}
+ ad={floor((bleed+1)/2)*2.09} as={floor((bleed+2)/2)*2.09}
+ pd={floor((bleed+1)/2)*15} ps={floor((bleed+2)/2)*15}                               $ as XMBP

* bleeder reference
* The reference drain is not tied to its gate. A follower holds the gate one
* VGS below the IBL pin, so the pin stays near 1 V for the sink in the bias
* block and the reference drain sits near the bleeder drain voltage.
XMBR  IBL G VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=3 nf=1 ad=2.09 as=2.09 pd=15 ps=15             $ one bleeder finger, 20 uA, same W bin
XMBF  VDD IBL G VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ level shift, 5 to 23 uA
XRBG  G VSS VSS sky130_fd_pr__res_high_po w=0.5 l=30                                  $ 20 kohm follower load
XCBL  IBL VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                    $ 1.8 pF, dominant pole of the follower loop

* vcm replica
XMV   IVC IVC X VSS sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.35 nf=1 ad=2.09 as=2.09 pd=15 ps=15        $ OTA pair current density, 20 uA
XRX   X VSS VSS sky130_fd_pr__res_high_po w=0.5 l=23.6                                $ 16 kohm, tail Vdsat 0.1 V plus 0.2 V margin

* est. wire loads
CINP  INP VSS 20f                                                                     $ est. wire load
CINN  INN VSS 20f                                                                     $ est. wire load
CFP   FP  VSS 20f                                                                     $ est. wire load
CFN   FN  VSS 20f                                                                     $ est. wire load
.ends ream_tia
