# howsize

howsize turns a specification into transistor, resistor and capacitor sizes on the IHP SG13G2 1.2 V CMOS process. From the sizes it writes the netlists and draws the layouts from the kit's own PCells. The machine's `signoff` command then signs each block off with DRC, LVS, extraction and the project's testbenches at three corners.

The design that howsize proves itself on is a switchable-shelf active-RC filter. It is an inverting stage with R2 = 2 R1, which sets the low-frequency gain to 6 dB. Switched capacitor arrays set its high-frequency shelf to 0 dB, 6 dB or 12 dB. The stage is built around a folded-cascode OTA with an NMOS input pair, and a constant-gm reference sized by the same tool supplies the OTA's 4.5 uA bias.

## Getting started

On a fresh machine you need two commands:

```sh
make
make test
```

`make` first creates the project's Python environment `.venv` when it is missing (see Requirements). It then draws the OTA (`ota`) and its two central cells, the input pair (`ota_input_pair`) and the folding-source array (`ota_source_array`), into `build/gds`. It also writes their netlists and the whole OTA's netlist into `netlist/`, from the sizes in `design/ota/sizes.toml`.

`make test` first builds the gm/ID tables (`make tables`, below), because the unit tests and the sizer read them.

It then runs the unit tests, the layout check of every drawn cell, the agreement check of the OTA sizer, the sizer family check, the CACE datasheet at tt and `signoff run signoff/ota.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, and the run still exits with status 0.

## Make targets

`make gds` builds every layout: the two central cells and the whole OTA (`ota`). Each cell takes about 2 s to draw (`make -B gds` on an 8-core machine, one cell after the other).

| Target | Action |
|---|---|
| `make venv` | creates `.venv` and installs the pinned packages and the project into it, which every other target does first |
| `make gds` | draws every layout into `build/gds` |
| `make check-layout` | checks the guard rings, OUT's shield, LU.b and the wide-metal space of every layout, and writes a report of each into `build/check-layout` |
| `make lef` | writes the committed LEF abstracts into `lef/` (a developer's target) |
| `make netlist` | writes the cells' netlists into `netlist/` |
| `make tables` | builds the gm/ID tables and the mismatch fit into `build/tables`, with their reports in `build/tables/report` |
| `make design-tables` | copies those reports into `design/tables/` to be committed (a developer's target) |
| `make size` | sizes the OTA and writes `design/ota/`, `netlist/` and the agreement report (a developer's target) |
| `make agree` | holds the committed predictions to ngspice and writes `build/ota/agreement.md` |
| `make predicted-agreement` | predicts the committed sizes again from the tables and holds those predictions to ngspice, as the planted fault `nmos_table_for_pmos` does |
| `make filter-size` | sizes the shelf filter's resistors, capacitors and switches around the committed OTA and writes `design/shelf_filter/`, `netlist/shelf_filter.spice` and the filter's agreement report (a developer's target) |
| `make filter-agree` | holds the filter's committed gain predictions to ngspice and writes `build/shelf_filter/agreement.md` |
| `make family` | sizes every variant of the sizer family in `tests/cases/family/`, checks each one against ngspice and the locked limits, and writes `doc/sizer_family.md` (a developer's target) |
| `make family-check` | does the same for the two variants that CI checks, one that sizes and one that is refused |
| `make cmrr-check` | runs the cmrr bench and the follower's CMRR at tt on the schematic and holds them within 1 dB (a developer's target; `tests/test_cmrr_check.py` runs it in `make test`) |
| `make schematic` | writes the committed schematics, symbols and testbenches, and the datasheet's pictures of the OTA and its loop bench drawn by xschem (a developer's target) |
| `make crossings` | runs the OTA's bounded benches at the seven crossings of the specification's ranges, on the schematic and the extracted netlist, and writes `doc/crossings.md` (a developer's target, about 7 minutes) |
| `make reference` | writes `netlist/reference_opamp.spice`, the reference op-amp read from the thesis's unit sizes, and runs the OTA's benches on it at the three corners into `build/reference` for `doc/reference_opamp.md` (a developer's target) |
| `make figures` | runs every bench on the schematic at the three corners and writes `design/ota/schematic-figures.md` (a developer's target) |
| `make cace` | runs the CACE datasheet at the three corners into `build/cace` |
| `make cace-typical` | runs it at tt only, as CI does |
| `make datasheet` | writes `doc/datasheets/ota.md` from the last sign-off run (a developer's target) |
| `make unit` | runs the unit tests with pytest, after `make tables` |
| `make signoff` | builds the layouts, the tables, a fresh set of netlists in `build/netlist` and fresh sizes in `build/ota`, runs the agreement check, draws the schematics and testbenches again into `build/xschem` and `build/benches`, runs every bench on the schematic into `build/ota/schematic-figures.md`, then runs `signoff run signoff/ota.toml`, which also checks that the committed views equal the fresh ones and that the planted faults are caught |
| `make lock` | refreshes the copies of the locked specification, the `signoff/*.limits.toml` files (a developer's target, never run by CI) |
| `make clean` | removes `build/` |

## gm/ID tables

The sizer reads each device's operating point from gm/ID tables that `howsize tables` builds from ngspice sweeps of `sg13_lv_nmos` and `sg13_lv_pmos` with the kit's models. There is one table for each device type, process corner (tt, ss, ff, sf, fs) and temperature (-40 C, 27 C, 125 C), 30 in all. Each holds ID, gm, gds, gmb, VTH, VDSAT, cgg, cgs, cgd, cdd and the drain noise density over gate length, VGS, VDS and VSB, in a compressed NumPy file with a header that names the kit version, the corner and the grid. The tables are built, never committed. `howsize tables` also fits the Pelgrom coefficients from Monte Carlo runs of device pairs.

`design/tables/summary.md` gives gm/ID, ID/W, intrinsic gain and fT at a few points with plots, and `design/tables/mismatch.md` gives the mismatch fit. Both are generated, and `signoff run` holds them equal to the ones of the last build.

`make tables` builds the tables on every core and then times a second build with `-j 2`, which it removes. On an 8-core machine (`make tables` on the commit that added `howsize/tables`) the sweeps took 42 s with `-j 8` and 159 s with `-j 2`, and the 30 tables take 709 MB on disk. The mismatch fit and the summary add about 3 s. The PSP model's operating-point capacitances leave out the overlap and junction parts, so the tables store cgg, cgs, cgd and cdd with those parts added, which matches an AC simulation of the device.

## OTA sizing

`howsize size specs/ota.toml` sizes the folded-cascode OTA from its design inputs in `specs/ota.toml` and the gm/ID tables. It reads every limit from `signoff/ota.limits.toml`. The load, the bias current and the common mode stand only in `specs/ota.toml`, and the agreement bench, the testbenches and the datasheet read them from there, so each limit and each design input is written once. It writes `design/ota/sizes.toml` and the derivation log `design/ota/derivation.md`, which gives every choice with its equation, its numbers and the table point it read, and the predicted figures of every device at the three corners. When a predicted figure misses one of the spec's targets, `howsize size` prints one line that names the requirement that binds and the figures it would need, writes nothing and exits with status 1, and it writes both files only after every check has passed.

The tail current is a design variable. The input pair's gm/ID is held at or below 90 % of the tables' highest gm/ID at the lowest supply, and where gm1 needs more than that at the given bias, the sizer raises the unit ratio of M3 to MB1, and of M4 and M5 to MB3 with it. A ratio stands only where the predicted supply current at every corner stays within `targets.current_budget_ua` and the predicted phase margin (`targets.phase_margin_deg`), the pole ratio and the gain hold. The unity-gain frequency and the phase margin are predicted from the follower's loop gain, as the loop bench measures them, with the gate of M2 and the wiring allowance on OUT. The tables hold one 2 um finger, so each prediction also runs one ngspice operating point of the devices alone, which scales every device's table values to its drawn fingers and adds the drain junctions' conductance that loads OUT at 125 C. `howsize netlist` then writes `netlist/ota.spice` and the central cells from the same sizes.

`howsize agree specs/ota.toml` holds the predictions to ngspice. It runs the OTA as a follower at each corner with an ideal bias source and a load capacitor, both taken from the specification file, and breaks the loop between OUT and INN with Tian's probe, as the loop bench does. A predicted ID, gm or unity-gain frequency that differs from the simulated one by more than 15 %, or a DC gain that differs by more than 0.5 dB, is a miss. A miss fails the check unless `signoff/pending` lists it as a `howsize:agreement:` row, and a listed row that no longer misses fails it too. The report is `design/ota/agreement.md`. With `--predict` the check predicts the sizes' devices again from the tables instead of reading the predictions that the sizes file records, which is how it catches a fault in the table lookup.

`make size` sizes the OTA, writes the netlists and runs the agreement check into the committed files. On an 8-core machine it sized the OTA in 12.4 s, predictions at three corners included (`make size` on the commit that made the tail current a design variable).

`doc/sizer_family.md` sizes the OTA for other loads, biases, unity-gain targets and gain targets, and gives the sized variants' predicted and simulated figures at the three corners with their margins against the locked limits, and the refused variants' binding requirement.

## Shelf filter sizing

`howsize size specs/shelf_filter.toml` sizes the passives of the switchable-shelf filter around the signed-off OTA. R1 and R2 are series strings of one `rppd` unit (0.4 um by 93.6 um), R2 with twice R1's units and two dummy units at each end, and C1a, C1b, C2 and C1c are built from one `cap_cmim` unit (22.1 um by 22.2 um), C1c with twice the units of the others, in an array with a ring of dummy units. The sizer first measures one resistor unit, its own capacitance and one capacitor unit at each corner with ngspice. Each candidate, a C2 unit count from 1.5 pF to 6 pF and an R1 unit count that puts f_p from 2 kHz to 10 kHz, is then run as an AC analysis of the real unit ladder, the switches and `netlist/ota.spice` at the three corners in the three switch modes. Candidates are ranked by their worst shelf or passband error and then by area. The transmission gates are sized at ss, -40 C and 1.08 V for a zero above 500 kHz. While S1 or S2 is low, a clamp ties its capacitor's open plate to VCM. VCM takes the open capacitors' signal current through the clamps and is also the OTA's INP, so it must come from a low-impedance source such as a buffer. Every figure here is for an ideal 0.6 V source. The sizer never writes the OTA's design inputs. Where no candidate meets the shelf rows, it prints one line with the loop gain and C2 that it would need, writes nothing and exits with status 1. It writes `design/shelf_filter/sizes.toml`, with f_p and the read-out frequencies, `design/shelf_filter/derivation.md` and `netlist/shelf_filter.spice`.

`howsize agree-filter` runs the written netlist with the OTA in its own AC bench at every corner and mode and holds each predicted gain to it within 0.05 dB, with the same pending-row rules as the OTA's agreement check. The report is `design/shelf_filter/agreement.md`. The sign-off run checks that the filter's committed views equal the ones sized again from a clean clone.

## Schematics and testbenches

`howsize schematic` draws the OTA as xschem schematics from the sizes, with the kit's `sg13g2_pr` symbols: `xschem/ota.sch` and its symbol `xschem/ota.sym`, and the two central cells as their own schematics. Each device role is one kit symbol whose units form an instance array (`M1[1:8]`), with its W, L, fingers and unit count beside it, and the sheet is drawn as a textbook draws a folded cascode: VDD on top, VSS at the bottom, the bias network on the left, the PMOS folding sources and cascodes above the output node, the NMOS cascodes and the mirror below it, the inputs on the left and OUT on the right. Nets are wires, and labels stand only on ports and on the two cascode bias nets. The placement of every block is data in `howsize/schematic/placement.py`, and each sheet is read back after it is written and fails on a short, an open pin, a loose wire or two symbols that overlap. It netlists `xschem/ota.sch` with xschem and the kit's xschemrc and checks that the netlist holds exactly the devices and connections of `netlist/ota.spice`. It also draws the seven testbenches in `xschem/benches/` and netlists each into `benches/NAME.spice`, a plain ngspice deck that feeds the OTA from `{vdd}` and prints its figures as `name = number`.

| Bench | Circuit | Figures |
|---|---|---|
| loop | unity-gain follower into the load, loop broken at INN by Tian's probe | `dc_gain_db`, `ugf_mhz`, `pm_deg` |
| psrr | unity-gain follower with AC on VDD | `psrr_1k_db`, `psrr_1m_db` |
| op | unity-gain follower at its operating point | `idd_ua`, with the bias source |
| offset | unity-gain follower, one mismatch sample per run | `vos_mv` |
| cmrr | open loop, held at its operating point by a 1 GH inductor from OUT to 1 F at ground, with the common-mode source between that node and INN | `cmrr_db` at 100 Hz |
| noise | unity-gain follower | `out_noise_1k_nv` |
| ripple | unity-gain follower under a 50 mV, 1 MHz square wave with 1 ns edges on VDD | `out_ripple_mv` |

Each bench holds the ideal bias source, drawn from VDD, and the load capacitor, with the values of `specs/ota.toml` (4.5 uA and 5 pF), and its deck names the specification file in its generator line. `signoff run signoff/ota.toml` runs the same benches on the OTA's extracted netlist (below). `howsize datasheet` runs each bench at each corner with `signoff sim signoff/ota.toml BENCH --schematic --corner CORNER`, and the offset with 40 samples, and writes the figures into `design/ota/schematic-figures.md` and `design/ota/schematic-values.csv`. It exits with status 1 when a binding row is missed on the schematic, or a stretch row is missed and `signoff/pending` does not list it.

The cmrr bench keeps the OTA at the follower's operating point through the inductor, which carries the input pair's gate current without a drop, and opens the loop at 100 Hz. `howsize cmrr-check` holds the bench to a second method, the follower with one AC source in series with both inputs, whose output is the common-mode input divided by the CMRR. It runs both with `signoff sim` on the schematic at one corner (tt by default), writes them into `build/cmrr-check` and exits with status 1 when they differ by more than 1 dB. At tt the bench gives 101.09 dB and the follower 101.19 dB (`make cmrr-check`).

`cace/ota.yaml` is the OTA's CACE datasheet, and `howsize cace` runs it through CACE over the same benches and corners (`cace/README.md`). CI runs it at tt only.

`howsize schematic --svg FOLDER` also draws every schematic into an SVG picture with xschem, and the sign-off run holds the datasheet's two pictures equal to fresh ones. To open the schematics in xschem, start it in `xschem/` with the kit's xschemrc and `XSCHEM_USER_LIBRARY_PATH=$PWD`, so that it finds the project's symbols.

## Layout and sign-off

`howsize layout ota` draws the whole OTA from the sizes with klayout.db and the kit's SG13_dev PCells. Every device group is an array of unit transistors inside its own guard ring (ptap1 around NMOS, ntap1 and NWell around PMOS): the input pair and the folding sources as the two central cells, the PMOS and NMOS cascodes, the mirror, the tail with the NMOS bias devices, the PMOS bias devices, and the two long bias diodes. The pair, the folding sources and the mirror sit in a full ring of dummy units, and the other arrays have a dummy at each end of every row. The PMOS row lies on top, the pair and the NMOS cascodes in the middle and the bias arrays and the mirror at the bottom, with the inputs on the left and OUT on the right. Odd metals run horizontal and even metals vertical, partner nets have equal metal and via counts, and the two inputs run beside the tail for equal lengths. OUT has one Metal3 run, between grounded Metal3 lines over a grounded Metal2 plate and under a grounded Metal4 plate, and the cascodes' drains reach it on short Metal2 straps. `doc/ota_layout.md` describes the floorplan, the choice of dummies and rings, and the area against the project's footprint goal.

`howsize check-layout GDS --sizes SIZES` is the project's own layout check, because extraction can't see a missing guard ring or shield. It finds every transistor and every tap ring, and fails when a transistor lies in no closed ring of its kind (ptap around NMOS, ntap in NWell around PMOS) or when the layout holds fewer transistors than the sizes need. Where OUT is labelled it measures OUT's shield over the whole layout. It also measures two of the kit's rules: the farthest point of N+ active outside an NWell from a substrate tie against the 20 um of LU.b (point by point, where the kit's deck only flags a shape with no part within reach), and the least space beside wide metal on Metal1 to Metal5 and TopMetal2. It prints a table of rings, shield pieces and both rules, exits with status 1 on any miss, and `make check-layout` runs it on every layout that `make gds` draws, writing `build/check-layout/CELL.md`.

`howsize lef GDS --out FILE` writes the LEF abstract of a layout with klayout.db: its outline, one pin per port label on the label's metal, and every other metal as obstruction. `make lef` writes the committed abstracts in `lef/`, and `signoff run` checks them and holds them equal to fresh ones.

`howsize layout-record` writes a short record of a sign-off run: the area, the wiring capacitance, OUT's coupling to every other net in the extracted netlist, and every row at each corner. `--run` names a run narrowed by `--only`, which the record takes only when every check of it passed, and `--benches` names the commit of its testbenches where they are newer than the layout. `design/ota/layout_472e6ef.toml` is the record of the layout before the compact floorplan, run with `--only drc,lvs,pex,spec` and the testbenches of d0e6f8d, and the datasheet sets it beside the last sign-off run.

`signoff run signoff/ota.toml` checks DRC and LVS of the three cells, extracts the OTA with wire resistance and runs every bench on the extracted netlist at the three corners, with 40 mismatch samples per corner for the offset. It also plants the project's six faults in copies of the project and shows each caught. After the run, `howsize stretch ota` fails when a stretch row is missed or not yet measured after extraction and `signoff/pending` does not list it, and `howsize datasheet --ota` writes the datasheet with the schematic and extracted figures side by side (`make datasheet` writes the committed `doc/datasheets/ota.md`).

| Fault | Patch | Caught by |
|---|---|---|
| `nmos_table_for_pmos` | the table lookup reads the NMOS table for PMOS devices | the agreement check on predictions made again from the tables (`make predicted-agreement`) |
| `tail_mirror_halved` | the tail M3 keeps half its units | `spec:unity_gain_frequency` at ss_hot |
| `cascode_output_shorted` | OUT joined to FOLD2 in the layout | `lvs` |
| `bias_net_opened` | the PMOS cascode gates cut from their bias | `lvs` |
| `metal2_spacing_cut` | two Metal2 straps 0.1 um apart | `drc` |
| `guard_ring_removed` | the mirror's guard ring drawn and deleted again | `make check-layout` |

## Requirements

The project uses these tools from the machine and does not install them:

| Tool | Use |
|---|---|
| `signoff` | signs the blocks off |
| KLayout | its binary runs the layout scripts, because the kit's SG13_dev PCells load there |
| ngspice, Magic, Netgen | simulation, extraction and LVS, run by `signoff` |
| xschem | netlists the generated schematics and testbenches with the kit's xschemrc |
| IHP SG13G2 kit | read from `$PDK_ROOT/ihp-sg13g2` |

Set `PDK_ROOT` to the folder that holds the kit (CI uses `/opt/pdk`). The command line needs Python 3.11 or later with NumPy, SciPy (the tables' interpolation), Matplotlib (the summary's plots), PyYAML and CACE 2.13 (the datasheet runs). The tests also need pytest and the `klayout` module from PyPI, which only reads GDS there.

`make` creates the virtual environment `.venv` when it is missing, from the `python3` on your PATH, and installs the project and the exact versions in `requirements.txt` into it. Every target then runs `.venv/bin/python`, so nothing needs activating. After a change of `requirements.txt` or `pyproject.toml`, the next `make` installs them again. Set `BASE_PYTHON` to create `.venv` from another interpreter, or `PYTHON` to run the targets in an environment of your own. On Debian, `python3 -m venv` needs the `python3-venv` package and CACE needs `python3-tk`. `.ci/run` installs both when they are missing, creates `.venv` with `make venv` and runs `make test` the same way CI does.

## Repository

| Path | Contents |
|---|---|
| `howsize/` | the Python package and its command line (`cli.py`, run as `python3 -m howsize`) |
| `howsize/tables/` | the gm/ID table builder, its lookup, the mismatch fit, their reports and the ngspice runner |
| `howsize/ota/` | the OTA's specification reader, sizer, operating-point solver, predictions, sizes file and derivation log |
| `howsize/netlist/` | the sizes file reader, the matched-array patterns and the cell netlists |
| `howsize/schematic/` | the xschem schematics and testbenches, and the SPICE netlist comparison |
| `howsize/layout/` | the layout scripts that KLayout runs, with the guard rings, routes and shield |
| `howsize/filter/` | the shelf filter's specification reader, unit measurements, switch sizing, candidate search, netlist, derivation log and agreement check |
| `howsize/study/` | the sizer family study, the crossing study and the reference op-amp study |
| `howsize/reports/` | the agreement check, the schematic figures, the datasheet, the stretch-row check and the CACE runs, with one reader each for `values.csv` and the pending list |
| `specs/` | the design inputs of each block |
| `tests/faults/` | the planted faults, each a patch that a test applies to a copy |
| `lef/` | the LEF abstracts of the drawn cells |
| `design/` | sizes, derivation logs and agreement reports of the OTA and the shelf filter |
| `netlist/` | SPICE netlists of the cells, generated from the sizes |
| `xschem/` | the generated xschem schematics and symbols, and the testbench schematics in `xschem/benches/` |
| `benches/` | the testbench decks, netlisted by xschem |
| `signoff/` | `signoff` configurations, copies of the locked limits and the pending list |
| `doc/` | the datasheets, the design review and the sizer family study |
| `tests/cases/` | the project's own test inputs |
| `requirements.txt` | the pinned Python packages that `make` installs into `.venv` |

Generated files that are committed name their generator in their first line. Everything under `build/` is generated and is not committed.
