# written by lambdamatch emit: the CACE datasheet of lna9g5, limits from the specification's rows
name: lna9g5
description: cascode LNA at 9.5 GHz on IHP SG13G2
PDK: ihp-sg13g2
cace_format: 5.2
authorship:
  designer: lambdamatch emit
  license: Apache 2.0
paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: ../../build/cace/netlist
  runs: ../../build/cace/runs
  documentation: ../../build/cace/doc
pins:
  RFIN:
    description: RFIN of the block
    direction: input
    type: signal
  RFOUT:
    description: RFOUT of the block
    direction: output
    type: signal
  VCC:
    description: VCC of the block
    direction: inout
    type: power
  VSS:
    description: VSS of the block
    direction: inout
    type: ground
default_conditions:
  corner_hbt:
    typical: hbt_typ
  corner_res:
    typical: res_typ
  corner_cap:
    typical: cap_typ
  corner_mos:
    typical: mos_tt
  temperature:
    typical: 27
  vdd:
    typical: 2.5
parameters:
  sp:
    display: sp bench
    spec:
      s21_db:
        description: forward gain S21 at 9.5 GHz
        unit: 'dB'
        minimum:
          value: 15
      s11_max_db:
        description: input reflection S11, worst value from 9 to 10 GHz
        unit: 'dB'
        maximum:
          value: -10
      s22_db:
        description: output reflection S22 at 9.5 GHz
        unit: 'dB'
        maximum:
          value: -10
      s12_db:
        description: reverse isolation S12 at 9.5 GHz
        unit: 'dB'
        maximum:
          value: -30
          fail: false
      mu_min:
        description: least Edwards-Sinsky stability factor mu from 0.5 to 30 GHz
        unit: ''
        minimum:
          value: 1
    tool:
      ngspice:
        template: tb_sp.sch
        format: ascii
        suffix: .data
        variables: [s21_db, s11_max_db, s22_db, s12_db, mu_min]
  noise:
    display: noise bench
    spec:
      nf_db:
        description: noise figure at 9.5 GHz, 50 ohm source at 290 K
        unit: 'dB'
        maximum:
          value: 3.5
    tool:
      ngspice:
        template: tb_noise.sch
        format: ascii
        suffix: .data
        variables: [nf_db]
  supply:
    display: supply bench
    spec:
      icc_ma:
        description: current from VCC at 2.5 V, bias included
        unit: 'mA'
        maximum:
          value: 8
    tool:
      ngspice:
        template: tb_supply.sch
        format: ascii
        suffix: .data
        variables: [icc_ma]
  stress:
    display: stress bench
    spec:
      vce_max_v:
        description: largest collector-emitter voltage of every npn13G2 at VCC = 2.75 V
        unit: 'V'
        maximum:
          value: 1.5
    tool:
      ngspice:
        template: tb_stress.sch
        format: ascii
        suffix: .data
        variables: [vce_max_v]
    conditions:
      vdd:
        typical: 2.75
  p1db:
    display: p1db bench
    spec:
      gain_ss_db:
        typical:
          value: any
      ip1db_dbm:
        description: input-referred 1 dB compression point at 9.5 GHz
        unit: 'dBm'
        minimum:
          value: -20
          fail: false
    tool:
      ngspice:
        template: tb_p1db.sch
        format: ascii
        suffix: .data
        variables: [gain_ss_db, ip1db_dbm]
