* Lab 2 bench: the power detector at one corner, one view ({{ view }}), one ngspice session.
*   op      zero reading (RF off) and supply current
*   ac      input admittance at {{ f0 }} Hz (Cin)
*   noise   spectrum of V(out) - V(ref), RF off (floor of a reading)
*   tran    power sweep: each point starts from the RF-off state; Vdet is averaged over
*           the last two windows of {{ window }} s (a whole number of RF periods)
*   tran    step response: RF off -> {{ step_hi }} dBm at 0, -> {{ step_lo }} dBm at {{ t_down }} s
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
* ---- Include: the detector ({{ view }} view)
.include "{{ dut }}"
* ---- Options: microvolt differences of two ~0.6 V nodes need a tight relative tolerance
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
* ---- Parameters
*- bias current into ib (ideal, bench only)
.param ibias={{ ibias }}
*- RF tone
.param fo={{ f0 }}
* ---- Force: supply, bias current, 50 Ohm source terminated by 50 Ohm at the pin, so that
*      the available power P gives a pin amplitude sqrt(2*50*P); VSTEP (in series) makes the
*      step response: a second tone of opposite sign that starts a whole number of periods later
VDD vdd 0 {vdd}
IB vdd ib {ibias}
VS a 0 DC 0 AC 1 SIN(0 0 {fo})
VSTEP b a DC 0 SIN(0 0 {fo} 0)
RS b in 50
RT in 0 50
* 0 V probe: the current into the detector's pin
VSENSE in pin DC 0
* ---- DUT
XDUT pin out ref vdd 0 ib power_detector
.control
option numdgt=7
* -- RF off: zero reading and supply current (the bias current included)
op
let vz = v(out) - v(ref)
let idd = -i(VDD) * 1e6
echo "@@ vdet_off $&vz"
echo "@@ idd_ua $&idd"
* -- input admittance of the pin at the tone (the bench's 50 Ohm pair is outside the probe)
ac lin 1 {{ f0 }} {{ f0 }}
let yin = i(VSENSE) / v(pin)
let cin = imag(yin) / (2 * pi * {{ f0 }}) * 1e15
let rpar = 1 / real(yin) * 1e-3
echo "@@ cin_ff $&cin"
echo "@@ rpar_kohm $&rpar"
* -- noise of Vdet at RF off, V/sqrt(Hz)
noise v(out,ref) VS dec {{ noise_ppd }} {{ noise_f[0] }} {{ noise_f[1] }}
setplot noise1
let nf_hz = frequency
let nf_v = onoise_spectrum
echo "@@ noise_f $&nf_hz"
echo "@@ noise_v $&nf_v"
setplot const
* -- power sweep: Pin (dBm), Vdet in the last two windows, ripple (pp, last window), I(VDD)
foreach p {{ powers | join(" ") }}
  let amp = 2 * sqrt(2 * 50 * 1e-3 * 10^($p / 10))
  alter @VS[sin] = [ 0 $&amp {{ f0 }} ]
  tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
  let vdet = v(out) - v(ref)
  meas tran va avg vdet from={{ tstop - 2 * window }} to={{ tstop - window }}
  meas tran vb avg vdet from={{ tstop - window }} to={{ tstop }}
  meas tran rip pp vdet from={{ tstop - window }} to={{ tstop }}
  meas tran ia avg i(VDD) from={{ tstop - window }} to={{ tstop }}
  echo "@@ point $p $&va $&vb $&rip $&ia"
  destroy all
end
* -- step response: the high tone from 0, minus (high - low) from t_down on
let ahi = 2 * sqrt(2 * 50 * 1e-3 * 10^({{ step_hi }} / 10))
let alo = 2 * sqrt(2 * 50 * 1e-3 * 10^({{ step_lo }} / 10))
let adn = alo - ahi
alter @VS[sin] = [ 0 $&ahi {{ f0 }} ]
alter @VSTEP[sin] = [ 0 $&adn {{ f0 }} {{ t_down }} ]
tran {{ step_tstep }} {{ step_tstop }} 0 {{ step_tstep }}
linearize v(out) v(ref)
let vdet = v(out) - v(ref)
set wr_singlescale
set wr_vecnames
wrdata step.txt vdet
echo "@@ step_done 1"
.endc
.end
