v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CMFB loop gain of the OTA with its bias and the loop filter's load, broken at the gates
of the sense pairs, which see the outputs through 1 GH and are driven through 1 F} -420 -380 0 0 0.4 0.4 {}
C {devices/code_shown.sym} -400 -250 0 0 {name=NGSPICE only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{root\}/build/cace/bias/dut/bias_CACE\{temperature\}.spice
.include CACE\{root\}/build/cace/ota/dut/ota_cmfb_CACE\{temperature\}.spice
.temp CACE\{temperature\}

* supplies, the bias at code 8, and the OTA with its CMFB sense gates apart
Vdd vdd 0 CACE\{vdd\}
xbias vdd 0 0 0 0 vdd vbn vbp bias
xota vdd 0 inp inn outp outn vbn vbp cmfb_p cmfb_n ota_cmfb

* loop-filter load, inputs fed through R_IN and R_DAC in parallel
Rtwo outp outn CACE\{r2\}
Ctwo outp outn CACE\{c2\}
Cthp outp inp CACE\{c3\}
Cthn outn inn CACE\{c3\}
Cone inp inn CACE\{c1\}
Rinp inp cm CACE\{rx\}
Rinn inn cm CACE\{rx\}
Vcm cm 0 CACE\{vcm\}

* break: DC through the inductors, the test signal through the capacitors
Lp outp cmfb_p 1e9
Ln outn cmfb_n 1e9
Cp cmfb_p inj 1
Cn cmfb_n inj 1
Vinj inj 0 dc 0 ac 1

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

* loop gain, positive at low frequency for negative feedback
ac dec 20 1 1e9
let loop = -(v(outp) + v(outn)) / (v(cmfb_p) + v(cmfb_n))
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossing when magnitude=0
meas ac phase_at find phase at=crossing
meas ac gain_dc find magnitude at=1
meas ac phase_dc find phase at=1
let margin = 180 + phase_at
let crossing_khz = crossing / 1e3
echo ota_cmfb: loop gain $&gain_dc dB at 1 Hz, phase $&phase_dc, unity at $&crossing_khz kHz, margin $&margin deg

* write nothing off the operating point or where the loop is not negative feedback
let ok = $sane * ($outside eq 0) * (abs(phase_dc) lt 30)
if ok gt 0
  echo $&margin $&crossing_khz $&gain_dc > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
