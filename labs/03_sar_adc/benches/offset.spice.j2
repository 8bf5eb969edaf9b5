* Lab 3 bench: comparator offset over local mismatch (one ngspice session, fixed seeds).
* Per sample and supply: a bisection of the input over `nbis` one-decision transients
* (clock low for half a period, then one evaluation): the input difference where q turns to
* 1 is the input-referred offset. Repeated at each supply in `supplies` (the comparator's
* share of the supply rejection). Each transient starts from its operating point: no history.
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
* ---- Include: the design ({{ view }})
.include "{{ dut }}"
VDD avdd 0 {vdd}
VCM vcmn 0 {{ vcm }}
VCK clk 0 PULSE(0 {vdd} {{ tclk / 2 }} 0.2n 0.2n {{ tclk / 2 - 0.2e-9 }} {{ tclk }})
VIN inp 0 {{ vcm }}
X1 inp vcmn clk q avdd 0 sar_comp
CQ q 0 {{ cload }}
.control
option numdgt=7
{% call c.samples(seeds) %}
{% for dv in supplies %}
  alter VDD dc = {{ dv }}
  alter VCK pulse = [ 0 {{ dv }} {{ tclk / 2 }} 0.2n 0.2n {{ tclk / 2 - 0.2e-9 }} {{ tclk }} ]
  let lo = -{{ span }}
  let hi = {{ span }}
  repeat {{ nbis }}
    let mid = (lo + hi) / 2
    let vin = {{ vcm }} + mid
    alter VIN dc = $&vin
    tran {{ tstep }} {{ 0.95 * tclk }}
    meas tran qend find v(q) at={{ 0.94 * tclk }}
    if qend > {{ dv / 2 }}
      let hi = mid
    else
      let lo = mid
    end
    destroy tran1
  end
  let vos = (lo + hi) / 2
  echo "@@ vos_{{ loop.index0 }} $&vos"
{% endfor %}
{% endcall %}
.endc
.end
