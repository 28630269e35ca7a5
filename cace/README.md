# OTA datasheet for CACE

`cace/ota.yaml` is the CACE datasheet (cace_format 5.2, CACE 2.13) of the folded-cascode OTA. It runs the project's testbenches in `benches/` on `netlist/ota.spice` at the three corners of `signoff/ota.limits.toml`, and its spec entries hold the same limits as that file. Each corner sets process, supply and temperature together, so a full run is three corners and not a cross product.

## Running the datasheet

You run the whole datasheet from the project's root with

```sh
python3 -m howsize cace
```

It writes `build/cace/report.md`, which gives the CACE command that ran, every figure at every corner against its limit, and ends in a verdict. The command exits with status 1 when a binding row fails or a value is missing. A full run took 13 s on an 8-core machine (`python3 -m howsize cace` through CACE).

| Option | Effect |
|---|---|
| `DATASHEET` | the datasheet to run (default `cace/ota.yaml`) |
| `--corner NAME` | runs this corner only; repeat it for more |
| `--parameter NAME` | runs this parameter only; repeat it for more |
| `--out FOLDER` | the folder of the run (default `build/cace`) |
| `-j N` | ngspice runs at once (default: every core) |

A run that leaves corners or parameters out and passes ends in PARTIAL, with status 0. The run empties parts of its folder, so it refuses a folder that holds files it did not write.

## What a run does

The runner reads the datasheet and the limits first, and it refuses a datasheet whose spec entries differ from the limits, leave a row out or mark a stretch row as binding.

It then writes into the run folder:

| File | Contents |
|---|---|
| `templates/BENCH.sch` | the bench as a CACE template, an xschem sheet with the deck in one code block |
| `corners/CORNER.spice` | the corner's `.lib cornerMOSlv.lib mos_PROCESS`, `.temp` and `.param vdd` |
| `corners/CORNER_mismatch.spice` | the same with the kit's mismatch library |
| `spiceinit` | the kit's `.spiceinit` with `set num_threads=1` |
| `netlist/schematic/ota.spice` | a copy of `netlist/ota.spice`, where CACE looks for the DUT |
| `symbol/ota.sym` | a box symbol, which CACE copies beside each run but never netlists |
| `ota.yaml` | the datasheet, narrowed to the run's corners and parameters |

A template keeps the bench's element lines and control block, includes the corner file and the DUT, and writes the bench's figures to the result file that CACE reads (`BENCH_N.data`, one line, one column per variable). A figure that the bench left undefined is written as `missing:NAME`, so that no column shifts.

CACE runs as `python -m cace OUT/ota.yaml`. CACE 2.13 fills only xschem templates, so xschem must be on your PATH. When CACE is not installed, cannot start or does not simulate every run, the run fails and the report gives the reason.

The runner reads every run folder itself rather than CACE's summary. A run whose ngspice output holds an error, whose result line holds a word or a non-finite value, or whose line has the wrong number of columns is void, and its figures are missing. When CACE's exit status and the runner's verdict differ, the run fails.

## Offset

The offset runs 40 mismatch samples at each corner, with the seeds 1 to 40 (`.option seed` in the deck, because ngspice 45 ignores a seed given only in `.spiceinit`). `cace/scripts/offset_spread.py` turns the samples of a corner into their mean and sample standard deviation, and the spec holds mean - 3 sigma at or above -5 mV and mean + 3 sigma at or below 5 mV.

## Adding a figure

Add the row to the limits through the specification first, because the runner refuses a spec entry without a row. Then list the figure under the bench's `variables` and give it a spec entry with the row's limit, with `fail: false` for a stretch row and `typical: {value: any}` for a printed one. The bench must define the figure with `let` or `meas` in its control block. CACE scales a limit by its unit's prefix, so the spec entries carry their unit in `display` instead.
