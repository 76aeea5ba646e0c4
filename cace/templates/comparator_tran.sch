v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator driven from its clock buffer (sky130_fd_sc_hd__clkbuf_2), with the retiming
flip-flop of the DAC on each output clocked 4 ns after it and the loop filter's capacitors on its
inputs (C3 from each input to ground, C2 across them), fed through 1 kOhm. The first 15 periods
find the trip point: after each decision the input moves against it by half its last step. Then
the input changes sign before every edge about the trip point, from 10 mV down to 10 uV in
decades. Each edge gives the decision delay from clk to the later of q and qb at mid-rail, and
the charge that the input sources deliver while the clock is high. The regeneration time
constant is fitted to the delays at 1 mV, 100 uV and 10 uV, and the delays at 10 nV, 1 nV and at
the smallest input that the DR row needs resolved follow from it.} -420 -420 0 0 0.4 0.4 {}
C {devices/code_shown.sym} -400 -250 0 0 {name=NGSPICE only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include CACE\{root\}/build/cace/comparator/dut/comparator_extracted_CACE\{temperature\}.spice
.temp CACE\{temperature\}
.param period=\{1 / CACE\{fclk\}\}
.param edge=10n
.param t0=\{edge - period / 4\}
.param searches=15
.param tsearch=\{t0 + searches * period\}
.param span=32m
.param cint=1p
.param warea=5n

* supplies, the comparator's own apart from its clock buffer and loads
Vdd vdd 0 CACE\{vdd\}
Vdl ctl_vdl 0 CACE\{vdd\}
Vsrc ctl_clk 0 pulse(0 CACE\{vdd\} \{edge - 0.1n\} 100p 100p \{period / 2 - 100p\} \{period\})
Xbuf ctl_clk 0 0 ctl_vdl ctl_vdl clk sky130_fd_sc_hd__clkbuf_2
xdut vdd 0 inp inn clk q qb comparator

* retiming flip-flops on q and qb
Vret ctl_ret 0 pulse(0 CACE\{vdd\} \{edge + CACE\{tretime\} - 0.05n\} 100p 100p \{period / 2 - 100p\} \{period\})
Xfp ctl_ret q 0 0 ctl_vdl ctl_vdl fpq fpqn sky130_fd_sc_hd__dfxbp_1
Xfn ctl_ret qb 0 0 ctl_vdl ctl_vdl fnq fnqn sky130_fd_sc_hd__dfxbp_1

* Trip point search. After each decision the estimate moves against it by
* half its last step, in a window of the low phase, so that every decision
* of the search follows another, as the measured ones do.
Vgate ctl_gate 0 pulse(0 1 \{edge + period / 2 + 2n\} 1n 1n 4n \{period\})
Cint ctl_est 0 \{cint\}
Rleak ctl_est 0 1e15
Bupd ctl_est 0 I = \{cint * span / warea\} * v(ctl_gate) * u(\{tsearch\} - time)
+ * pwr(0.5, floor((time - \{t0\}) / \{period\}) + 1) * tanh(5 * (v(q) - v(qb)))

* then the input changes sign before each edge about the trip point: -10 mV
* to set the latch, then +-10 mV, +-1 mV, +-100 uV and +-10 uV
Vseq ctl_d ctl_est pwl(0 0 \{tsearch\} 0 \{tsearch + 1n\} -10m
+ \{tsearch + 1 * period\} -10m \{tsearch + 1 * period + 1n\} 10m \{tsearch + 2 * period\} 10m \{tsearch + 2 * period + 1n\} -10m
+ \{tsearch + 3 * period\} -10m \{tsearch + 3 * period + 1n\} 1m \{tsearch + 4 * period\} 1m \{tsearch + 4 * period + 1n\} -1m
+ \{tsearch + 5 * period\} -1m \{tsearch + 5 * period + 1n\} 100u \{tsearch + 6 * period\} 100u \{tsearch + 6 * period + 1n\} -100u
+ \{tsearch + 7 * period\} -100u \{tsearch + 7 * period + 1n\} 10u \{tsearch + 8 * period\} 10u \{tsearch + 8 * period + 1n\} -10u)

* inputs about the common mode through the source resistance, with C3 and C2
Vcm ctl_cm 0 CACE\{vcm\}
Ep sp ctl_cm ctl_d 0 0.5
En sn ctl_cm ctl_d 0 -0.5
Rp sp inp CACE\{rsource\}
Rn sn inn CACE\{rsource\}
Cp inp 0 CACE\{c3\}
Cn inn 0 CACE\{c3\}
Ctwo inp inn CACE\{c2\}

.control
set num_threads=1
set outside = 0
option reltol=1e-4 vntol=1e-9 abstol=1e-14
let period = 1 / CACE\{fclk\}
let edge = 10n
let first = 16
let stop = edge + (first + 7) * period + period * 3 / 4
tran 2p $&stop 0 50p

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
  meas tran tq trig v(clk) val=CACE\{vmid\} td=$&start rise=1 targ v(q) val=CACE\{vmid\} td=$&start cross=1
  meas tran tqb trig v(clk) val=CACE\{vmid\} td=$&start rise=1 targ v(qb) val=CACE\{vmid\} td=$&start cross=1
  meas tran qp integ i(ep) from=$&rise to=$&fall
  meas tran qn integ i(en) from=$&rise to=$&fall
  meas tran qend find v(q) at=$&fall
  meas tran qbend find v(qb) at=$&fall
  let up = 2 * floor(n / 2) eq n
  let high = qend gt qbend
  if up ne high
    echo comparator_tran: edge $&n of the sequence decided the wrong way
    set wrong = 1
  end
  let late = tq
  if tqb gt tq
    let late = tqb
  end
  let delays[n] = late
  let common[n] = 0.5 * (qp + qn) * 1e15
  let apart[n] = 0.5 * (qp - qn) * 1e15
  let n = n + 1
end
let from = edge + first * period
meas tran supply avg i(vdd) from=$&from to=$&stop

* later edge of each sign, in ns, for 10 mV down to 10 uV
let delay = vector(4)
let k = 0
while k lt 4
  let delay[k] = delays[2 * k]
  if delays[2 * k + 1] gt delay[k]
    let delay[k] = delays[2 * k + 1]
  end
  let k = k + 1
end
let delay = delay * 1e9

* regeneration time constant from 1 mV, 100 uV and 10 uV, least squares in ln(1/v)
let x = vector(3) * 0
let x[0] = ln(1 / 1m)
let x[1] = ln(1 / 100u)
let x[2] = ln(1 / 10u)
let y = vector(3)
let y[0] = delay[1]
let y[1] = delay[2]
let y[2] = delay[3]
let tau = mean((x - mean(x)) * (y - mean(y))) / mean((x - mean(x)) * (x - mean(x)))

* smallest input to resolve: non-complementary flip-flop outputs at a rate r give an error of
* the full DAC step, white over the band, so OSR / (2 r) must lie margin dB above the DR row,
* and r = 2 vmin p(0) with p(0) the density of a gaussian vy of the study's rms at zero
let rate = CACE\{osr\} / 2 / 10 ^ ((CACE\{dr\} + CACE\{margin\}) / 10)
let density = 1 / (sqrt(2 * pi) * CACE\{vy_rms\})
let vmin = rate / (2 * density)
let at10n = delay[3] + tau * ln(10u / 10n)
let at1n = delay[3] + tau * ln(10u / 1n)
let atmin = delay[3] + tau * ln(10u / vmin)

* common kick at 10 mV and 10 uV, and the larger differential kick of the two signs
let kick = vector(4)
let kick[0] = common[0]
let kick[1] = abs(apart[0])
if abs(apart[1]) gt kick[1]
  let kick[1] = abs(apart[1])
end
let kick[2] = common[6]
let kick[3] = abs(apart[6])
if abs(apart[7]) gt kick[3]
  let kick[3] = abs(apart[7])
end
let idd = -supply * 1e6
let taups = tau * 1000
let vminnv = vmin * 1e9
let tripmv = trip * 1e3
echo comparator_tran: trip point $&tripmv mV
echo comparator_tran: delay $&delay ns from 10 mV to 10 uV, tau $&taups ps
echo comparator_tran: vmin $&vminnv nV, delay $&atmin ns there, $&at10n ns at 10 nV and $&at1n ns at 1 nV
echo comparator_tran: kick common and differential $&kick fC at 10 mV and 10 uV, supply $&idd uA
let d10m = delay[0]
let d1m = delay[1]
let d100u = delay[2]
let d10u = delay[3]
let kc10m = kick[0]
let kd10m = kick[1]
let kc10u = kick[2]
let kd10u = kick[3]
if $outside eq 0 & $wrong eq 0
  echo $&d10m $&d1m $&d100u $&d10u $&at10n $&at1n $&taups $&vminnv $&atmin $&kc10m $&kd10m $&kc10u $&kd10u $&idd > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
