# Reference op-amp recomputed

The reference design is the folded-cascode op-amp of the thesis "Analog Integrated Circuit Layout Techniques Applied to an Active RC Filter" (Federal University of Santa Catarina, 2024). Its unit sizes and counts (section 4, Table 5) are written here as `netlist/reference_opamp.spice` on `sg13_lv_nmos` and `sg13_lv_pmos`, one instance per unit, with the OTA's ports (VDD, VSS, INP, INN, OUT, IBIAS). The project's testbenches then run on it at the three corners of `signoff/ota.limits.toml`, with 4.5 uA into IBIAS, 0.6 V common mode and 5 pF.

## The reading

The thesis gives two unit transistors, 8.91 um by 2 um and 8.2 um by 2.43 um, and section 4.2 names M3 and M4 as the differential pair. Its schematic figure did not survive, so the rest of the topology is read from the counts. Each unit size is taken to be one device type, because a unit is drawn once per type. Every array of section 4.2 holds two devices of one row of Table 5, so M1 and M2 form one matched pair. With M1 as the tail and M2 as its diode, every device then carries the same current per unit, which supports the reading.

| Device | Role | Type | Unit W by L (um) | Units | Source |
|---|---|---|---|---|---|
| M3, M4 | input pair | NMOS | 8.91 by 2 | 8 each | Table 5, section 4.2 |
| M1 | tail current source | NMOS | 8.91 by 2 | 16 | Table 5 |
| M2 | diode of the tail, takes IBIAS | NMOS | 8.91 by 2 | 16 | Table 5 |
| M11, M12 | folding current sources | PMOS | 8.2 by 2.43 | 16 each | Table 5 |
| M9, M10 | PMOS cascodes | PMOS | 8.2 by 2.43 | 8 each | Table 5 |
| M5, M6 | mirror cascodes, M5 diode-connected | NMOS | 8.91 by 2 | 8 each | Table 5 |
| M7, M8 | cascode mirror, M7 diode-connected | NMOS | 8.91 by 2 | 8 each | Table 5 |
| MB1 | copy of IBIAS for the folding sources' gate | NMOS | 8.91 by 2 | 12 | own choice |
| MB2 | diode of the folding sources | PMOS | 8.2 by 2.43 | 16 | own choice |
| MB3 | copy of IBIAS for the PMOS cascodes' gate | NMOS | 8.91 by 2 | 4 | own choice |
| MB4 | diode of the PMOS cascodes | PMOS | 2 by 2 | 1 | own choice |

These parts are the project's own choice, and the thesis does not give them:

- The assignment of M1, M2 and M5 to M12 to their roles, beyond the pair.
- The mirror. It is a plain cascode mirror, because the NMOS units run at a VGS of about 0.15 V, too little to hold a wide-swing mirror's two devices above VDSAT (below).
- The bias network MB1 to MB4. MB1 has 12 units rather than 16 because at 0.85 V drain voltage it carries about 60 % more per unit than M2 at 0.15 V (0.457 uA against 0.281 uA at tt). With 12 units the folding sources carry about the tail current, as the 16 to 8 count of M11 to M9 implies. MB4 sets the PMOS cascodes' gate so that the folding sources keep about 0.16 V across them at tt.

## Published and recomputed figures

The published figures are the schematic column of Table 6 (section 5.1), at 4.5 uA bias, 0.6 V common mode, 5 pF and 1.2 V. The recomputed ones are at tt. The open-loop gain and the unity-gain frequency come from the loop bench's loop gain of the follower.

| Figure | Published | Recomputed at tt | Reproduces |
|---|---|---|---|
| open-loop gain | 68.66 dB | 62.61 dB | no, 6.1 dB lower |
| unity-gain frequency | 1.046 MHz | 2.30 MHz | no, 2.2 times higher |
| supply current | 22.54 uA | 22.44 uA | yes, within 0.5 % |
| PSRR at low frequency | 63.1 dB | 79.7 dB at 10 Hz | no, 16.6 dB higher |
| CMRR at low frequency | 71.2 dB | 72.6 dB at 100 Hz | nearly, 1.4 dB higher |

The unity-gain frequency does not reproduce, because the pair runs in weak inversion. Each unit of M3 carries 0.36 uA at a gm/ID of 30 S/A at tt, so 8 units give 86 uS, while 1.046 MHz into 5 pF needs 33 uS. That is about 1.1 uA per side, a tail of about 2.2 uA. Any tail that copies the 4.5 uA bias with the units of Table 5 runs at least 4.5 uA. The thesis does not say how its bias reaches the tail. The operating points on this page come from `python -m howsize.study.reference oppoint --corner CORNER`, which prints the first unit of every device.

The open-loop gain is 6.1 dB short, because the NMOS units have little output resistance at 2 um. Their current rises by about 60 % from 0.15 V to 0.85 V of drain voltage, so the NMOS side of the output (M6 over M8) limits the gain. The text names neither its process nor its model version, and the recomputation uses the kit on this machine.

The PSRR does not compare directly. The thesis prints -63.1 dB without its bench, which reads as a supply-to-output gain. The project's bench gives the output-referred PSRR of the follower, the ratio of the differential gain to the supply gain.

