Design review
=============

The plan of the OTA, the shelf filter and the constant-gm reference was reviewed in three rounds against the requirements and the locked limits. The first round came before any design work, the second after the OTA was built and measured, and the third after the filter's first sizing was measured. Each failing case was worked with short ngspice probes on the kit's models, by arithmetic or with a nodal model of the filter's ladder, and the plan was fixed for each one. No requirement or limit was eased.

The tables below give every finding with its severity, the fix in the plan and the test or run that covers it. The tables, the OTA sizer with its family study, its agreement check, the whole OTA layout and the filter's first passive sizer, which runs every candidate in ngspice, are built, and the OTA is signed off after extraction. The filter's schematic, benches and layout and the reference are not built yet, so several tests still belong to a later part of the project. Each of those parts stands in ``signoff/pending`` until it is built.

Every figure below names the run that made it. The sign-off run is ``signoff run signoff/ota.toml`` as ``.ci/run`` ran it on a clean clone of commit a02a0d2, which ended in SIGNOFF PASS.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The DC gain at ss_hot came to 48 dB to 55 dB against the 60 dB limit. The NMOS mirror had only 0.15 V of VDS, where the low-voltage NMOS reaches an intrinsic gain of about 14 at ss and 125 C.
     - serious, binding row
     - The mirror stack gets 0.30 V per device, with lengths up to 8 um, a longer M1 and a lower current in the cascode branches. The sizer predicts the gain at every corner from the tables' gds at the real VDS and sizes for 64 dB at ss_hot. Gain boosting is added before layout if the tables show 64 dB out of reach.
     - ``test_gain_at_ss_hot_meets_64_db`` in ``tests/test_size.py`` holds the predicted ss_hot gain at 64 dB or more. ``design/ota/agreement.md`` (``howsize agree specs/ota.toml``) lists the predicted against the simulated gain at each corner. ``spec:dc_gain`` passes at every corner after extraction, with 64.49 dB at ss_hot in the sign-off run against 64.52 dB on the schematic (``design/ota/schematic-figures.md``, from ``howsize datasheet``).
   * - 2
     - The ``rppd`` strings carry about 185 fF per MOhm, 2.6 times C2 at 1.5 pF. With an ideal OTA no C2 from 1.5 pF to 3 pF met all three shelf rows.
     - serious for the filter, stretch rows
     - The passive sizer evaluates each candidate (pole, C2 up to 6 pF, unit sizes) with the real unit ladder, the switches and the OTA at each corner, and ranks by the worst shelf error first and by area second.
     - ``howsize size specs/shelf_filter.toml`` runs every candidate with the kit's ``rppd`` units, the switches and ``netlist/ota.spice`` at the three corners. ``design/shelf_filter/derivation.md`` lists 29 candidates, of which one meets every shelf row (C2 = 5.92 pF, f_p = 2.77 kHz, worst error 0.295 dB in the flat mode at ff_cold). ``test_distributed_capacitance_is_minus_a_sixth`` in ``tests/test_filter_hand.py`` holds the first-order error to a hand calculation. The ``modes`` rows in ``signoff run signoff/shelf_filter.toml`` are not built yet (``shelf_filter:spec:*``).
   * - 3
     - The loop-gain loss at f_high was budgeted with the follower's load, but in the filter the OTA also drives C2 in series with C1. The 12 dB mode read 11.59 dB at C2 = 3 pF and gm1 = 40 uS.
     - serious for the filter, stretch rows
     - gm1 is set at ss_hot from the filter's loop gain, gm1 / (2 pi f_high (5 C_L + 4 C2)). The sizer predicts each mode at each corner and may choose the unit counts to centre the windows.
     - The OTA sizer sets gm1 from this loop gain (``design/ota/derivation.md``, input transconductance), and ``test_gm1_from_load_and_filter`` in ``tests/test_ota_spec.py`` holds it to a hand calculation. The passive sizer predicts each mode at each corner with the OTA's transistor netlist, so the loop-gain loss is in its figures (11.88 dB at ss_hot in the 12 dB mode, ``design/shelf_filter/derivation.md``), and ``howsize agree-filter`` holds those predictions to an independent AC bench within 0.05 dB (``design/shelf_filter/agreement.md``).
   * - 4
     - The constant-gm loop without cascodes moved its current by 6.4 % to 10.3 % from 1.08 V to 1.32 V against +/-5 %, and its nearly PTAT current reached 5.76 uA at ss_hot against the 5.85 uA limit.
     - serious, binding rows
     - The loop and the output device are cascoded, the resistor combines ``rsil`` and ``rppd`` to flatten the temperature slope, and the sizer reports the line shift and the slope before the schematic. Misses at the crossings are kept as listed rows.
     - The ``line`` and ``current`` rows in ``signoff run signoff/cgm_reference.toml`` and the crossing study. Not built yet (``cgm_reference:spec:*``, ``howsize:sizer:cgm_reference``, ``howsize:study:crossings``).
   * - 5
     - A ``samples`` row without ``corners`` runs its Monte Carlo at the typical corner only, so the offset row was judged at tt alone.
     - serious, sign-off
     - The locked offset row lists all three corners with 40 samples each, in ``signoff/ota.limits.toml``.
     - ``spec:offset`` runs 40 samples at each of the three corners. On the schematic the 3 sigma band at ss_hot is -3.93 mV to 2.88 mV (``design/ota/schematic-figures.md``, from ``howsize datasheet``). After extraction the widest band is -3.79 mV to 3.56 mV, at ss_hot, in the sign-off run.
   * - 6
     - The model step read sign-off figures before ``signoff run`` had made them, and ``signoff run`` empties its folder first, so a clean CI run had nothing to read.
     - serious, flow
     - The model is built after ``signoff run`` from that run's ``report.json``, and it is not a ``[[rebuilt]]`` view.
     - A CI run from a clean clone and the model comparison bench. Not built yet (``howsize:verilog_a``).
   * - 7
     - The tables held ss only at 125 C, so the slow-cold crossing had none, and their source-bulk grid stopped at 0.4 V, inside the range of the input pair's source.
     - minor
     - Every process corner is swept at -40 C, 27 C and 125 C, the source-bulk voltage runs to 0.6 V, and a lookup outside the grid is an error.
     - ``test_input_pair_source_reaches_grid_at_slow_cold`` in ``tests/test_table_files.py`` reads the ss, -40 C table at VSB = 0.40 V and 0.56 V and must fail at 0.61 V. ``test_lookup_past_each_edge_fails`` in the same file fails a lookup just past each edge of every axis and passes one just inside, and ``tests/test_lookup.py`` does the same at both ends of the gm/ID range.
   * - 8
     - The switches were sized at ss_hot, but at ss and -40 C their on-resistance is 4.7 times higher, which would move the 12 dB mode about 0.8 dB low.
     - minor
     - The switches are sized at ss, -40 C and 1.08 V.
     - The passive sizer measures the gate's on-resistance at ss, -40 C and 1.08 V and takes the fewest units that keep the zero above 500 kHz (655 kHz for both switches, ``design/shelf_filter/derivation.md``). ``test_switch_zero_from_its_on_resistance`` in ``tests/test_filter_hand.py`` holds the zero to its on-resistance. The crossing study (``doc/crossings.md``, ``howsize crossings``) has run the OTA at its seven crossings, and the filter's switches wait for the filter (``howsize:study:crossings``).
   * - 9
     - The CI time table left out the reference's sign-off run, and its 2-core total was already 56 minutes.
     - minor
     - The run is added, and each step is measured on 2 cores as soon as it exists.
     - The step times that ``.ci/run`` prints. The reference's step comes with the reference (``cgm_reference:spec:*``).
   * - 10
     - The plan cut a release while the reference's rows stood on the pending list for its later layout.
     - minor
     - No release is cut before the reference's layout, its trim and the finished tile are built.
     - ``signoff run --release`` at the release, after ``howsize:layout:cgm_reference``, ``howsize:trim:cgm_reference`` and ``howsize:layout:tile`` leave the pending list.

