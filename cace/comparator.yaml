name: comparator
description: >-
  StrongARM comparator with output inverters and a NOR SR latch. It decides on
  every rising edge of clk, and q is high after a decision with inp above inn.
  Every bench loads each output with one flip-flop of the DAC
  (sky130_fd_sc_hd__dfxbp_1) where the outputs matter, and puts the loop
  filter's C2 across the inputs.
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  netlist: build/cace/comparator/netlist
  runs: build/cace/comparator/runs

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
    description: Positive input, the vy node of the positive side
    type: signal
    direction: in
  inn:
    description: Negative input
    type: signal
    direction: in
  clk:
    description: Comparator clock, decides on the rising edge
    type: signal
    direction: in
  q:
    description: Decision, high for inp above inn, to the flip-flop of one DAC side
    type: signal
    direction: out
  qb:
    description: Complement of q, to the flip-flop of the other DAC side
    type: signal
    direction: out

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
  vmid:
    description: Level at which the clock and the outputs are timed
    display: Mid-rail
    unit: V
    typical: 0.9
  c2:
    display: C2, floating across the inputs
    unit: F
    typical: 474e-15
  osr:
    display: Oversampling ratio
    typical: 512
  dr:
    display: DR row of the specification
    unit: dB
    typical: 80
  margin:
    description: How far the error of late decisions must lie below the DR row
    display: Margin under the DR row
    unit: dB
    typical: 10
  vy_rms:
    description: rms of vy at -6 dBFS from the sizing study
    display: vy rms
    unit: V
    typical: 2.08e-3
  seed:
    display: First random seed
    typical: 1

