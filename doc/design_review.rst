Design review table
===================

This is the one review table of eisen-loom. Each review has a short table: the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. A case with no test
or run yet says open, and with which part it lands. Each figure names the run that made it.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Operating points cannot load a code through the retiming flip-flops: a held transmission-gate
       flip-flop lands on a metastable point and every segment splits half and half.
     - high
     - txdac8 is drawn as txdac8_core with its switch gates as ports, txdac8_dig and the whole.
       Static figures come from the core with its gates at the rails.
     - In part. The flip-flops live in txdac8_dig alone, and bench dig loads all 32 of its codes
       through them in a transient, never at an operating point: code_errors 0 at the five corners
       (``signoff run signoff/txdac8.toml -v``, commit cce0f4d, 2026-12-22). The core with its gates
       at the rails, bench dc and the split comparison are open and land with txdac8_core.
   * - R2
     - The unit source was sized exactly at its 1.0 % rows, which fail on one seed set in two to
       four.
     - high
     - The Pelgrom sizing targets 0.7 % from the measured fixture, and the bench biases from a
       replica of 16 units.
     - Row iu_sigma read 0.682 % over 40 samples against the 0.85 % asked
       (``signoff run signoff/prims.toml``, commit 2178aca, 2026-12-21). 300 samples read 0.635 %,
       at most 0.8 of the row (``signoff sim signoff/prims.toml isrc_dc --corner tt --samples 300``,
       commit 033a0f7, 2026-12-21). The sizing predicts 0.682 % (``make sizing-check``, commit
       2178aca).
   * - R3
     - The gain-trim string gave 6.25 % steps and turned the DAC off at code 0.
     - high
     - A base of 234 units under a 32-tap string, R_set of 250 units.
     - The string's half holds. string32_base234, 234 units under 32 taps of the same drawn
       res_high_po unit with its heads, read v(t0)/v(t16) = 0.9360 and v(t31)/v(t16) = 1.0600 at
       all five corners, a largest step of 0.400 % of v(t16) and a least step of 1.000 of the mean
       step, on the extracted cell (rows gtrim_gain_0, gtrim_gain_31, gtrim_step_max and
       gtrim_string_step, ``signoff run signoff/prims.toml -v``, commit 4edbe2b, 2026-12-22).
       t16 stands 250 units up, where R_set's voltage sits. Over 40 mismatch samples at tt
       v(t0)/v(t16) ran from 0.93457 to 0.93746 and the largest step from 0.420 to 0.454 %
       (``signoff sim signoff/prims.toml gtrim_dc --corner tt --samples 40``, commit 11d3091).
       Open for the rest: the op-amp, R_set, the master current at codes 0, 16 and 31 and the
       supply at code 31 land with txdac8_bias.
   * - R4
     - The settling meter's reference used the wrong LSB.
     - medium
     - 6.23 ns for a full-scale step into 1 ns, 0.69 ns for 1 LSB.
     - Open. Lands with the settle bench and its ideal 50 ohm and 20 pF check.
   * - R5
     - ``make bench CORNER=ff`` failed, since there is no corner ff.
     - medium
     - The Makefile expands ss and ff to both temperatures and refuses any other word in one line.
     - tests/make_corners.rs runs ``make corners`` for ff, ss, tt, ss_hot, and for xx, ff_warm, sf,
       an empty word and two words.
   * - R6
     - The 16 x 16 array fails the kit's latch-up tap rule LU.2.
     - high
     - A contacted p+ tap on vss in every unit, the outer ring kept.
     - array16x16 passes both DRC decks with no LU.2 error, and array4x4 too
       (``signoff run signoff/prims.toml``, commit 743ce14, 2026-12-21). A scratch copy of the
       array16x16 GDS with the 324 taps of its units and dummies taken out, the ring kept, gave 630
       LU.2 errors in Magic's DRC (``signoff run --only drc``, same commit and day), so the rule is
       live and the outer ring alone does not reach the centre. Fault guard_ring_missing, which
       leaves the ring out, still fails ``make rules`` with "guard ring" while DRC and LVS stay
       clean (signoff/prims.toml, every run, and a scratch run of DRC and LVS on the faulted
       build).
   * - R7
     - A one-sided calibration loses to the brute-force sweep.
     - medium
     - The search chooses any (p, n) with p + n at most 63.
     - Open. Lands with the calibration search.
   * - R8
     - Wildcard pending rows would hide a regression of a met row.
     - high
     - ``NAME:*`` rows go in the commit where NAME first has a layout.
     - prims:* went in commit 033a0f7, and array4x4 and array16x16 landed with no pending row of
       their own. Fault isrc_short_m1 fails the met row iu_sigma at 3.60 % on every run
       (``signoff run signoff/prims.toml``, commit 743ce14). On a clone of commit 743ce14, a scratch
       patch of the tiler that makes the spare place a second unit of the segment above it (u4 of
       array4x4, in layout and netlist alike, so LVS still matches) made ``signoff run
       signoff/prims.toml`` end in SIGNOFF FAIL, exit 1, on array_deviation at 87.5 %
       (2026-12-21).
   * - R9
     - CI time was several times the 60 minutes.
     - high
     - One load per dc run, short transients, faults that rerun only their row, stage times printed.
     - Measured per stage. A clean clone of commit c7fca18 ran ``bash .ci/run`` with an empty HOME
       in 24 s on 8 cores (cargo test 12 s, signoff run 10 s with its fault) and in 66 s under
       ``taskset -c 0,1`` (cargo test 41 s, signoff run 23 s), 2026-12-21. With the ring, pair and
       mirror, commit fec970a ran in 30 s on 8 cores (cargo test 15 s, signoff run 14 s) and in
       77 s under ``taskset -c 0,1`` (cargo test 42 s, signoff run 33 s), 2026-12-21. With the
       two arrays, their bench and the guard-ring rule, commit a79c0b1 ran in 52 s on 8 cores
       (cargo test and the rule's tests 19 s, make rules 0 s, signoff run 31 s) and commit
       cbe2697 in 117 s under ``taskset -c 0,1`` (49 s, 1 s, 65 s), 2026-12-21. With the tests
       of the guides and the crossings summary, commit f6eae93 ran in 60 s on 8 cores (cargo test
       22 s, signoff run 35 s) and in 142 s under ``taskset -c 0,1`` (61 s, 78 s), both in
       ``env -i PATH=/usr/bin:/bin`` with an empty HOME, 2026-12-22. With the strings, the MiM
       capacitors, their benches and the tap-short fault, commit 20c0776 ran in 66 s on 8 cores
       (cargo test 25 s, signoff run 37 s) and in 150 s under ``taskset -c 0,1`` (59 s, 88 s),
       the same way, 2026-12-22. With txdac8_dig, its bench dig at the five corners and its
       fault, commit 6212d2b ran in 610 s on 8 cores (cargo test 49 s, prims 56 s, txdac8 503 s)
       and in 1,579 s under ``taskset -c 0,1`` (cargo test 96 s, prims 152 s, txdac8 1,327 s), the
       same way, 2026-12-22. The cost of bench dig is in the guide txdac8_dig, the digital front
       end; that of the other txdac8 benches lands with them.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - Reversed or swapped binary bits between txdac8_dig and txdac8_core pass every binding row,
       since the plan never said which sw index carries which weight.
     - high
     - doc/txdac8-interface.md holds the one table, which both cells and every bench take. The
       split comparison holds 0x01, 0x02, 0x04, 0x08 and 0x10 to 0xF0.
     - In part. The table is one table in the compiler (src/dac/interface.rs): txdac8_dig's
       netlist and layout, bench dig's stimulus, loads and expected patterns all take it, and
       tests/dig.rs checks it against the guide for ten codes. The fault dig_swap_sw0_sw1 swaps
       the drivers of sw0 and sw1 in both views, passes LVS and fails codes with 16 wrong codes at each of the
       five corners (.ci/run on a clean clone of commit 7bf19ed, 2026-12-22).
       txdac8_core and the split comparison are open; the case stays in the reasons of
       txdac8:spec:inl and txdac8:spec:dnl in signoff/pending.

Review after the first landing
------------------------------

Found by a probe that tried the commands as a new user would, by abutting the unit cell, and by a
random draw of mutations (a score, seed 4471).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - ``prim mos --w 3000000 --l 0.5``, ``--w 1e9``, ``--nf 4294967295`` and ``prim isrc --l2 1e9``
       abort on a failed 5 GB allocation, exit 134.
     - high
     - Every size is bounded before drawing: a finger 0.42 to 100 um wide and 0.15 to 100 um long
       (the kit's bins), 1 to 100 fingers, a cascode of 0.33 to 100 um.
     - tests/cli.rs ``sizes_out_of_range`` (each case and one just past each bound) and
       ``sizes_at_the_limits_are_drawn``.
   * - L2
     - An ``--out`` folder where NAME.gds or NAME.lef is a folder leaves NAME.spice and temporary
       files behind.
     - medium
     - The writer checks every target before it makes a file, and removes what it wrote if a
       write or rename fails.
     - tests/cli.rs ``a_view_in_the_way_leaves_no_file``, with each of the three views in the way.
   * - L3
     - ``prim mos --w 0.42 --l 0.33 --nf 1`` and ``--w 0.42 --l 0.15 --nf 3`` exit 0, and the
       KLayout deck finds m1.6, met1 under 0.083 um2, on one-mcon pads.
     - high
     - met1 of a column or pad grows until it meets 0.083 um2, and a gate pad shorter than a
       contact widens to 0.33 um, so ``--l 0.15 --nf 1`` is drawn too.
     - tests/geom_views.rs ``met1_and_li_meet_their_least_area_at_every_size`` over 192 transistors
       and 9 unit cells. The smallest accepted device, mos_min (W 0.42, L 0.15, one finger), is a
       cell of signoff/prims.toml, clean in both DRC decks and in LVS (commit 2178aca).
   * - L4
     - ``sizing compare --tol nan`` passes any measurement. A missing required argument, ``--w -1``,
       ``--replica 0``, ``--tol=-1`` and ``--l2 0.2`` give errors that do not name the argument.
       ``sizing unit --kit nokit`` calls ``--kit`` unknown. A report with ``spec.iu_sigma`` twice
       takes the last value. Fixture rows with ``w_um=1e300`` are accepted. The vss label of
       isrc_cas sits off the 5 nm grid.
     - medium
     - The tolerance must be a fraction above 0 and at most 1, the replica 1 to 1024 units. Library
       errors name no flag, and the command line adds it. Every command takes ``--kit`` and
       ``--dev``. The report is read as JSON in which a repeated key is an error. Each fixture
       column has a range. Labels sit on the grid point at or below the pin's centre.
     - tests/cli.rs ``compare_arguments``, ``missing_values_and_arguments``,
       ``unknown_kit_or_device``, ``garbled_or_missing_fixture_and_unreachable_target``,
       tests/sizing.rs ``missing_or_garbled_sigma_sources_fail`` (the key twice in both orders) and
       ``garbled_or_missing_fixtures_fail``, tests/geom_views.rs
       ``labels_stay_on_the_grid_and_on_their_pins``.
   * - L5
     - Two isrc_cas side by side give a Magic diff/tap.3 error along the shared edge: diffusion and
       the next tap 0.25 um apart.
     - high
     - Diffusion and tap stand 0.155 um inside the cell's side edges, half the drawn tap spacing.
     - Cell isrc_cas_2x2 in signoff/prims.toml, clean in DRC and LVS (commit 2178aca). Drawn with
       the old 0.125 um inset it gave 2 KLayout difftap.3 and 34 Magic diff/tap.3 errors (scratch
       configuration, 2026-12-21). tests/geom_views.rs
       ``abutted_copies_keep_tap_and_poly_spacing_across_every_edge``.
   * - L6
     - The netlister writes ``m=`` on every X line, where ngspice can drop it on a subcircuit.
     - medium
     - An instance of a project subcircuit has no multiplier field at all. Kit transistors keep
       ``m=``, which LVS multiplies.
     - tests/geom_views.rs ``kit_devices_keep_m_and_instances_never_have_it`` and the netlist of
       isrc_cas_2x2 against its fixture.
   * - L7
     - The crossing corners of isrc_cas had no file, no target and no record.
     - medium
     - signoff/crossings.toml, the wrapper signoff/prims-crossings.toml, ``make crossings`` and the
       bench isrc_margin for the cascode's margin.
     - doc/crossings.md: no crossing misses a row. The least Rout is 50.10 Mohm at x_fs_hot, and
       M2 keeps 44.8 mV above Vdsat at x_sf_hot (``make crossings``, commit 2178aca,
       2026-12-21).
   * - L8
     - Mutation survivor: dropping the first mcon of each contact column passed every check.
     - medium
     - A test counts the licons and mcons of each column and their extents by hand.
     - tests/geom_views.rs ``contact_columns_hold_every_mcon_that_fits``. The mutant, patched into
       src/prim/mos.rs and taken out again, fails it (2026-12-21).
   * - L9
     - Mutation survivor: a 10 nm wider W in ``prim mos`` was caught only because the fault patch
       no longer applied.
     - medium
     - The command's netlist is compared with a fixture, and the drawn diffusion with the width
       asked for.
     - tests/cli.rs ``mos_netlist_and_width_as_asked``.
   * - L10
     - The files did not follow the team's style, and the review table was not in doc/.
     - low
     - Titles only at the top of each file, bare-label comments, whole-word names, user guides
       that address the reader, docs/ moved to doc/.
     - The before-stop hook's style pointers, read on the final change.

Guard ring, matched pair and ratioed mirror
-------------------------------------------

The cases below were found while the ring, pair and mirror primitives were drawn and signed off.
Scratch runs are ``signoff run`` on a scratch configuration with ``--only drc,lvs,lef``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - In a two-row cc pair, a column of the upper row and one of the lower row at the same x ran
       their met1 stubs to a shared channel track each, past each other, and shorted da to db.
     - high
     - Each row has its own channel tracks, and the two tracks of a net are joined by met1 at a
       side of the rows.
     - LVS of pair: 3 devices and 6 ports match (``signoff run signoff/prims.toml -v``, commit
       5fe7aae, 2026-12-21). Before the fix the scratch run said "the ports da and db are
       shorted".
   * - M2
     - A dummy's gate pad tied to the column on the side of the next unit came 0.025 um from that
       unit's gate pad (m1.2, 7 Magic and 1 KLayout errors on a 1:4 mirror).
     - medium
     - The tie takes the column beside the pad whose riser and jog keep 0.14 um from every pad of
       another net.
     - DRC of mirror_1to4 and pair: no violation (same run).
   * - M3
     - The stub ends of the two rows' deepest channel tracks at one x stood 0.08 um apart (m1.2, 8
       KLayout and 32 Magic errors on a 2:8 cc mirror).
     - medium
     - The two sets of tracks are drawn a via landing plus 0.14 um apart.
     - DRC of pair (two rows) and of a 2:8 cc mirror in a scratch run: no violation (2026-12-21).
   * - M4
     - A matched row without a ring, tapped only at its ends, fails latch-up: 18 LU.2 errors on a
       2:8 cc mirror 140 um long and 5 LU.3 errors on an abab pair 41 um long.
     - high
     - A row whose diffusion runs beyond twice 14.5 um is refused with the message that it needs a
       ring.
     - tests/matched.rs ``a_long_row_without_a_ring_is_refused``.
   * - M5
     - signoff refuses a cell whose schematic holds no device ("the schematic holds no device"), so
       a bare ring cannot be signed off.
     - low
     - The ring cell is a ring around a two-finger pfet_01v8 (``prim mos --ring n``), which checks
       the ring in DRC, LVS, extraction and LEF. Rings are drawn only around a cell's content.
     - Cell ring in signoff/prims.toml: clean in DRC, 1 device and 4 ports match (commit
       5fe7aae).
   * - M6
     - pfet_01v8 needs Vsg of 1.08 to 1.22 V at 5 uA and tt (sizing/pfet_01v8_offset.tsv), and the
       pair's common source sits 1.24 V above its gates at ss_cold. A pfet_01v8 input pair
       therefore cannot take the gain trim's tap at 0.55 V with a 1.62 V supply.
     - high
     - None in this part, since the pair primitive takes any device. The op-amp of the bias block
       must choose its input device and tap voltage with this in view.
     - Open. Lands with the bias and gain trim block.
   * - M7
     - The sizing predicts 0.994 mV of offset sigma for the pair, and the 40 samples of row
       pair_offset read 1.282 mV, 29 % more, beyond the 20 % asked.
     - low
     - None. 300 samples of the same bench read 1.066 mV, 7 % over the prediction, so the 40
       samples sit 1.8 standard errors high (11 % standard error of a 40-sample sigma; this row read 2.4
       until the review of 9a340fc, case V12). The case stays listed.
     - ``miss:sizing:pair_offset`` in signoff/pending. ``make sizing-check`` reports it, and fails
       once it passes while still listed.
   * - M8
     - The extracted mirror's ratio error at tt is 0.262 %, of which channel-length modulation by
       hand gives 0.177 %. The rest, 0.083 %, stays with out held at in, and the schematic shows
       none.
     - low
     - None needed against the 1 % row. The remainder is the wiring's resistance: extracted with
       parasitics "c", the same bench with out held at in reads 0.000 %.
     - tests/matched.rs ``clm_error_against_a_schematic_run`` (hand 0.177 % against 0.181 % on the
       schematic). The runs with out held at in, on "rc" and on "c", were a scratch bench and
       configuration (2026-12-21).
   * - M9
     - ``prim mos`` drew strips of any length with one tap at the left, so the sizes at its bounds
       (L 100 um, or 100 fingers) failed LU.2, and they had never been through DRC.
     - medium
     - A strip longer than its tap reaches (14.5 um) is refused with the message that it needs a
       ring, and ``--ring`` draws every size.
     - tests/cli.rs ``sizes_at_the_limits_are_drawn`` (14 fingers at L 0.8 um refused, 13 drawn,
       the bounds drawn with a ring). The bounds with a ring (W 0.42 or 100 um, L 0.15 or 100 um,
       1 or 100 fingers, and a W 100 x L 100 um pfet_01v8 in an n ring) and the 13-finger strip
       without one are clean in DRC and LVS in a scratch run (2026-12-21).


Review of the tiler
-------------------

Found while the unary arrays were drawn, benched and checked by the library's own rule.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - vss left the array only through the guard ring's 0.29 um met1, to pins at the two top
       corners. array4x4 read a deviation of 0.05 to 0.07 %, the units on the left carrying the
       most. For the 1.02 mA of array16x16 the
       same path is about 550 squares of met1 end to end, some 69 ohm, so tens of millivolts
       (an estimate from the sheet resistance, not simulated).
     - high
     - A 2.8 um met1 vss bus above the array and one below it, a met2 strap over every column's
       vss bars from one to the other, the ring joined to both bus ends, and the vss pin on the
       middle strap.
     - Row array_deviation, 0.0207 % at worst (commit 743ce14). Extracted with "c", the bench
       reads 1.2e-10 %, so the rest is wiring resistance. array16x16 at every corner: at most
       0.092 % for a segment (``signoff sim signoff/prims-crossings.toml array16_dc``, commit
       743ce14, 2026-12-21). The first drawing's figures were scratch runs at tt, ss_cold and
       ff_hot.
   * - T2
     - A 4 um vss bus is wide metal, and Magic and the KLayout deck want 0.28 um from it to other
       met1 (met1.3b, m1.3ab): 9 and 344 errors in array4x4.
     - medium
     - The buses are 2.8 um, under the 3 um where the wider spacing starts.
     - Both decks clean on array4x4 and array16x16 (commit 743ce14).
   * - T3
     - The ring's psdm ended 0.03 um from the psdm of the taps in the array's left column, under
       the 0.38 um of psdm.1: 6 errors in array4x4.
     - medium
     - The ring primitive bridges a gap under the implant spacing to the same implant inside it.
       The mirror, the pair and the ring cell had no such gap and are drawn as before.
     - Both decks clean on array4x4, array16x16 and seven scratch arrays of other sizes and
       orders (2 x 8, 8 x 2, 4 x 8, 16 x 2, 8 x 16, 2 x 16, 16 x 4), 2026-12-21.
   * - T4
     - The rule's pass line said "guard ring closed on vss", so the words that the fault
       guard_ring_missing must print were printed without the fault too, and signoff refused the
       fault.
     - medium
     - A pass prints "closed p+ tap ring on vss". Only a failure prints "guard ring".
     - rules/test_guard_ring.py checks on every passing case that the output holds no "guard
       ring". The fault is caught on every run of signoff/prims.toml.

Review of landed main 9a340fc
-----------------------------

Found by a reader who tried the README and the guides in a fresh shell
(``env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) bash``), by 214 bad-input runs, by a
random draw of accepted cells (seed 5521) and by a random draw of mutations of the guard-ring rule
(a score, seed 7193). The V cases after V8 came up while V1 to V8 were mended.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - In a plain shell ``make all`` and ``make check`` stopped with ``cargo: command not found``,
       every compiler line of the guides exited 127, and ``signoff run signoff/prims.toml -v``
       ended in SIGNOFF FAIL, since its fault builds call cargo.
     - high
     - The Makefile exports ``RUSTUP_HOME`` (/root/.rustup), ``CARGO_HOME`` (.cargo-home in the
       project) and ``PDK_ROOT`` (/opt/pdk) where they are unset and puts /root/.cargo/bin and
       /usr/local/bin on its PATH. ``make setup`` names a missing tool and installs Debian's cargo
       where there is none. The guides call the compiler as target/release/eisen-loom.
     - tests/docs.rs runs every compiler line of README.md and doc/ in a scratch folder and
       checks that every ``make`` line names a target and every ``signoff`` line a configuration,
       bench and corner that exist. ``bash .ci/run`` on a clean clone in
       ``env -i PATH=/usr/bin:/bin`` with an empty HOME: SIGNOFF PASS, both faults caught, 50 s
       (commit 1638928, 2026-12-22).
   * - V2
     - ``prim isrc --dev pfet_01v8`` exited 0 with pfet_01v8 devices, their bulk on vss and no
       n-well. Magic gave diff/tap.11, diff/tap.10, nwell.4 and poly.5, and LVS shorted out to vss.
     - high
     - Refused, with ``--tile`` too. isrc_cas is an nfet_01v8 source: its p+ tap, its bulk on vss
       and its sizing fixture are those of nfet_01v8. ``array unary``, ``array study`` and
       ``sizing unit`` refuse it the same way.
     - tests/cli.rs, the_unit_source_is_nfet_only.
   * - V3
     - Six pending rows said that working things do not run (the netlister, ``make drc lvs pex``,
       ``make bench``, ``make mc``, the bench corners, the views). A sizing comparison that is a
       listed miss printed ``error:`` and then exited 0.
     - medium
     - brief:netlister is dropped as met: netgen matches the netlister's output against Magic's
       extraction on nine cells in every run of signoff/prims.toml. The other five rows say what
       runs and what txdac8 still lacks. A listed miss prints ``listed miss
       miss:sizing:pair_offset:`` and its figures, and a report without the figure still fails.
     - ``signoff lock``: LOCK PASS. The CI log of commit 1638928 shows the listed-miss line.
   * - V4
     - Argument messages: ``--nf -1`` said "-1 is not in 0..=4294967295", ``--units 1e9`` and
       ``--w abc`` gave the parser's words without the range, ``--tile -1x2`` and
       ``--ratio -1:4`` gave "unexpected argument '-1'", ``--out`` at a file, at a folder holding
       NAME.gds as a folder or at a folder that takes no file did not name ``--out`` (the last
       named ``.NAME.spice.tmp``), three commands printed their placement before failing on
       ``--out``, ``--sigma-pct 1e9`` drew a cell, ``array unary --dev`` was unknown, and
       ``prim pair --units 51 --pattern row`` said "make one count even".
     - medium
     - Numbers reach the commands as text and are refused with their argument and range. A tile
       or ratio may start with a minus. A failed write is an ``--out`` error on the folder, and a
       command prints only after its views are written. ``--sigma-pct`` takes 0.1 to 5 %. Every
       command takes ``--dev``. An odd pair names abab and an even count of units.
     - tests/cli.rs: numbers_are_refused_with_their_argument_and_range (a case just past each
       limit), sigma_target_at_its_upper_limit_is_drawn, an_unwritable_out_is_named_and_nothing_is_printed,
       the_unit_source_is_nfet_only, an_odd_pair_names_the_patterns_that_work.
   * - V5
     - Three mutants survived: x and y of a breach point swapped on the top and bottom sides of
       rules/guard_ring.py, the arguments of ``side_slabs`` swapped (a missing top side reported
       as a 7 um gap), and width and height swapped in the pitch error of the tiler.
     - medium
     - Tests that place a breach on each of the four sides and name a whole missing side. The
       point of the first survivor comes from ``check_cuts``, so its places, those of
       ``side_centre`` and those of ``locate_gaps`` are all held.
     - rules/test_guard_ring.py, 12 new cases, 37 in all. Each mutant applied to a scratch copy
       failed them (2026-12-22). tests/tiler.rs, a_bad_pitch_is_named_width_first, failed with
       the pitch mutant applied.
   * - V6
     - The mismatch scripts rewrote their fixtures (the date line alone), so ``make`` then rebuilt
       four cells. After ``make drc``, ``make sizing-check`` said "no number for figure
       spec.iu_sigma" and nothing more. ``make crossings`` ended with no summary.
     - low
     - No date line, and a fixture is replaced only when its bytes change. The missing figure
       names ``make signoff``. ``make crossings`` ends with runs, rows met and every miss
       (signoff/crossings-summary.awk).
     - Both scripts rerun at commit d988a92, 2026-12-22: "unchanged, byte for byte". tests/cli.rs
       compare_arguments. tests/crossings_summary.rs. ``make crossings`` at commit 1638928: 48
       runs, 64 rows, 64 met, 0 missed, every figure of the crossings guide repeated.
   * - V7
     - src/prim/mos.rs and src/prim/ring.rs imported each other, the tiler reached into mos.rs for
       contact arrays, ``run`` in src/main.rs was 151 lines and ``unary_array`` 225.
     - low
     - Contact and via arrays live in src/prim/contact.rs, which mos, ring, the matched rows and
       the tiler use. One function per command. The array is drawn by one method per step:
       units, bias rails, output buses, top channel, vss straps, ring and pins.
     - ``cmp`` of the SPICE, GDS and LEF of 22 cells (the nine signed-off ones, the five orders of
       a 4 x 4 array, 8 x 2 and 2 x 8 arrays, and other sizes of mos, pair and mirror) drawn by
       the binary of commit 9a340fc and by that of commit 7131680: all 66 files identical,
       2026-12-22.
   * - V8
     - 41 of 171 comments in six files were bare labels. The tiler and matched-row guides never
       addressed the reader.
     - low
     - Comments restyled. Both guides rewritten for you. The bench and sizing guides moved into
       doc/.
     - Bare labels of two to five words are 352 of 494 comments in src/ and tests/ (71 %), and
       324 of 435 (74 %) without the clap help texts, which ``--help`` prints, 2026-12-22.
   * - V9
     - ``sizing compare --unit mv`` without ``--predicted`` compared the unit's predicted
       percentage with a figure in mV.
     - medium
     - Refused: ``--predicted`` is required with ``--unit mv``.
     - tests/cli.rs, compare_in_millivolts.
   * - V10
     - The mirror's channel-length error divided by zero, or flipped sign, when the drop took the
       whole output current.
     - low
     - An error.
     - tests/matched.rs, a case at the limit and one just short of it.
   * - V11
     - If a rename fails after another view was already renamed, the views that it replaced are
       gone, so "all three or none" does not hold against the old files.
     - low
     - Open. Every check that can fail runs before the first rename, and no test can make a rename
       fail between them.
     - Open: ``miss:views:rename_all_or_none``.
   * - V12
     - Three figures of the guides that the views and runs do not bear out. The pair's dummies
       were "8 fingers of 4 um", and its netlist holds MD with W 16 um in 4 fingers. The pair's 40
       samples were "2.4 standard errors" above the 300, and with the 11 % standard error of a
       40-sample sigma (1 / sqrt(78)) they are 1.8. isrc_cas's 300-sample sigma was "0.8 times
       the row", and 0.635 % is 0.64 of the 1 % row.
     - low
     - The pair and isrc_cas datasheets and case M7 corrected. The 2:8 cc mirror of the
       mirror_1to4 datasheet, which read as a way to a shorter row, now says that its rows are as
       long (five units each at L 12 um).
     - build/pair/pair.spice of commit 7131680 (``XMD s s s b ... W=16 L=2 nf=4``), and the hand
       calculations in the pair datasheet.


