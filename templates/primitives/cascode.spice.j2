{%- set nets = {"G": "mid g s b", "C": "d g_cas mid b", "D": "b b b b"} -%}
.subckt {{ name }} {{ ports | join(" ") }}
{% for slot in slots -%}
X{{ slot.name }} {{ nets[slot.label] }} {{ model }} w={{ w }} l={{ primitive.l_cascode | size if slot.label == "C" else l }} nf=1
{% endfor -%}
.ends {{ name }}
