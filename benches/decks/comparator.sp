* Comparator decision delay and kickback
.param period = {1 / 20.48e6}
.param edge = 10n
.param t0 = {edge - period / 4}
.param searches = 15
.param tsearch = {t0 + searches * period}
.param span = 32m
.param cint = 1p
.param warea = 5n

* supplies, the comparator's own apart from its clock buffer and loads
Vdd vdd 0 {vdd}
Vdl ctl_vdl 0 {vdd}
Vsrc ctl_clk 0 pulse(0 {vdd} {edge - 0.1n} 100p 100p {period / 2 - 100p} {period})
Xbuf ctl_clk 0 0 ctl_vdl ctl_vdl clk sky130_fd_sc_hd__clkbuf_2
xdut vdd 0 inp inn clk q qb comparator

* retiming flip-flops on q and qb, clocked 4 ns after the comparator
Vret ctl_ret 0 pulse(0 {vdd} {edge + 4n - 0.05n} 100p 100p {period / 2 - 100p} {period})
Xfp ctl_ret q 0 0 ctl_vdl ctl_vdl fpq fpqn sky130_fd_sc_hd__dfxbp_1
Xfn ctl_ret qb 0 0 ctl_vdl ctl_vdl fnq fnqn sky130_fd_sc_hd__dfxbp_1

* Trip point search. After each decision the estimate moves against it by
* half its last step, in a window of the low phase, so that every decision
* of the search follows another, as the measured ones do.
Vgate ctl_gate 0 pulse(0 1 {edge + period / 2 + 2n} 1n 1n 4n {period})
Cint ctl_est 0 {cint}
Rleak ctl_est 0 1e15
Bupd ctl_est 0 I = {cint * span / warea} * v(ctl_gate) * u({tsearch} - time)
+ * pwr(0.5, floor((time - {t0}) / {period}) + 1) * tanh(5 * (v(q) - v(qb)))

* then the input changes sign before each edge about the trip point: -10 mV
* to set the latch, then +-10 mV, +-1 mV, +-100 uV and +-10 uV
Vseq ctl_d ctl_est pwl(0 0 {tsearch} 0 {tsearch + 1n} -10m
+ {tsearch + 1 * period} -10m {tsearch + 1 * period + 1n} 10m {tsearch + 2 * period} 10m {tsearch + 2 * period + 1n} -10m
+ {tsearch + 3 * period} -10m {tsearch + 3 * period + 1n} 1m {tsearch + 4 * period} 1m {tsearch + 4 * period + 1n} -1m
+ {tsearch + 5 * period} -1m {tsearch + 5 * period + 1n} 100u {tsearch + 6 * period} 100u {tsearch + 6 * period + 1n} -100u
+ {tsearch + 7 * period} -100u {tsearch + 7 * period + 1n} 10u {tsearch + 8 * period} 10u {tsearch + 8 * period + 1n} -10u)

* inputs about 0.9 V through 1 kOhm, with C3 of each side to ground and C2 across them
Vcm ctl_cm 0 0.9
Ep sp ctl_cm ctl_d 0 0.5
En sn ctl_cm ctl_d 0 -0.5
Rp sp inp 1k
Rn sn inn 1k
Cp inp 0 574f
Cn inn 0 574f
Ctwo inp inn 474f

.control
set num_threads=1
set outside = 0
option reltol=1e-4 vntol=1e-9 abstol=1e-14
let period = 1 / 20.48e6
let edge = 10n
let first = 16
let stop = edge + (first + 7) * period + period * 3 / 4
tran 2p $&stop 0 50p
let mid = v(vdd)[0] / 2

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

* delay, kick and sign of the eight measured edges, +10 mV first
let trip = v(ctl_est)[length(v(ctl_est)) - 1]
let delays = vector(8)
let common = vector(8)
let apart = vector(8)
set wrong = 0
let n = 0
while n lt 8
  let rise = edge + (first + n) * period
  let start = rise - 1n
  let fall = rise + period / 2
  meas tran tq trig v(clk) val=$&mid td=$&start rise=1 targ v(q) val=$&mid td=$&start cross=1
  meas tran tqb trig v(clk) val=$&mid td=$&start rise=1 targ v(qb) val=$&mid td=$&start cross=1
  meas tran qp integ i(ep) from=$&rise to=$&fall
  meas tran qn integ i(en) from=$&rise to=$&fall
  meas tran qend find v(q) at=$&fall
  meas tran qbend find v(qb) at=$&fall
  let up = 2 * floor(n / 2) eq n
  let high = qend gt qbend
  if up ne high
    echo comparator: edge $&n of the sequence decided the wrong way
    set wrong = 1
  end
  let late = tq
  if tqb gt tq
    let late = tqb
  end
  let delays[n] = late
  let common[n] = 0.5 * (qp + qn)
  let apart[n] = 0.5 * (qp - qn)
  let n = n + 1
end
let from = edge + first * period
meas tran supply avg i(vdd) from=$&from to=$&stop

* later edge of each input, then the regeneration time constant by least
* squares over 1 mV, 100 uV and 10 uV in ln(1/v)
let delay = vector(4)
let k = 0
while k lt 4
  let delay[k] = delays[2 * k]
  if delays[2 * k + 1] gt delay[k]
    let delay[k] = delays[2 * k + 1]
  end
  let k = k + 1
end
let x = vector(3)
let x[0] = ln(1 / 1m)
let x[1] = ln(1 / 100u)
let x[2] = ln(1 / 10u)
let y = vector(3)
let y[0] = delay[1]
let y[1] = delay[2]
let y[2] = delay[3]
let tau = mean((x - mean(x)) * (y - mean(y))) / mean((x - mean(x)) * (x - mean(x)))

* Smallest input to resolve. Decisions still open at the retiming edge come
* at a rate r = 2 vmin p(0) for vy gaussian of 2.08 mV rms at -6 dBFS, and
* each is an error of the full DAC step, so OSR / (2 r) must lie 10 dB
* under the DR row of 80 dB.
let rate = 512 / 2 / 10 ^ ((80 + 10) / 10)
let density = 1 / (sqrt(2 * pi) * 2.08m)
let vmin = rate / (2 * density)
let atmin = delay[3] + tau * ln(10u / vmin)

* largest differential kick of either sign at 10 mV and 10 uV, and the
* largest common kick
let kick = 0
foreach n 0 1 6 7
  if abs(apart[$n]) gt kick
    let kick = abs(apart[$n])
  end
end
let kickcm = common[0]
let n = 1
while n lt 8
  if abs(common[n]) gt abs(kickcm)
    let kickcm = common[n]
  end
  let n = n + 1
end

if $outside eq 0 & $wrong eq 0
  let out = delay[0] * 1e9
  echo "delay_10m_ns = $&out"
  let out = delay[3] * 1e9
  echo "delay_10u_ns = $&out"
  let out = tau * 1e12
  echo "tau_ps = $&out"
  let out = atmin * 1e9
  echo "delay_min_ns = $&out"
  let out = kick * 1e15
  echo "kick_diff_fc = $&out"
  let out = kickcm * 1e15
  echo "kick_common_fc = $&out"
  let out = trip * 1e3
  echo "trip_mv = $&out"
  let out = -supply * 1e6
  echo "idd_ua = $&out"
end
.endc
.end
