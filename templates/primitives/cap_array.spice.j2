{%- set letters = "ABCEFGHI" -%}
.subckt {{ name }} {{ ports | join(" ") }}
{% for slot in slots -%}
{% if slot.label == "D" -%}
X{{ slot.name }} b b {{ model }} w={{ w }} l={{ l }}
{% else -%}
X{{ slot.name }} top{{ letters.find(slot.label) + 1 }} bottom {{ model }} w={{ w }} l={{ l }}
{% endif -%}
{% endfor -%}
.ends {{ name }}
