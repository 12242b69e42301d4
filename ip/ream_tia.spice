* -----------------------------------------------------------------------------
* ream_tia.spice  transimpedance load of the quad
* -----------------------------------------------------------------------------
.include ream_ota.spice
.include ream_cmfb.spice

.subckt ream_tia INP INN OP ON FP FN CMO CMI ION IOP ICM IBL IVC VDD VSS BGO BGI TRO TRI

* The IVC pin node is VCM, so it is also the CMFB reference.
xota  INP INN OP ON CMI ION IOP VDD VSS ream_ota
xcmfb FP FN INP INN IVC CMO ICM VDD VSS ream_cmfb

* feedback
XRFP  INP FP VSS sky130_fd_pr__res_high_po w=2 l=14.2                                 $ 2.5 kohm, wide for matching
XRFN  INN FN VSS sky130_fd_pr__res_high_po w=2 l=14.2                                 $ as XRFP
XCFP  INP FP sky130_fd_pr__cap_mim_m3_1 w=35 l=35                                     $ 2.47 pF, pole at 26 MHz
XCFN  INN FN sky130_fd_pr__cap_mim_m3_1 w=35 l=35                                     $ as XCFP

* input shunt
XCIP  INP VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                $ 0.5 pF, 33 ohm at 2 f_LO, small for loop gain
XCIN  INN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                $ as XCIP

* bleeders
* The bleeders carry about 80 % of the core current at tt. The input
* common-mode loop supplies the rest through XMTP and XMTN, and the share
* moves from 10 to 30 % over the corners.
XMBP  INP BGI VDD VDD sky130_fd_pr__pfet_01v8 w=237.6 l=3 nf=33
+ ad=35.5 as=35.5
+ pd=254.7 ps=254.7                              $ 33 x XMBR, 0.67 mA, overdrive 0.48 V
XMBN  INN BGI VDD VDD sky130_fd_pr__pfet_01v8 w=237.6 l=3 nf=33
+ ad=35.5 as=35.5
+ pd=254.7 ps=254.7                              $ as XMBP

* bleeder reference
* The reference drain is not tied to its gate. A follower holds the gate one
* VGS below the IBL pin, so the pin stays near 1 V for the sink in the bias
* block and the reference drain sits near the bleeder drain voltage.
XMBR  IBL BGI VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=3 nf=1 ad=2.09 as=2.09 pd=15 ps=15           $ one bleeder finger, 20 uA, same W bin
XMBF  VDD IBL BGO VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ level shift, 5 to 23 uA
XRBG  BGO VSS VSS sky130_fd_pr__res_high_po w=0.5 l=30                                $ 20 kohm follower load
XCBL  IBL VDD sky130_fd_pr__cap_mim_m3_1 w=42 l=42                                    $ 3.5 pF, dominant pole of the follower loop

* input common-mode sense
XRSP  INP SI VSS sky130_fd_pr__res_high_po w=0.5 l=153                                $ 100 kohm, 2.5 % of the Rf noise power
XRSN  INN SI VSS sky130_fd_pr__res_high_po w=0.5 l=153                                $ as XRSP

* input common-mode error amplifier
* The loop is kept slow, crossing over near 0.3 MHz, because the CMFB takes
* over the input level above about 0.5 MHz and a faster loop lost its margin
* there.
XMET  ET ICM VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.5 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48       $ 1.25 uA, a sixteenth of the CMFB tail unit
XMEA  EA SI ET VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 0.6 uA, low gm for a slow loop
XMEB  TRO IVC ET VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ as XMEA
XMLA  EA EA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1 nf=1 ad=1.04 as=1.04 pd=7.78 ps=7.78       $ trim unit, low VT keeps TRO inside the pair range
XMLB  TRO EA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1 nf=1 ad=1.04 as=1.04 pd=7.78 ps=7.78      $ as XMLA
XCTR  TRO VDD sky130_fd_pr__cap_mim_m3_1 w=70 l=70                          $ 9.8 pF, dominant pole of the input common-mode loop

* trim sources
XMTP  INP TRI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=57.6 l=1 nf=16
+ ad=8.35 as=9.4
+ pd=62.24 ps=70.02                           $ 16 x trim unit, the rest of the core current
XMTN  INN TRI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=57.6 l=1 nf=16
+ ad=8.35 as=9.4
+ pd=62.24 ps=70.02                           $ as XMTP

* vcm replica
XMV   IVC IVC X VSS sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.35 nf=1 ad=2.09 as=2.09 pd=15 ps=15        $ OTA pair current density, 20 uA
XRX   X VSS VSS sky130_fd_pr__res_high_po w=0.5 l=23.6                                $ 16 kohm, tail Vdsat 0.1 V plus 0.2 V margin

* est. wire loads
CINP  INP VSS 20f                                                                     $ est. wire load
CINN  INN VSS 20f                                                                     $ est. wire load
CFP   FP  VSS 20f                                                                     $ est. wire load
CFN   FN  VSS 20f                                                                     $ est. wire load
CSI   SI  VSS 10f                                                                     $ est. wire load
CTR   TRO VSS 10f                                                                     $ est. wire load
.ends ream_tia
