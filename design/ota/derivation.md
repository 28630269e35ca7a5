# OTA central cells, hand-written for now: the derivation log of `howsize size` replaces this file

The input pair (M1, M2) and the folding sources (M4, M5) are sized by hand from the OTA's bias points, so that the two central cells can be drawn and signed off before the sizer exists. Each figure below comes from a spot-check deck in `design/ota/checks/`, run on the netlists written from `design/ota/sizes.toml`. The deck and the corner are named beside each figure.

| Array | Device | Width per unit | Length | Fingers | Units per device | Total width | Current |
|---|---|---|---|---|---|---|---|
| `input_pair` (M1, M2) | `sg13_lv_nmos` | 3 um | 2 um | 2 | 8 | 24 um | 2.25 uA |
| `source_array` (M4, M5) | `sg13_lv_pmos` | 12 um | 3 um | 2 | 4 | 48 um | 4.5 uA |

## Input pair

The unity-gain frequency is f_u = gm1 / (2 pi C_out). With C_out = 5.3 pF (the 5 pF load and the 0.3 pF wiring allowance, junctions not yet counted) the target gm1 = 45 uS at ss_hot gives 1.35 MHz. Each device carries half of the 4.5 uA tail, so the pair needs gm/ID = gm1 / ID1 = 45 uS / 2.25 uA = 20 at ss_hot.

At 125 C the pair is close to weak inversion, where gm/ID grows only slowly with W/L. Eight units of 3 um at L = 2 um give gm1 = 45.5 uS and gm/ID = 20.2 (`input_pair_op.spice` at ss_hot). The length is twice the previous 1 um, because gds2 sits in the folding branch and a longer M1 is one of the gain levers. The previous 4 um by 1 um units gave 51.2 uS and 2.29 uS of gds at ss_hot (`input_pair_op.spice` at ss_hot with the sizes of commit 9e64ff5), against 1.67 uS now. The reference design's op-amp also uses L = 2 um in its input pair (Analog Integrated Circuit Layout Techniques Applied to an Active RC Filter, chapter 4, Table 5).

gm1 is held under 50 uS at ss_hot, so the planted tail-mirror fault still crosses the unity-gain frequency limit. With the tail halved, gm1 falls to 24.9 uS, 0.548 of its value (`input_pair_op.spice` at ss_hot), which is 0.75 MHz into 5.3 pF against the 0.8 MHz limit. The previous sizes gave 26.7 uS and 0.80 MHz with the tail halved, right on the limit.

The source of the pair sits at 0.351 V to 0.387 V over the three corners (`input_pair_op.spice` at ff_cold and at ss_hot). That is lower than the 0.40 V to 0.56 V of the headroom budget, and it still leaves the tail at least 0.35 V of VDS. The tables' source-bulk grid (0 V to 0.6 V) covers it.

A longer pair is the next lever for the sizer. Eight units of 4 um at L = 3 um give 44.6 uS and 1.49 uS of gds at ss_hot (`input_pair_op.spice` at ss_hot with those sizes), at the cost of a row about 20 um longer.

## Folding sources

Each source carries 4.5 uA with VSD = 0.20 V at 1.08 V. It must stay saturated at ss_hot, so VDSAT4 < VSD4 with some margin, and its gm/ID should be low, because its threshold mismatch reaches the input scaled by gm4 / gm1.

At 0.20 V of VSD the output conductance is set by the margin VSD - VDSAT more than by the length. Four units of 12 um at L = 3 um give gm/ID = 14.2, VDSAT = 0.163 V (37 mV of margin) and gds4 = 0.82 uS (`source_array_op.spice` at ss_hot). The previous 6 um by 4 um units gave gm/ID = 10.2 and VDSAT = 0.195 V, only 5 mV of margin, with gds4 = 1.74 uS (`source_array_op.spice` at ss_hot with the sizes of commit 9e64ff5). Four units of 16 um at L = 8 um give gm/ID = 11.2, VDSAT = 0.184 V and gds4 = 1.19 uS (`source_array_op.spice` at ss_hot with those sizes). The long device is worse on both counts, because its VDSAT moves up toward the 0.20 V of VSD.

At ss_hot gm4 / gm1 = 63.7 uS / 45.5 uS = 1.40. The gate area of M4 is 144 um2 against 48 um2 for M1, so with equal Pelgrom coefficients M4's threshold mismatch reaches the input at 1.40 x sqrt(48 / 144) = 0.81 times the pair's own. The offset budget is checked once the mismatch fit gives the coefficients.

## Figures per corner

Each deck holds the drains at VDD - 0.2 V and, for the pair, the gates at 0.6 V with a 4.5 uA tail. The source array's gate is found by a sweep for 4.5 uA in M4. VTH and VDSAT of the PMOS are given as magnitudes.

M1 (`input_pair_op.spice`):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ID (uA) | 2.25 | 2.25 | 2.25 |
| gm (uS) | 60.8 | 45.5 | 77.9 |
| gm/ID (1/V) | 27.0 | 20.2 | 34.6 |
| gds (uS) | 1.45 | 1.67 | 1.28 |
| VDSAT (V) | 0.111 | 0.145 | 0.088 |
| VTH (V) | 0.271 | 0.246 | 0.269 |
| VSB (V) | 0.356 | 0.387 | 0.351 |
| gm with the tail halved (uS) | 33.1 | 24.9 | 42.3 |

M4 (`source_array_op.spice`):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ID (uA) | 4.50 | 4.50 | 4.50 |
| gm (uS) | 79.9 | 63.7 | 95.8 |
| gm/ID (1/V) | 17.8 | 14.2 | 21.3 |
| gds (uS) | 0.632 | 0.821 | 0.714 |
| VDSAT (V) | 0.128 | 0.163 | 0.104 |
| VTH (V) | 0.345 | 0.332 | 0.327 |
| VSG (V) | 0.401 | 0.386 | 0.382 |

## Output conductance

`output_branch_gds.spice` at ss_hot places M2 and M5 at their bias beside stand-ins for the devices that are not sized yet (M7 and M9 at 8 um by 2 um, M11 at 8 um by 8 um, each at 2.25 uA with the output at 0.6 V). The folding side's gds2 + gds5 is 2.49 uS against 0.63 uS for gds11. The stand-in PMOS cascode has a gain (gm + gmb) / gds of 119 and the NMOS cascode 25, so the folding branch holds 20.9 nS and the mirror branch 25.0 nS of the output conductance. With gm1 = 45.5 uS that predicts 59.9 dB at ss_hot, under the 64 dB the sizer aims for, so the sizer will need its gain levers.

## Area

The cells were measured as the bounding boxes of `howsize layout` at these sizes and at those of commit 9e64ff5, drawn by the same layout scripts.

| Cell | Previous sizes | These sizes |
|---|---|---|
| `ota_input_pair` | 43.0 um x 20.6 um | 62.7 um x 18.5 um |
| `ota_source_array` | 64.6 um x 23.8 um | 52.7 um x 35.7 um |

## Running the checks

You run the checks from the repository root with `PDK_ROOT` set:

```sh
python3 design/ota/checks/run.py --runs build/checks
```

The runner writes the cell netlists from `design/ota/sizes.toml` (another file with `--sizes`), gives each deck and corner its own folder with the kit's `.spiceinit`, and prints one `deck.corner.name = value` line per figure. It runs `input_pair_op.spice` and `source_array_op.spice` at tt, ss_hot and ff_cold and `output_branch_gds.spice` at ss_hot. Every run holds only operating points and DC sweeps, with one ngspice thread and no random element. Note that the committed `netlist/` files must be rewritten with `make netlist` after any change to the sizes.
