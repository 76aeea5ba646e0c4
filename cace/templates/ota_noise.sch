v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input-referred noise of the OTA with its bias and the loop filter's load, and its share at
the modulator input through the sizing study's transfer 2 (1 + s tau1) / (1 + s tau2)} -420 -380 0 0 0.4 0.4 {}
C {devices/code_shown.sym} -400 -250 0 0 {name=NGSPICE only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{root\}/build/cace/bias/dut/bias_CACE\{temperature\}.spice
.include CACE\{root\}/build/cace/ota/dut/ota_CACE\{temperature\}.spice
.temp CACE\{temperature\}

* supplies, the bias at code 8, the OTA and the loop-filter load
Vdd vdd 0 CACE\{vdd\}
xbias vdd 0 0 0 0 vdd vbn vbp bias
xota vdd 0 inp inn outp outn vbn vbp ota
Rtwo outp outn CACE\{r2\}
Ctwo outp outn CACE\{c2\}
Cthp outp inp CACE\{c3\}
Cthn outn inn CACE\{c3\}

* differential input source for the input-referred density
Vcm cm 0 CACE\{vcm\}
Vd vd 0 dc 0 ac 1
Evp inp cm vd 0 0.5
Evn inn cm vd 0 -0.5

* operating point at code 8, as read at tt, moved with temperature
.param tk=CACE\{temperature\}
.nodeset v(vbn)=\{0.487-0.000855*(tk-27)\} v(vbp)=\{0.774+0.00157*(tk-27)\} v(xota.t)=\{0.347+0.000673*(tk-27)\} v(xota.sp)=\{0.362+0.000715*(tk-27)\}
.nodeset v(outp)=\{0.901+0.0001*(tk-27)\} v(outn)=\{0.901+0.0001*(tk-27)\} v(xota.ctl)=\{0.737+0.00102*(tk-27)\} v(xota.dr)=\{0.678-0.000224*(tk-27)\}
.nodeset v(xota.vcn)=1.115 v(xota.an)=\{0.514+0.000648*(tk-27)\} v(xota.ap)=\{0.514+0.000648*(tk-27)\} v(xota.bn)=\{1.523-0.00128*(tk-27)\}
.nodeset v(xota.bp)=\{1.523-0.00128*(tk-27)\} v(xota.vcp)=0.38 v(xota.vbl)=\{0.695+0.000958*(tk-27)\} v(xota.mm)=\{0.734+0.000636*(tk-27)\}
.nodeset v(xota.y)=\{0.542+0.000715*(tk-27)\} v(xota.ar)=\{0.536+0.000679*(tk-27)\} v(xota.sr)=\{0.364+0.000733*(tk-27)\} v(xota.cmi)=0.9

.control
set num_threads=1
* operating point, tried again with another shunt conductance where the solver lands
* on a point off the circuit's own
set sane = 0
set outside = 0
foreach shunt 1e13 1e12 1e11
  if $sane eq 0
    option rshunt=$shunt
    op
    let ok = (v(xota.t) gt 0.1) * (v(xota.t) lt 1.0) * (v(outp) gt 0.7) * (v(outp) lt 1.1)
    set sane = $&ok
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
noise v(outp,outn) vd dec 20 10 1e6
setplot noise1
let f = frequency
let density = inoise_spectrum * inoise_spectrum

* 1 kHz, 100 kHz and the white floor at 1 MHz, 20 points a decade from 10 Hz
let at1k = sqrt(density[40]) * 1e9
let at100k = sqrt(density[80]) * 1e9
let white = density[100]
let check = abs(f[40] / 1e3 - 1) + abs(f[80] / 1e5 - 1) + abs(f[100] / 1e6 - 1)

* band from 20 Hz to 20 kHz, weighted to the modulator input
let band = (f ge 20) * (f le 20e3)
let weight = 4 * (1 + (2 * pi * f * CACE\{tau1\}) ^ 2) / (1 + (2 * pi * f * CACE\{tau2\}) ^ 2)
let total = integ(density * band)
let referred = integ(density * weight * band)
let thermal = integ(white * weight * band)
let rms = sqrt(total[length(total) - 1]) * 1e6
let pthermal = thermal[length(thermal) - 1]
let pflicker = referred[length(referred) - 1] - pthermal
let thermal_db = 10 * log10(CACE\{full_scale\} / pthermal)
let flicker_db = 10 * log10(CACE\{full_scale\} / pflicker)
echo ota_noise: $&at1k nV/rtHz at 1 kHz, $&at100k at 100 kHz, $&rms uV rms in band at the OTA input
echo ota_noise: at the modulator input, thermal $&thermal_db dB and flicker $&flicker_db dB below full scale

* write nothing off the operating point or the expected frequency grid
let ok = $sane * ($outside eq 0) * (check lt 1e-3)
if ok gt 0
  echo $&at1k $&at100k $&rms $&thermal_db $&flicker_db > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
