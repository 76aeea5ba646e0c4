name: ota
description: >-
  Tail-resistor-linearised pseudo-differential OTA of the loop filter. The
  pair's tail node is held by a replica loop that follows the input common
  mode, and a two-pair CMFB sets the output common mode to the input's. Every
  bench includes the bias block and the loop filter's load.
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  netlist: build/cace/ota/netlist
  runs: build/cace/ota/runs

pins:
  vdd:
    description: Supply
    type: power
    direction: inout
  vss:
    description: Ground and substrate
    type: power
    direction: inout
  inp:
    description: Positive input, the vx node of the positive side
    type: signal
    direction: in
  inn:
    description: Negative input
    type: signal
    direction: in
  outp:
    description: Positive output, the vy node of the positive side
    type: signal
    direction: out
  outn:
    description: Negative output
    type: signal
    direction: out
  vbn:
    description: Gate bias of the nfet mirrors, from the bias block
    type: signal
    direction: in
  vbp:
    description: Gate bias of the pfet mirrors, from the bias block
    type: signal
    direction: in

default_conditions:
  vdd:
    display: Supply
    unit: V
    typical: 1.8
  corner:
    display: Corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  vcm:
    display: Input common mode
    unit: V
    typical: 0.9
  vcm_low:
    display: Low input common mode
    unit: V
    typical: 0.875
  vcm_high:
    display: High input common mode
    unit: V
    typical: 0.925
  amplitude:
    display: Sine amplitude for HD3
    unit: V
    typical: 0.01
  r2:
    display: R2, floating
    unit: Ω
    typical: 40.8e6
  c2:
    display: C2, floating
    unit: F
    typical: 474e-15
  c3:
    display: C3,D from each output to its input
    unit: F
    typical: 574e-15
  rx:
    description: R_IN and R_DAC of one side in parallel, which feed vx
    display: Input feed resistance
    unit: Ω
    typical: 300e3
  c1:
    display: C1, floating
    unit: F
    typical: 10.2164e-12
  tau1:
    description: (C1 + C3) R_P of the sizing study, the zero of the OTA noise transfer
    display: Noise transfer zero
    unit: s
    typical: 6.30215e-6
  tau2:
    description: C3 / Gm of the sizing study, the pole of the OTA noise transfer
    display: Noise transfer pole
    unit: s
    typical: 8.61673e-8
  full_scale:
    description: Power of a differential sine of 1.8 V peak
    display: Full-scale power
    unit: V²
    typical: 1.62