Second round
------------

The plan was changed after the OTA was built and measured. The tail current became a design variable, the follower's unity-gain frequency is predicted with the input pair's gate capacitance, the OTA gets a footprint goal and a shield over its whole output route, and three studies were added. One fresh reviewer worked these cases by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 11
     - The filter sizer wrote f_high and C2 into the OTA's design inputs while reading the OTA's gm1, so the two sizings formed a loop, and a second ``make`` run would change the OTA again and break ``[[rebuilt]]``.
     - serious, flow
     - The flow is one-way. The OTA's design inputs hold the filter's requirement (``[filter]`` in ``specs/ota.toml``) as values set by hand, the passive sizer searches only candidates that the signed-off OTA serves, and f_p goes into the filter's sizes.
     - ``[[rebuilt]]`` in the sign-off run holds every committed OTA view and the filter's sizes, derivation log, agreement report and netlist equal to the ones built again from a clean clone, so two ``make`` runs give identical views. The passive sizer reads the OTA's netlist and sizes and writes only under ``design/shelf_filter/`` and ``netlist/shelf_filter.spice``. ``test_a_candidate_that_misses_is_refused_and_nothing_written`` in ``tests/test_filter_size.py`` holds the refusal, which names the loop gain and the gm1 that it would need.
   * - 12
     - The tail-ratio check started from the plan's 20.25 uA table, but the built OTA draws 21.0 uA, so a 2:1 ratio passed the table and landed on the 30 uA limit.
     - serious, binding row
     - The ratio is checked against the sizer's predicted current at every corner, within the design input's budget (``targets.current_budget_ua``).
     - The sizer holds its predicted current at every corner to the budget and refuses a design above it, and ``test_each_target_just_past_its_limit`` in ``tests/test_size.py`` holds that check just inside and just past the budget. The tail ratio is a design variable that stands only where the predicted current at every corner stays within the budget, and the refusal names the ratio that fits (``test_tail_ratio.py``). The current column of ``doc/sizer_family.md`` (``make family`` on commit a02a0d2) gives predicted against simulated current at the three corners for every sized variant, with 23.80 uA at ff_cold as the largest (``ugf_2mhz``, tail at 7:4), and ``load_20pf`` refused at 34.5 uA with the tail at 12:4. ``spec:supply_current`` passes after extraction in the sign-off run, with 19.67 uA at ff_cold as the largest.
   * - 13
     - A larger tail raises the unity-gain frequency while the folding and mirror poles stay put, so a ratio of 2 from a design on the 4x pole rule leaves about 48 degrees after extraction.
     - serious, binding row
     - A ratio is accepted only where the predicted phase margin, pole ratio and gain still hold, and the pair's gm/ID stays below about 90 % of the tables' peak before the ratio rises.
     - The sizer refuses a design whose lowest pole falls below ``targets.pole_ratio`` times the unity-gain frequency at any corner (``test_each_target_just_past_its_limit`` in ``tests/test_size.py``). The phase margin is predicted from the follower's loop gain with the gate of M2 on OUT and held to ``targets.phase_margin_deg`` (70 degrees, the 55 degree limit with room for extraction) at every corner. The phase-margin column of ``doc/sizer_family.md`` (``make family`` on commit a02a0d2) gives the sized variants at the three corners, with the raised tails of ``load_10pf`` (6:4), ``bias_3ua`` (5:4) and ``ugf_2mhz`` (7:4) at 75.2 degrees or more on the schematic, and 69.3 degrees at ss_hot as the lowest of all (``load_4pf``). ``spec:phase_margin`` passes after extraction, with 80.58 degrees at ff_cold as the lowest in the sign-off run.
   * - 14
     - The passive sizer was to read a model of the OTA from its predicted gm1, 21 % above what the extracted unity-gain frequency implies, so a candidate with 0.05 dB of worst error read 0.29 dB.
     - serious for the filter, stretch rows
     - Each candidate is evaluated with the signed-off OTA's transistor netlist.
     - ``howsize agree-filter`` runs the written netlist with ``netlist/ota.spice`` in its own AC bench at every corner and mode and finds all 18 gains within 0.05 dB of the predictions (``design/shelf_filter/agreement.md``). The predictions are themselves AC runs of the same netlist, so the check holds the recorded sizes, the netlist and an independent bench together; the hand case in ``tests/test_filter_agreement.py`` holds the bench to hand-computed gains.
   * - 15
     - The footprint goal asked for a 3x shrink, and cutting the long devices' gate area by 3 would cost about 9.5 dB of gain.
     - wrong as stated; the note on the order kept
     - The footprint comes from the floorplan, the dummies and the rings, never from shorter devices. The area is a project goal, not a row, so no size moves for it.
     - The ``ota.area_um2`` goal of 6,478 um2 in ``signoff/ota.toml``. The compact floorplan covers 8,858 um2 in ``signoff run signoff/ota.toml`` as ``.ci/run`` ran it on a clean clone of commit 85d1449, with every binding row held after extraction at the three corners and the offset's 40 samples at each. Three recorded attempts and the analysis in ``doc/ota_layout.md`` show the goal out of reach for these arrays (5,388 um2 of arrays and about 1,450 um2 of channels), so it stands as the row ``ota:goals:ota.area_um2`` in ``signoff/pending``, and the goal stays at 6,478 um2.

