v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA with its bias and the loop filter's load. One DC sweep of a step variable walks every
stimulus from the operating point at code 8, so that no point starts the solver afresh: Gm at
code 8, Gm at both ends of the input common-mode range, the short-circuit
current over one period of a 10 mV sine with the tail resistors and with both shorted, and the
output resistance without R2 from 20 mV between the outputs about rest. Gm at codes 15 and 0
comes from a short sweep from each code's own operating point} -420 -420 0 0 0.4 0.4 {}
C {devices/code_shown.sym} -400 -250 0 0 {name=NGSPICE only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{root\}/build/cace/bias/dut/bias_CACE\{temperature\}.spice
.include CACE\{root\}/build/cace/ota/dut/ota_CACE\{temperature\}.spice
.temp CACE\{temperature\}

* step variable, 32 points a unit
Vstep step 0 0

* supplies, the bias with bits 0 to 2 together and bit 3 apart, and the OTA on its own supply
Vdd vdd 0 CACE\{vdd\}
Vdda vdda 0 CACE\{vdd\}
Vlow low 0 0
Vhigh high 0 CACE\{vdd\}
xbias vdd 0 low low low high vbn vbp bias
xota vdda 0 inp inn outp outn vbn vbp ota

* loop-filter load, R2 taken out for the output resistance
Btwo outp outn I = v(outp, outn) / CACE\{r2\} * pwl(v(step), -1, 1, 22, 1, 23, 0, 100, 0)
Ctwo outp outn CACE\{c2\}
Cthp outp inp CACE\{c3\}
Cthn outn inn CACE\{c3\}

* input: common mode, DC steps of 1 mV and two periods of the sine
Bcm cm 0 V = pwl(v(step), -1, CACE\{vcm\}, 10, CACE\{vcm\}, 11, CACE\{vcm_low\}, 13, CACE\{vcm_low\}, 14, CACE\{vcm_high\}, 16, CACE\{vcm_high\}, 17, CACE\{vcm\}, 100, CACE\{vcm\})
Bd vd 0 V = pwl(v(step), -1, 0, 0, 0, 1, 1m, 2, -1m, 3, 0, 4, 1m, 5, -1m, 6, 0, 7, 0, 8, 1m, 9, -1m, 10, 0, 11, 0, 12, 1m, 13, -1m, 14, 0, 15, 1m, 16, -1m, 17, 0, 100, 0) + CACE\{amplitude\} * sin(2 * pi * pwl(v(step), -1, 0, 18, 0, 19, 1, 100, 1)) + CACE\{amplitude\} * sin(2 * pi * pwl(v(step), -1, 0, 20, 0, 21, 1, 100, 1))
Evp inp cm vd 0 0.5
Evn inn cm vd 0 -0.5

* outputs shorted through the source, or held apart by it
Bsc outp outn V = pwl(v(step), -1, 0, 23, 0, 24, -0.01, 25, 0.01, 26, 0, 100, 0)

* tail resistors of the pair and the replica, shorted for the second period
Bshort xota.sp xota.t I = v(xota.sp, xota.t) * 0.1 * pwl(v(step), -1, 0, 19, 0, 20, 1, 21, 1, 22, 0, 100, 0)
Bshortr xota.sr xota.t I = v(xota.sr, xota.t) * 0.1 * pwl(v(step), -1, 0, 19, 0, 20, 1, 21, 1, 22, 0, 100, 0)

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
foreach shunt 1e13 1e12 1e11
  if $live eq 0
    option rshunt=$shunt
    dc vstep 0 26 0.03125
    let spread = (minimum(v(xota.t)) gt 0.1) * (maximum(v(xota.t)) lt 1.0) * (maximum(v(outp)) lt 1.6) * (minimum(v(outp)) gt 0.2)
    if spread gt 0
      set live = 1
    else
      echo ota_dc: the walk left the operating point with rshunt $shunt
    end
  end
end
let n2 = @m.xbias.x1.xn21.msky130_fd_pr__nfet_01v8[id][0] + @m.xbias.x1.xn22.msky130_fd_pr__nfet_01v8[id][0] + @m.xbias.x1.xn24.msky130_fd_pr__nfet_01v8[id][0] + @m.xbias.x1.xn25.msky130_fd_pr__nfet_01v8[id][0]
let rbias = v(xbias.nr)[0] / n2
let vocm = (v(outp)[0] + v(outn)[0]) / 2
let idd = -1e6 * i(vdda)[0]
set rbias = $&rbias
set vocm = $&vocm
set idd = $&idd
let current = i(bsc)

* Gm of each side from the short-circuit current at +1 and -1 mV
let gm8 = (current[32] - current[64]) / 2m * 2e6
let gmlow = (current[384] - current[416]) / 2m * 2e6
let gmhigh = (current[480] - current[512]) / 2m * 2e6
let gmr = gm8 * 1e-6 * $rbias
let shiftlow = 100 * (gmlow / gm8 - 1)
let shifthigh = 100 * (gmhigh / gm8 - 1)
echo ota_dc: Gm $&gm8 uS at code 8, Gm R_bias $&gmr
echo ota_dc: common mode moves Gm by $&shiftlow % and $&shifthigh %, output common mode $vocm V, supply $idd uA

* HD3 over one period of the sine, 32 points each, with the tail resistors and without
let theta = vector(32) / 32
let period = vector(32)
let shorted = vector(32)
let k = 0
while k lt 32
  let period[k] = current[576 + k]
  let shorted[k] = current[640 + k]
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

* output resistance of each side without R2, from 20 mV between the outputs about rest
let rout = 0.5 * 20m / abs(current[768] - current[800]) / 1e6
echo ota_dc: output resistance $&rout MOhm a side at rest


* keep the walk's figures, since every sweep below opens a plot of its own
set walk = ( $&gm8 $&shiftlow $&shifthigh $&gmr $vocm $idd $&rout $&hd3 $&hd3short $&gain )
set gm8 = $&gm8

* Gm at codes 15 and 0, each from its own operating point, tried again with another
* shunt conductance where the solver lands off the rails
foreach code 15 0
  if $code eq 15
    alter vlow dc=CACE\{vdd\}
    alter vhigh dc=CACE\{vdd\}
  else
    alter vlow dc=0
    alter vhigh dc=0
  end
  set found = 0
  foreach shunt 1e13 1e12 1e11 3e12 3e11
    if $found eq 0
      option rshunt=$shunt
      dc vstep 1 2 0.5
      let ok = (minimum(v(xota.t)) gt 0.1) * (maximum(v(xota.t)) lt 1.0) * (minimum(v(outp)) gt 0.7) * (maximum(v(outp)) lt 1.1)
      set found = $&ok
    end
  end
  if $found eq 0
    echo ota_dc: code $code has no sane operating point
    set live = 0
  end
  let gmcode = (i(bsc)[0] - i(bsc)[2]) / 2m * 2e6
  set gm$code = $&gmcode
  echo ota_dc: Gm $&gmcode uS at code $code
end
let mono = ($gm15 gt $gm8) * ($gm8 gt $gm0)

* write nothing for a dead or lost operating point
if $live eq 1
  echo $gm0 $gm8 $gm15 $walk[2] $walk[3] $walk[4] $&mono $walk[5] $walk[6] $walk[7] $walk[8] $walk[9] $walk[10] > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
