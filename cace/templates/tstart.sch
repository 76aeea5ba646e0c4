v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up from a supply ramp} -420 -380 0 0 0.4 0.4 {}
C {bias.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -80 20 0 0 {name=p2 lab=0}
C {devices/lab_pin.sym} -80 40 0 0 {name=p3 lab=gm_trim0}
C {devices/lab_pin.sym} -80 60 0 0 {name=p4 lab=gm_trim1}
C {devices/lab_pin.sym} -80 80 0 0 {name=p5 lab=gm_trim2}
C {devices/lab_pin.sym} -80 100 0 0 {name=p6 lab=gm_trim3}
C {devices/lab_pin.sym} 80 0 2 0 {name=p7 lab=vbn}
C {devices/lab_pin.sym} 80 20 2 0 {name=p8 lab=vbp}
C {devices/vsource.sym} -400 60 0 0 {name=Vvdd value="DC CACE\{vdd\} PWL(0 0 CACE\{ramp\} CACE\{vdd\})"}
C {devices/lab_pin.sym} -400 30 0 0 {name=p9 lab=vdd}
C {devices/lab_pin.sym} -400 90 0 0 {name=p10 lab=0}
C {devices/vcvs.sym} -400 220 0 0 {name=Etrim0 value=CACE\{code[0]\}}
C {devices/lab_pin.sym} -400 190 0 0 {name=p11 lab=gm_trim0}
C {devices/lab_pin.sym} -400 250 0 0 {name=p12 lab=0}
C {devices/lab_pin.sym} -440 200 0 0 {name=p13 lab=vdd}
C {devices/lab_pin.sym} -440 240 0 0 {name=p14 lab=0}
C {devices/vcvs.sym} -280 220 0 0 {name=Etrim1 value=CACE\{code[1]\}}
C {devices/lab_pin.sym} -280 190 0 0 {name=p15 lab=gm_trim1}
C {devices/lab_pin.sym} -280 250 0 0 {name=p16 lab=0}
C {devices/lab_pin.sym} -320 200 0 0 {name=p17 lab=vdd}
C {devices/lab_pin.sym} -320 240 0 0 {name=p18 lab=0}
C {devices/vcvs.sym} -160 220 0 0 {name=Etrim2 value=CACE\{code[2]\}}
C {devices/lab_pin.sym} -160 190 0 0 {name=p19 lab=gm_trim2}
C {devices/lab_pin.sym} -160 250 0 0 {name=p20 lab=0}
C {devices/lab_pin.sym} -200 200 0 0 {name=p21 lab=vdd}
C {devices/lab_pin.sym} -200 240 0 0 {name=p22 lab=0}
C {devices/vcvs.sym} -40 220 0 0 {name=Etrim3 value=CACE\{code[3]\}}
C {devices/lab_pin.sym} -40 190 0 0 {name=p23 lab=gm_trim3}
C {devices/lab_pin.sym} -40 250 0 0 {name=p24 lab=0}
C {devices/lab_pin.sym} -80 200 0 0 {name=p25 lab=vdd}
C {devices/lab_pin.sym} -80 240 0 0 {name=p26 lab=0}
C {devices/code_shown.sym} 200 -380 0 0 {name=NGSPICE only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{root\}/build/cace/bias/dut/bias_CACE\{temperature\}.spice
.temp CACE\{temperature\}

.control
set num_threads=1
set outside = 0
save all @m.x1.x1.xn13.msky130_fd_pr__nfet_01v8[id]

* find the final current at the full supply
op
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
let final = @m.x1.x1.xn13.msky130_fd_pr__nfet_01v8[id]
set final = $&final
echo tstart: final I(n1) $final A
if $final lt CACE\{ilive\}
  echo tstart: no live operating point
else

  * ramp the supply from 0 V with every node at 0 V, in 4000 steps to 200 us past the ramp
  let stop = CACE\{ramp\} + 200e-6
  let step = stop / 4000
  tran $&step $&stop uic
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

  * find the last sample outside 1 % of the final current
  let current = @m.x1.x1.xn13.msky130_fd_pr__nfet_01v8[id]
  let outside = abs(current - $final) gt 0.01 * $final
  let index = vector(length(current))
  let last = vecmax(outside * index)
  if outside[0] eq 0
    echo tstart: I(n1) starts inside the band
  else
    if last lt length(current) - 1
      let tstart = time[last + 1]
      echo tstart: $&tstart s
      if $outside eq 0
        echo $&tstart > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
      end
    else
      let ratio = current[length(current) - 1] / $final
      echo tstart: no start-up. I(n1) ends at $&ratio of its final value
    end
  end
end
.endc
"}