Third round
-----------

The plan was changed after the filter's first sizing was measured. The passive sizer predicts by equations with allowances for mismatch and layout coupling, the filter gets its benches and mismatch rows, and the OTA's array tracks run over the device rows. A fresh review worked these cases with a nodal model of the filter's real ladder, which came within 0.0025 dB of the ngspice runs with one fitted gm per corner. Findings 21 and 22, on the constant-gm reference, came from hand decks on the kit before its design work and are recorded with this round.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 16
     - The equations took gm1 from the OTA sizer's prediction, which the OTA's agreement lets stray by 15 %. In the 12 dB mode at ss_hot the shelf moves about 0.02 dB per uS of gm1, so such an error moves it by -0.13 dB to +0.08 dB. An agreement held at 0.05 dB is also wider than the margins being ranked (0.005 dB to 0.041 dB).
     - serious for the filter
     - The equations read the OTA's small-signal model (gm1, output conductance, output and input capacitance, non-dominant pole) from its operating point at each corner, so ngspice's device figures are in it. ``howsize agree-filter`` holds the equations to ngspice within 0.01 dB, and the largest model error over the confirmed candidates is a third allowance.
     - Not built yet, and ``howsize:sizer:passives:equations`` in ``signoff/pending`` carries it. The sizer built now runs every candidate as an ngspice AC analysis of its netlist with ``netlist/ota.spice`` at the three corners (``evaluate`` in ``howsize/filter/search.py``), so the OTA's simulated gm1 is in every gain. Only the derivation log's loop-gain column and the refusal line read gm1 from the OTA's predictions. ``howsize agree-filter`` holds the gains at 0.05 dB, not 0.01 dB (``test_within_limit_passes`` and ``test_past_limit_misses`` in ``tests/test_filter_agreement.py``). Its predictions are themselves AC runs, so it checks the netlist rather than a model. Candidates are ranked by their worst error in steps of 0.01 dB, and there is no allowance table yet.
   * - 17
     - With an ideal amplifier the flat shelf at ff_cold reads 0.3765 dB, outside its window, and the real OTA's finite gain brings it to 0.2946 dB. About 6 % more gm1 at ff_cold puts it past 0.3 dB, while the 12 dB shelf at ss_hot needs at least 28.9 uS. A one-sided loop-gain floor in the OTA's design inputs, raised by hand after a miss, makes the flat shelf worse.
     - serious for the filter
     - The filter asks the OTA for a band of gm1 at each corner, which the passive sizer prints for the chosen filter and the OTA's design inputs hold by hand. The filter's agreement check fails when the OTA's simulated gm1 leaves the band. The error table gains the flat mode's loop-gain term, and f_p and the read-out frequencies stand only in the filter's sizes.
     - Not built yet, and ``howsize:sizer:passives:equations`` carries the gm1 band. What is built now is a one-sided floor. ``[filter]`` in ``specs/ota.toml`` asks for a loop gain of 3.5 at 50 kHz with C2 = 3 pF, and ``test_gm1_from_load_and_filter`` in ``tests/test_ota_spec.py`` holds the OTA's gm1 to the larger of that need and the follower's. The passive sizer's refusal names the loop gain that a low shelf would need and says that a higher loop gain does not lower a high one (``test_a_low_shelf_names_the_loop_gain_and_c2_it_would_need`` and ``test_a_high_shelf_is_not_mended_by_loop_gain`` in ``tests/test_filter_rank.py``). The committed filter's flat shelf at ff_cold is 0.2946 dB, predicted and simulated, 0.005 dB inside its window (``design/shelf_filter/agreement.md``, from ``howsize agree-filter`` on commit b73d31a). f_p, f_low and f_high stand in ``design/shelf_filter/sizes.toml`` (``test_sizes_hold_the_frequencies_and_every_prediction`` in ``tests/test_filter_size.py``), while the OTA's floor keeps its own 50 kHz and 3 pF.
   * - 18
     - The CI time table did not match a measured run. Tables took 367 s, unit tests 609 s, filter sizing 267 s and the OTA's sign-off 168 s on a loaded 8-core machine, 1647 s in all, against a planned 22 minutes before the filter's and the reference's sign-offs exist. Scaled to 2 cores the sum passes 60 minutes, and the sizer also confirmed candidates at the crossings inside ``make``.
     - serious, budget
     - The time table is rebuilt from a measured 2-core run. Candidates are confirmed at the three corners inside ``make``, the filter's crossings move to the crossing study, and the largest steps are cut by count before the filter's sign-off is added.
     - Only part of this is built. ``.ci/run`` prints every step's time and the total, also after a failure, so a run of it under ``taskset -c 0,1`` on a clean clone gives the 2-core figures, but no such run is recorded in the project. The passive sizer runs its candidates at the three corners of ``signoff/shelf_filter.limits.toml`` and at no crossing (``evaluate`` in ``howsize/filter/search.py``), and the filter's crossings wait in the crossing study (``howsize:study:crossings``). The unit tests and the filter sizing are not cut by count yet, and no row of ``signoff/pending`` carries that cut.
   * - 19
     - The mismatch rows only printed a band, and the locked shelf rows are stretch rows, so nothing was judged. The landed filter's flat shelf at ff_cold reaches 0.3046 dB at the mean plus 3 sigma and would pass, and so would a unit sigma off by a factor of 2. Only tt and ff_cold were chosen in advance, while the landed passband binds at ss_hot.
     - serious for the filter
     - The project's own rows run 40 fixed-seed samples at all three corners with the windows as limits, so every sample must hold, and a miss stands in ``signoff/pending`` with its figure. ``howsize agree-filter`` holds each gain's predicted 3 sigma to that of the samples within 35 %, where the standard error of sigma from 40 samples is about 11 %.
     - Not built yet. The mismatch rows belong to ``signoff run signoff/shelf_filter.toml``, whose rows stand in ``signoff/pending`` as ``shelf_filter:spec:*``. The passive sizer predicts no 3 sigma yet and ``howsize agree-filter`` compares no samples, which ``howsize:sizer:passives:equations`` carries. The Pelgrom fit of ``howsize tables`` covers the MOS devices only, not ``rppd`` or ``cap_cmim``.
   * - 20
     - The plan said that 4 fF beside C1a moves the flat shelf by about 0.1 dB, where it moves it by 0.0063 dB (0.0065 dB by hand). With the wrong figure the best candidate's 0.031 dB left after mismatch allows 1.2 fF, which no route of INN through a common-centroid array keeps, and with the true one about 19 fF. Coupling from INN to VOUT acts on C2 with the opposite sign, so one fF figure per pair does not describe it, and the error table's rows for C2 of 1.5 pF to 3 pF and R2 of 21 MOhm were stale.
     - serious for the layout
     - The measured figure replaces the old one. The sizer turns the coupling allowance into dB per mode with its equations and prints how many fF from INN to VIN and from INN to VOUT the chosen filter's margin absorbs, and the filter's extraction is held to those sums. The error table gives the first sized filter's figures.
     - Not built yet. The coupling line belongs to the passive sizer by equations (``howsize:sizer:passives:equations``), and the extracted INN couplings wait for the filter's layout and sign-off (``howsize:layout:shelf_filter``, ``shelf_filter:spec:*``). The derivation log already gives the first sized filter's own figures, with C2 = 5.92 pF, R1/R2 = 82/164 units, 1.34 pF and 0.67 pF of string capacitance and a first-order shift of +0.17 dB in the flat mode (``design/shelf_filter/derivation.md``, from ``howsize size specs/shelf_filter.toml`` on commit b73d31a).
   * - 21
     - The plan mixed ``rsil`` with ``rppd`` to flatten the reference's temperature slope, taking the coefficient of ``rppd`` as negative. On this kit it is positive (+128 ppm/K from -40 C to 27 C and +193 ppm/K from 27 C to 125 C on a 0.5 um by 20 um unit, with only the contact term at -950 ppm/K). Half ``rsil`` keeps the gated corners at 4.50 uA to 4.61 uA, but the crossing of mos_ss with res_bcs, hot, reaches 6.37 uA against 5.85 uA.
     - serious, binding row
     - The resistor is ``rsil`` alone. The current then spans 3.88 uA to 5.50 uA at the gated corners and 3.82 uA to 5.60 uA with the crossings, and the upper limit binds with 4.3 % to spare.
     - Not built yet. The ``current`` row at the three corners in ``signoff run signoff/cgm_reference.toml`` stands as ``cgm_reference:spec:*``, the reference's sizer as ``howsize:sizer:cgm_reference`` and its crossings as ``howsize:study:crossings``.
   * - 22
     - The locked start-up bench ramps the supply from 0 V in 10 us, and the cascoded loop starts in it even with its start-up branch removed (in 7 us to 21 us), so the row passes on a reference that can stay off. Held at zero with the supply on, the ff_cold loop without the branch still carries 0.4 nA after 160 us.
     - serious, binding row
     - A project row holds the loop at zero with the supply on and then releases it, and the planted fault ``startup_branch_removed`` must fail that row. The benches set the held state with ``.ic`` and no ``uic``, because with ``uic`` the kit's PSP devices do not start from their ``.ic`` values, and read the current as an average or with Gear integration, because the trapezoidal method rings it by 15 %.
     - Not built yet. The held-state row belongs to ``signoff run signoff/cgm_reference.toml`` and stands under ``cgm_reference:spec:*``. The fault ``startup_branch_removed`` stands as ``cgm_reference:faults:startup_branch_removed``, and ``tests/faults/`` holds no such patch yet.

