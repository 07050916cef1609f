{%- set nets = {"A": "d g s b", "D": "b b b b"} -%}
.subckt {{ name }} {{ ports | join(" ") }}
{% for slot in slots -%}
X{{ slot.name }} {{ nets[slot.label] }} {{ model }} w={{ w }} l={{ l }} nf=1
{% endfor -%}
.ends {{ name }}
