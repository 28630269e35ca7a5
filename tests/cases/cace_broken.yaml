# Datasheet whose loop bench reads its DC gain outside the sweep, so the measure fails

name: ota
description: OTA loop gain from a bench whose DC gain measure fails
PDK: ihp-sg13g2
cace_format: 5.2
authorship: {}

paths:
  root: ../..
  benches: tests/cases
  source_netlists: netlist
  limits: signoff/ota.limits.toml
  scripts: cace/scripts
  templates: build/cace/templates
  netlist: build/cace/netlist
  verilog: build/cace/netlist/schematic
  schematic: build/cace/symbol
  runs: build/cace/runs

default_conditions:
  corner:
    description: process, supply and temperature of one sign-off corner
    enumerate: [tt, ss_hot, ff_cold]

parameters:
  loop:
    display: Loop gain of the unity-gain follower into 5 pF
    spec:
      dc_gain_db:
        display: DC gain (dB)
        minimum:
          value: 60
      ugf_mhz:
        display: Unity-gain frequency (MHz)
        minimum:
          value: 0.8
      pm_deg:
        display: Phase margin (degrees)
        minimum:
          value: 55
    tool:
      ngspice:
        template: cace_loop_broken.sch
        format: ascii
        suffix: .data
        variables: [dc_gain_db, ugf_mhz, pm_deg]
        spiceinit_path: build/cace/spiceinit
