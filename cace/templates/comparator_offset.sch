v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input offset of the comparator with device mismatch, 40 samples with fixed seeds. Each sample
is a fresh draw of the mismatch (mc_source after setseed), and its offset is found by ten steps of
bisection between -40 mV and +40 mV, each step one decision from the operating point. Sigma and
mean over the samples} -420 -420 0 0 0.4 0.4 {}
C {devices/code_shown.sym} -400 -250 0 0 {name=NGSPICE only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}_mm
.include CACE\{root\}/build/cace/comparator/dut/comparator_extracted_CACE\{temperature\}.spice
.temp CACE\{temperature\}

* supply, one clock edge at 0.5 ns, and a DC input about the common mode
Vdd vdd 0 CACE\{vdd\}
Vclk clk 0 pulse(0 CACE\{vdd\} 0.5n 100p 100p 10n 20n)
Vcm cm 0 CACE\{vcm\}
Vd d 0 0
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
Ctwo inp inn CACE\{c2\}
xdut vdd 0 inp inn clk q qb comparator

.control
set num_threads=1
set outside = 0
let offsets = vector(40)
let sample = 0
while sample lt 40
  let seed = CACE\{seed\} + sample
  setseed $&seed
  mc_source
  let low = -40m
  let high = 40m
  let step = 0
  while step lt 10
    let middle = (low + high) / 2
    alter vd dc=$&middle
    tran 20p 4n 0 20p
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
    meas tran last find v(q) at=4n
    if last gt CACE\{vmid\}
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offsets[sample] = (low + high) / 2
  let sample = sample + 1
end
let mv = offsets * 1000
let average = mean(mv)
let sigma = sqrt(mean((mv - average) * (mv - average)) * 40 / 39)
echo comparator_offset: offsets $&mv mV
echo comparator_offset: mean $&average mV, sigma $&sigma mV over 40 samples
if $outside eq 0
  echo $&sigma $&average > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
