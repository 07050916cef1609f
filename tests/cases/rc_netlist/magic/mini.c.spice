* Written for the RC netlist tests in the shape of Magic's ext2spice output with
* extresist off; no layout or extraction produced it.

.subckt mini in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X1 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X2 a_10_20# out vss sky130_fd_pr__res_xhigh_po_0p35 l=20
C0 in out 2f
C1 out vdd 1f
C2 a_10_20# out 0.5f
C3 in vss 3f
C4 out vss 4f
C5 vdd vss 10f
C6 a_10_20# vss 0.2f
.ends