Review of the string and MiM primitives
---------------------------------------

Found while the string and the MiM capacitor were drawn, run through signoff and swept over sizes.
The part's issue asks for this record in docs/review.md; the project keeps its one review table
here, with all documents in doc/.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - S6
     - The tap-short fault as first drawn, met1 from tap 15 to tap 16 in the layout alone, caught
       nothing: signoff refused to extract string32 ("the ports t16 and t15 are shorted"), so
       string_step got no value in any run. A short between two ports cannot reach a simulated
       row unless the netlist carries it too.
     - medium
     - The patch shorts the taps in both views: a piece of the met1 is marked as the kit's met1
       resistor, which Magic extracts and the netlist holds as a device of a fraction of an ohm.
     - ``signoff run signoff/prims.toml -v``, commit 4edbe2b, 2026-12-22: gtrim_tap_short caught
       by string_step, 5.2e-5 at ff_cold against at least 0.5.
   * - S2
     - A met4 top plate over all of capm, as the kit's generator draws it, gave 86.6 fF of wiring
       from top to bot on 2 pF (4.3 %): Magic counts met4 over met3 at 0.084 fF/um2 although the
       capm plate lies between them. At cap low that is 1.7648 pF and 91 fF with the top's
       capacitance to the substrate, +5.2 % against the 5 % row (from the extracted capacitances,
       not simulated).
     - medium
     - The top plates are contacted by a met4 bar 1 um wide across each row. It leaves 10 fF.
     - Row mim_c: +0.51 to +0.64 % at the five corners (same run).
   * - S3
     - Small capacitors read high, since the wiring hardly shrinks with the plate: 10 fF read
       +6.60 % at cap low and 20 fF +4.75 %.
     - medium
     - ``prim mim`` takes 50 fF at least, which read +3.02 % at cap low.
     - mim_min (50 fF) in signoff/prims.toml with row mim_min_c: +2.24 to +3.02 % (same run).
       The sweep of 10 fF to 500 fF is in the guide Resistor strings and MiM capacitors.
   * - S4
     - A body of 0.5 um, the least of the kit's generator, failed Magic's P+ poly.1a at both
       widths: with POLYRES over the body alone, Magic takes 0.08 um of it into each head's
       contact region and leaves 0.34 um of resistor against 0.35.
     - low
     - The least body length is 0.51 um.
     - tests/cli.rs refuses 0.505 um. W 0.35 and 0.69 um at L 0.51 um are clean in DRC and LVS in
       a scratch run, with thirteen other sizes of string and capacitor (2026-12-22, commit
       11d3091).
   * - S5
     - The plan bounds the highest tap, code 31, at ss_cold as the high resistor corner. The
       res_high_po body's temperature coefficient is positive (0.514e-3 per K), so the unit is
       highest hot: 2240 ohm at ss_hot against 2117 ohm at ss_cold (W 0.35 um, L 1 um), and
       2378 ohm at the crossing x_ff_hot_rchigh, where ff's narrower poly adds to the high sheet.
     - medium
     - None here. The bias block checks the op-amp's input range at ss_cold with the tap voltage
       of the highest unit over the corners and crossings: for this unit, iref x 265 x 2378 ohm
       at most 0.5 V gives iref at most 0.79 uA.
     - Open. string_dc at the five corners (same run as S6) and at the crossings (``make
       crossings``, commit 4edbe2b, 2026-12-22, in Crossing corners of the primitives). Lands
       with txdac8_bias.

