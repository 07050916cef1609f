.subckt {{ name }} tank_p tank_n ibias vcm_ref avdd avss
* CROSS-COUPLED PAIR AND TAIL
Xpair tank_p tank_n tank_n tank_p tail avss {{ primitives.pair }}
Xtail ibias tail avss avss {{ primitives.tail }}

* LOADS AND DIODE
Xloads pgate tank_p tank_n avdd avdd {{ primitives.loads }}

* CMFB AMPLIFIER A1
* The reference side (gate on vcm_ref) has its drains on pgate.
Xa1_pair avdd pgate cm_sense vcm_ref a1_tail avss {{ primitives.a1_pair }}
Xa1_tail a1_tail a1_bias avss avss {{ primitives.a1_tail }}
Xbias_resistor ibias a1_bias avss {{ primitives.bias_resistor }}
Xbias_cap a1_bias avss avss {{ primitives.bias_cap }}

* COMMON-MODE SENSE
Xsense tank_p cm_sense tank_n cm_sense avss {{ primitives.sense }}
Xbypass tank_p tank_n cm_sense avss {{ primitives.bypass }}
Xfilter cm_sense vcm_ref avss {{ primitives.filter }}
.ends {{ name }}
