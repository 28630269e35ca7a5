# OTA layout

The OTA is drawn by `howsize layout ota` (`howsize/layout/ota.py`) from `design/ota/sizes.toml` with klayout.db and the kit's SG13_dev PCells. It stacks three bands. The PMOS row (PMOS bias devices, folding sources, PMOS cascodes) lies on top. The input pair and the NMOS cascodes lie in the middle, and the NMOS bias arrays, the two long bias diodes and the mirror lie at the bottom. The inputs and IBIAS enter on the left and OUT leaves on the right. The PMOS cascodes are turned over, so that their drains face the NMOS cascodes across the main channel, and the mirror sits under the NMOS cascodes. The three bands are 113.8 um, 115.1 um and 122.6 um wide.

| Array | Devices | Pattern | Dummies | Outline (um) |
|---|---|---|---|---|
| `ota_input_pair` | M1, M2 | 2 rows of ABBAABBA / BAABBAAB | full ring | 87.82 by 19.14 |
| `ota_source_array` | M4, M5 | 2 rows of ABABAB / BABABA | full ring | 40.56 by 18.80 |
| `cascodes_p` | M6, M7 | one row of ABBA | row ends | 34.78 by 10.98 |
| `cascodes_n` | M8, M9 | one row of ABBA | row ends | 25.26 by 9.62 |
| `mirror` | M10, M11 | 4 rows of AB / BA | full ring | 27.30 by 20.84 |
| `bias_n` | MB1, M3, MB2, MB4 | common centroid, MB1 in the middle, 2 rows | row ends | 53.82 by 14.04 |
| `bias_p` | MB3, MB6 | common centroid, MB3 in the middle, 2 rows | row ends | 34.44 by 13.36 |
| `diode_p` | MB5 | one unit | row ends | 32.40 by 10.30 |
| `diode_n` | MB7 | one unit | row ends | 32.40 by 6.22 |

## Dummies

A full ring of dummy units stands where the matching reaches the offset directly: the input pair, the folding sources and the mirror. The cascodes get a dummy only at each end of the row, because a cascode's mismatch reaches the offset divided by its own gain. The bias arrays only set bias voltages, whose error the cascodes and the current budget absorb, so they get row-end dummies too. Every dummy at the end of a row has one finger, since only its first finger sets the edge of the outermost real unit. Each dummy's gate, source and drain are joined on Metal1 and tied to the array's ring.

## Shared strips and rings

Neighbouring units share the strip between them where all units of the array have one source net: the input pair (TAIL), the folding sources and the PMOS bias devices (VDD). A row-end dummy shares a strip only where that source is the array's body, and a boundary is shared only where its mirrored boundary is too, so both ends of a row see the same neighbours. Arrays whose partner devices have different sources (the cascodes) keep their units apart, so that partners keep equal diffusions.

Every array has its own guard ring, as the reference op-amp has one around each matrix (*Analog Integrated Circuit Layout Techniques Applied to an Active RC Filter*, section 4.2): ptap1 around NMOS, ntap1 in NWell around PMOS. A ring shared per row was not taken, for three reasons. The input pair and the folding sources are the two central cells, each signed off with its own ring. The bottom band holds a PMOS diode among NMOS arrays. The pair's own ring keeps substrate current from the bias arrays out of the inputs. By the arrays' outlines no device lies more than 10.5 um from its ring (half of its array's shorter side), against the 20 um of the latch-up rule.

## Routing

Odd metals run horizontal and even metals vertical. Each array's tracks run on Metal3 inside its ring and reach Metal4 trunks at its sides, and the trunks meet Metal3 tracks in three channels. The main channel lies under the PMOS row. The lower-left channel lies under the pair and gathers the inputs, the tail and the bias nets. The lower-right channel joins the NMOS cascodes to the mirror and to the NMOS bias diode. The bias nets (BIASP, BIASPC and the PMOS diode's VDD) climb from the bottom band to the main channel in a bus of Metal4 columns left of the pair, so that no bias net runs over the input pair. Where a channel's columns from above and below would collide, the array over or under it slides sideways one grid step at a time, at most 3 um either way, until the channel routes.

