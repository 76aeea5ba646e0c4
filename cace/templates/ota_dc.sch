v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA with its bias and the loop filter's load. One DC sweep of a step variable walks from the
operating point at code 8 through Gm, one period of a 10 mV sine with the tail resistors and one
with both shorted, and the output resistance about rest. Gm at codes 15 and 0 comes from short DC
sweeps, each from its own operating point. One transient from the operating point at rest then
moves the input common mode to both ends of its range and the outputs 200 mV and 400 mV apart
each way, with a hold of 100 us before each reading, because DC sweeps there lose the operating
point under the compatibility mode that CACE sets} -420 -420 0 0 0.4 0.4 {}
C {devices/code_shown.sym} -400 -250 0 0 {name=NGSPICE only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{root\}/build/cace/bias/dut/bias_CACE\{temperature\}.spice
.include CACE\{root\}/build/cace/ota/dut/ota_CACE\{temperature\}.spice
.temp CACE\{temperature\}

* step variable, 32 points a unit
Vstep ctl_step 0 0

* supplies, the bias with bits 0 to 2 together and bit 3 apart, and the OTA on its own supply
Vdd vdd 0 CACE\{vdd\}
Vdda vdda 0 CACE\{vdd\}
Vlow lowdc 0 0
Vhigh highdc 0 CACE\{vdd\}
Vlowt low lowdc pwl(0 0 2500u 0 2510u CACE\{vdd\} 2850u CACE\{vdd\} 2860u 0)
Vhight high highdc pwl(0 0 2850u 0 2860u -CACE\{vdd\})
xbias vdd 0 low low low high vbn vbp bias
xota vdda 0 inp inn outp outn vbn vbp ota

* loop-filter load, R2 taken out for the output resistance
Btwo outp outn I = v(outp, outn) / CACE\{r2\} * pwl(v(ctl_step), -1, 1, 7, 1, 8, 0, 100, 0)
Ctwo outp outn CACE\{c2\}
Cthp outp inp CACE\{c3\}
Cthn outn inn CACE\{c3\}

* input: common mode, DC steps of 1 mV and two periods of the sine; the sources in series
* with them stay at zero in the DC sweeps and move only in the transient
Vcm cmdc 0 CACE\{vcm\}
Vcmt cm cmdc pwl(0 0 50u 0 100u \{CACE\{vcm_low\} - CACE\{vcm\}\} 400u \{CACE\{vcm_low\} - CACE\{vcm\}\} 450u \{CACE\{vcm_high\} - CACE\{vcm\}\} 750u \{CACE\{vcm_high\} - CACE\{vcm\}\} 800u 0)
Vdt vd vdw pwl(0 0 150u 0 160u 1m 250u 1m 260u -1m 350u -1m 360u 0 500u 0 510u 1m 600u 1m 610u -1m 700u -1m 710u 0 2600u 0 2610u 1m 2700u 1m 2710u -1m 2800u -1m 2810u 0 2950u 0 2960u 1m 3050u 1m 3060u -1m 3150u -1m)
Bd vdw 0 V = pwl(v(ctl_step), -1, 0, 0, 0, 1, 1m, 2, -1m, 3, 0, 100, 0) + CACE\{amplitude\} * sin(2 * pi * pwl(v(ctl_step), -1, 0, 4, 0, 5, 1, 100, 1)) + CACE\{amplitude\} * sin(2 * pi * pwl(v(ctl_step), -1, 0, 6, 0, 7, 1, 100, 1))
Evp inp cm vd 0 0.5
Evn inn cm vd 0 -0.5

* outputs shorted through the sources, or held apart by them: 20 mV about rest in the
* walk, and about 200 mV and 400 mV each way, which is 100 mV and 200 mV of swing a side
Vapart outp apart pwl(0 0 850u 0 950u 0.19 1050u 0.19 1060u 0.21 1160u 0.21 1260u 0.39 1360u 0.39 1370u 0.41 1470u 0.41 1670u 0 1720u 0 1820u -0.19 1920u -0.19 1930u -0.21 2030u -0.21 2130u -0.39 2230u -0.39 2240u -0.41 2340u -0.41 2440u 0)
Bsc apart outn V = pwl(v(ctl_step), -1, 0, 8, 0, 9, -0.01, 10, 0.01, 11, 0, 100, 0)

* tail resistors of the pair and the replica, shorted for the second period
Bshort xota.sp xota.t I = v(xota.sp, xota.t) * 0.1 * pwl(v(ctl_step), -1, 0, 5, 0, 6, 1, 7, 1, 8, 0, 100, 0)
Bshortr xota.sr xota.t I = v(xota.sr, xota.t) * 0.1 * pwl(v(ctl_step), -1, 0, 5, 0, 6, 1, 7, 1, 8, 0, 100, 0)

* operating point at code 8, as read at tt, moved with temperature
.param tk=CACE\{temperature\}
.nodeset v(vbn)=\{0.487-0.000855*(tk-27)\} v(vbp)=\{0.774+0.00157*(tk-27)\} v(xota.t)=\{0.347+0.000673*(tk-27)\} v(xota.sp)=\{0.362+0.000715*(tk-27)\}
.nodeset v(outp)=\{0.901+0.0001*(tk-27)\} v(outn)=\{0.901+0.0001*(tk-27)\} v(xota.ctl)=\{0.737+0.00102*(tk-27)\} v(xota.dr)=\{0.678-0.000224*(tk-27)\}
.nodeset v(xota.vcn)=1.115 v(xota.an)=\{0.514+0.000648*(tk-27)\} v(xota.ap)=\{0.514+0.000648*(tk-27)\} v(xota.bn)=\{1.523-0.00128*(tk-27)\}
.nodeset v(xota.bp)=\{1.523-0.00128*(tk-27)\} v(xota.vcp)=0.38 v(xota.vbl)=\{0.695+0.000958*(tk-27)\} v(xota.mm)=\{0.734+0.000636*(tk-27)\}
.nodeset v(xota.y)=\{0.542+0.000715*(tk-27)\} v(xota.ar)=\{0.536+0.000679*(tk-27)\} v(xota.sr)=\{0.364+0.000733*(tk-27)\} v(xota.cmi)=0.9

.control
set num_threads=1

* the whole walk from the operating point at code 8, tried again with another shunt
* conductance where the solver lands on a point off the circuit's own
save all @m.xbias.x1.xn21.msky130_fd_pr__nfet_01v8[id] @m.xbias.x1.xn22.msky130_fd_pr__nfet_01v8[id] @m.xbias.x1.xn24.msky130_fd_pr__nfet_01v8[id] @m.xbias.x1.xn25.msky130_fd_pr__nfet_01v8[id]
set live = 0
set outside = 0
foreach shunt 1e13 1e12 1e11
  if $live eq 0
    option rshunt=$shunt
    dc vstep 0 11 0.03125
    let spread = (minimum(v(xota.t)) gt 0.1) * (maximum(v(xota.t)) lt 1.0) * (maximum(v(outp)) lt 1.6) * (minimum(v(outp)) gt 0.2)
    if spread gt 0
      set live = 1
    else
      echo ota_dc: the walk left the operating point with rshunt $shunt
    end
  end
end
* check every node against the rails
display > rails.txt
set nodes = ( `grep ': voltage' rails.txt | grep -v -e '^ *v-sweep' -e '^ *ctl_' | tr ':' ' ' | tr -s ' ' | cut -d ' ' -f 2` )
foreach node $nodes
  if vecmax(v($node)) le 2.1 & vecmin(v($node)) ge -0.3
  else
    echo rails: $node leaves -0.3 V to 2.1 V in $curplot
    set outside = 1
  end
end
let n2 = @m.xbias.x1.xn21.msky130_fd_pr__nfet_01v8[id][0] + @m.xbias.x1.xn22.msky130_fd_pr__nfet_01v8[id][0] + @m.xbias.x1.xn24.msky130_fd_pr__nfet_01v8[id][0] + @m.xbias.x1.xn25.msky130_fd_pr__nfet_01v8[id][0]
let rbias = v(xbias.nr)[0] / n2
let vocm = (v(outp)[0] + v(outn)[0]) / 2
let idd = -1e6 * i(vdda)[0]
set rbias = $&rbias
set vocm = $&vocm
set idd = $&idd
let current = i(vapart)
let apart = v(outp) - v(outn)
let middle = (v(outp) + v(outn)) / 2

* Gm of each side from the short-circuit current at +1 and -1 mV
let gm8 = (current[32] - current[64]) / 2m * 2e6
let gmr = gm8 * 1e-6 * $rbias
echo ota_dc: Gm $&gm8 uS at code 8, Gm R_bias $&gmr, output common mode $vocm V, supply $idd uA

* HD3 over one period of the sine, 32 points each, with the tail resistors and without
let theta = vector(32) / 32
let period = vector(32)
let shorted = vector(32)
let k = 0
while k lt 32
  let period[k] = current[128 + k]
  let shorted[k] = current[192 + k]
  let k = k + 1
end
let a1 = 2 * mean(period * sin(2 * pi * theta))
let b1 = 2 * mean(period * cos(2 * pi * theta))
let a3 = 2 * mean(period * sin(6 * pi * theta))
let b3 = 2 * mean(period * cos(6 * pi * theta))
let hd3 = 10 * log10((a3 * a3 + b3 * b3) / (a1 * a1 + b1 * b1))
let a1 = 2 * mean(shorted * sin(2 * pi * theta))
let b1 = 2 * mean(shorted * cos(2 * pi * theta))
let a3 = 2 * mean(shorted * sin(6 * pi * theta))
let b3 = 2 * mean(shorted * cos(6 * pi * theta))
let hd3short = 10 * log10((a3 * a3 + b3 * b3) / (a1 * a1 + b1 * b1))
let gain = hd3short - hd3
echo ota_dc: HD3 $&hd3 dBc with the tail resistors, $&hd3short dBc without

* output resistance of each side without R2 about rest, from 20 mV between the outputs
let restr = 0.5 * 20m / abs(current[288] - current[320]) / 1e6
echo ota_dc: output resistance $&restr MOhm a side at rest

* keep the walk's figures, since every sweep below opens a plot of its own
set walk = ( $&gm8 $&gmr $vocm $idd $&hd3 $&hd3short $&gain $&restr )
set gm8 = $&gm8

* the transient with R2 taken out and the outputs held by the sources: at code 8, Gm from
* +-1 mV at each end of the input common mode, and the output resistance from 20 mV about
* 200 mV and 400 mV between the outputs each way, with the output common mode there; then
* Gm at codes 15 and 0
alter vstep dc=9.5
set found = 0
foreach shunt 1e13 1e12 3e12
  if $found eq 0
    option rshunt=$shunt
    tran 1u 3150u 0 2u
    let ok = (minimum(v(xota.t)) gt 0.1) * (maximum(v(xota.t)) lt 1.0) * (minimum(v(outp)) gt 0.5) * (maximum(v(outp)) lt 1.3)
    set found = $&ok
  end
end
* check every node against the rails
display > rails.txt
set nodes = ( `grep ': voltage' rails.txt | grep -v -e '^ *v-sweep' -e '^ *ctl_' | tr ':' ' ' | tr -s ' ' | cut -d ' ' -f 2` )
foreach node $nodes
  if vecmax(v($node)) le 2.1 & vecmin(v($node)) ge -0.3
  else
    echo rails: $node leaves -0.3 V to 2.1 V in $curplot
    set outside = 1
  end
end
if $found eq 0
  echo ota_dc: the transient has no sane operating point
  set live = 0
end
meas tran lowp find i(vapart) at=249u
meas tran lown find i(vapart) at=349u
meas tran highp find i(vapart) at=599u
meas tran highn find i(vapart) at=699u
let shiftlow = 100 * ((lowp - lown) / 2m * 2e6 / $gm8 - 1)
let shifthigh = 100 * ((highp - highn) / 2m * 2e6 / $gm8 - 1)
echo ota_dc: common mode moves Gm by $&shiftlow % and $&shifthigh %
set shiftlow = $&shiftlow
set shifthigh = $&shifthigh
meas tran fifteenp find i(vapart) at=2699u
meas tran fifteenn find i(vapart) at=2799u
meas tran zerop find i(vapart) at=3049u
meas tran zeron find i(vapart) at=3149u
let gm15 = (fifteenp - fifteenn) / 2m * 2e6
let gm0 = (zerop - zeron) / 2m * 2e6
let mono = (gm15 gt $gm8) * ($gm8 gt gm0)
echo ota_dc: Gm $&gm15 uS at code 15 and $&gm0 uS at code 0
set gm15 = $&gm15
set gm0 = $&gm0
set mono = $&mono
let rout = $walk[8]
let drift = 0
foreach at 1.16e-3 1.47e-3 2.03e-3 2.34e-3
  let before = $at - 110e-6
  meas tran inner find i(vapart) at=$&before
  meas tran outer find i(vapart) at=$at
  meas tran upper find v(outp) at=$&before
  meas tran lower find v(outn) at=$&before
  let swingr = 0.5 * 20m / abs(outer - inner) / 1e6
  let middle = (upper + lower) / 2 - CACE\{vcm\}
  echo ota_dc: output resistance $&swingr MOhm a side, output common mode moved by $&middle V, at $&upper - $&lower V
  if swingr lt rout
    let rout = swingr
  end
  if abs(middle) gt abs(drift)
    let drift = middle
  end
end
let vocmswing = CACE\{vcm\} + drift
echo ota_dc: output resistance $&rout MOhm a side at least, output common mode $&vocmswing V farthest
set rout = $&rout
set vocmswing = $&vocmswing

* write nothing for a dead or lost operating point
if $live eq 1 & $outside eq 0
  echo $gm0 $gm8 $gm15 $shiftlow $shifthigh $walk[2] $mono $walk[3] $walk[4] $rout $walk[5] $walk[6] $walk[7] $walk[8] $vocmswing > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
