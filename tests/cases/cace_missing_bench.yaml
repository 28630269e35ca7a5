# Datasheet whose only template names a bench that does not exist

name: ota
description: OTA supply current from a missing bench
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
  op:
    display: Supply current with the 4.5 uA bias included
    spec:
      idd_ua:
        display: Supply current (uA)
        maximum:
          value: 30
    tool:
      ngspice:
        template: cace_no_such_bench.sch
        format: ascii
        suffix: .data
        variables: [idd_ua]
        spiceinit_path: build/cace/spiceinit
