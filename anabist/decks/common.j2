{# Macros every bench imports: {% import "common.j2" as c %} #}

{# Model library at the corner's section, temperature, and the supply as a parameter.
   The section's own .param and .include lines are read out of the kit's sky130.lib.spice
   (anabist.pdk.lib_section) and written here: ngspice loads them in 0.25 s where
   `.lib FILE SECTION` takes 4-6 s, with the same models and mismatch draws
   (tests/test_kitload.py). kit_load="lib" (sim.render) writes the .lib statement instead. #}
{% macro header(lib, corner) -%}
* ---- Include: sky130A models, section {{ corner.section }} of {{ lib }}
{% if kit_load == "lib" %}
.lib "{{ lib }}" {{ corner.section }}
{% else %}
{% for line in lib_section(corner.section) %}
{{ line }}
{% endfor %}
{% endif %}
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