Further cases
-------------

Seven more cases came up while the OTA was built. A case whose part is not built yet is carried by a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 16 14

   * - Case
     - Status
     - Rule that covers it
     - Pending row
     - Part
   * - A reference that never starts could pass the start-up row. The row divided the current 100 us after the ramp by a settled current read at the end of the same transient, so a dead loop gave leakage over leakage, a ratio near 1.
     - not built yet
     - The settled current is the conducting DC solution at the same corner, and it must lie within 3.15 uA to 5.85 uA. The transient starts at VDD = 0 with every node discharged.
     - ``cgm_reference:spec:*``
     - the reference
   * - The filter could be released with its shelf gains wrong. Every filter row is a stretch row, and the plan's pending list held binding rows only.
     - fixed for the OTA; not built yet for the filter
     - Every missed stretch limit stands in ``signoff/pending`` as a ``howsize:stretch:`` row under the same release rule, and CI fails on a stretch limit that is missed and not listed. ``howsize stretch ota`` runs in CI after the sign-off run (``tests/test_stretch.py``), and ``howsize datasheet`` fails on a stretch row missed on the schematic and not listed (``tests/test_exits.py``).
     - ``howsize:stretch:shelf_filter:*``
     - the filter
   * - The fallback gain boosting on M8 and M9 sat on the side that limits the gain least, if the PMOS folding side held about three quarters of the output conductance.
     - fixed
     - The sizer reports each output branch's conductance at ss_hot, with the cascodes' own gain, and the fallback boosts the larger branch first.
     - none
     - ``design/ota/derivation.md`` reports both branches at ss_hot. ``test_boost_picks_the_branch_with_the_larger_conductance`` in ``tests/test_size.py`` holds the order in both directions, and ``test_out_of_reach_gain_names_the_larger_branch`` names the branch when 90 dB is asked for.
   * - The sizer predicted 65.0 dB of DC gain at ss_hot where the loop bench measured 63.65 dB, so its 64 dB target stood on a figure 1.4 dB too high. The PMOS drain junction of M7 conducts about 4.9 nS at 125 C, a quarter of the channel conductance on OUT, and the tables' single 2 um finger put the narrow and wide fingers' thresholds off by up to 10 mV.
     - fixed
     - Each prediction runs one ngspice operating point of the devices alone, which scales every device's table values to its drawn fingers and adds the junction conductances. The agreement check judges the DC gain at 0.5 dB. Sized again under this rule, the OTA moved to half the branch current and predicts 64.48 dB at ss_hot against 64.52 dB in ngspice.
     - none
     - ``design/ota/agreement.md`` (``make size`` on commit a02a0d2), ``tests/test_small_signal.py`` and the DC-gain cases in ``tests/test_agree.py``
   * - With the smaller PMOS cascodes the Metal4 column of FOLD2 fell inside OUT's shielded run and shorted FOLD2 to the grounded Metal4 plane, which LVS caught.
     - fixed
     - The channel router places every other net's track on the side of the guarded run from which its column comes, so no column crosses the shield planes.
     - none
     - ``tests/test_layout_channels.py`` and ``lvs`` in the sign-off run
   * - The cmrr bench's feedback resistor passed the common-mode drive to OUT, reading 90.8 dB at tt against a follower's 101.2 dB.
     - fixed
     - The source drives INN in series, and ``howsize cmrr-check`` holds both methods within 1 dB.
     - none
     - ``tests/test_cmrr_check.py``
   * - VCM takes the open capacitors' signal current through the clamps and feeds INP, so a resistive divider on VCM moves the flat and 6 dB shelves.
     - documented
     - The README's filter section asks for a low-impedance VCM, such as a buffer.
     - none
     - the filter