parameters:
  dc:
    display: DC figures
    description: >-
      One DC walk from the operating point at code 8, then one transient from
      the operating point at rest with a hold of 100 µs before each reading.
      Gm of each side from the output short-circuit current at +1 and -1 mV of
      differential input at gm_trim codes 0, 8 and 15, and whether it rises
      with the code (1) or not (0). The change of Gm at code 8 when the input
      common mode moves from 0.9 V to 0.875 V and to 0.925 V. Gm at code 8
      times R_bias of the bias block, read from its n2 current and node nr,
      with limits 5 % about the value at tt and 27 °C, rounded inwards. The
      output common mode at rest and the supply current of the OTA and its
      CMFB, bias block excluded. HD3 of the short-circuit current for a
      differential sine of 10 mV peak, with the tail resistors, with those of
      the pair and the replica shorted, and the difference. Half the
      differential output resistance without R2, from 20 mV between the
      outputs about rest and about 200 mV and 400 mV between them each way
      (100 mV and 200 mV of swing a side), the least of these against 20 times
      the 20.4 MΩ that R2 presents to each side, and the one about rest
      alone. The output common mode at those four points that lies farthest
      from the input common mode, against 0.9 V ± 50 mV.
    spec:
      gm_code0:
        display: Gm, code 0 (µS)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      gm_code8:
        display: Gm, code 8 (µS)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      gm_code15:
        display: Gm, code 15 (µS)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      gm_cm_low:
        display: Gm change at 0.875 V (%)
        minimum:
          value: -3
        typical:
          value: any
        maximum:
          value: 3
      gm_cm_high:
        display: Gm change at 0.925 V (%)
        minimum:
          value: -3
        typical:
          value: any
        maximum:
          value: 3
      gmr:
        display: Gm R_bias, code 8
        minimum:
          value: 1.288
        typical:
          value: any
        maximum:
          value: 1.422
      gm_monotonic:
        display: Gm rises with the code
        minimum:
          value: 1
        typical:
          value: any
        maximum:
          value: any
      vocm:
        display: Output common mode (V)
        minimum:
          value: 0.85
        typical:
          value: any
        maximum:
          value: 0.95
      idd:
        display: Supply current (µA)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      rout:
        display: Output resistance over ±200 mV a side (MΩ)
        minimum:
          value: 408
        typical:
          value: any
        maximum:
          value: any
      hd3:
        display: HD3 at 10 mV (dBc)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: -70
      hd3_short:
        display: HD3, tail resistors shorted (dBc)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      hd3_gain:
        display: HD3 gain of the tail resistors (dB)
        minimum:
          value: 0
        typical:
          value: any
        maximum:
          value: any
      rout_rest:
        display: Output resistance at rest (MΩ)
        minimum:
          value: 408
        typical:
          value: any
        maximum:
          value: any
      vocm_swing:
        display: Output common mode over ±200 mV a side (V)
        minimum:
          value: 0.85
        typical:
          value: any
        maximum:
          value: 0.95
    tool:
      ngspice:
        template: ota_dc.sch
        format: ascii
        suffix: .data
        variables: [gm_code0, gm_code8, gm_code15, gm_cm_low, gm_cm_high, gmr, gm_monotonic, vocm, idd, rout, hd3, hd3_short, hd3_gain, rout_rest, vocm_swing]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]

  typical:
    display: Figures at tt
    description: >-
      Gm at code 8 against the sizing study's 6.667 µS within 3 %, and the
      supply current of the OTA and its CMFB, both at tt and 27 °C.
    spec:
      gm_nominal:
        display: Gm, code 8 (µS)
        minimum:
          value: 6.467
        typical:
          value: any
        maximum:
          value: 6.866
      idd_typical:
        display: Supply current (µA)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: 6
    tool:
      ngspice:
        template: ota_dc.sch
        format: ascii
        suffix: .data
        variables: [null, gm_nominal, null, null, null, null, null, null, idd_typical, null, null, null, null, null, null]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]

  tail:
    display: Replica loop
    description: >-
      Loop gain of the replica loop that holds the pair's tail node, broken at
      the gates of the tail sink, with the sink's gate capacitance held on dr
      by a second copy of its cell: phase margin, unity-gain frequency and
      gain at 1 Hz.
    spec:
      tail_margin:
        display: Phase margin (°)
        minimum:
          value: 60
        typical:
          value: any
        maximum:
          value: any
      tail_crossing:
        display: Unity-gain frequency (kHz)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      tail_gain:
        display: Loop gain at 1 Hz (dB)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: ota_tail.sch
        format: ascii
        suffix: .data
        variables: [tail_margin, tail_crossing, tail_gain]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]

  cmfb:
    display: CMFB loop
    description: >-
      Common-mode loop gain with the loop broken at the gates of the sense
      pairs, which see the outputs through 1 GH: phase margin, unity-gain
      frequency and gain at 1 Hz.
    spec:
      cmfb_margin:
        display: Phase margin (°)
        minimum:
          value: 60
        typical:
          value: any
        maximum:
          value: any
      cmfb_crossing:
        display: Unity-gain frequency (kHz)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      cmfb_gain:
        display: Loop gain at 1 Hz (dB)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: ota_cmfb.sch
        format: ascii
        suffix: .data
        variables: [cmfb_margin, cmfb_crossing, cmfb_gain]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]

  noise:
    display: Input-referred noise
    description: >-
      Differential input-referred noise density at 1 kHz and 100 kHz (nV/√Hz),
      rms from 20 Hz to 20 kHz at the OTA input (µV), and the white and flicker
      parts at the modulator input through the sizing study's transfer, in dB
      below a full-scale power of 1.62 V². The white part is the density at 1
      MHz over the band, the flicker part the rest.
    spec:
      noise_1k:
        display: Density at 1 kHz (nV/√Hz)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      noise_100k:
        display: Density at 100 kHz (nV/√Hz)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      noise_rms:
        display: rms in band (µV)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      noise_thermal:
        display: Thermal part below full scale (dB)
        minimum:
          value: 98
        typical:
          value: any
        maximum:
          value: any
      noise_flicker:
        display: Flicker part below full scale (dB)
        minimum:
          value: 92
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: ota_noise.sch
        format: ascii
        suffix: .data
        variables: [noise_1k, noise_100k, noise_rms, noise_thermal, noise_flicker]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
