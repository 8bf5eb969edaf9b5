{% import "common.j2" as c %}
* anabist: can ngspice read the design? Its subckts built once at tt, no analysis.
{{ c.header(lib, corner) }}
{% for f in includes %}
.include "{{ f }}"
{% endfor %}
{% for x in instances %}
{{ x }}
{% endfor %}
.control
echo "@@ parsed 1"
.endc
.end
