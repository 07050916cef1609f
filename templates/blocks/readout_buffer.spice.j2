.subckt {{ name }} tank_p tank_n out_p out_n vocm ibias avdd avss
Xota in_p in_n out_p out_n vocm ibias avdd avss {{ ota }}

* INPUT AND FEEDBACK CAPACITORS
* Each bottom plate sits on the driven node, the top plate on the summing node.
Xcin_p in_p tank_p avss {{ primitives.cin_p }}
Xcin_n in_n tank_n avss {{ primitives.cin_n }}
Xcf_p in_p out_n avss {{ primitives.cf_p }}
Xcf_n in_n out_p avss {{ primitives.cf_n }}

* DC PATH ACROSS EACH CF
Xrb out_n in_p out_p in_n avss {{ primitives.rb }}
.ends {{ name }}
