* OTA input offset with its bias at code 8
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
xbias vdd 0 0 0 0 vdd vbn vbp bias
xota vdda 0 inp inn outp outn vbn vbp ota

* differential input about 0.9 V, outputs shorted through an ammeter
Vcm cm 0 0.9
Evp inp cm vd 0 0.5
Evn inn cm vd 0 -0.5
Vd vd 0 0
Vsc outp outn 0

* operating point at tt and 27 C
.nodeset v(vbn)=0.487 v(vbp)=0.774 v(xota.t)=0.347 v(xota.sp)=0.362 v(outp)=0.9 v(outn)=0.9
.nodeset v(xota.ctl)=0.737 v(xota.dr)=0.678 v(xota.vcn)=1.115 v(xota.an)=0.514 v(xota.ap)=0.514
.nodeset v(xota.bn)=1.523 v(xota.bp)=1.523 v(xota.vcp)=0.38 v(xota.vbl)=0.695 v(xota.mm)=0.734
.nodeset v(xota.y)=0.542 v(xota.ar)=0.536 v(xota.sr)=0.364 v(xota.cmi)=0.9

.control
set num_threads=1

* short-circuit current at -1, 0 and +1 mV, each operating point tried again
* with another shunt conductance where the solver lands off the rails
set currents = ( )
set sane = 1
set outside = 0
foreach level -1m 0 1m
  alter vd dc=$level
  set found = 0
  foreach shunt 1e13 1e12 1e11
    if $found eq 0
      option rshunt=$shunt
      op
      let ok = (v(xota.t) gt 0.1) * (v(xota.t) lt 1.0) * (v(outp) gt 0.7) * (v(outp) lt 1.1)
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
    set sane = 0
  end
  let current = i(vsc)
  set currents = ( $currents $&current )
  if $level eq 0
    let idd = -1e6 * i(vdda)
    set idd = $&idd
  end
end

* offset from the current at zero and the slope, written only from sane points
if $sane eq 1 & $outside eq 0
  let im = $currents[1]
  let i0 = $currents[2]
  let ip = $currents[3]
  let slope = (ip - im) / 2m
  let offset = -1000 * i0 / slope
  let gm = 2e6 * slope
  echo "idd_ua = $idd"
  echo "gm_us = $&gm"
  echo "offset_mv = $&offset"
end
.endc
.end
