Design review
=============

The plan of the OTA, the shelf filter and the constant-gm reference was reviewed against the requirements and the locked limits before any design work. Each failing case was worked with short ngspice probes on the kit's models, and the plan was fixed for each one. No requirement or limit was eased.

The table gives every finding with its severity, the fix in the plan and the test or run that covers it. The tables, the OTA sizer, its agreement check and the whole OTA layout are built and the OTA is signed off after extraction. The filter and the reference are not built yet, so many tests still belong to a later part of the project, and the table names that part.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its part
   * - 1
     - The DC gain at ss_hot came to 48 dB to 55 dB against the 60 dB limit. The NMOS mirror had only 0.15 V of VDS, where the low-voltage NMOS reaches an intrinsic gain of about 14 at ss and 125 C.
     - serious, binding row
     - The mirror stack gets 0.30 V per device, with lengths up to 8 um, a longer M1 and a lower current in the cascode branches. The sizer predicts the gain at every corner from the tables' gds at the real VDS and sizes for 64 dB at ss_hot. Gain boosting is added before layout if the tables show 64 dB out of reach.
     - ``test_gain_at_ss_hot_meets_64_db`` in ``tests/test_size.py`` holds the predicted ss_hot gain at 64 dB or more, and ``design/ota/agreement.md`` (``howsize agree specs/ota.toml``) lists the predicted against the simulated gain at each corner. ``spec:dc_gain`` in ``signoff run signoff/ota.toml`` passes on the extracted netlist with wire resistance at every corner, with 63.65 dB at ss_hot, the same as on the schematic (``doc/datasheets/ota.md``, from the ``make build-datasheet`` run that ended in SIGNOFF PASS).
   * - 2
     - The ``rppd`` strings carry about 185 fF per MOhm, 2.6 times C2 at 1.5 pF. With an ideal OTA no C2 from 1.5 pF to 3 pF met all three shelf rows.
     - serious for the filter, stretch rows
     - The passive sizer evaluates each candidate (pole, C2 up to 6 pF, unit sizes) with the real unit ladder, the switches and the OTA's gm1 at each corner, and ranks by the worst shelf error first and by area second.
     - The passive sizer's prediction against the filter bench at one point, and the ``modes`` rows in ``signoff run signoff/shelf_filter.toml``, in the filter. Not built yet.
   * - 3
     - The loop-gain loss at f_high was budgeted with the follower's load, but in the filter the OTA also drives C2 in series with C1. The 12 dB mode read 11.59 dB at C2 = 3 pF and gm1 = 40 uS.
     - serious for the filter, stretch rows
     - gm1 is set at ss_hot from the filter's loop gain, gm1 / (2 pi f_high (5 C_L + 4 C2)). The sizer predicts each mode at each corner and may choose the unit counts to centre the windows.
     - The OTA sizer sets gm1 from this loop gain (``design/ota/derivation.md``, input transconductance), and ``test_gm1_from_load_and_filter`` in ``tests/test_ota_spec.py`` holds it to a hand calculation. The derivation log's table of predicted mode gains per corner against the filter bench belongs to the filter, which is not built yet.
   * - 4
     - The constant-gm loop without cascodes moved its current by 6.4 % to 10.3 % from 1.08 V to 1.32 V against +/-5 %, and its nearly PTAT current reached 5.76 uA at ss_hot against the 5.85 uA limit.
     - serious, binding rows
     - The loop and the output device are cascoded, the resistor combines ``rsil`` and ``rppd`` to flatten the temperature slope, and the sizer reports the line shift and the slope before the schematic. Misses at the crossings are kept as listed rows.
     - The ``line`` and ``current`` rows in ``signoff run signoff/cgm_reference.toml``, in the reference, and the crossing study. Neither is built yet.
   * - 5
     - A ``samples`` row without ``corners`` runs its Monte Carlo at the typical corner only, so the offset row was judged at tt alone.
     - serious, sign-off
     - The locked offset row lists all three corners with 40 samples each. This is already in ``signoff/ota.limits.toml``.
     - ``spec:offset`` in ``signoff run signoff/ota.toml`` runs 40 samples at each of the three corners. On the schematic its ``offset/schematic`` items pass (3 sigma band -3.93 mV to 2.88 mV at ss_hot, ``design/ota/schematic-figures.md`` from ``howsize datasheet``). On the extracted netlist the widest band is -3.79 mV to 3.56 mV, at ss_hot (``doc/datasheets/ota.md``, from the ``make build-datasheet`` run that ended in SIGNOFF PASS).
   * - 6
     - The model step read sign-off figures before ``signoff run`` had made them, and ``signoff run`` empties its folder first, so a clean CI run had nothing to read.
     - serious, flow
     - The model is built after the sign-off run from that run's ``report.json``, and it is not a ``[[rebuilt]]`` view.
     - A CI run from a clean clone and the model comparison bench, in the Verilog-A model. Not built yet.
   * - 7
     - The tables held ss only at 125 C, so the slow-cold crossing had none, and their source-bulk grid stopped at 0.4 V, inside the range of the input pair's source.
     - minor
     - Every process corner is swept at -40 C, 27 C and 125 C, the source-bulk voltage runs to 0.6 V, and a lookup outside the grid is an error.
     - ``test_input_pair_source_reaches_grid_at_slow_cold`` in ``tests/test_table_files.py`` reads the ss, -40 C table at VSB = 0.40 V and 0.56 V and must fail at 0.61 V. ``test_lookup_past_each_edge_fails`` in the same file fails a lookup just past each edge of every axis and passes one just inside.
   * - 8
     - The switches were sized at ss_hot, but at ss and -40 C their on-resistance is 4.7 times higher, which would move the 12 dB mode about 0.8 dB low.
     - minor
     - The switches are sized at ss, -40 C and 1.08 V.
     - A passive-sizer test at that corner, in the filter, and the crossing study. Neither is built yet.
   * - 9
     - The CI time table left out the reference's sign-off run, and its 2-core total was already 56 minutes.
     - minor
     - The run is added, and each step is measured on 2 cores as soon as it exists.
     - The step times that ``.ci/run`` prints on a 2-core run. The reference's step comes with the reference, which is not built yet.
   * - 10
     - The plan cut a release while the reference's rows stood on the pending list for its later layout.
     - minor
     - No release is cut before the reference's layout, its trim and the finished tile are built.
     - ``signoff run --release`` at the release, after the reference. Not built yet.

