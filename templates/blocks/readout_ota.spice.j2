.subckt {{ name }} in_p in_n out_p out_n vocm ibias avdd avss
* REFERENCE AND TAIL
Xbias ibias tail pbias avss avss {{ primitives.bias }}

* INPUT PAIR
* in_p's drains fold into out_n's branch, so that out_p - out_n follows in_p - in_n.
Xpair fold_n fold_p in_p in_n tail avss {{ primitives.pair }}

* FOLD SOURCES AND PFET CASCODES
Xfold pbias fold_p fold_n avdd avdd {{ primitives.fold }}
Xcascode_p out_p vcasp fold_p avdd {{ primitives.cascode_p }}
Xcascode_n out_n vcasp fold_n avdd {{ primitives.cascode_n }}

* NFET CASCODES AND SINKS
* The fixed part copies the reference, the trim part the CMFB diode.
Xsink_p out_p vcasn ibias avss avss {{ primitives.sink_p }}
Xsink_n out_n vcasn ibias avss avss {{ primitives.sink_n }}
Xtrim_p out_p vcasn cmfb avss avss {{ primitives.trim_p }}
Xtrim_n out_n vcasn cmfb avss avss {{ primitives.trim_n }}

* CASCODE BIAS
Xcasn_source vcasn pbias avdd avdd {{ primitives.casn_source }}
Xcasn_diode vcasn vcasn avss avss {{ primitives.casn_diode }}
Xcasp_sink vcasp ibias avss avss {{ primitives.casp_sink }}
Xcasp_diode vcasp vcasp avdd avdd {{ primitives.casp_diode }}

* OUTPUT COMMON-MODE SENSE
Xsense out_p cm_out out_n cm_out avss {{ primitives.sense }}
Xsense_cap out_p out_n cm_out avss {{ primitives.sense_cap }}

* CMFB AMPLIFIER A2
* The cm_out side's current is mirrored into the CMFB diode, which the trim
* fingers of both sinks copy. The vocm side drains to avdd.
Xa2_pair a2_mirror avdd cm_out vocm a2_tail avss {{ primitives.a2_pair }}
Xa2_tail a2_tail ibias avss avss {{ primitives.a2_tail }}
Xa2_load a2_mirror cmfb avdd avdd {{ primitives.a2_load }}
Xcmfb_diode cmfb cmfb avss avss {{ primitives.cmfb_diode }}
.ends {{ name }}
