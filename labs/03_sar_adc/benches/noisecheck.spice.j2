* Lab 3 bench: the comparator with its input-referred noise injected by a TRNOISE source,
* as the FFT bench does it: does the injected noise have the rms the .noise analysis gave?
* {{ offsets | length }} comparators share one white-noise source ({{ rms }} V rms, a new value every
* clock period, {{ lead }} s before each clock edge, as in the conversion benches) in series with
* their reference input; comparator n has a DC input difference offsets[n]. Over
* {{ ncyc }} decisions the fraction of ones P(n) is read from the latched outputs; a probit fit
* of P against the offsets gives the noise (and the offset) the comparator actually saw.
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
.options method=gear
.include "{{ dut }}"
VDD avdd 0 {vdd}
* TRNOISE({{ rms }} {{ tclk }} 0 0)'s waveform drawn from seed {{ seed }} (ngspice's TRNOISE cannot be seeded)
VCM vcmn 0 PWL({% for t, v in noise_pwl %}{{ '%.6g' % t }} {{ '%.7g' % v }} {% endfor %})
VCK clk 0 PULSE(0 {vdd} {{ lead }} 0.1n 0.1n {{ tclk / 2 - 0.1e-9 }} {{ tclk }})
{% for dv in offsets %}
VI{{ loop.index }} in{{ loop.index }} 0 {{ vcm + dv }}
X{{ loop.index }} in{{ loop.index }} vcmn clk q{{ loop.index }} avdd 0 sar_comp
{% endfor %}
.control
option numdgt=7
tran {{ tstep }} {{ ncyc * tclk }}
{% for dv in offsets %}
* decision k at k tclk + lead; its latched output read 0.5 ns before the next one
let k = 0
let ones = 0
repeat {{ ncyc }}
  let k = k + 1
  let tt = k * {{ tclk }} - 0.5n
  meas tran qq find v(q{{ loop.index }}) at=$&tt
  if qq > {{ vhalf }}
    let ones = ones + 1
  end
end
echo "@@ ones_{{ loop.index0 }} {{ dv }} $&ones"
{% endfor %}
.endc
.end
