* Written for the splice tests in the shape of Magic's ext2spice output with RC pieces; no
* layout or extraction produced it.

.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
X0 a_12_34# vcm_ref__2 pgate__3 avss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58
+ ps=4.29 w=4 l=2
X1 pgate__1 vcm_ref__1 a_12_34# avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16
+ ps=8.58 w=4 l=2
X2 avdd cm_sense a_12_34# avss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58
+ ps=4.29 w=4 l=2
X3 a_12_34# cm_sense avdd avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16
+ ps=8.58 w=4 l=2
X4 pgate__2 pgate__2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45
+ ps=10.58 w=5 l=2
X5 tank_p pgate__4 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45
+ ps=10.58 w=5 l=2
X6 avdd pgate__4 tank_n avdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45
+ ps=10.58 w=5 l=2
X7 a_12_34# a_50_60# avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16
+ ps=8.58 w=4 l=4
R0 pgate pgate__1 12.5
R1 pgate__1 pgate__3 8.1
R2 pgate__3 pgate__2 20.3
R3 pgate__2 pgate__4 31.2
R4 vcm_ref vcm_ref__1 17.9
R5 vcm_ref__1 vcm_ref__2 9.6
C0 pgate__3 avss 1.52f
C1 a_12_34# avss 2.31f
C2 pgate avss 0.87f
.ends
