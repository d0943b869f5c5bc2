{% macro preamble(with_charge=false, parameters="", supply="{vdd}", stimulus="") -%}
.param {% if with_charge %}q={{ charge | scaled("f") }} {% endif %}ib={{ ibias | scaled("u") }} ik={{ ikrum | scaled("n") }} {% if parameters %}{{ parameters }} {% endif %}cdet={{ cdet | scaled("f") }} cload={{ cload_max | scaled("f") }}
Vdd vdd 0 {{ supply }}
Ib 0 ibias dc {ib}
Ik 0 ikrum dc {ik}
Cdet in 0 {cdet}
Cload out 0 {cload}
{% if stimulus %}{{ stimulus }}
{% endif %}Xdut {{ block.bench_nets | join(" ") }} {{ block.cell }}
{%- endmacro %}
