{%- macro string(prefix, first, last, group) -%}
{%- for index in range(group.segments) %}
X{{ prefix }}{{ index + 1 }} {{ first if index == 0 else prefix | lower ~ index }} {{ last if index == group.segments - 1 else prefix | lower ~ (index + 1) }} avss {{ group.model }} l={{ group.l | size }}
{%- endfor %}
{%- endmacro -%}
.subckt {{ name }} tank_p tank_n ibias vcm_ref avdd avss
* CROSS-COUPLED PAIR AND TAIL
Xpair tank_p tank_n tank_n tank_p tail avss {{ primitives.pair }}
Xtail ibias tail avss avss {{ primitives.tail }}

* LOADS AND DIODE
{%- for index in range(load.fingers) %}
XM3_{{ index + 1 }} tank_p pgate avdd avdd {{ load.model }} w={{ load.w | size }} l={{ load.l | size }} nf=1
XM4_{{ index + 1 }} tank_n pgate avdd avdd {{ load.model }} w={{ load.w | size }} l={{ load.l | size }} nf=1
{%- endfor %}
{%- for index in range(diode.fingers) %}
XMD{{ index + 1 }} pgate pgate avdd avdd {{ diode.model }} w={{ diode.w | size }} l={{ diode.l | size }} nf=1
{%- endfor %}

* CMFB AMPLIFIER A1
{%- for index in range(a1_pair.fingers) %}
XA1S{{ index + 1 }} avdd cm_sense a1_tail avss {{ a1_pair.model }} w={{ a1_pair.w | size }} l={{ a1_pair.l | size }} nf=1
XA1R{{ index + 1 }} pgate vcm_ref a1_tail avss {{ a1_pair.model }} w={{ a1_pair.w | size }} l={{ a1_pair.l | size }} nf=1
{%- endfor %}
{%- for index in range(a1_tail.fingers) %}
XA1T{{ index + 1 }} a1_tail a1_bias avss avss {{ a1_tail.model }} w={{ a1_tail.w | size }} l={{ a1_tail.l | size }} nf=1
{%- endfor %}
{{- string("RF", "ibias", "a1_bias", bias_filter) }}

* COMMON-MODE SENSE
{{- string("RSP", "tank_p", "cm_sense", sense) }}
{{- string("RSN", "tank_n", "cm_sense", sense) }}
{%- for index in range(bypass.units) %}
XCBP{{ index + 1 }} tank_p cm_sense {{ bypass.model }} w={{ bypass.w | size }} l={{ bypass.l | size }}
XCBN{{ index + 1 }} tank_n cm_sense {{ bypass.model }} w={{ bypass.w | size }} l={{ bypass.l | size }}
{%- endfor %}
{%- for index in range(filter.units) %}
XCS{{ index + 1 }} cm_sense vcm_ref {{ filter.model }} w={{ filter.w | size }} l={{ filter.l | size }}
{%- endfor %}
.ends {{ name }}
