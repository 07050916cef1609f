* Written for the RC netlist tests in the shape of Magic's ext2spice output with
* extresist on; no layout or extraction produced it. Each net's pieces carry its
* coupling capacitance once more, to the substrate (vss), as Magic's do. The
* node of a_10_20 was removed by extresist, so only its pieces are left.

.subckt mini in out vdd vss
X0 out.t0 in.t1 vss.t2 vss.t3 sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X1 out.t1 in.t0 vdd.t0 vdd.t1 sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58
+ w=4 l=4
X2 a_10_20.t0 out.t2 vss.t4 sky130_fd_pr__res_xhigh_po_0p35 l=20
R0 vss vss.n0 0.5
R1 vss.n0 vss.t2 1.5
R2 vss.n0 vss.t3 2.5
R3 vss.t4 vss.n0 3
R4 vdd vdd.t0 0.25
R5 vdd.t0 vdd.t1 0.75
R6 in in.t0 10
R7 in.t0 in.t1 20
R8 out out.t0 30
R9 out.t0 out.t1 40
R10 out.t1 out.t2 50
R11 a_10_20.t0 a_10_20.n0 60
C0 in out 2f
C1 out vdd 1f
C2 in vss 3.5f
C3 in.t0 vss 1.5f $ **FLOATING
C4 out vss 5f
C5 out.t1 vss 2f $ **FLOATING
C6 out.t2 vss 0.5f $ **FLOATING
C7 vdd vss 10f
C8 vdd.t0 vss 1f $ **FLOATING
C9 a_10_20.n0 vss 0.5f $ **FLOATING
.ends
