name: bias
description: >-
  Constant-gm bias reference in weak inversion, with a four-bit trim of R_bias
  (gm_trim) and a start-up circuit with a weak pull-up.
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  netlist: build/cace/bias/netlist
  runs: build/cace/bias/runs

pins:
  vdd:
    description: Supply
    type: power
    direction: inout
  vss:
    description: Ground and substrate
    type: power
    direction: inout
  gm_trim0:
    description: Trim bit 0 of R_bias, high to short segment 0
    type: signal
    direction: in
  gm_trim1:
    description: Trim bit 1 of R_bias
    type: signal
    direction: in
  gm_trim2:
    description: Trim bit 2 of R_bias
    type: signal
    direction: in
  gm_trim3:
    description: Trim bit 3 of R_bias
    type: signal
    direction: in
  vbn:
    description: Gate bias of the nfet mirrors
    type: signal
    direction: out
  vbp:
    description: Gate bias of the pfet mirrors
    type: signal
    direction: out

default_conditions:
  vdd:
    display: Supply
    unit: V
    typical: 1.8
  vdd_low:
    display: Low supply
    unit: V
    typical: 1.62
  vdd_high:
    display: High supply
    unit: V
    typical: 1.98
  corner:
    display: Corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  code:
    display: Trim code
    typical: 8
  ilive:
    description: >-
      Least n1 current of a live reference. A bench that finds less in any
      operating point writes no result, so that a dead reference fails.
    display: Live n1 current
    unit: nA
    typical: 10

parameters:
  gmr:
    display: gm R_bias of n1
    description: >-
      gm of n1 times R_bias at codes 0, 8 and 15, from gm(n1) v(nr) / I(n2).
      The limits are 5 % about the value at tt and 27 °C of each code, rounded
      inwards.
    spec:
      gmr_code0:
        display: gm R_bias, code 0
        minimum:
          value: 1.0615
        typical:
          value: any
        maximum:
          value: 1.1731
      gmr_code8:
        display: gm R_bias, code 8
        minimum:
          value: 1.0600
        typical:
          value: any
        maximum:
          value: 1.1715
      gmr_code15:
        display: gm R_bias, code 15
        minimum:
          value: 1.0586
        typical:
          value: any
        maximum:
          value: 1.1700
    tool:
      ngspice:
        template: gmr.sch
        format: ascii
        suffix: .data
        variables: [gmr_code0, gmr_code8, gmr_code15, null, null, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]

  iref:
    display: n1 current
    description: Drain current of n1 at codes 0, 8 and 15.
    unit: nA
    spec:
      iref_code0:
        display: I(n1), code 0
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      iref_code8:
        display: I(n1), code 8
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      iref_code15:
        display: I(n1), code 15
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: gmr.sch
        format: ascii
        suffix: .data
        variables: [null, null, null, iref_code0, iref_code8, iref_code15]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]

  tstart:
    display: Start-up time
    description: >-
      Time from the start of a supply ramp from 0 V, with every node at 0 V,
      until I(n1) enters and stays within 1 % of its operating point at the
      full supply. A reference that does not start writes no time.
    unit: µs
    spec:
      tstart:
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tstart.sch
        format: ascii
        suffix: .data
        variables: [tstart]
    conditions:
      ramp:
        display: Supply ramp
        unit: µs
        enumerate: [1, 1000]
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]

  isup:
    display: Supply current
    description: >-
      Current from vdd at the nominal, low and high supply, and its change
      from the low to the high supply.
    unit: µA
    spec:
      isup:
        display: Supply current
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: 3
      isup_low:
        display: Supply current, low supply
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      isup_high:
        display: Supply current, high supply
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      isup_change:
        display: Supply current change, low to high supply
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: isup.sch
        format: ascii
        suffix: .data
        variables: [isup, isup_low, isup_high, isup_change]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
