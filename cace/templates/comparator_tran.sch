v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator with one flip-flop of the DAC on each output and the loop filter's C2 across its
inputs, clocked at 20.48 MHz. The input changes sign in the low phase before every edge, from
10 mV down to 1 uV in decades, so that the latch flips at each edge. Each edge gives the decision
delay to the later of q and qb at mid-rail, and the charge that the input sources deliver while
the clock is high. The regeneration time constant is fitted to the delays at 100 uV, 10 uV and
1 uV, where the latch is linear, and the delays at 10 nV, 1 nV and at the smallest input that
the DR row needs resolved follow from it. ngspice resolves no smaller input: below about 1 uV
both outputs stay at the metastable point within its tolerances} -420 -420 0 0 0.4 0.4 {}
C {devices/code_shown.sym} -400 -250 0 0 {name=NGSPICE only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include CACE\{root\}/build/cace/comparator/dut/comparator_CACE\{temperature\}.spice
.temp CACE\{temperature\}

* supply and clock, first rising edge at 10 ns
.param period=\{1 / CACE\{fclk\}\}
Vdd vdd 0 CACE\{vdd\}
Vclk clk 0 pulse(0 CACE\{vdd\} 10n 100p 100p \{period / 2 - 100p\} \{period\})
xdut vdd 0 inp inn clk q qb comparator

* one flip-flop of the DAC on each output, held in their master phase
Xfp 0 q 0 0 vdd vdd fpq fpqn sky130_fd_sc_hd__dfxbp_1
Xfn 0 qb 0 0 vdd vdd fnq fnqn sky130_fd_sc_hd__dfxbp_1

* input about the common mode, changed a quarter period before each edge: a start at -10 mV,
* then +-10 mV, +-1 mV, +-100 uV, +-10 uV and +-1 uV
.param t0=\{10n - period / 4\}
Vcm cm 0 CACE\{vcm\}
Vd d 0 pwl(0 -10m \{t0 + 1 * period\} -10m \{t0 + 1 * period + 1n\} 10m \{t0 + 2 * period\} 10m \{t0 + 2 * period + 1n\} -10m
+ \{t0 + 3 * period\} -10m \{t0 + 3 * period + 1n\} 1m \{t0 + 4 * period\} 1m \{t0 + 4 * period + 1n\} -1m
+ \{t0 + 5 * period\} -1m \{t0 + 5 * period + 1n\} 100u \{t0 + 6 * period\} 100u \{t0 + 6 * period + 1n\} -100u
+ \{t0 + 7 * period\} -100u \{t0 + 7 * period + 1n\} 10u \{t0 + 8 * period\} 10u \{t0 + 8 * period + 1n\} -10u
+ \{t0 + 9 * period\} -10u \{t0 + 9 * period + 1n\} 1u \{t0 + 10 * period\} 1u \{t0 + 10 * period + 1n\} -1u)
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
Ctwo inp inn CACE\{c2\}

.control
set num_threads=1
set outside = 0
option reltol=1e-6 vntol=1e-12 abstol=1e-15 trtol=1
let period = 1 / CACE\{fclk\}
let stop = 10n + 11 * period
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

* delay and kick of each edge after the first
let delays = vector(10)
let common = vector(10)
let apart = vector(10)
let edge = 1
while edge le 10
  let start = 10n + edge * period - 1n
  let rise = 10n + edge * period
  let fall = rise + period / 2
  meas tran tq trig v(clk) val=CACE\{vmid\} td=$&start rise=1 targ v(q) val=CACE\{vmid\} td=$&start cross=1
  meas tran tqb trig v(clk) val=CACE\{vmid\} td=$&start rise=1 targ v(qb) val=CACE\{vmid\} td=$&start cross=1
  meas tran qp integ i(ep) from=$&rise to=$&fall
  meas tran qn integ i(en) from=$&rise to=$&fall
  let late = tq
  if tqb gt tq
    let late = tqb
  end
  let delays[edge - 1] = late
  let common[edge - 1] = 0.5 * (qp + qn) * 1e15
  let apart[edge - 1] = 0.5 * (qp - qn) * 1e15
  let edge = edge + 1
end
let last = 10n + 10 * period
meas tran supply avg i(vdd) from=10n to=$&last

* later edge of each sign, in ns, for 10 mV down to 1 uV
let delay = vector(5)
let k = 0
while k lt 5
  let plus = delays[2 * k]
  let minus = delays[2 * k + 1]
  let delay[k] = plus
  if minus gt plus
    let delay[k] = minus
  end
  let k = k + 1
end
let delay = delay * 1e9

* regeneration time constant from 100 uV, 10 uV and 1 uV, least squares in ln(1/v)
let x = vector(3) * 0
let x[0] = ln(1 / 100u)
let x[1] = ln(1 / 10u)
let x[2] = ln(1 / 1u)
let y = vector(3)
let y[0] = delay[2]
let y[1] = delay[3]
let y[2] = delay[4]
let tau = mean((x - mean(x)) * (y - mean(y))) / mean((x - mean(x)) * (x - mean(x)))

* smallest input to resolve: non-complementary flip-flop outputs at a rate r give an error of
* the full DAC step, white over the band, so OSR / (2 r) must lie margin dB above the DR row,
* and r = 2 vmin p(0) with p(0) the density of a gaussian vy of the study's rms at zero
let rate = CACE\{osr\} / 2 / 10 ^ ((CACE\{dr\} + CACE\{margin\}) / 10)
let density = 1 / (sqrt(2 * pi) * CACE\{vy_rms\})
let vmin = rate / (2 * density)
let at10n = delay[4] + tau * ln(1u / 10n)
let at1n = delay[4] + tau * ln(1u / 1n)
let atmin = delay[4] + tau * ln(1u / vmin)

* largest kick of either sign at 10 mV and 10 uV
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
echo comparator_tran: delay $&delay ns from 10 mV to 1 uV, tau $&taups ps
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
if $outside eq 0
  echo $&d10m $&d1m $&d100u $&d10u $&at10n $&at1n $&taups $&vminnv $&atmin $&kc10m $&kd10m $&kc10u $&kd10u $&idd > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
