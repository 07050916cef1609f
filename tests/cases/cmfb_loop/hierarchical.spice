* Written for the splice tests in the shape of the block schematic drawn from primitive
* instances only, with shorter mirrors and strings. A1's fingers sit inside Xa1_pair.

.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
Xpair tank_p tank_n tank_n tank_p tail avss pair_nmos
Xtail ibias tail avss avss mirror_nmos
Xloads pgate tank_p tank_n avdd avdd mirror_pmos
Xa1_pair avdd pgate cm_sense vcm_ref a1_tail avss a1_pair
Xa1_tail a1_tail a1_bias avss avss a1_tail
Xbias_resistor ibias a1_bias avss bias_resistor
Xbias_cap a1_bias avss avss bias_cap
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
.ends pair_nmos

.subckt mirror_nmos ref out s b
XD1 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO1 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XR1 ref ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XO2 out ref s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XD2 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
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
XD1 b b b sky130_fd_pr__res_xhigh_po_0p35 l=200
XA1 r1p s1_1 b sky130_fd_pr__res_xhigh_po_0p35 l=200
XB1 r2p s2_1 b sky130_fd_pr__res_xhigh_po_0p35 l=200
XB2 s2_1 r2n b sky130_fd_pr__res_xhigh_po_0p35 l=200
XA2 s1_1 r1n b sky130_fd_pr__res_xhigh_po_0p35 l=200
XD2 b b b sky130_fd_pr__res_xhigh_po_0p35 l=200
.ends res_string

.subckt cap_array top1 top2 bottom b
XD1 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XA1 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XB1 top2 bottom sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XB2 top2 bottom sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XA2 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
XD2 b b sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04
.ends cap_array

.subckt filter_cap top1 bottom b
XA1 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XA2 top1 bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends filter_cap
