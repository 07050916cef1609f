* The block schematic as block.render wrote it while A1's fingers were kit devices in the
* top cell, kept for the splice tests on real devices.

.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
* CROSS-COUPLED PAIR AND TAIL
Xpair tank_p tank_n tank_n tank_p tail avss pair_nmos
Xtail ibias tail avss avss mirror_nmos

* LOADS AND DIODE
XM3_1 tank_p pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1
XM4_1 tank_n pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1
XM3_2 tank_p pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1
XM4_2 tank_n pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1
XMD1 pgate pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1

* CMFB AMPLIFIER A1
XA1S1 avdd cm_sense a1_tail avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
XA1R1 pgate vcm_ref a1_tail avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
XA1S2 avdd cm_sense a1_tail avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
XA1R2 pgate vcm_ref a1_tail avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
XA1T1 a1_tail a1_bias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA1T2 a1_tail a1_bias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA1T3 a1_tail a1_bias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA1T4 a1_tail a1_bias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA1T5 a1_tail a1_bias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA1T6 a1_tail a1_bias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA1T7 a1_tail a1_bias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA1T8 a1_tail a1_bias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XA1T9 a1_tail a1_bias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XRF1 ibias rf1 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRF2 rf1 a1_bias avss sky130_fd_pr__res_xhigh_po_0p35 l=200

* COMMON-MODE SENSE
XRSP1 tank_p rsp1 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSP2 rsp1 rsp2 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSP3 rsp2 rsp3 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSP4 rsp3 rsp4 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSP5 rsp4 rsp5 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSP6 rsp5 rsp6 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSP7 rsp6 rsp7 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSP8 rsp7 cm_sense avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSN1 tank_n rsn1 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSN2 rsn1 rsn2 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSN3 rsn2 rsn3 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSN4 rsn3 rsn4 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSN5 rsn4 rsn5 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSN6 rsn5 rsn6 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSN7 rsn6 rsn7 avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRSN8 rsn7 cm_sense avss sky130_fd_pr__res_xhigh_po_0p35 l=200
XCBP1 tank_p cm_sense sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XCBN1 tank_n cm_sense sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XCS1 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS2 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS3 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS4 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS5 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS6 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS7 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS8 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS9 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS10 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS11 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS12 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS13 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS14 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS15 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS16 cm_sense vcm_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25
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
