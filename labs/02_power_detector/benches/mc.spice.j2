* Lab 2 Monte Carlo bench: local mismatch at {{ corner.section }}, {{ view }} view, seeds
* {{ seeds | join(" ") }} in one ngspice session. Per seed: the zero reading (RF off), the
* noise of Vdet, and the power sweep {{ powers | join(" ") }} dBm (as in detector.spice.j2).
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
* ---- Include: the detector ({{ view }} view)
.include "{{ dut }}"
* ---- Options: microvolt differences of two ~0.6 V nodes need a tight relative tolerance
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
* ---- Parameters
*- bias current into ib (ideal, bench only)
.param ibias={{ ibias }}
.param fo={{ f0 }}
* ---- Force: supply, bias current, 50 Ohm source terminated by 50 Ohm at the pin
VDD vdd 0 {vdd}
IB vdd ib {ibias}
VS a 0 DC 0 AC 1 SIN(0 0 {fo})
RS a pin 50
RT pin 0 50
* ---- DUT
XDUT pin out ref vdd 0 ib power_detector
.control
option numdgt=7
{% call c.samples(seeds) %}
  alter @VS[sin] = [ 0 0 {{ f0 }} ]
  op
  let vz = v(out) - v(ref)
  echo "@@ mc_off $seed $&vz"
  noise v(out,ref) VS dec {{ noise_ppd }} {{ noise_f[0] }} {{ noise_f[1] }}
  setplot noise1
  let nf_v = onoise_spectrum
  echo "@@ mc_noise $&nf_v"
  setplot const
  destroy all
  foreach p {{ powers | join(" ") }}
    let amp = 2 * sqrt(2 * 50 * 1e-3 * 10^($p / 10))
    alter @VS[sin] = [ 0 $&amp {{ f0 }} ]
    tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
    let vdet = v(out) - v(ref)
    meas tran va avg vdet from={{ tstop - 2 * window }} to={{ tstop - window }}
    meas tran vb avg vdet from={{ tstop - window }} to={{ tstop }}
    echo "@@ mc_point $seed $p $&va $&vb"
    destroy all
  end
{% endcall %}
.endc
.end
