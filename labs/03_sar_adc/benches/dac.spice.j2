* Lab 3 bench: bit weights of the capacitor array by AC (charge sharing onto the top plate).
* The design's sar_dac alone: 1 V AC on one bottom plate, the others AC-grounded, the top
* plate floating (1 TOhm to ground for its DC level): |v(top)| = C_bit / (C_total + C_top),
* where C_top is the bench's top-plate parasitic {{ ctop }} F (comparator input and switch;
* it scales every weight alike and does not enter the DNL). Bits b0..b7 then the dummy bd.
* Monte Carlo: the samples loop re-draws the kit's MiM mismatch (one draw per capacitor of
* N units with sigma / sqrt(N), as N independent units summed).
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
.include "{{ dut }}"
{% for b in bits %}
V{{ b }} {{ b }} 0 DC 0 AC 0
{% endfor %}
XDAC top {{ bits | join(" ") }} sar_dac
CTOP top 0 {{ ctop }}
RTOP top 0 1e12
.control
option numdgt=8
{% call c.samples(seeds) %}
{% for b in bits %}
  alter V{{ b }} acmag = 1
  ac lin 1 {{ freq }} {{ freq }}
  let w = mag(v(top))
  echo "@@ w_{{ b }} $&w"
  alter V{{ b }} acmag = 0
  destroy all
{% endfor %}
{% endcall %}
.endc
.end
