.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
* CROSS-COUPLED PAIR AND TAIL
Xpair tank_p tank_n tank_n tank_p tail avss pair_nmos
Xtail ibias tail avss avss mirror_nmos

* LOADS AND DIODE
Xloads pgate tank_p tank_n avdd avdd mirror_pmos

* CMFB AMPLIFIER A1
* The reference side (gate on vcm_ref) has its drains on pgate.
Xa1_pair avdd pgate cm_sense vcm_ref a1_tail avss a1_pair
Xa1_tail a1_tail a1_bias avss avss a1_tail
Xbias_resistor ibias a1_bias avss bias_resistor
Xbias_cap a1_bias avss avss bias_cap

* COMMON-MODE SENSE
Xsense tank_p cm_sense tank_n cm_sense avss res_string
Xbypass tank_p tank_n cm_sense avss cap_array
Xfilter cm_sense vcm_ref avss filter_cap
.ends oscillator_core

.subckt pair_nmos d1 d2 g1 g2 s b
XD1 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
XA1 d1 g1 s b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
XB1 d2 g2 s b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
XB2 d2 g2 s b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
XA2 d1 g1 s b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
XD2 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
XD3 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
XB3 d2 g2 s b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
XA3 d1 g1 s b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
XA4 d1 g1 s b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
XB4 d2 g2 s b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
XD4 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
.ends pair_nmos

.subckt mirror_nmos ref out s b
XD1 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO1 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO2 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO3 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO4 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XR1 ref ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO5 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO6 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO7 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO8 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO9 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XD2 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XD3 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO10 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO11 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO12 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO13 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO14 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XR2 ref ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO15 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO16 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO17 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO18 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XD4 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
.ends mirror_nmos

.subckt mirror_pmos ref out out2 s b
XD1 b b b b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1
XQ1 out2 ref s b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1
XO1 out ref s b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1
XR1 ref ref s b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1
XO2 out ref s b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1
XQ2 out2 ref s b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1
XD2 b b b b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1
.ends mirror_pmos

.subckt a1_pair d1 d2 g1 g2 s b
XD1 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
XA1 d1 g1 s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
XB1 d2 g2 s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
XB2 d2 g2 s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
XA2 d1 g1 s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
XD2 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
.ends a1_pair

.subckt a1_tail d g s b
XD1 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA3 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA4 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA5 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA6 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA7 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA8 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA9 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XD2 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
.ends a1_tail

.subckt bias_resistor r1p r1n b
XD1 b b b sky130_fd_pr__res_xhigh_po_0p35 l=40
XA1 r1p r1n b sky130_fd_pr__res_xhigh_po_0p35 l=40
XD2 b b b sky130_fd_pr__res_xhigh_po_0p35 l=40
.ends bias_resistor

.subckt bias_cap top1 bottom b
XA1 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA2 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends bias_cap

.subckt res_string r1p r1n r2p r2n b
XD1 b b b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA1 r1p s1_1 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB1 r2p s2_1 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB2 s2_1 s2_2 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA2 s1_1 s1_2 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA3 s1_2 s1_3 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB3 s2_2 s2_3 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB4 s2_3 s2_4 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA4 s1_3 s1_4 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA5 s1_4 s1_5 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB5 s2_4 s2_5 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB6 s2_5 s2_6 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA6 s1_5 s1_6 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA7 s1_6 s1_7 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB7 s2_6 s2_7 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB8 s2_7 s2_8 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA8 s1_7 s1_8 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA9 s1_8 s1_9 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB9 s2_8 s2_9 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB10 s2_9 s2_10 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA10 s1_9 s1_10 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA11 s1_10 s1_11 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB11 s2_10 s2_11 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB12 s2_11 s2_12 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA12 s1_11 s1_12 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA13 s1_12 s1_13 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB13 s2_12 s2_13 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB14 s2_13 s2_14 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA14 s1_13 s1_14 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA15 s1_14 s1_15 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB15 s2_14 s2_15 b sky130_fd_pr__res_xhigh_po_0p35 l=100
XB16 s2_15 r2n b sky130_fd_pr__res_xhigh_po_0p35 l=100
XA16 s1_15 r1n b sky130_fd_pr__res_xhigh_po_0p35 l=100
XD2 b b b sky130_fd_pr__res_xhigh_po_0p35 l=100
.ends res_string

.subckt cap_array top1 top2 bottom b
XD1 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XD2 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XD3 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XD4 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XD5 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XA1 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XB1 top2 bottom sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XD6 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XD7 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XB2 top2 bottom sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XA2 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XD8 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XD9 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XD10 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XD11 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XD12 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
.ends cap_array

.subckt filter_cap top1 bottom b
XA1 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA2 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA3 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA4 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA5 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA6 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA7 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA8 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA9 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA10 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA11 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA12 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA13 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA14 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA15 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA16 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends filter_cap