The spot check ``design/ota/checks/output_branch_gds.spice`` gives the split of the output conductance at ss_hot with the sized central cells and stand-ins for M11, M7 and M9 (M11 at 8 um by 8 um, both cascodes at 8 um by 2 um, each at 2.25 uA with the output at 0.6 V). The figures below come from ``python3 design/ota/checks/run.py`` with the sizes of commit 8942fa3.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Figure at ss_hot
     - Value
   * - gds2 + gds5
     - 2.21 uS
   * - gds11
     - 0.63 uS
   * - folding side's share, with equal cascode gains
     - 0.78
   * - most that perfect boosting of M8 and M9 adds, with equal cascode gains
     - 2.17 dB
   * - cascode gain (gm + gmb) / gds of the stand-in M7
     - 119
   * - cascode gain (gm + gmb) / gds of the stand-in M9
     - 25
   * - folding side's share, with the stand-in cascodes
     - 0.43

The stand-in PMOS cascode has almost five times the gain of the NMOS one, so with it the folding side holds less than half of the output conductance. The fallback therefore follows the sizer's branch report rather than a fixed order. With the sizer's own devices the mirror branch holds 62 % of the output conductance at ss_hot (``design/ota/derivation.md``, from ``howsize size specs/ota.toml``), so a gain boost would start on M9 with M8. The gain target is met without one.