OUT has one Metal3 run, in the main channel from the cascodes to the right edge. VSS Metal3 lines run on both sides of it, with a VSS Metal2 plate below and a VSS Metal4 plate above. The cascodes' drains reach the run on Metal2 straps that drop straight out of their rings, and the Metal2 plate keeps 0.3 um clear of each strap. The straps cross the other tracks of the channel at right angles. Over the NMOS cascodes each drain strap lies 0.64 um from the source strap of the unit beside it (X1 or X2), since the units keep one orientation, and elsewhere no other net runs beside OUT. `python3 -m howsize.layout.shield_check build/gds/ota.gds` measures the run over the whole hierarchy and, on commit 85d1449, reports 24.85 um of OUT's Metal3, all of it shielded, with no other net within 0.5 um of OUT on Metal2 to Metal4. `tests/test_layout_output_shield.py` removes one shield line from a copy of the layout and shows the check fail. The layout's coupling from OUT to every other net, before and after this floorplan, is in `doc/datasheets/ota.md`.

## Layout check

`make check-layout` runs `howsize check-layout` on every drawn cell. On the OTA it finds nine closed rings (six ptap, three ntap) holding 146 transistors, real and dummy, against the 69 units that the sizes need, and every transistor lies in a ring of its kind. It measures OUT's shield as above and two of the kit's rules. The farthest point of N+ active outside an NWell lies 8.11 um from a substrate tie, against the 20 um of LU.b. On Metal1 the least space beside wide metal is 0.60 um against 0.22 um, and on Metal2 to Metal4 no wide metal has a neighbour within 2.24 um over a run above 1 um. These figures come from `make check-layout` in `.ci/run` on a clean clone of commit 258f974, whose sign-off run also checked the LEF abstracts and caught all six faults, and the datasheet quotes the same report from each sign-off run. The planted fault `guard_ring_removed` deletes the mirror's ring, and the check then names the 24 mirror units that lie in no closed ptap ring.

## Area

The project's goal is the reference op-amp's footprint, 86.23 um by 75.12 um, or 6,478 um2 (*Analog Integrated Circuit Layout Techniques Applied to an Active RC Filter*, section 4.2), set as `ota.area_um2` in `signoff/ota.toml`. No size moves for it. The layout covers 8,858 um2, so the goal stands as the row `ota:goals:ota.area_um2` in `signoff/pending`. Three attempts were drawn with `howsize layout ota` and each was checked DRC and LVS clean with `signoff run signoff/ota.toml --only drc,lvs`.

| Attempt | Change | Area (um2) |
|---|---|---|
| before | the signed-off layout of commit 472e6ef | 13,828 |
| 1 | bands of equal width, row-end dummies on the cascode and bias arrays, one-finger row-end dummies, single-row cascodes facing each other, OUT's drains dropped straight onto its run, the two bias diodes stacked under the pair | 9,402 |
| 2 | attempt 1 with shared strips in the pair, the folding sources and the PMOS bias array | 8,966 |
| 3 | attempt 2 with the tail and bias sinks in two rows and the NMOS bias diode moved under the mirror | 8,858 |

Attempt 2 was also run through extraction and every bench (`signoff run signoff/ota.toml --only drc,lvs,pex,spec`), and every binding row held at the three corners. Attempt 3 is the layout of commit 85d1449, whose sign-off run (`.ci/run` on a clean clone) held every binding row at the three corners after extraction and gave the same 8,858 um2.

The goal is out of reach for these arrays. The nine arrays alone cover 5,388 um2, each with its dummies, trunks and ring. The main channel needs 7.4 um across the 115 um of the middle band, and the two lower channels need 5.6 um under the pair and 3.8 um under the mirror, which adds about 1,450 um2. Even with no gap between arrays and no empty corner, the OTA would cover about 6,830 um2. The input pair alone covers 1,681 um2, because its pattern of two rows of eight units in a full ring of dummies, with 4 um long fingers, spans 88 um. Only shorter devices or another pair pattern would bring the goal within reach, and the goal may change neither.
