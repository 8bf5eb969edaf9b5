* Lab 4 bench, the stored fits (one per design, made at {{ corner.name }}): each reading channel
* driven by a sine of known amplitude at {{ f0 }} Hz (the design-time characterisation source,
* ideal, bench only), its detector's zeroed output read as in the self-test.
*   channel m  the detector (Lab 2, {{ views.det }}) alone, amplitude a at its pin
*   channel o  the attenuator st_att ({{ views.st }}) and a detector, amplitude a at the
*              attenuator's input (the LNA's output node)
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
.options {{ options }}
.include "{{ det }}"
.include "{{ st }}"
* the chip's supply and the detectors' bias currents from its bias generator (ideal, bench only)
VDD vdd 0 {vdd}
IBM vdd ibm {{ ibias }}
IBO vdd ibo {{ ibias }}
* the characterisation sources (amplitudes set per point)
VM pm 0 DC 0 SIN(0 0 {{ f0 }})
VO po 0 DC 0 SIN(0 0 {{ f0 }})
XDM pm om rm vdd 0 ibm power_detector
XATT po a 0 st_att
XDO a oo ro vdd 0 ibo power_detector
.control
option numdgt=7
op
echo "@@ off $&v(om) $&v(oo)"
{% for am, ao in amps %}
alter @VM[sin] = [ 0 {{ am }} {{ f0 }} ]
alter @VO[sin] = [ 0 {{ ao }} {{ f0 }} ]
tran {{ tstep }} {{ tstop }}
meas tran ma avg v(om) from={{ tstop - 2 * window }} to={{ tstop - window }}
meas tran mb avg v(om) from={{ tstop - window }} to={{ tstop }}
meas tran oa avg v(oo) from={{ tstop - 2 * window }} to={{ tstop - window }}
meas tran ob avg v(oo) from={{ tstop - window }} to={{ tstop }}
echo "@@ point {{ am }} {{ ao }} $&ma $&mb $&oa $&ob"
destroy all
{% endfor %}
.endc
.end