The agreement check puts every predicted ID and gm within 0.1 % of ngspice at the three corners, and the DC gain within 0.11 dB (``design/ota/agreement.md``, from ``make size`` on commit a02a0d2).

Sign-off after extraction
-------------------------

The sign-off run covered DRC, LVS, extraction with wire resistance and every binding row at the three corners on the extracted netlist, and caught its five faults. ``doc/datasheets/ota.md`` (``make datasheet`` after that run) gives the schematic and extracted figures side by side. The tail fault (``tail_mirror_halved``, M3 at half its units) still crosses the limit after extraction. Its unity-gain frequency falls to 0.653 MHz at ss_hot against 0.8 MHz, so ``spec:unity_gain_frequency`` catches it. The table fault (``nmos_table_for_pmos``) is caught by the agreement check on predictions made again from the tables (``make predicted-agreement``). A new sizing under that fault misses its own gain target and writes nothing, so the check holds the committed sizes' devices, predicted again, to ngspice.

The two inputs couple 32.2 fF and 31.5 fF to the tail in the extracted netlist of the sign-off run. The gate tracks of the input pair trade places from row to row, and the tail's track runs between the inputs' tracks in the channel under the pair. ``test_gates_run_beside_the_tail_for_equal_lengths`` in ``tests/test_routes.py`` and ``test_inputs_run_beside_the_tail_for_equal_lengths`` in ``tests/test_layout_ota.py`` hold the two lengths equal.