Cases from the second review
----------------------------

A second review of the plan found three more cases. Each held for the plan as it stood, and each now has a rule. A case whose part is not built yet is carried by a row of ``signoff/pending`` until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 16 14

   * - Case
     - Status
     - Rule that covers it
     - Pending row
     - Part
   * - A reference that never starts could pass the start-up row. The row divided the current 100 us after the ramp by a settled current read at the end of the same transient, so a dead loop gave leakage over leakage, a ratio near 1.
     - held for the plan; not built yet
     - The settled current is the conducting DC solution at the same corner, and it must lie within 3.15 uA to 5.85 uA. The transient starts at VDD = 0 with every node discharged.
     - ``cgm_reference:spec:*``
     - the reference, not built yet
   * - The filter could be released with its shelf gains wrong. Every filter row is a stretch row, and the plan's pending list held binding rows only.
     - held for the plan; fixed for the OTA, not built yet for the filter
     - Every missed stretch limit stands in ``signoff/pending`` as a ``howsize:stretch:`` row under the same release rule, and CI fails on a stretch limit that is missed and not listed.
     - the ``howsize:stretch:*`` rows. For the OTA, ``howsize stretch ota`` runs in CI after the sign-off run and fails when a stretch row is missed or not measured after extraction and not listed, or met and still listed (``tests/test_stretch.py``, both orders of the worst corner and a garbled or missing input)
     - the OTA (issue 6); the filter, not built yet
   * - The fallback gain boosting on M8 and M9 sat on the side that limits the gain least. The PMOS folding side (gds of M5 and M2 over the gain of M7) was taken to hold about three quarters of the output conductance, so perfect boosting of M8 and M9 would add at most 2.5 dB.
     - held for the plan; fixed
     - The sizer reports each output branch's conductance at ss_hot, with the cascodes' own gain. The fallback boosts the branch that the report shows larger first (M7 with M6 where the folding side leads), and the other one only if that is not enough.
     - ``design/ota/derivation.md`` reports both branches at ss_hot. ``test_boost_picks_the_branch_with_the_larger_conductance`` in ``tests/test_size.py`` holds the order in both directions, and ``test_out_of_reach_gain_names_the_larger_branch`` names the branch when 90 dB is asked for
     - the OTA sizer (issue 4)

