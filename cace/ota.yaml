# CACE datasheet of the folded-cascode OTA
#
# The templates, corner files, run-time .spiceinit, DUT netlist copy and symbol under
# build/cace are written by `howsize cace`, which also narrows this sheet for a run.
# Keep every spec value equal to its row in signoff/ota.limits.toml, because
# `howsize cace` refuses a sheet that differs from the locked limits.
# The bias current, the input common mode and the load are not written here. The bench
# decks in benches/ carry them, drawn by `howsize schematic` from specs/ota.toml.

name: ota
description: Folded-cascode OTA with an NMOS input pair, biased at IBIAS and driving the load of specs/ota.toml
PDK: ihp-sg13g2
cace_format: 5.2
authorship: {}

# benches, source_netlists and limits are read by howsize cace, not by CACE
paths:
  root: ..
  benches: benches
  source_netlists: netlist
  limits: signoff/ota.limits.toml
  scripts: cace/scripts
  templates: build/cace/templates
  netlist: build/cace/netlist
  verilog: build/cace/netlist/schematic
  schematic: build/cace/symbol
  runs: build/cace/runs

pins:
  VDD:
    description: supply
    type: power
    direction: inout
  VSS:
    description: ground
    type: ground
    direction: inout
  INP:
    description: non-inverting input
    type: signal
    direction: input
  INN:
    description: inverting input
    type: signal
    direction: input
  OUT:
    description: output
    type: signal
    direction: output
  IBIAS:
    description: bias current input, the current flows into the pin
    type: signal
    direction: input

# A corner sets process, supply and temperature together, as signoff/ota.limits.toml names them.
default_conditions:
  corner:
    description: process, supply and temperature of one sign-off corner
    enumerate: [tt, ss_hot, ff_cold]
  sample:
    description: mismatch seed of one Monte Carlo sample
    enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20,
                21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]

parameters:
  loop:
    display: Loop gain of the unity-gain follower into its load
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
        template: loop.sch
        format: ascii
        suffix: .data
        variables: [dc_gain_db, ugf_mhz, pm_deg]
        spiceinit_path: build/cace/spiceinit

  psrr:
    display: Output-referred PSRR of the unity-gain follower
    spec:
      psrr_1k_db:
        display: PSRR at 1 kHz (dB)
        minimum:
          value: 50
      psrr_1m_db:
        display: PSRR at 1 MHz (dB), stretch
        minimum:
          value: 30
          fail: false
    tool:
      ngspice:
        template: psrr.sch
        format: ascii
        suffix: .data
        variables: [psrr_1k_db, psrr_1m_db]
        spiceinit_path: build/cace/spiceinit

  op:
    display: Supply current with the bias current included
    spec:
      idd_ua:
        display: Supply current (uA)
        maximum:
          value: 30
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        variables: [idd_ua]
        spiceinit_path: build/cace/spiceinit

  # One run is one mismatch sample. cace/scripts/offset_spread.py turns the samples of a
  # corner into their mean and sigma, and the spec holds mean - 3 sigma and mean + 3 sigma.
  offset:
    display: Input offset of the unity-gain follower, 3 sigma about the mean
    spec:
      vos_mv_mean_minus_3sigma:
        display: Offset mean - 3 sigma (mV)
        minimum:
          value: -5
      vos_mv_mean_plus_3sigma:
        display: Offset mean + 3 sigma (mV)
        maximum:
          value: 5
    tool:
      ngspice:
        template: offset.sch
        collate: sample
        format: ascii
        suffix: .data
        variables: [vos_mv]
        script: offset_spread.py
        script_variables: [vos_mv_mean, vos_mv_sigma, vos_mv_mean_minus_3sigma, vos_mv_mean_plus_3sigma]
        spiceinit_path: build/cace/spiceinit

  cmrr:
    display: Low-frequency CMRR at 100 Hz
    spec:
      cmrr_db:
        display: CMRR (dB), stretch
        minimum:
          value: 65
          fail: false
    tool:
      ngspice:
        template: cmrr.sch
        format: ascii
        suffix: .data
        variables: [cmrr_db]
        spiceinit_path: build/cace/spiceinit

  noise:
    display: Output noise density of the unity-gain follower at 1 kHz
    spec:
      out_noise_1k_nv:
        display: Output noise (nV/sqrt(Hz)), printed
        typical:
          value: any
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables: [out_noise_1k_nv]
        spiceinit_path: build/cace/spiceinit

  ripple:
    display: Output ripple under a 50 mV, 1 MHz square wave on VDD
    spec:
      out_ripple_mv:
        display: Output ripple (mV), printed
        typical:
          value: any
    tool:
      ngspice:
        template: ripple.sch
        format: ascii
        suffix: .data
        variables: [out_ripple_mv]
        spiceinit_path: build/cace/spiceinit
