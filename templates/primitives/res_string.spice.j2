{%- set letters = "ABCEFGHI" -%}
.subckt {{ name }} {{ ports | join(" ") }}
{% for slot in slots -%}
{% if slot.label == "D" -%}
X{{ slot.name }} b b b {{ model }} l={{ l }}
{% else -%}
{% set string = letters.find(slot.label) + 1 -%}
{% set index = slot.name[1:] | int -%}
{% set first = "r%dp" % string if index == 1 else "s%d_%d" % (string, index - 1) -%}
{% set second = "r%dn" % string if index == primitive.segments else "s%d_%d" % (string, index) -%}
X{{ slot.name }} {{ first }} {{ second }} b {{ model }} l={{ l }}
{% endif -%}
{% endfor -%}
.ends {{ name }}
