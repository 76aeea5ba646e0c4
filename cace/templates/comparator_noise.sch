v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input-referred noise of the comparator by the fraction of ones against a DC input, fitted to a
gaussian distribution function. ngspice adds no device noise in a transient, so the bench places
two kinds of sources sized from a device estimate: a random charge on each integration node at
the end of its precharge, of kT/C_p, and a white voltage in series with each input gate, of
4kT/gm over 5 GHz. The input steps about the trip point, found first over noiseless
decisions in a row. C_p comes from an .ac of the precharged node, and the integration gain A and
the integration time from a noiseless decision at 1 mV, taken where the mean of the two
integration nodes has fallen by 0.5 V, so that gm = A C_p / T. The hand figure of the
input-referred noise is then kT/C_p (4 / A + 2 / A^2). The clock runs at 100 MHz to keep the
run short, which leaves 5 ns of precharge. The result is an estimate, since it rests on the
sources placed here} -420 -420 0 0 0.4 0.4 {}
C {devices/code_shown.sym} -400 -250 0 0 {name=NGSPICE only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{root\}/build/cace/comparator/dut/comparator_extracted_CACE\{temperature\}.spice
.temp CACE\{temperature\}

* supply and a 100 MHz clock, first rising edge at 10 ns
Vdd vdd 0 CACE\{vdd\}
Vclk clk 0 pulse(0 CACE\{vdd\} 10n 100p 100p 4.9n 10n)
xdut vdd 0 inp inn clk q qb comparator

* input: a scale times a staircase of five levels, 40 clock periods each, plus the gate
* noise; the random sources change off the clock's breakpoints, where ngspice's time step
* collapses on coincident steps
Vcm cm 0 CACE\{vcm\}
Vscale ctl_scale 0 1m
Vgate ctl_gate 0 0
Vtrip ctl_trip 0 0
Vsearch ctl_search 0 0
Vstair ctl_stair 0 pwl(0 -1.5 410n -1.5 411n -0.75 810n -0.75 811n 0 1210n 0 1211n 0.75 1610n 0.75 1611n 1.5)
Vnp ctl_np 0 dc 0 trrandom(2 200p 37p 1 0)
Vnn ctl_nn 0 dc 0 trrandom(2 200p 37p 1 0)
Bp inp 0 V = v(cm) + 0.5 * (v(ctl_trip) + v(ctl_est) + v(ctl_scale) * v(ctl_stair)) + v(ctl_gate) * v(ctl_np)
Bn inn 0 V = v(cm) - 0.5 * (v(ctl_trip) + v(ctl_est) + v(ctl_scale) * v(ctl_stair)) + v(ctl_gate) * v(ctl_nn)

* Trip point search, on only in its own run: after each decision the estimate moves against
* it by half its last step, in a window of the low phase, first by 8 mV
Vwindow ctl_window 0 pulse(0 1 15.5n 200p 200p 2n 10n)
Cint ctl_est 0 1p
Rleak ctl_est 0 1e15
Best ctl_est 0 I = 1p * 16m / 2.2n * v(ctl_search) * v(ctl_window)
+ * pwr(0.5, floor((time - 7.5n) / 10n) + 1) * tanh(5 * (v(q) - v(qb)))
Ctwo inp inn CACE\{c2\}

* kT/C charge on the integration nodes, a new value in each precharge, put in by 50 ps
* pulses just after each rising edge
Vcharge ctl_charge 0 0
Vkp ctl_kp 0 dc 0 trrandom(2 10n 5.013n 1 0)
Vkn ctl_kn 0 dc 0 trrandom(2 10n 5.013n 1 0)
Vwin ctl_win 0 pulse(0 1 10.1n 10p 10p 30p 10n)
Bkp 0 xdut.p I = v(ctl_charge) * v(ctl_kp) * v(ctl_win) / 40p
Bkn 0 xdut.r I = v(ctl_charge) * v(ctl_kn) * v(ctl_win) / 40p

* test current for the capacitance of the precharged node p
Iac 0 xdut.p dc 0 ac 1

.control
set num_threads=1
set outside = 0
setseed CACE\{seed\}
option reltol=1e-4 trtol=1
let kt = 1.380649e-23 * (CACE\{temperature\} + 273.15)

* capacitance of p while it precharges
op
* check every node, which a junction would clamp within 0.6 V of the rails
display > rails.txt
set nodes = ( `grep ': voltage' rails.txt | grep -v -e '^ *v-sweep' -e '^ *ctl_' | tr ':' ' ' | tr -s ' ' | cut -d ' ' -f 2` )
foreach node $nodes
  if vecmax(v($node)) le 2.4 & vecmin(v($node)) ge -0.6
  else
    echo rails: $node leaves -0.6 V to 2.4 V in $curplot
    set outside = 1
  end
end
ac lin 1 1e9 1e9
let cp = imag(1 / v(xdut.p)) / (2 * pi * 1e9)
set cp = $&cp

* trip point over 17 noiseless decisions in a row, as the measured ones come, to 0.1 uV
alter vscale dc=0
alter vsearch dc=1
tran 10p 180n 0 10p
* check every node, which a junction would clamp within 0.6 V of the rails
display > rails.txt
set nodes = ( `grep ': voltage' rails.txt | grep -v -e '^ *v-sweep' -e '^ *ctl_' | tr ':' ' ' | tr -s ' ' | cut -d ' ' -f 2` )
foreach node $nodes
  if vecmax(v($node)) le 2.4 & vecmin(v($node)) ge -0.6
  else
    echo rails: $node leaves -0.6 V to 2.4 V in $curplot
    set outside = 1
  end
end
let trip = v(ctl_est)[length(v(ctl_est)) - 1]
set trip = $&trip
alter vtrip dc=$trip
alter vsearch dc=0
let tripmv = $trip * 1e3
echo comparator_noise: trip point $&tripmv mV

* integration gain and time from one noiseless decision 1 mV below the trip point, the
* first level of the staircase scaled to it
let start = -1m / 1.5
alter vscale dc=$&start
tran 10p 14n 0 10p
* check every node, which a junction would clamp within 0.6 V of the rails
display > rails.txt
set nodes = ( `grep ': voltage' rails.txt | grep -v -e '^ *v-sweep' -e '^ *ctl_' | tr ':' ' ' | tr -s ' ' | cut -d ' ' -f 2` )
foreach node $nodes
  if vecmax(v($node)) le 2.4 & vecmin(v($node)) ge -0.6
  else
    echo rails: $node leaves -0.6 V to 2.4 V in $curplot
    set outside = 1
  end
end
let middle = (v(xdut.p) + v(xdut.r)) / 2
let fallen = CACE\{vdd\} - 0.5
meas tran tend when middle=$&fallen fall=1 td=10n
meas tran pend find v(xdut.p) at=$&tend
meas tran rend find v(xdut.r) at=$&tend
let gain = (rend - pend) / 1m
let tint = tend - 10.05n
let gm = gain * $cp / tint
let sigma = sqrt(kt / $cp * (4 / gain + 2 / (gain * gain)))
let gate = sqrt(4 * kt / gm / (2 * 200p))
let charge = $cp * sqrt(kt / $cp)
set gain = $&gain
set tint = $&tint
set sigma = $&sigma
let hand = sigma * 1e6
set hand = $&hand
let cpf = $cp * 1e15
let tps = tint * 1e12
echo comparator_noise: C_p $&cpf fF, A $&gain, T $&tps ps, hand figure $hand uV
alter vscale dc=$sigma
alter vgate dc=$&gate
alter vcharge dc=$&charge

* 200 decisions with the sources on, q read at the end of each high phase
tran 200p 2010n 0 200p
* check every node, which a junction would clamp within 0.6 V of the rails
display > rails.txt
set nodes = ( `grep ': voltage' rails.txt | grep -v -e '^ *v-sweep' -e '^ *ctl_' | tr ':' ' ' | tr -s ' ' | cut -d ' ' -f 2` )
foreach node $nodes
  if vecmax(v($node)) le 2.4 & vecmin(v($node)) ge -0.6
  else
    echo rails: $node leaves -0.6 V to 2.4 V in $curplot
    set outside = 1
  end
end
let levels = vector(5)
let ones = vector(5) * 0
let k = 0
while k lt 200
  let at = 10n + k * 10n + 4.8n
  meas tran qk find v(q) at=$&at
  let level = floor(k / 40)
  if qk gt CACE\{vmid\}
    let ones[level] = ones[level] + 1
  end
  let k = k + 1
end
let fraction = ones / 40
let levels[0] = -1.5
let levels[1] = -0.75
let levels[2] = 0
let levels[3] = 0.75
let levels[4] = 1.5
let inputs = levels * $sigma

* least squares of the gaussian distribution function over a grid of sigma and offset,
* the function by Abramowitz and Stegun 7.1.26
let best = 1e9
let fit = 0
let shift = 0
let i = 0
while i lt 80
  let trial = $sigma * 0.25 * 16 ^ (i / 79)
  let j = 0
  while j lt 41
    let offset = $sigma * (j - 20) / 20
    let z = (inputs - offset) / trial / sqrt(2)
    let t = 1 / (1 + 0.3275911 * abs(z))
    let tail = (0.254829592 * t - 0.284496736 * t ^ 2 + 1.421413741 * t ^ 3 - 1.453152027 * t ^ 4 + 1.061405429 * t ^ 5) * exp(-z * z)
    let model = 0.5 * (1 + (2 * (z ge 0) - 1) * (1 - tail))
    let error = mean((model - fraction) * (model - fraction))
    if error lt best
      let best = error
      let fit = trial
      let shift = offset
    end
    let j = j + 1
  end
  let i = i + 1
end
let noise = fit * 1e6
let ratio = fit / $sigma
let offsetuv = shift * 1e6
echo comparator_noise: fractions $&fraction
echo comparator_noise: fit $&noise uV with offset $&offsetuv uV, $&ratio of the hand figure

* refuse a staircase that misses the trip point
set missed = 0
if fraction[0] ge 0.5 | fraction[4] le 0.5
  echo comparator_noise: the fraction of ones does not cross one half over the staircase
  set missed = 1
end
if $outside eq 0 & $missed eq 0
  echo $&noise $hand $&ratio > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
