* Written for the RC netlist tests; no layout or extraction produced it.
.subckt mini in out vdd vss
XN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XR mid out vss sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends mini
