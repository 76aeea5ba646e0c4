v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The sign-off bench of the comparator, benches/decks/comparator.sp, on the extracted netlist:
the clock through its buffer (sky130_fd_sc_hd__clkbuf_2), the retiming flip-flop of the DAC on
each output clocked 4 ns later, and the loop filter's capacitors on the inputs (C3 from each
input to ground, C2 across them), fed through 1 kOhm. It finds the trip point over 15 periods,
then flips the input about it before every edge from 10 mV down to 10 uV in decades, and times
each decision and integrates the kick of each input source. This template adds the delays at
10 nV, 1 nV and at the smallest input that the DR row needs resolved, from the datasheet's
conditions, and writes the datasheet's results} -420 -420 0 0 0.4 0.4 {}
C {devices/code_shown.sym} -400 -250 0 0 {name=NGSPICE only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include CACE\{root\}/build/cace/comparator/dut/comparator_extracted_CACE\{temperature\}.spice
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}

* the sign-off bench, which runs the transient, checks the rails and leaves its vectors
.include CACE\{root\}/benches/decks/comparator.sp

.control
* smallest input to resolve from the datasheet's conditions: non-complementary flip-flop
* outputs at a rate r give an error of the full DAC step, white over the band, so OSR / (2 r)
* must lie margin dB above the DR row, and r = 2 vmin p(0) with p(0) the density of a
* gaussian vy of the study's rms at zero
let rate = CACE\{osr\} / 2 / 10 ^ ((CACE\{dr\} + CACE\{margin\}) / 10)
let density = 1 / (sqrt(2 * pi) * CACE\{vy_rms\})
let vmin = rate / (2 * density)
let at10n = (delay[3] + tau * ln(10u / 10n)) * 1e9
let at1n = (delay[3] + tau * ln(10u / 1n)) * 1e9
let atmin = (delay[3] + tau * ln(10u / vmin)) * 1e9

* common kick at 10 mV and 10 uV, and the larger differential kick of the two signs
let kick = vector(4)
let kick[0] = common[0] * 1e15
let kick[1] = abs(apart[0]) * 1e15
if abs(apart[1]) gt abs(apart[0])
  let kick[1] = abs(apart[1]) * 1e15
end
let kick[2] = common[6] * 1e15
let kick[3] = abs(apart[6]) * 1e15
if abs(apart[7]) gt abs(apart[6])
  let kick[3] = abs(apart[7]) * 1e15
end
let ns = delay * 1e9
let d10m = ns[0]
let d1m = ns[1]
let d100u = ns[2]
let d10u = ns[3]
let taups = tau * 1e12
let vminnv = vmin * 1e9
let kc10m = kick[0]
let kd10m = kick[1]
let kc10u = kick[2]
let kd10u = kick[3]
let idd = -supply * 1e6
echo comparator_tran: delay $&ns ns from 10 mV to 10 uV, tau $&taups ps
echo comparator_tran: vmin $&vminnv nV, delay $&atmin ns there, $&at10n ns at 10 nV and $&at1n ns at 1 nV
echo comparator_tran: kick common and differential $&kick fC at 10 mV and 10 uV, supply $&idd uA
if $outside eq 0 & $wrong eq 0
  echo $&d10m $&d1m $&d100u $&d10u $&at10n $&at1n $&taups $&vminnv $&atmin $&kc10m $&kd10m $&kc10u $&kd10u $&idd > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
