{# Macros every bench imports: {% import "common.j2" as c %} #}

{# Model library at the corner's section, temperature, and the supply as a parameter. #}
{% macro header(lib, corner) -%}
* ---- Include: sky130A models, section {{ corner.section }}
.lib "{{ lib }}" {{ corner.section }}
* ---- Options: corner {{ corner.name }}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }}
{%- endmacro %}

{# Monte Carlo loop inside one ngspice session: each seed re-draws mismatch with reset.
   Without seeds the body runs once. Usage:
     {% call c.samples(seeds) %} op / meas / echo lines {% endcall %} #}
{% macro samples(seeds) -%}
{% if seeds %}
foreach seed {{ seeds | join(" ") }}
  setseed $seed
  reset
{{ caller() }}
end
{% else %}
{{ caller() }}
{% endif %}
{%- endmacro %}