The spot check ``design/ota/checks/output_branch_gds.spice`` at ss_hot gives a first figure for case 3 with the hand sizes of the central cells. M11, M7 and M9 are not sized yet, so the deck uses stand-ins (M11 at 8 um by 8 um, both cascodes at 8 um by 2 um, each at 2.25 uA with the output at 0.6 V). The split is a first figure only, because the stand-ins are not the sized devices.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Figure at ss_hot
     - Value
   * - gds2 + gds5
     - 2.49 uS
   * - gds11
     - 0.63 uS
   * - folding side's share, with equal cascode gains
     - 0.80
   * - most that perfect boosting of M8 and M9 adds, with equal cascode gains
     - 1.95 dB
   * - cascode gain (gm + gmb) / gds of the stand-in M7
     - 119
   * - cascode gain (gm + gmb) / gds of the stand-in M9
     - 25
   * - folding side's share, with the stand-in cascodes
     - 0.46

The gds figures back case 3 when both cascodes have the same gain. Note that the stand-in PMOS cascode has almost five times the gain of the NMOS one at ss_hot, and with it the folding side holds less than half of the output conductance. The order of the fallback should therefore follow the sizer's branch report at ss_hot rather than a fixed order, and that report is the first half of the rule above.

With the sizer's devices the mirror branch holds 71 % of the output conductance at ss_hot (``design/ota/derivation.md``, output branches, from ``make size``), so a gain boost would start on M9 with M8. The gain target is met without one.

The agreement check (``design/ota/agreement.md``) puts every predicted ID and gm within 3 % of ngspice at the three corners, and the unity-gain frequency within 1 %. The DC gain agrees within 0.3 dB at tt and ff_cold, but at ss_hot the prediction of 65.0 dB is 1.7 dB above the simulated 63.3 dB. The linearised circuit built from ngspice's own operating-point values gives the same high figure, so the gap lies outside the devices' gm, gmb and gds and is not found yet. The gain keeps 3.3 dB above the 60 dB limit on that bench and 3.65 dB on the extracted netlist (63.65 dB at ss_hot, ``doc/datasheets/ota.md``).

Sign-off after extraction
-------------------------

The OTA layout (issue 6) is signed off: ``make build-datasheet`` ran ``signoff run signoff/ota.toml``, which ended in SIGNOFF PASS with DRC, LVS, extraction with wire resistance and every binding row at the three corners on the extracted netlist, and caught its five faults. ``doc/datasheets/ota.md`` gives the schematic and extracted figures side by side from that run. The tail fault (``tail_mirror_halved``, M3 at half its units) still crosses the limit on the extracted netlist: its unity-gain frequency falls to 0.648 MHz at ss_hot against 0.8 MHz, so ``spec:unity_gain_frequency`` catches it and the agreement check is not needed as a stand-in.

In the same run the two inputs each couple about 31.6 fF to the tail in the extracted netlist without wire resistance. The gate tracks of the input pair trade places from row to row, and the tail's track runs between the inputs' tracks in the channel under the pair. ``test_gates_run_beside_the_tail_for_equal_lengths`` in ``tests/test_routes.py`` and ``test_inputs_run_beside_the_tail_for_equal_lengths`` in ``tests/test_layout_ota.py`` hold the two lengths equal.