The supply current reproduces, but it partly follows the own bias network. Of the 22.44 uA, 4.5 uA is the bias source, about 5.7 uA the tail and 5.1 uA the two cascode branches, and the rest flows in MB1 and MB3.

## Readings tried

Three readings keep Table 5 as it is and differ in the pair's type and the mirror. Each was run at tt with its own bias network (`python -m howsize.study.reference readings`). The bias diodes of the two readings that were not kept come from a coarse search at tt, which is not part of the study.

| Reading | Open-loop gain (dB) | Unity-gain frequency (MHz) | Phase margin (degrees) | PSRR at 10 Hz (dB) | Supply current (uA) | CMRR at 100 Hz (dB) |
|---|---|---|---|---|---|---|
| NMOS pair, cascode mirror (kept) | 62.61 | 2.30 | 70.4 | 79.7 | 22.44 | 72.6 |
| NMOS pair, wide-swing mirror | 61.95 | 2.39 | 73.9 | 71.5 | 25.24 | 63.8 |
| PMOS pair, cascode mirror | 55.99 | 1.61 | 70.4 | 54.1 | 20.74 | 92.1 |

The NMOS pair with the cascode mirror is kept. It comes nearest to the published gain and current, and its CMRR lies 1.4 dB above the published 71.2 dB. The wide-swing mirror leaves M5 at 0.05 V and M7 at 0.10 V of drain voltage against a VDSAT of 0.11 V at tt, because the mirror's gate sits at 0.15 V (`python -m howsize.study.reference oppoint --reading nmos_pair_wide_swing`). The PMOS pair comes nearer in unity-gain frequency and PSRR, but it is 12.7 dB short in gain.

## Beside howsize's OTA

The reference's figures come from `python -m howsize.study.reference run`. That command runs `signoff sim build/reference/signoff.toml loop psrr op cmrr noise --schematic --corner CORNER` and `signoff sim build/reference/signoff.toml offset --schematic --corner CORNER --samples 40`, one ngspice thread a run. The OTA's figures are the schematic columns of `doc/datasheets/ota.md`, from `signoff sim signoff/ota.toml BENCH --schematic --corner CORNER`. The offset is the band of 3 sigma about the mean of 40 mismatch samples with fixed seeds.

| Figure | Unit | Reference tt | OTA tt | Reference ss_hot | OTA ss_hot | Reference ff_cold | OTA ff_cold |
|---|---|---|---|---|---|---|---|
| DC gain | dB | 62.61 | 68.9 | 53.22 | 64.52 | 64.99 | 71.24 |
| unity-gain frequency | MHz | 2.30 | 1.543 | 1.85 | 1.122 | 2.91 | 2.005 |
| phase margin | degrees | 70.43 | 83.65 | 70.55 | 83.44 | 70.11 | 83.14 |
| PSRR at 1 kHz | dB | 79.69 | 89.17 | 68.79 | 76.27 | 83.99 | 98.01 |
| PSRR at 1 MHz | dB | 41.70 | 52.69 | 37.97 | 49.47 | 45.30 | 55.15 |
| CMRR at 100 Hz | dB | 72.63 | 101.1 | 68.09 | 78.89 | 76.17 | 91.27 |
| output noise at 1 kHz | nV/sqrt(Hz) | 112.3 | 215.1 | 131.7 | 272.9 | 96.14 | 173.3 |
| supply current | uA | 22.44 | 19.04 | 23.05 | 18.61 | 23.29 | 19.66 |
| offset | mV | -1.95 to 1.35 | -2.69 to 2.75 | -2.82 to 0.23 | -2.99 to 2.5 | -1.98 to 1.54 | -2.63 to 2.74 |
| gate area | um2 | 2990 | 586 | | | | |

The reference's PSRR at 10 Hz is 79.71 dB at tt, 68.79 dB at ss_hot and 84.02 dB at ff_cold.

The reference's gate area is 2382 um2 for the devices of Table 5 and 608 um2 for the own bias network. The OTA's 586 um2 is the sum of units times width times length over `design/ota/sizes.toml`. Both printed by `python -m howsize.study.reference run`.

At ss_hot the reference's DC gain of 53.2 dB misses the project's 60 dB limit. At 125 C the diode M7 runs at a VGS of 0.10 V, so M8 keeps 0.11 V of drain voltage against a VDSAT of 0.14 V and leaves saturation. The OTA holds every binding row at every corner with a fifth of the reference's gate area and 3.4 uA less current. The reference has lower noise and a smaller offset, which its larger gate area and its higher pair current buy.

## Running the study

`python -m howsize.study.reference netlist` writes `netlist/reference_opamp.spice`. `python -m howsize.study.reference oppoint` prints the operating point of a reading at one corner, and `python -m howsize.study.reference readings` runs the three readings at tt under `build/reference/readings`. `python -m howsize.study.reference run` copies the project's benches into `build/reference/benches`, with the OTA's instance turned into `reference_opamp` and a 10 Hz read-out added to the PSRR bench. It writes the configuration `build/reference/signoff.toml` and runs every corner into its own folder under `build/reference/sim`, two corners at a time. It exits with status 1 when a bench leaves a figure unmeasured. The ripple bench is not run on the reference.
