{#- The last whole cycles of vdiff before its final rising zero crossing, with
    the search widened by 2 % so the first of them is inside it. -#}
{% macro window(cycles, midway) -%}
meas tran tend when vdiff=0 rise=last
meas tran tmid when vdiff=0 rise=1 td={{ midway }}
meas tran tmid10 when vdiff=0 rise=11 td={{ midway }}
let tsearch = tend - {{ cycles }} * (tmid10 - tmid) / 10 * 1.02
meas tran tstart when vdiff=0 rise=1 td=$&tsearch
meas tran tstop when vdiff=0 rise={{ cycles + 1 }} td=$&tsearch
{%- endmacro %}