Review of the digital front end
-------------------------------

Found while the logic cells and txdac8_dig were drawn, benched in scratch runs of bench dig on
the extracted netlist (``ngspice`` on signoff's header and netlist, one corner each, 2026-12-22)
and run through signoff.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The first driver, two cross-coupled NAND2 fed by q and an inverter of q, crossed at 1.491 V
       at ss_cold against the least crossing of 1.50 V, and its pairs steered up to 290 ps apart:
       a rising sw waited for one inverter more than a rising swb.
     - high
     - Each NAND2 waits for the other output through two inverters of L 0.4 um before it falls.
       The flip-flop has a second slave, fed from the master's other node, so that q and qb leave
       the edge through the same gates.
     - Rows dig_crossing and dig_skew at the five corners: least crossing 1.597 V at ss_hot,
       largest skew 55.7 ps (``signoff run signoff/txdac8.toml -v``, commit cce0f4d, 2026-12-22).
   * - D2
     - With that fixed, the pairs still steered 134 ps apart at ss_cold: a falling sw waited
       52 ps longer than a rising one, since one feedback wire crossed the whole driver and the
       other did not, and the binary bits, loaded by 1 to 8 unit switches against 16, were 50 to
       80 ps off the unary segments.
     - medium
     - The driver is drawn as two mirror images about its middle. Gates of logic_cap1 bring the
       binary outputs near the load of 16 unit switches (4, 3, 3 and 2 gates, from bench
       gate_cap: 3.72 fF a gate, 0.90 fF a unit switch, ``signoff sim
       signoff/switch-study.toml gate_cap --corner tt``, views of commit cce0f4d, 2026-12-22).
     - Row dig_skew, same run. tests/dig.rs checks the gate counts by hand.
   * - D3
     - A skew taken over the vdd/2 crossings of all 38 outputs counts the lag that a driver
       crossing high puts on purpose between the rising and the falling output of one pair,
       about 200 ps at ss_cold.
     - low
     - Row dig_skew takes the spread of the instants at which the pairs cross, the instants at
       which their segments steer, at most 100 ps. The spread of all 38 outputs has its own row,
       dig_output_skew, at most 1 ns, which bounds how long the last switch of an edge conducts.
     - tests/dig_bench.rs: two pairs 60 ps apart give 60 ps, in both orders; a fast rise and a
       slow fall give 0 ps between pairs and 150 ps between outputs. The outputs' spread is
       391 to 843 ps at the five corners (00af3ad post step on the waveforms of the run of
       commit cce0f4d).
   * - D4
     - Under the fault dig_swap_sw0_sw1 the post step of bench dig stopped at the first pair that
       the table said should switch and did not, so every run gave no value and signoff reported
       the fault as not caught ("5 of 5 runs gave no value").
     - high
     - The post step counts the codes first and leaves out of the timing figures every edge from
       or to a wrong code. With every code right, a pair that does not cross in its window is
       still an error.
     - tests/dig_bench.rs: a pair held still gives code errors and no crossing figure; a pair
       that switches 0.15 ns before its edge is an error. The fault's run gives code_errors 16 at
       tt (``target/release/eisen-loom bench dig`` on that run's dig.txt, 2026-12-22).
   * - D5
     - In an ngspice control block ``>`` redirects output: ``let got = qs > half`` wrote a file
       named half and left qs in got, so dff_tran counted all 16 bits wrong on a flip-flop that
       captured every one.
     - medium
     - The deck compares with ``gt``.
     - Row dff_capture, 0 at the five corners (``signoff sim signoff/prims.toml dff_tran`` at each
       corner, commit 50f325c, 2026-12-22).
   * - D6
     - A step limit of 200 ps read the least crossing 59 mV low at ss_cold (1.432 V against 1.491 V
       at 50 ps, first driver), and 100 ps read the skew 33 ps high (86.3 ps against 53.0 ps).
     - medium
     - Bench dig steps at most 50 ps.
     - Against a run at 12.5 ps at ss_cold (``signoff sim signoff/txdac8-step.toml dig_quarter
       --corner ss_cold``, 2026-12-22), 50 ps moves the crossing by 1.2 mV, the skew by 0.6 ps and
       the delay by 3 ps (the guide txdac8_dig, the digital front end).
   * - D7
     - The planning study's switch pair of W 8 um for 16 units (0.5 um a unit) leaves the common
       node 50 mV above the 0.6 V of isrc_cas at ss_cold, and its crossing would have to stay
       above 1.52 V of a 1.62 V supply.
     - medium
     - The unit switch is W 1 um, L 0.15 um: 114 mV above 0.6 V, and a least crossing of 1.50 V
       (the guide The unit switch and the drivers' crossing voltage).
     - ``signoff sim signoff/switch-study.toml switch_op --corner ss_cold``, commit 526fea1,
       2026-12-22.
   * - D8
     - The model's cgg from an operating point reads the unit switch's gate load 62 to 137 % low,
       since it leaves out the overlap capacitances.
     - low
     - Gate loads come from the gate charge of a 0 to vdd ramp; cgg plus the overlaps agrees
       within 6 %.
     - ``signoff sim signoff/switch-study.toml switch_cgg``, same commit, five corners.
   * - D9
     - txdac8_dig takes 6,822 um2, more than the 6,000 um2 that the plan's budget gives switches
       and logic together, before a switch is drawn. Its gates stand 0.8 um apart so that every
       stub takes a via1 from the met2 tracks above the row, about twice a standard cell's pitch.
     - medium
     - None yet. The core_area stretch row judges the whole txdac8, 30,000 um2, when it is drawn.
     - Open: stretch row core_area, not measured until txdac8 has a layout.
   * - D10
     - With ngspice's default sparse solver a run of bench dig took about 7 minutes at a corner
       alone on a core, and CI's txdac8 stage, five corners and the fault's five again, came to
       992 s on 8 cores (commit 7bf19ed); on 2 cores it would have left too little of the
       60 minutes for the txdac8 benches still to come.
     - high
     - Bench dig asks for the KLU solver (``.options klu``).
     - ``signoff sim signoff/txdac8.toml dig --corner ss_cold``, 2026-12-22: 3.5 minutes, and every
       printed figure equal to the sparse solver's run of commit cce0f4d. CI times in R9.
   * - D11
     - The falling clock edge couples through the drivers onto the outputs, which bench dig never
       reads.
     - high
     - None yet: the settle row stays open.
     - Open: lands with the settle bench.

Review of main 8c5e506
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - V13
     - Bench dig and its fault took about 35 CPU-minutes against an allowance of 8: ten runs of a
       650 ns transient capped at a 50 ps step.
     - high
     - 18 codes in 370 ns, the step left to the error control at ``trtol=1`` under a 2 ns limit.
       The default ``trtol=7`` read the crossing 39 mV low and the skew 57 ps high, so it was not
       taken.
     - The step comparison of the guide txdac8_dig, section The time step: every figure at every
       corner within a tenth of its margin of a run at a fixed 12.5 ps limit. .ci/run on a clean
       clone of commit 1833e4a, 2026-12-22: dig with its fault 6.57 CPU-minutes on 8 cores and 5.86
       on 2 (the guide Benches of isrc_cas, section Cost of the CI benches).
   * - V14
     - Wide fingers inside a guard ring pass the compiler and fail LU.2 or LU.3 in DRC. Without a
       ring the check measured 14.5 um from the tap's diffusion edge, but Magic measures from the
       tap's contacts and reaches 14.915 um, so ``prim isrc --l2 7.71`` gave one LU.2 marker.
     - high
     - The distance is measured from the contacts of the tap or ring, at most 14.5 um. A width
       past it is refused with the rule's name and the largest width that fits.
     - tests/cli.rs and tests/matched.rs, at each largest width and 0.005 um past it. A scratch
       ``signoff run --only drc`` of the largest widths of mos, pair, mirror and the issue's
       11:8 mirror, and of ``prim isrc --l2 7.26``, was clean (2026-12-22, commit 35cd588).
   * - V15
     - The largest sizes that prim mos and prim string accept do not finish DRC in 20 minutes.
     - medium
     - prim mos, pair, mirror and string refuse a cell past 20,000 um2 before they write a file,
       naming the bound and the largest L that fits. DRC time grows faster than area: ``prim mos
       --w 10 --l 100 --ring p`` took 64 s at 20 fingers and 346 s at 50, where Magic crashed
       extracting it (``miss:size:magic_extract_crash``).
     - tests/cli.rs, at each largest L and 0.005 um past it, both orders of a ratio. The largest
       cell of each command passed ``signoff run --only drc,lvs`` in at most 210 s of DRC and 234 s
       of LVS (commit de54a83, 2026-12-22; the guides Guard rings, matched pairs and ratioed
       mirrors and Resistor strings and MiM capacitors give each run).
   * - V16
     - A README line wrote build/pair over the signed-off pair, and the string and MiM size lines
       would overwrite build/string32_base234 and build/mim.
     - medium
     - The lines carry a ``--name`` of their own.
     - tests/docs.rs compares every file that a guide line writes into a folder of ``make all``
       with the file that make writes there.
   * - V17
     - mim.lef left met4 open over the plates beside the 1 um bar.
     - medium
     - The LEF obstructs met4 over the bottom plate sheet, but for the top pin. The row strap of a
       capacitor of several rows starts above the pin bar, so no obstruction overlaps the pin.
     - tests/passives.rs, at 50 fF, 2 pF and 20 pF. A scratch run of mim, mim_min, 5 pF and 20 pF
       through ``signoff run --only drc,lvs,lef`` passed (2026-12-22, before commit 2afbfdf).
   * - V18
     - A ``--name`` of 300 characters failed as a file error and left an empty folder.
     - low
     - A name has at most 32 characters, and a failed write removes the folders it made.
     - tests/names.rs.
   * - V19
     - The 32 codes of bench dig held no edge where a unary output falls while sw0 rises. A held-out
       code sequence found the largest skew there, 7 ps above the bench's.
     - medium
     - The 18 codes hold the edge from 0xFE to 0x41.
     - tests/dig.rs asks for such an edge. At ss_cold the skew reads 59.5 ps against 53.0 on the
       32 codes (``signoff sim signoff/txdac8.toml dig``, commit 3eda389, 2026-12-22).
   * - V20
     - The unit switch's gate load is 0.90 fF in the guide txdac8_dig and 0.82 fF in the guide The
       unit switch and the drivers' crossing voltage. The first holds the source at 0.7 V, the
       second at the static common node, 0.954 V at tt. At 0.82 fF bit 0's dummy load would be 3
       logic_cap1 gates, not the 4 drawn.
     - low
     - Both guides say which bias each figure holds for. The load stays at 0.90 fF until
       txdac8_core fixes the common node.
     - Scratch runs of bench gate_cap at tt with the source at 0.7 V and at 0.9539 V read 0.897 and
       0.822 fF (commit f502b7c, 2026-12-22). Open: ``miss:dig:unit_gate_load``.
   * - V21
     - A random draw of eight mutations of the compiler (a score, seed 8821) left three survivors.
       In the first, ``is_rail`` in src/prim/logic.rs tested ``net == VDD`` twice, so the vss
       columns of every logic row got mcons, met1 stubs and met2 tracks. LVS still matched, since li
       already joins vss, and every row was met. In the draw (main 8c5e506, its signoff run of
       txdac8), txdac8_dig's wiring rose from 1,752 to 1,977 fF, dig_skew from 55.7 to 68.2 ps and
       dig_output_skew from 843.3 to 880.2 ps.
     - medium
     - No change to the product: the test below holds the rails to their li.
     - tests/dig.rs, ``rails_reach_their_columns_in_li_alone``: a row of an inverter into a NOR2
       has stubs on a, b, x and y alone, every mcon and via1 between the rails lies on a signal
       stub, and only x and y get a met2 track. On a scratch copy of commit 0c17bef with the mutation
       the test fails, and without it the test passes (cargo test of that test, 2026-12-22).
   * - V22
     - The second survivor set ``room = b - a + 5`` in ``cut_array``. Cuts moved by 5 nm in
       array4x4, array16x16, mirror_1to4, pair, ring and txdac8_dig, and ``cut_array(0, 505, 170,
       340)`` gave [0, 340], whose second cut ends at 510, outside its span. No cell drawn today has
       a span where the extra cut appears, so the fault was latent.
     - medium
     - No change to the product: the test below sweeps the spans.
     - tests/geom_views.rs, ``cut_arrays_stay_inside_their_span_at_every_room``: licon, mcon, via1,
       via2 and via3 at four offsets, with rooms from 10 nm short of one cut to 10 nm past four
       pitches in 5 nm steps. That makes 5,924 spans, and in each the cuts lie inside the span, on
       the grid and at their pitch, as many as fit. ``cut_array(0, 505, 170, 340)`` gives [165]. On
       a scratch copy of commit 0c17bef with the mutation the test fails, and without it the test
       passes (cargo test of that test, 2026-12-22).
   * - V23
     - The third survivor took ``meeting.time <= end`` for ``< end`` in the crossing window of bench
       dig's post step. It changed no figure at any corner: it differs only for a crossing exactly
       at the window's end. The earlier test ended a window on a sample point, where the loop
       stops before the comparison, so it did not tell the two apart.
     - low
     - No change to the product: the test below adds the case.
     - src/dac/dig_bench.rs, ``crossings_in_a_half_open_window``: a crossing between two points
       that falls exactly on a window's end is left out of that window and found by the next one.
       On a scratch copy of commit 0c17bef with the mutation the test fails, and without it the
       test passes (cargo test of that test, 2026-12-22).
   * - V24
     - ``res_high_po::ohms`` at a corner other than typical feeds no view, so the hand
       calculation in tests/passives.rs was its only guard.
     - low
     - Both functions stay, one for each use. ``spice_ohms`` writes ``design_unit_ohm(t)`` into a
       string's design values, which the benches string_dc and gtrim_dc read at every corner.
       ``ohms`` gives the compiler's printed unit_ohm_tt and total_ohm_tt, and any sizing by hand
       at a corner.
     - tests/passives.rs, ``the_spice_expression_matches_ohms_at_three_corners``: ngspice evaluates
       ``spice_ohms`` with each corner's parameters for W 0.35, L 1 um and W 0.69, L 5.73 um at tt,
       ss_hot and ff_cold. Each value is within 2 ppm of ``ohms``, which the hand calculation holds
       at the same corners (commit 0c17bef, cargo test, 2026-12-22).

Review of the CI budget
-----------------------

The testbench budget of eisen-loom architecture and plan, section 5 (CI and budgets), was
recomputed from the measured costs. Each case stays open until the testbench that covers it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - Bench dc cannot be bounded before it is measured. Five corners, 40 samples and 10 fault runs
       come to 55 processes, 15.6 to 18.3 CPU-minutes of loading alone, and 153 to 385 with 100
       operating points each.
     - high
     - A sample run computes only what the sampled rows read. Gain codes and trim ends run at the
       five corners without mismatch. Codes are set by ``alter`` without ``reset``.
     - Open until bench dc exists: its first issue times one warm run and writes it into the
       guide Benches of isrc_cas, section Cost of the CI benches.
   * - B2
     - The transient allowances were below the measured rate: supply 5.6 to 5.8, settle 9.8 to 11.0
       and sfdr 19.1 to 19.4 CPU-minutes against 4, 8 and 15. Without a tmax, ngspice caps the step
       at min(tstep, span/50).
     - medium
     - Allowances of 6, 11 and 20. A deck that wants a coarse step gives an explicit tmax, as bench
       dig now does.
     - Open until benches supply, settle and sfdr exist: each first issue times a warm run against
       its allowance.
   * - B3
     - An uncapped step can pass a failing settle. The 0.5 LSB band is 0.1 mV on each output and the
       error control allows 1.75 mV, so a 4 LSB tail crossed by one 2.7 ns step reads 9.8 ns where
       the true figure is 10.4 ns.
     - high
     - Bench settle keeps a fixed 0.2 ns limit over its whole length. Only bench dig, whose figures
       come from full-swing edges, leaves the step to the error control.
     - Open until bench settle exists: its quarter-step comparison and a second run of an ideal
       step into 50 ohm and 20 pF.
   * - B4
     - A 16-sample FFT cannot resolve 50 dBc alone. An ideal 8-bit quantiser on a coherent
       16-sample sine reads 49.8 to 66 dBc with phase and M.
     - medium
     - N, M, amplitude and phase are chosen so that the ideal record of the same codes reads at
       least 60 dBc.
     - Open until bench sfdr exists: the ideal-record test of ``eisen-loom sfdr``.
   * - B5
     - The rule that a fault fails the cheapest row that sees it would move lsb1_finger_drop off
       DNL, the row that the specification names.
     - low
     - A fault fails the cheapest row that sees it, except where the specification names the row.
       dig_swap_sw0_sw1 fails the row codes, the only row of bench dig that the specification
       names.
     - Open until bench dc exists: the entry of lsb1_finger_drop in signoff/txdac8.toml.

Review of the offset-trim DAC
-----------------------------

Found while txdac8_otrim was sized, drawn, benched and signed off. Unless a case names another
run, its figures are from ``signoff run signoff/txdac8.toml --only spec -j 6`` at commit 4087976
(2026-12-22) and the study runs of the guide txdac8_otrim, the offset-trim DAC, section Choosing
the unit (commit fc237d9, same day).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - O1
     - R7's trim-unit mismatch: with 1 to 2 % unit mismatch the trims' steps are too coarse for the
       1 uA residual, and a one-sided search loses to the brute force.
     - medium
     - The unit is sized for the step with the most units against it: W 1.2 um, L 8.75 um,
       sigma/mean 0.894 % over 320 units, which predicts a 3-sigma error of the 0x1F to 0x20 step
       of 3 x sqrt(63) x 0.894 % = 0.213 step. The search over (p, n) stays with the calibration.
     - Row otrim_step_mid: mean - 3 sigma and mean + 3 sigma of the step error over 40 samples at
       tt read -0.230 and +0.193 against -0.3 and 0.3. The calibration's side of R7 stays open
       until the calibration search exists.
   * - O2
     - The core's raw offset (Id(0x7F) + Id(0x80)) / 2 does not cancel unit mismatch: sigma
       0.60 uA, 2.9 uA the largest of 100,000 samples, so the bare DAC needs the trims, and the
       mixer's offset adds up to 20 uA of either sign.
     - high
     - Each trim reaches at least 50 uA at code 63, twice the 25 uA range of otrim_pos and
       otrim_neg, with a step of 0.8 to 1.25 uA.
     - Rows otrim_code63 (60.09 uA at ss_cold, the least) and otrim_code1_low and _high (0.9545
       to 1.0491 uA) at every corner, and at the eight crossings (the guide Crossing corners of
       the primitives, section txdac8_otrim). otrim_pos, otrim_neg and residual_offset stay open
       until bench dc calibrates the core.
   * - O3
     - The plan's area for the trims, 1,500 um2 for both (126 units of about 8 um2 of gate), does
       not hold. One txdac8_otrim is 70.8 x 59.795 um, 4,233 um2, and two take 8,467 um2, which
       puts the core's planned 26,800 um2 near 33,800 against the 30,000 um2 stretch row.
     - medium
     - None yet. The dummies take 45 places for 63 units, the switch strip and its ring sit below
       the array, and the unit holds 10.5 um2 of gate for its sigma. A smaller cell would share
       the dummy ring or the guard ring with the unit array in txdac8_output.
     - Stretch row otrim_area prints 4,233 um2 against 750 on every run, and the pending row
       miss:area:otrim_budget holds the case open; core_area measures the whole once txdac8_core
       exists.
   * - O4
     - The plan's example unit, W 1 um and L 8 um, gives 0.876 uA at tt, not 1 uA. The unit of
       W 1 um that gives 1 uA (L 6.93 um, 6.9 um2) has sigma/mean 1.18 %, 6 % under the 1.26 % it
       may have, which 40 samples cannot tell apart.
     - low
     - W 1.2 um and L 8.75 um, 1.003 uA at tt and 0.955 to 1.048 uA over the corners.
     - ``signoff sim signoff/otrim-study.toml otrim_unit`` at the five corners and
       ``otrim_unit_mc --samples 40`` at tt.
   * - O5
     - The tiler's bias rails ended at the edge of the last active column. With the otrim unit the
       last met2 track lies 0.16 um from that edge, so the trunk's via1 had 0.055 um of met1 at
       the rail's end: 16 via.5a errors in KLayout's deck and 104 in Magic's (``signoff run`` with
       ``--only drc,lvs,lef`` on a scratch configuration of the cell, before commit 773de99,
       2026-12-22).
     - medium
     - The last track keeps the met1 space and a via end from the next unit, and a rail runs past
       its trunks by a via end. The views of isrc_cas's arrays are byte-identical to those before.
     - txdac8_otrim passes DRC in every ``signoff run signoff/txdac8.toml``. The 71 views of
       ``make all`` were compared with cmp against a worktree of main 3339bfa.
   * - O6
     - signoff's statistic "3sigma" judges the mean minus and plus 3 sigma of the figure, so a row on
       the step over the mean step (near 1) read 1.19 against a maximum of 0.3 (``signoff run
       signoff/txdac8.toml -j 4`` on the views of commit e23ce71 with the row's first form,
       2026-12-22).
     - low
     - Bench otrim_step prints the step's error, the step over the mean step minus 1, and the row
       holds it within -0.3 and 0.3.
     - Row otrim_step_mid on every run.
   * - O7
     - Bench otrim_dc took 50 s a corner with ngspice's default solver on the extracted cell with
       parasitics "rc" (7,303 resistors), 0.37 s a point of the 128 (a scratch ``signoff sim`` of
       otrim_dc at tt and ngspice on its deck, views of commit 773de99, 2026-12-22).
     - medium
     - Both trim decks set ``.option klu``: 4.2 s a sweep of 64 codes, the same 128 currents within
       1e-13 A at tt.
     - Bench otrim_dc and otrim_step took 1.38 and 1.18 CPU-minutes against an allowance of 5, in
       the run named at the head of this table.