parameters:
  decision:
    display: Decision, kick and supply
    description: >-
      The template runs the sign-off bench benches/decks/comparator.sp, which
      sets the clock, loads and inputs: 20.48 MHz through one
      sky130_fd_sc_hd__clkbuf_2, and 1 kOhm from each source with C3 (574 fF)
      from each input to ground and C2 (474 fF) across them, at a common mode
      of 0.9 V. The first 15 periods find the comparator's trip point, and the
      input then changes sign before each edge about it. The decision delay
      runs from clk at mid-rail at the comparator's pin to the later of q and
      qb at mid-rail, for inputs of 10 mV, 1 mV, 100 µV and 10 µV, the later of
      the two signs. The regeneration time constant is the slope of the delay
      against ln(1/v) over 1 mV, 100 µV and 10 µV, where the latch is linear,
      and the delays at 10 nV, 1 nV and the smallest input that must be
      resolved follow from it. The smallest input comes from the DR row. A
      decision that is still open at the retiming edge leaves both flip-flops
      with one value, so the DAC gives zero for that period, an error of the
      full DAC step that bypasses the noise shaping. At a rate r of such
      periods the error lies OSR / (2 r) below full scale, which must be 10 dB
      under the DR row of 80 dB, so r is at most 2.56e-7. With vy gaussian of
      the sizing study's rms at -6 dBFS (2.08 mV), its density at zero is 192
      per volt and r = 2 v_min 192 /V, so v_min = 0.67 nV. The retiming edge
      is planned 4.0 ns after the clock edge, which leaves 1 ns of the study's
      5 ns of excess loop delay to the flip-flop and the DAC inverter, and the
      flip-flop needs 0.6 ns of set-up (the largest entry of the kit's Liberty
      table of sky130_fd_sc_hd__dfxbp_1 at ss, -40 °C and 1.76 V), so the
      delay at v_min is held to 3.4 ns. The kick is the charge that each input
      source delivers while the clock is high, common and differential ((q_p -
      q_n) / 2, the larger of the two signs), at 10 mV and 10 µV, against 2 fC
      for the differential part. The supply current of the comparator alone,
      without its clock buffer and loads, averaged over the measured periods,
      is held to 8 µA at every condition. Every figure is of the
      netlist that signoff extracts from the layout.
    spec:
      delay_10m:
        display: Delay at 10 mV (ns)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      delay_1m:
        display: Delay at 1 mV (ns)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      delay_100u:
        display: Delay at 100 µV (ns)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      delay_10u:
        display: Delay at 10 µV (ns)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      delay_10n:
        display: Delay at 10 nV, fitted (ns)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      delay_1n:
        display: Delay at 1 nV, fitted (ns)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      tau:
        display: Regeneration time constant (ps)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      v_min:
        display: Smallest input to resolve (nV)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      delay_min:
        display: Delay at the smallest input (ns)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: 3.4
      kick_cm_10m:
        display: Common kick at 10 mV (fC)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      kick_dm_10m:
        display: Differential kick at 10 mV (fC)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: 2
      kick_cm_10u:
        display: Common kick at 10 µV (fC)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      kick_dm_10u:
        display: Differential kick at 10 µV (fC)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: 2
      idd:
        display: Supply current (µA)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: 8
    tool:
      ngspice:
        template: comparator_tran.sch
        format: ascii
        suffix: .data
        variables: [delay_10m, delay_1m, delay_100u, delay_10u, delay_10n, delay_1n, tau, v_min, delay_min, kick_cm_10m, kick_dm_10m, kick_cm_10u, kick_dm_10u, idd]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        enumerate: [-40, 27, 125]

  noise_tt:
    display: Input-referred noise, tt, 27 °C
    description: >-
      Fraction of ones against a DC input over 200 decisions at 100 MHz, fitted
      to a gaussian distribution function, with noise sources sized from the
      device estimate kT/C_p (4/A + 2/A^2) of the integration nodes (C_p) and
      the input pair over the integration time (gain A), and the fit as a
      fraction of that hand figure. It is an estimate, held to one tenth of the
      sizing study's largest change of vy in one clock period at -6 dBFS (5.36
      mV).
    spec:
      noise_tt:
        display: Noise, erf fit (µV)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: 536
      noise_hand_tt:
        display: Noise, hand figure (µV)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      noise_ratio_tt:
        display: Fit over hand figure
        minimum:
          value: 0.5
        typical:
          value: any
        maximum:
          value: 2
    tool:
      ngspice:
        template: comparator_noise.sch
        format: ascii
        suffix: .data
        variables: [noise_tt, noise_hand_tt, noise_ratio_tt]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]

  noise_ss_hot:
    display: Input-referred noise, ss, 125 °C
    description: >-
      Fraction of ones against a DC input over 200 decisions at 100 MHz, fitted
      to a gaussian distribution function, with noise sources sized from the
      device estimate kT/C_p (4/A + 2/A^2) of the integration nodes (C_p) and
      the input pair over the integration time (gain A), and the fit as a
      fraction of that hand figure. It is an estimate, held to one tenth of the
      sizing study's largest change of vy in one clock period at -6 dBFS (5.36
      mV).
    spec:
      noise_ss_hot:
        display: Noise, erf fit (µV)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: 536
      noise_hand_ss_hot:
        display: Noise, hand figure (µV)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      noise_ratio_ss_hot:
        display: Fit over hand figure
        minimum:
          value: 0.5
        typical:
          value: any
        maximum:
          value: 2
    tool:
      ngspice:
        template: comparator_noise.sch
        format: ascii
        suffix: .data
        variables: [noise_ss_hot, noise_hand_ss_hot, noise_ratio_ss_hot]
    conditions:
      corner:
        enumerate: [ss]
      temperature:
        enumerate: [125]

  noise_ff_cold:
    display: Input-referred noise, ff, -40 °C
    description: >-
      Fraction of ones against a DC input over 200 decisions at 100 MHz, fitted
      to a gaussian distribution function, with noise sources sized from the
      device estimate kT/C_p (4/A + 2/A^2) of the integration nodes (C_p) and
      the input pair over the integration time (gain A), and the fit as a
      fraction of that hand figure. It is an estimate, held to one tenth of the
      sizing study's largest change of vy in one clock period at -6 dBFS (5.36
      mV).
    spec:
      noise_ff_cold:
        display: Noise, erf fit (µV)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: 536
      noise_hand_ff_cold:
        display: Noise, hand figure (µV)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      noise_ratio_ff_cold:
        display: Fit over hand figure
        minimum:
          value: 0.5
        typical:
          value: any
        maximum:
          value: 2
    tool:
      ngspice:
        template: comparator_noise.sch
        format: ascii
        suffix: .data
        variables: [noise_ff_cold, noise_hand_ff_cold, noise_ratio_ff_cold]
    conditions:
      corner:
        enumerate: [ff]
      temperature:
        enumerate: [-40]

  offset:
    display: Offset with mismatch
    description: >-
      Input offset over 40 mismatch samples at tt and 27 °C, seeds 1 to 40,
      each found by bisection to 80 µV; the sigma and the mean of the samples.
    spec:
      offset_sigma:
        display: Offset sigma (mV)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      offset_mean:
        display: Offset mean (mV)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: comparator_offset.sch
        format: ascii
        suffix: .data
        variables: [offset_sigma, offset_mean]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]
