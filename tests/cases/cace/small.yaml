name: bias
description: Small datasheet of the CACE post-check tests
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem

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

parameters:
  gmr:
    display: gm R_bias of n1
    spec:
      gmr_code0:
        display: gm R_bias, code 0
        minimum:
          value: 1.0
        maximum:
          value: 1.3
      gmr_code8:
        display: gm R_bias, code 8
        minimum:
          value: 0.9
        maximum:
          value: 1.2
    tool:
      ngspice:
        template: gmr.sch
        format: ascii
        suffix: .data
        variables: [gmr_code0, gmr_code8, null]
    conditions:
      corner:
        enumerate: [tt, ss]
      temperature:
        enumerate: [-40, 27, 125]

  isup:
    display: Supply current
    unit: µA
    spec:
      isup:
        maximum:
          value: 3
    tool:
      ngspice:
        template: isup.sch
        format: ascii
        suffix: .data
        variables: [isup]
    conditions:
      temperature:
        enumerate: [27, 125]
