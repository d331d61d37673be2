name: splitter
description: Active distributed splitter, one 1 to 8 GHz input to two matched outputs
PDK: ihp-sg13g2

cace_format: 5.2

# kunline.datasheet runs a copy of this file whose paths point at its work folder,
# where the sized schematics and the corner files are written.
paths:
  root: ..
  schematic: build/datasheet/cace/xschem
  netlist: build/datasheet/cace/netlist
  templates: build/datasheet/cace/templates
  runs: build/datasheet/cace/runs

pins:
  in:
    description: RF input, 50 ohm
    type: signal
    direction: inout
  out_a:
    description: RF output A, 50 ohm
    type: signal
    direction: inout
  out_b:
    description: RF output B, 50 ohm
    type: signal
    direction: inout
  VDD:
    description: Supply
    type: power
    direction: inout
    Vmin: 1.2
    Vmax: 1.2
  VSS:
    description: Ground
    type: ground
    direction: inout
  PD:
    description: Power-down, asserted high
    type: digital
    direction: input

default_conditions:
  corner:
    description: Corner of the specification (process, supply and temperature)
    display: Corner
    typical: tt
  models:
    description: Nominal models, or the kit's mismatch models
    display: Models
    typical: nominal

# CACE scales a limit by its unit's prefix (40 mA becomes 0.04), while the benches print mA, ns
# and ps, so those figures carry their unit in the display name only.
parameters:
  sparameters:
    display: S-parameters
    description: S-parameters from 1 to 8 GHz on the 50 MHz grid
    spec:
      s21_min_db:
        display: S21
        description: lowest |S21| from 1 to 8 GHz
        unit: dB
        minimum:
          value: 3
      s31_min_db:
        display: S31
        description: lowest |S31| from 1 to 8 GHz
        unit: dB
        minimum:
          value: 3
      s11_max_db:
        display: S11
        description: highest |S11| from 1 to 8 GHz
        unit: dB
        maximum:
          value: -10
      s22_max_db:
        display: S22
        description: highest |S22| from 1 to 8 GHz
        unit: dB
        maximum:
          value: -10
      s33_max_db:
        display: S33
        description: highest |S33| from 1 to 8 GHz
        unit: dB
        maximum:
          value: -10
      s23_max_db:
        display: S23
        description: highest |S23| from 1 to 8 GHz
        unit: dB
        maximum:
          value: -20
      gd_ripple_ps:
        display: Group delay ripple (ps)
        description: peak-to-peak group delay from 1 to 8 GHz, the larger of S21 and S31 (stretch)
        maximum:
          value: 20
          fail: false
    tool:
      ngspice:
        template: sp.sch
        format: ascii
        suffix: .data
        variables: [null, s21_min_db, s31_min_db, s11_max_db, s22_max_db, s33_max_db, s23_max_db, null, null,
                    gd_ripple_ps]
    conditions:
      corner:
        enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot]

  supply_current:
    display: Supply current
    description: current drawn from the 1.2 V supply, enabled
    spec:
      idd_ma:
        display: Supply current (mA)
        maximum:
          value: 40
    tool:
      ngspice:
        template: sp.sch
        format: ascii
        suffix: .data
        variables: [idd_ma, null, null, null, null, null, null, null, null, null]
    conditions:
      corner:
        enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot]

  imbalance:
    display: Imbalance
    description: largest imbalance between the outputs from 1 to 8 GHz, in each of 40 mismatch samples
    spec:
      imbalance_db:
        display: Magnitude imbalance
        unit: dB
        maximum:
          value: 0.5
      imbalance_deg:
        display: Phase imbalance
        unit: deg
        maximum:
          value: 5
    tool:
      ngspice:
        template: sp.sch
        collate: iterations
        format: ascii
        suffix: .data
        variables: [null, null, null, null, null, null, null, imbalance_db, imbalance_deg, null]
    conditions:
      corner:
        enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot]
      models:
        typical: mismatch
      iterations:
        description: Mismatch sample, also its seed
        display: Sample
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1

  noise_figure:
    display: Noise figure
    description: noise figure at 5 GHz, the worse of the two outputs (stretch)
    spec:
      nf_db:
        display: NF
        unit: dB
        maximum:
          value: 7
          fail: false
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables: [nf_db]
    conditions:
      corner:
        enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot]

  wake_time:
    display: Wake time
    description: from the release of PD until the supply current stays within 1 % of its final value (stretch)
    spec:
      wake_ns:
        display: Wake time (ns)
        maximum:
          value: 20
          fail: false
    tool:
      ngspice:
        template: pd.sch
        format: ascii
        suffix: .data
        variables: [wake_ns]
    conditions:
      corner:
        enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot]

  input_p1db:
    display: Input P1dB
    description: input-referred 1 dB compression at 5 GHz, the lower of the two outputs (stretch)
    spec:
      p1db_dbm:
        display: Input P1dB
        unit: dBm
        minimum:
          value: -10
          fail: false
    tool:
      ngspice:
        template: p1db.sch
        format: ascii
        suffix: .data
        variables: [p1db_dbm]
    conditions:
      corner:
        enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot]
