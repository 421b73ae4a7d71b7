Design review
=============

The plan of the CCCTA was reviewed once before design work started ("Design review of the
architecture", findings DR1 to DR12). A second review of the plan added the cases S1 to
S6. The trim arrays were then reviewed as first built (R1 to R8) and as landed (L1 to
L8), the plan that repaired L1 to L8 was reviewed (A1 to A10), and the drawing was tried
over the accepted sizes while the repair was built (B1 and B2). The gm/ID tables were held
to a second simulation as they were built and reviewed once (G1 to G8). The plan of the
topology and the sizing was reviewed before it was built (T1 to T7), and the sizing was
tried by its topology study and its tests as it was built (Z1 to Z9). The dac bench was
tried on the extracted arrays, by its tests and by the mismatch study as it was built
(D1 to D6). A second simulation of the sized design found F1 to F7, and the
review of its compensation C1 to C4. The plan of the block netlist, its bias from IBIAS and
its op bench was reviewed before it was built, and the block was tried as it was built (N1
to N11). The cal bench was tried by its first runs (K1 to K8), and a later report on its
trim codes added K9. A report of DRC on the drawn arrays added E1, and a report on the
design notes' area table P1.
These tables hold every finding with its failing case, the fix, the test or run that
covers it, and its status. A finding stays open until the part that covers it is built
and passes, and each open part stands in signoff/pending under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - DR1
     - high
     - A pair sized for 0.86 % at gm/ID 13 (tt, 27 C) is trimmed at tt -40 C. IB falls
       from 148 to 118 uA to hold gm, gm/ID rises to 16.2 and the nonlinearity reaches
       1.42 %.
     - Nonlinearity is sized at tt -40 C after trim, and the sizing predicts it at every
       corner at the trimmed IB.
     - nl_op and nl_on at five corners. The sizing tries every transconductor at tt -40 C
       first and predicts the nonlinearity at the coded IB of every corner and crossing
       (0.22 to 0.40 %). ngspice agrees within 0.04 points at all nine
       (``doc/studies/prediction_corners.py`` at commit e97b36f, 2026-12-24).
     - open (``cccta:spec:nl_op``, ``cccta:spec:nl_on``)
   * - DR2
     - high
     - A plain pair then needs IB = 177 uA for each full-gm output. Two class-A outputs,
       the x stage and the bias branches add up to 355 uA or more against 300 uA.
     - A line-item current table at tt. The transconductor serves both outputs from much
       less than two tail currents. Every attempt is simulated at -40 C, and three
       recorded attempts are needed before the row is called out of reach.
     - idd at tt. The topology study holds three candidates with their line-item current
       tables at tt: plain 632 uA, shared 858 uA and fvf 263 uA (predicted). fvf is the
       chosen topology.
     - open (``cccta:spec:idd``, ``unbuilt:cell:cccta``)
   * - DR3
     - high
     - The pfet VSG rises 138 mV at -40 C. A pfet input stage forces REF to 0.33 V or
       less, which leaves the nfet z copy at 0.30 V VDS and 1.5 to 2.5 uA of systematic z
       offset. An nfet input at REF 1.0 V puts a pfet mirror in the signal path, near
       9 MHz.
     - A node-by-node headroom table at tt -40 C, ss and 125 C with one REF. Signal
       mirrors are folded nfets and pfets carry DC only. Fold currents join the current
       table and the VDS error of each mirror joins the offset budget.
     - bw_izix, offset_z, make crossings. The gm/ID tables give the VGS and VDsat of both
       devices at tt -40 C, ss 27 C and tt 125 C ("Headroom of nfet_01v8 and pfet_01v8"),
       which start the choice of REF. At L = 1 um, VDS = 0.9 V and gm/ID 13 they give a pfet
       VSG of 1.098 V at tt 27 C and 1.233 V at tt -40 C (135 mV more) and an nfet VGS of
       0.712 V and 0.771 V (59 mV more), close to the figures above (lookups at commit
       38b711c, 2026-12-24).
     - open (``cccta:spec:bw_izix``, ``cccta:spec:offset_z``). The topology study gives
       the node-by-node headroom of all three candidates at tt -40 C, ss 27 C and tt 125 C
       at REF 1.0 V, and the sizing writes every device's margin at nine corners to
       build/design.toml. fvf's least margin is its transconductor shunts, 34 mV at tt
       125 C and 15 mV at ss 125 C. Its signal mirrors are pfets, which the fix advised
       against, and its predicted iz/ix bandwidth is 19.9 to 20.6 MHz.
   * - DR4
     - medium
     - With 0.5 % mismatch per mirror pair, 3 sigma of the z offset is 0.79 uA at
       IA = 40 uA and 0.89 uA at 44.8 uA. A sigma from 40 samples spreads by 11 %, and the
       400-sample run must pass as well.
     - The design target is 0.8 uA on 40 samples (about 0.4 % per mirror pair), and the
       mirror pole is checked again after the resize.
     - offset_z with 40 samples, make mc with 400. The sizing holds the predicted z offset
       to 0.8 uA at 3 sigma by the area of the X/Z split (0.73 to 0.76 uA predicted), and
       its bandwidth prediction holds the pfet mirror pole (42 to 45 MHz).
     - open (``cccta:spec:offset_z``, ``unbuilt:target:mc``)
   * - DR5
     - medium
     - With every current counted into its terminal, dio-/dvz is -0.96 mA/V and fails the
       gm window at every corner.
     - gm_on is taken as -dio-/dvz, so swapped outputs give a negative gm that fails the
       row instead of stopping the testbench.
     - gm_on, a cal bench test with the outputs swapped
     - open (``cccta:spec:gm_on``, ``unbuilt:bench:cal``)
   * - DR6
     - medium
     - The DNL and trim-step rows ran without mismatch and would print a DNL near 0 LSB.
       A 2 um2 pfet unit at gm/ID 8 gives about 0.19 LSB sigma at mid-scale.
     - Both rows run 40 fixed-seed samples, as set in the locked specification.
     - dnl_a, dnl_b, trim_step_a, trim_step_b, measured by the dac bench on the extracted
       5-bit arrays over signoff's 40 seeds at tt
     - fixed. The least steps are 0.653 LSB (IA) and 0.409 LSB (IB), and the worst DNL
       0.454 LSB (IA) and 0.628 LSB (IB, a stretch miss, D1)
   * - DR7
     - medium
     - No run covered the process and temperature crossings that the specification
       allows, and DR1 to DR3 are worst at ss and -40 C.
     - make crossings runs the cal bench at the crossings at 1.8 V, outside CI. A miss
       becomes a row or a listed item. S3 widens it to all four crossings.
     - make crossings, doc/studies
     - open (``unbuilt:target:crossings``)
   * - DR8
     - medium
     - A 2x trim range centred on the nominal code can run out at tt 125 C, where gm
       needs 1.33x the current once extraction and mirror VDS loss are added.
     - The range is derived from the gm/ID tables at five corners with 10 % added at each
       end, and the predicted code of every corner lies between 3 and 28.
     - ``test_sizing.py``: trim codes 3 and 28 pass, 2 and 29 fail, and unequal corner
       currents in every order give one base and LSB. The sizing derives the range at the
       five corners and the four crossings.
     - fixed in the sizing. The compile still takes the arrays' bases from
       specs/cccta.toml (``unbuilt:flow:arrays_from_design``).
   * - DR9
     - high
     - One fault entry that names both lvs and a spec row is refused. A source patch
       with no build step is judged on the clean GDS. Swapping bits 2 and 3 breaks the
       build of the 1- to 3-bit arrays, which is no catch.
     - Two named faults, lsb_dropped_lvs and lsb_dropped_step, ``build = "make all"`` on
       every source patch, and the bit swap moved to bits 0 and 1 of arrays with two bits
       or more.
     - the faults check of ``signoff run`` (trim_bits_swapped, lsb_dropped_lvs and
       lsb_dropped_step)
     - fixed. lsb_dropped_step is caught by spec:trim_step_a with a least step of
       -1.5e-8 LSB, because signoff simulates the extracted array although its LVS fails
   * - DR10
     - medium
     - Rows of later releases stand in signoff/pending at every release, and
       ``signoff run --release`` does not judge rows under other names.
     - The list keeps every unbuilt part, and make release refuses while any row other
       than an out-of-reach one stands.
     - a test of the release target
     - open (``unbuilt:target:release``)
   * - DR11
     - high
     - One non-monotonic code table makes the cal command exit non-zero, and every cal
       row is left with no value.
     - The calibration refuses only a missing or garbled table. A non-monotonic table
       still gives the best code and every figure, and the count of bad steps is
       printed.
     - calibration tests of both cases
     - open (``unbuilt:module:calibration``)
   * - DR12
     - medium
     - One ngspice process per code point would take about 7 CPU-hours in CI, because
       each process spends 4 to 5 s loading models.
     - Every bench runs one ngspice process per corner and sample, with the code sweep in
       its control loop (about 7 s a sample).
     - CI time. The dac bench sweeps both 5-bit arrays in one run of about 10 s with KLU.
     - fixed for the dac bench, open for the cal bench (``unbuilt:bench:cal``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - S1
     - high
     - The sign of iz/ix is never checked, because bw_izix reads only its magnitude. A z
       output of the wrong sign passes.
     - A row holds iz/ix at 10 kHz near +1 at every corner.
     - the cal bench
     - open, not built (``unbuilt:row:izix_sign``)
   * - S2
     - high
     - A standing current at OP and ON with vz = 0 is supplied through the signal pins
       and escapes idd.
     - A row bounds io+ and io- at vz = 0, and idd counts current supplied through the
       signal pins.
     - the cal bench
     - open, not built (``unbuilt:row:standing_current``)
   * - S3
     - medium
     - The planned crossings (ss -40 C and ff 125 C) are those where process and
       temperature cancel. The extremes are ff -40 C and ss 125 C.
     - make crossings runs all four crossings of ss and ff with -40 C and 125 C. The
       study "IB over the process and temperature crossings" confirms the case for one
       pair device: the IB that holds gm spans 1.906x from ff -40 C to ss 125 C, against
       1.827x over the five corners.
     - make crossings, the crossings study
     - open, not built (``unbuilt:run:crossings_four``)
   * - S4
     - high
     - An array that works backwards passes the trim-step rows, because each step is
       divided by a mean step of the same sign.
     - The pfet array has one inverter per bit, so code 31 gives the most current in
       both arrays. The dac bench divides the signed step by the magnitude of the mean
       step.
     - tests/test_array_direction.py (ngspice on both arrays' schematics), the dac bench;
       the extracted 3-bit arrays rise at every code too (doc/studies/extracted_codes.py).
       ``test_dac.py`` gives a falling table a least step of -1.
     - fixed
   * - S5
     - medium
     - The sampled rows were planned at tt only, although the specification holds them
       at every corner.
     - The 40-sample offset and trim-step runs, and make mc, cover all five corners.
     - offset_z, trim_step_a, trim_step_b, make mc
     - open, not built (``unbuilt:run:sampled_corners``)
   * - S6
     - medium
     - The direction of the IBIAS current can be read both ways.
     - You source the reference current into IBIAS, which sinks it into an nfet diode.
       The standalone trim_ib arrays source current out of their IBIAS pin from a pfet
       diode. idd counts the VDD current plus the IBIAS current once. This is set down in
       "rotor-trim design", section "Terminals of the block".
     - the terminal table of "rotor-trim design"; idd is measured by the cal bench,
       which is not built yet
     - fixed in the definition

Trim array review
-----------------

The trim arrays, as first built, were reviewed by one reviewer with no part in them. The
figures below are from the reviewer's ngspice 45 runs on the committed 5-bit netlists
(one thread, seeds 1 to 40, tt_mm for mismatch). Where a finding was fixed, the fix was
measured again by the project's own study.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R1
     - high
     - With a base of 2^N units the IB array spans 1.969x over all codes and 1.714x over
       codes 3 to 28, against the 1.827x that IB needs over the five corners (2.21x with
       10 % at each end).
     - The base segment is a fraction of 2^N set in specs/cccta.toml. The IB array uses
       0.625 (20 units at 5 bits), which spans 2.087x over codes 3 to 28 and 2.550x over
       all codes. The sizing module will derive the base from the gm/ID tables.
     - ``test_base_fraction``, ``test_default_spec_bases``; DR8's sizing test
     - fixed for the arrays, DR8 open (``unbuilt:module:sizing``)
   * - R2
     - medium
     - The nfet unit (W 1 um, L 2 um at 1 uA) gives a worst DNL of 0.525 LSB at tt
       -40 C over 40 samples, above the 0.5 LSB stretch row.
     - The nfet unit is 4 um long. The study "Code step and DNL of the 5-bit arrays"
       gives 0.278 LSB and a least step of 0.722 LSB at tt -40 C.
     - doc/studies/trim_mismatch.py; the dac bench
     - fixed. At the block's unit current of 0.2785 uA the dac bench gives a worst DNL of
       0.454 LSB at tt over 40 samples. The IB unit now misses instead (D1).
   * - R3
     - medium
     - The nfet switch is in triode, so the output mirror VDS follows V(IOUT) while the
       reference sits at V(IBIAS), 0.61 to 0.75 V. At V(IOUT) = 0.3 V the code-16
       current is 3.2 to 4.8 % low, at 0.15 V 8.5 to 12.4 % low, and the spread over
       corners grows from 1.0 % to 4 %, which eats into the trim range.
     - Hold the IA tail at 0.3 V or more in the headroom table (REF of about 1.07 V or
       more for an nfet x pair at -40 C), or bias the switch gates at a cascode level.
     - the topology study's headroom table
     - open (``unbuilt:rule:trim_headroom``). The figures are those of the 2 um nfet unit.
       With the 4 um unit, L7 gives V(IBIAS) of 0.684 to 0.790 V, and code 31 stays
       within 1 % only down to 0.66 V, so 0.3 V is not enough for 1 %.
   * - R4
     - medium
     - The pfet reference at 4 uA a unit leaves V(IBIAS) at 0.28 V at ss -40 C, and at
       6 uA a unit 0.17 V, so the nfet mirror that feeds it inside the block loses 5 to
       7 %. The pfet output needs V(IOUT) at or below 1.15 to 1.28 V.
     - A wider pfet unit or a cascoded feeding mirror. V(IBIAS) and the output
       compliance join the headroom table.
     - the topology study's headroom table
     - open (``unbuilt:rule:trim_headroom``)
   * - R5
     - medium
     - The 4-unit references take about 21 uA at tt (4.2 uA for IA and 17.6 uA for IB),
       7 % of the 300 uA idd row.
     - A 2-unit reference halves it, at the cost of a reference error of about 1.4 times
       as much, which the trim range must absorb. The choice is made with the current
       table.
     - the topology study's current table, idd
     - open (``unbuilt:module:sizing``, ``cccta:spec:idd``)
   * - R6
     - low
     - A bit at mid level gives a partial bit in the nfet array and 11.5 to 20.1 uA of
       crowbar current in each inverter of the pfet array. An open trim pin leaves the
       code undefined.
     - The block drives TA and TB rail to rail and holds an open pin low.
     - the CCCTA cell
     - open (``unbuilt:rule:trim_bits_driven``)
   * - R7
     - low
     - "About 2:1" is not true of the small arrays. The 1- and 2-bit nfet arrays span 1.5x
       and 1.75x, less than the 1.53x to 2.21x that IA and IB need.
     - "rotor-trim design" gives the span of every size, and says that the small sizes
       are sizes of the array, not trims of the block.
     - the design document
     - fixed
   * - R8
     - low
     - Trapezoidal integration shows a false slow tail after a code step (204 uA at 3 us
       where DC gives 191.7 uA). Gear settles to the DC value within 4.5 ns.
     - Transient benches use gear, or are held to the operating point.
     - the dac and cal benches
     - fixed. The dac bench holds every code to its operating point and the cal bench
       measures by DC and AC sweeps alone. The one transient deck, the step into X of the
       loop study, integrates with gear.

The reviewer found these sound: the code direction of both arrays, the match of the pfet
reference to its outputs (within 0.23 % from 0.3 to 0.9 V at nine process and
temperature points), the trim steps at all five corners, the centroids, leakage at
125 C, the code-change glitch and the four crossings. Layout effects of the edge rows,
beta mismatch (the models carry VT mismatch only), 400 samples and mismatch at the
crossings were not checked.

Landed array review
-------------------

The ten arrays as landed were reviewed again, this time against their placement and as a
new user would drive the compiler. The project's own runs repeated L1's centroid offset
(+0.375, +0.312 pitches) and every figure quoted in L7. The other figures are the
reviewer's and were not run again. Each fix was tried on the planted case named below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - L1
     - high
     - Units b4_8 and base31 of trim_ia_b5 swapped about 40 um apart move bit 4's centroid to
       (+0.375, +0.31) pitches. The netlist stays byte-identical, so LVS passes, and the
       placement test allowed half a pitch.
     - The placement tests hold every group to exact point symmetry. The layout check groups
       the units by the nets of their drain and switch gate, read from the GDS alone, and
       holds each group's centroid to the array centre within one 5 nm grid step on each
       axis.
     - ``test_point_symmetry`` and ``test_swap_breaks_symmetry`` of tests/test_placement.py;
       ``test_swapped_groups_fail``, ``test_swapped_in_group_passes`` and
       ``test_centroid_one_grid_step`` of tests/test_layout_check.py
     - fixed
   * - L2
     - medium
     - Deleting the poly of one gate of a dummy passed every check in four of 40 seeded
       defects (a fill dummy of trim_ia_b2 and the left-end dummy of row 2 in trim_ia_b2,
       trim_ia_b1 and trim_ib_b1). LVS drops the shorted dummy, and the layout check skipped
       islands with one gate and took the next island as the row end.
     - Every diffusion island inside the ring must be a complete two-gate stack, either a
       dummy with every terminal on the ring's net or a unit with every terminal on its own
       net. Row ends are found among all islands.
     - ``test_deleted_gate_fails`` (the four islands, each with the mirror gate and with the
       switch gate deleted), the variants ``end_mirror_gate_gone`` and
       ``fill_mirror_gate_gone`` and their switch-gate twins
     - fixed
   * - L3
     - medium
     - The top and bottom unit rows sat 0.50 um (nfet) or 0.80 um (pfet) from the ring while
       inner rows see a neighbour at 0.40 or 1.00 um, and the groups held unequal shares of
       those rows, so an edge effect would become a ratio error.
     - A full row of dummies above and below the units in every array. The layout check
       requires dummies on all four sides and an island in every slot of the grid.
     - the variants ``no_top_row``, ``no_bottom_row``, ``top_row_gap`` and
       ``end_beside_fill_missing``; ``test_built_arrays_pass``; DRC, LVS, PEX and LEF of
       ``signoff run``; the mismatch study, run again
     - fixed
   * - L4
     - medium
     - ``mirror_w = switch_w = 0.5``, ``mirror_l = 4.001`` and ``inverter_l = 0.155`` crashed
       after the netlist was written. ``polarity = "p"`` in [trim_ia] wrote the trim_ib cells
       twice. ``bits`` in [target] was never read, and a missing polarity printed
       ``not None``.
     - Every value is checked before any file or folder is written, with a message that
       names the table and key, and exit status 2. The limits of the drawing (least unit
       width, 5 nm grid, inverter gate on a 10 nm step, reach of the tap ring) come from the
       drawing's own rule arithmetic.
     - ``test_bad_spec``, ``test_out_of_reach`` and ``test_inside_limit_draws`` of
       tests/test_cli.py and the in-process twins in tests/test_circuit.py, over the cases
       in tests/cases/spec_cases.py
     - fixed
   * - L5
     - low
     - After ``pip install -e .`` the command stopped with "no such specification file"
       outside the project root, and the install pulled four packages that the package does
       not import.
     - The default specification is the one beside the package's source tree. An install
       that has none stops with exit status 2 and asks for ``--spec``. The package needs only
       klayout, and pytest and numpy come as the extras ``test`` and ``study``.
     - ``test_default_spec_from_any_folder``, ``test_default_spec_follows_a_copy``,
       ``test_no_default_spec``, ``test_unknown_cell``
     - fixed
   * - L6
     - medium
     - The pfet arrays had no p-tap on VSS outside their n-well, although the IB array will
       sit beside nfet signal devices in the block.
     - A closed p-tap guard ring on VSS surrounds the n-well of every pfet array, tied to
       the VSS track of every row. The layout check requires it closed, on VSS and clear of
       every n-well.
     - ``test_guard_variant_fails`` (a gap, an n-tap ring, a ring in the well and a ring on
       no net); DRC and LVS of ``signoff run``
     - fixed
   * - L7
     - medium
     - V(IBIAS) and the output compliance were not documented. At code 31 trim_ia_b5
       delivers 61.42 uA at IOUT = 0.3 V against 63.36 uA at 0.9 V, and trim_ib_b5 192.0 uA at
       1.4 V.
     - The study "Pin voltages and output compliance" in "rotor-trim design" tabulates both
       at the five corners and the four crossings. It finds that the IA output must stay at
       0.66 V or more for 1 % (not 0.3 V as R3 assumed) and the IB output at 1.159 V or less.
     - doc/studies/trim_pins.py with its cross-checks, tests/test_trim_pins.py
     - documented; the block's headroom rule stays open (``unbuilt:rule:trim_headroom``)
   * - L8
     - low
     - Two tests bounded a compile by seconds, the direction test fell back to a fixed kit
       path when PDK_ROOT was unset, and CI printed the open items twice.
     - Times are printed, never bounded. The direction test and the studies stop with a
       clear message without PDK_ROOT, and .ci/run names the machine's kit when its
       environment does not. ``make test`` alone prints the open items.
     - ``test_kit_must_be_named``; ``test_unset_pdk_root_fails`` and ``test_wrong_kit_fails``
       of tests/test_trim_pins.py
     - fixed

Review of the repair plan
-------------------------

The plan for L1 to L8 changed the placement, the drawing, the installation and the
checks, so it was reviewed by one reviewer with no part in it. The reviewer built a
throwaway version of the dummy rows and the guard ring and ran the sign-off on it and on
variant specifications. The dummy rows and the guard ring were built after the review.
The layout check, the specification checks and the pin study were built while the review
ran, and its findings on them (A1, A3, A7 to A9) were applied afterwards.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - A1
     - high
     - A missing dummy passes everything. With the top-row dummy at column 4 and the
       left-end dummy of the top unit row left out, all ten arrays still pass DRC and LVS,
       and a check of only the islands that exist passes them too where a fill dummy sits
       next to the missing end.
     - The layout check requires an island in every slot of an evenly spaced grid.
     - the variants ``top_row_gap``, ``end_beside_fill_missing``, ``missing_dummy``,
       ``top_row_lifted`` and ``bottom_row_lowered``
     - fixed
   * - A2
     - medium
     - A guard ring at the least spacing from the well puts its met1 0.03 um from the output
       drop of inverter 0 (m1.2, for example trim_ib_b1 at (2.415, 14.68)).
     - The first inverter line sits at the guard's met1 plus m1.2 and the via's half size
       and end enclosure.
     - DRC of ``signoff run`` on all five pfet arrays
     - fixed
   * - A3
     - medium
     - With the guard ring drawn, the planted ring cases cut the largest closed ring, which
       is now the guard, and miss the n-tap ring.
     - The cases take the tightest ring that holds the units, and the guard has cases of
       its own.
     - the ring variants on ``built_ib``; ``test_guard_variant_fails``
     - fixed
   * - A4
     - medium
     - Magic's LU.2 and LU.3 need every diffusion within 15 um of a tap. trim_ia_b5 kept
       about 0.4 um of margin, ``mirror_w = switch_w = 1.1`` failed LU.2 in it, and
       ``base_fraction = 4`` with ``reference_units = 64`` failed in seven arrays.
     - The layout package gives the placement the most slots across and down that the
       ring reaches, the placement takes only grids within it, and the compiler refuses a
       specification that no grid holds. At 1.035 um DRC passes in 13 columns, at 1.04 um
       it fails LU.2 when forced into 13 columns and passes at 11 x 11.
     - ``test_out_of_reach`` (1.04 um with 64 reference units and ``base_fraction = 4``), the
       cases just inside (1.035 um, and 1.04 um with the default counts),
       ``test_reach_at_its_limit`` and ``test_grid_takes_the_widest_within_reach``
     - fixed
   * - A5
     - medium
     - ``mirror_l`` from 0.15 to 0.40 um with ``switch_l = 0.15`` failed npc.2 in all ten
       arrays, because the npc openings of neighbouring gate contacts overlap in y.
     - The slot is widened until the openings are npc.2 apart. Lengths of 0.15 to 0.6 um
       were tried with DRC and pass.
     - ``test_inside_limit_draws`` (``ia_lengths_0.15``), ``test_short_gates_keep_npc_apart``
     - fixed
   * - A6
     - medium
     - ``inverter_l`` of 0.8 and 1.0 um failed diff/tap.8 and licon.1 in the trim_ib arrays,
       because the diffusion ran out of the strip's n-well.
     - A long inverter gate moves right within its column, and the straps start clear of a
       strip wider than the array. Lengths of 0.35 to 20 um were tried with DRC and pass.
     - ``test_inverter_gates_inside_their_well``
     - fixed
   * - A7
     - low
     - The "test" extra lacked numpy, which tests/test_trim_pins.py imports.
     - The extra holds pytest and numpy.
     - pyproject.toml
     - fixed
   * - A8
     - low
     - An unknown cell named only itself, not the cells that exist.
     - The message lists every cell.
     - ``test_unknown_cell``
     - fixed
   * - A9
     - low
     - A compile without ``--spec`` would write the absolute path of the default
       specification into the netlist header and fail the comparison with the committed
       netlists.
     - The header names specs/cccta.toml when the default is used.
     - ``test_default_spec_from_any_folder``
     - fixed
   * - A10
     - low
     - The dummy rows grow the arrays by 18 to 65 %, and both 1-bit arrays become one unit
       row.
     - Accepted. The placement and area tables of "rotor-trim design" give the new figures.
     - the design document
     - accepted

Found while building the repair
-------------------------------

Every value that the specification check accepts was then drawn at a sample of points and
run through the DRC of ``signoff run`` (Magic's full rules and the kit's KLayout deck).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - B1
     - medium
     - ``inverter_nfet_w`` of 0.59 to 0.73 um, 0.93 to 1.07 um, 2, 3, 20, 50 and 100 um
       failed li.3 in the trim_ib arrays, while widths between them passed. The li1 strap
       from the nfet source ends at a point that cycles with the width every 340 nm, and with
       a gate shorter than 0.4 um the input contact's li1 sat a fixed distance above it.
     - The input contact is raised until it is li.3 clear of the strap's real end, on the
       nfet and the pfet side.
     - ``test_inverter_straps_clear_the_input`` (every 5 nm over one 340 nm cycle) and
       ``test_inverter_input_clear_for_short_gates``; ``ib_inverter_nfet_w_0.6_l_0.2`` in
       tests/cases/spec_cases.py
     - fixed
   * - B2
     - medium
     - An inverter diffusion wider than 14.45 um, or a gate of 14 um or longer, left a source
       or drain beyond 15 um of a tap contact (LU.2, LU.3), and both widths and the length
       at 100 um also failed nwell.4.
     - Tap columns are drawn beside the source, and beside the drain as well for a long gate,
       and the inverter column widens to keep its implants apart.
     - ``test_tall_inverters_get_tap_columns`` at 14.45 and 14.455 um and at 13.99 and
       14 um; ``ib_inverter_w_14.455`` in tests/cases/spec_cases.py
     - fixed

Found while building the gm/ID tables
-------------------------------------

The tables were held to a second ngspice simulation of single devices at grid points and
between them, and the kit's binning was read back from ngspice. G5 to G8 were found by
one reviewer with no part in the tables, who read the code and documents and ran the
lookups and single-device decks again. The fixes of G5 to G8 were made after that review
and were not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - G1
     - high
     - The model's own gm, gds and gmb are taken inside the kit's diffusion resistance
       (nrs = nrd = 0.14/W squares). Against an AC analysis at the terminals, gm/ID read
       4.2 % high for an nfet at L = 0.15 um and VGS = 1.2 V, and 1.4 % high for a pfet at
       gm/ID 8 and L = 0.35 um (``test_second_simulation`` at commit 7c1f21b,
       2026-12-24, which prints the model's gm beside the terminal gm).
     - The sweep saves the model's inner vgs and vds, finds the source and drain resistance
       from the drops, and refers gm, gds and gmb to the terminals. The build stops if the
       resistance is not one value within 2 %.
     - ``test_second_simulation``, ``test_collect``, ``test_series_resistance_*``
     - fixed
   * - G2
     - high
     - With VSB at 0, 0.3 and 0.6 V and linear interpolation, a lookup at VSB = 0.15 V read
       the drain current 10.8 % high and gm/ID 6.7 % low (nfet, L = 1 um, VGS = 0.705 V,
       the single-device deck of the tests against the lookup at commit 101d8fa,
       2026-12-24).
     - VSB is swept in 0.15 V steps, and between VSB steps the current is interpolated on a
       log scale and the conductances as ratios to it. The same bias at VSB = 0.075 V, between
       the new steps, reads -0.58 % and +0.16 % at commit 38b711c.
     - ``test_between_grid_points``, ``test_interpolation_by_hand``
     - fixed
   * - G3
     - low
     - Where gm/ID barely changes with the current, a lookup by gm/ID misses 1 % in current:
       -2.0 % at gm/ID 20.9 (nfet, L = 1 um, VSB = 0.525 V) and +16.7 % on the pfet's hump
       near VSG 0.9 V (L = 2 um).
     - None. A small error of gm/ID is a large error of the current there, which a finer
       grid would not change. The guide tells you to look a pfet near the hump up by VGS.
     - two listed misses in ``test_between_grid_points_by_gmid``
     - not fixed, listed
   * - G4
     - medium
     - ngspice 45 takes a bin with both ends included, so an L on a shared bin edge gets
       the shorter bin. A table stamp without the simulator's version would have stayed
       current after an ngspice upgrade that changed the choice.
     - The ngspice version, a digest of its binary and its spinit are part of every table's
       stamp, and the sweep runs without any .spiceinit.
     - ``test_bins_that_ngspice_takes``, ``test_stamp``, ``test_simulator_identity``
     - fixed
   * - G5
     - high
     - With linear interpolation in VDS, gm/gds near the saturation knee read 15 % low
       (nfet, L = 1 um, VGS = 0.705 V, VDS = 0.175 V, the reviewer's single-device run at
       commit 8db0e84) and 25 % low at VDS = 0.125 V and VSB = 0.225 V
       (``test_between_grid_points`` at commit 6b9633a), both on 2026-12-24.
     - Between VDS steps the current and gm follow cubics whose end slopes are gds and the
       slope of gds along VGS. The same points read -0.50 % and -3.0 % at commit 38b711c.
     - ``test_between_grid_points`` (knee and triode points), ``test_interpolation_by_hand``
     - fixed, except the point between VSB steps (a listed miss, -3.0 %)
   * - G6
     - medium
     - cgg was taken at the model's inner nodes and read 1.5 % high against the AC analysis
       at L = 0.15 um (``test_second_simulation`` at commit 6b9633a, 2026-12-24), and the
       test's 2 % tolerance hid it.
     - cgg is referred to the terminals with the same series resistances, and the test's
       tolerance is 1 %. The four grid points now agree within 0.01 %.
     - ``test_second_simulation``, ``test_collect``
     - fixed
   * - G7
     - medium
     - L = NaN returned the L = 0.15 um column, and a failed ``make headroom`` left an empty
       committed file.
     - A lookup refuses any argument that is not a number, and ``make headroom`` writes
       the file whole or not at all.
     - ``test_not_a_number_and_tolerances``
     - fixed
   * - G8
     - medium
     - The headroom document gave VGS at gm/ID 20 and 125 C (84 to 272 mV) where gm/ID is
       nearly flat, and its highest gm/ID was the value at VGS = 0, deep in leakage.
     - Cells below 1 nA/um are marked, and the highest gm/ID is taken where the current is
       1 nA/um or more.
     - ``test_headroom_weak_mark``, ``test_peaks_floor``
     - fixed

Review of the topology plan
---------------------------

The plan of the fvf topology, its trim range, bias distribution and prediction check was
reviewed before the sizing was built, by one reviewer with no part in it. The reviewer read
the plan, the architecture, the design review, the design notes and the specification, made
lookups in the gm/ID tables and ran one ngspice deck of the transconductor at tt -40 C with
ideal sources. The x stage was not simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - T1
     - high
     - A copy widening for the pfet VSD alone leaves the VDS difference between the 3:1
       parts of the signal nfets (0.33 V against 0.82 V, a ratio of 1.041 at tt 27 C and
       1.056 at tt -40 C). In the reviewer's deck the nonlinearity at tt -40 C after trim
       was 0.97 % with such a widening, and 0.67 % at a 5 % widening.
     - The copies are widened until the standing output current is zero at tt 27 C, from
       the solved currents of both parts and the copy, so both errors are held. The
       nonlinearity is solved with each part at its own VDS.
     - the predicted nonlinearity of 0.22 to 0.40 % at nine corners, held to ngspice in
       ``doc/studies/prediction_corners.py`` (commit e97b36f)
     - fixed
   * - T2
     - medium
     - A pfet diode can't hold the IA array's output at 0.66 V at -40 C: VSG is 1.133 V
       even at gm/ID 20 (tt) and 1.145 V at ss -40 C.
     - The sizing holds that pin at 0.3 V or more and counts the array's loss below 0.66 V
       (3.0 to 3.5 % at 0.3 V) against the 10 % margin of the trim range. The pin is
       predicted at 0.591 V at ss -40 C.
     - the IA array pin row of ``rotor-trim size``
     - accepted; the loss is not measured (``unbuilt:rule:trim_headroom``)
   * - T3
     - medium
     - The arrays compiled from specs/cccta.toml have a base of 32 (IA), whose codes 3 to
       28 span only 1.714x, and the range rule left out the crossings.
     - The sizing derives the range at the five corners and the four crossings, which gives
       a base of 16 for both trims.
     - ``test_sizing.py`` trim cases; the trim table of the design notes
     - open (``unbuilt:flow:arrays_from_design``)
   * - T4
     - medium
     - Two poles near each other (X node about 25 MHz, pfet mirror about 38 MHz) give a
       lower -3 dB point than the lower pole.
     - The bandwidth is predicted as 1/sqrt(1/f1^2 + 1/f2^2) of the two poles.
     - the bw prediction at nine corners
     - fixed; no AC run holds it yet (``cccta:spec:bw_izix``)
   * - T5
     - low
     - The offset formula leaves out the systematic VDS term of the X/Z split.
     - The sizing predicts the systematic z current with X open (below 1 nA) beside the
       3 sigma term.
     - the z offset mean row of ``rotor-trim size``
     - fixed
   * - T6
     - low
     - The lead's 207 uA left out the bias branches.
     - The current table counts every bias branch and IBIAS (263.0 uA at tt).
     - the line-item table of the design notes
     - fixed
   * - T7
     - low
     - The prediction check compares at tt 27 C only, and nothing compares the nonlinearity
       that sizes the transconductor.
     - The check runs at any corner (``--corner``) and prints the simulated nonlinearity
       beside the prediction. The study ``prediction_corners.py`` ran it at all nine.
     - the table "Prediction check" in the design notes
     - fixed outside CI; CI gates tt 27 C only

Found while building the sizing
-------------------------------

The topology study and the tests of the sizing were written by two workers other than the
author of the sizing. Z1 to Z6 are the study's findings, and Z7 to Z9 the tests'. The
fixes were made afterwards and were not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - Z1
     - medium
     - IB was trimmed on the closed-form gm, which reads 0.6 to 1.6 % above ngspice, so the
       coded gm lay 1 to 2 % low.
     - IB is trimmed on the output slope of the table model.
     - the prediction check; simulated gm 0.939 to 0.964 mA/V at nine corners
     - fixed
   * - Z2
     - medium
     - The bias pfets at gm/ID 18 came to 273 and 496 fingers each, about 9,200 um2 of gate.
     - The bias pfets run at gm/ID 12 (3 and 5 fingers), and the IA pin is held as in T2.
     - build/design.toml
     - fixed
   * - Z3
     - low
     - The nonlinearity is predicted from 21 points, where the specification sweeps 101.
     - None. Against 101 simulated points the prediction is within 0.04 points at all nine
       corners.
     - ``prediction_corners.py``
     - accepted
   * - Z4
     - low
     - With base 16, one code near the low end is 1/21 of the current, so rounding moves Rx
       or gm by up to about 2 % of their 3 % windows before the cal bench trims.
     - None in the sizing; the cal bench trims on the extracted block.
     - rx, gm_op, gm_on
     - open (``cccta:spec:rx``, ``cccta:spec:gm_op``, ``cccta:spec:gm_on``)
   * - Z5
     - low
     - The copies are balanced at tt 27 C only, and the outputs carry up to 1.7 uA of
       standing current at the other corners.
     - None yet. No row bounds it.
     - the io+ at vz = 0 row of ``rotor-trim size``
     - open (``unbuilt:row:standing_current``)
   * - Z6
     - low
     - The solver's starting point was kept per follower name, so a result could depend on
       the calls before it.
     - The start is kept per device group and corner.
     - a second ``rotor-trim size`` writes the same file
     - fixed
   * - Z7
     - medium
     - trim_codes, nonlinearity_pct and read_design let NaN, text, zero or flat inputs
       through as raw Python errors, or as a figure (658 % for a flat output).
     - Each refuses them with a clear message.
     - ``test_sizing.py``, ``test_prediction.py``
     - fixed
   * - Z8
     - low
     - solve_bias returned its guess for a figure that is NaN everywhere.
     - It refuses a non-finite figure.
     - ``test_solve_bias_nan_figure``
     - fixed
   * - Z9
     - low
     - A trim of 1 to 3 bits was refused only after a minute of sizing.
     - check_reach refuses a code window that can't span 1.83x before any sizing.
     - ``test_sizing.py``
     - fixed

Found while building the dac bench
----------------------------------

The dac bench runs the extracted 5-bit arrays at the unit currents that the sizing gives
them (0.2785 and 0.511 uA), not at the 1 and 4 uA of the earlier array studies. D4 was
found by the bench's tests, written by a worker other than the author of the bench. The
fixes were not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - D1
     - medium
     - The IB array misses the 0.5 LSB DNL stretch row at its own unit current: 0.628 LSB
       at tt (signoff's sample 19, 2 of 40 samples over 0.5 LSB). In the schematic study at
       -40 C its least step falls to 0.375 LSB, 2.5 sigma above the 0.25 LSB row, so a
       400-sample run would be likely to miss trim_step_b.
     - A pfet mirror 4 um long, as the nfet unit got in R2. The schematic study gives
       0.284 LSB DNL at 27 C and 0.321 LSB at -40 C, and a least step of 0.679 LSB at
       -40 C.
     - dnl_b, trim_step_b; doc/studies/trim_mismatch.py with doc/studies/ib_unit_4um.toml
     - open, not built (``unbuilt:fix:ib_unit_dnl``)
   * - D2
     - medium
     - The locked trim-step and DNL rows draw their 40 samples at tt only, so signoff
       would judge them at no other corner.
     - signoff/cccta.toml adds rows with the same limits at all five corners without
       mismatch (trim_step_a_corners and trim_step_b_corners bind, dnl_a_corners and
       dnl_b_corners are stretch rows). The samples at the other corners remain open.
     - the added rows (least step 0.998 to 0.999 LSB at every corner)
     - fixed without mismatch, open with it (``unbuilt:run:sampled_corners``)
   * - D3
     - low
     - The bench holds IOUT at the pin voltages of tt 27 C at every corner, while the
       sizing puts the IA pin at 0.604 to 0.795 V and the IB pin at 0.674 to 0.713 V over
       the five corners.
     - None. An output voltage moves every unit of an array alike and leaves the steps in
       LSB as they are.
     - the design notes, "Code step bench"
     - accepted
   * - D4
     - low
     - The figures took True and False as currents, because Python counts a bool as a
       whole number.
     - They refuse a bool like any other input that is not a finite number.
     - ``test_figures_refuses_bool``
     - fixed
   * - D5
     - low
     - With ngspice's default solver one run of the extracted arrays took 29 s, so the
       bench and its fault would add about 45 CPU-minutes to CI.
     - The deck solves with KLU, 9 s a run, with currents that agree within 1e-9.
     - CI time
     - fixed
   * - D6
     - low
     - The unit currents and IOUT voltages of the bench are copies of the sizing's figures
       in specs/cccta.toml, so a new sizing leaves the bench at the old point.
     - None yet. The compile and the benches will read build/design.toml.
     - the dac bench deck, held to specs/cccta.toml by ``test_committed_deck`` and the
       rebuilt check
     - open (``unbuilt:flow:arrays_from_design``)

Found by a second simulation of the sized design
------------------------------------------------

The sized design at commit ccf5805 was simulated again, apart from the sizing, on the deck
of the prediction check with the changes that each case names (findings F1 to F7). The
compensation plan that fixes F1 was reviewed once, by a reviewer with no part in it, while
its first version was being tried and before it was committed (C1 to C4). Helpers that built parts of the fixes reported the weaknesses W1 to
W4 in their own parts.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - F1
     - high
     - The x-stage follower loops (x_fy/x_ny, x_fx/x_nx) show -15 to +2 degrees of phase
       margin at nine points and 0.2, 2 and 10 pF at X, and a 2 uA step into X grows into
       a limit cycle at 235 to 273 MHz. An AC sweep of iz/ix shows none of it.
     - A cap_mim_m3_1 square from gate to drain of each x-stage shunt, chosen by the sizing
       as the least square (8 um, 133 fF) whose loops keep 55 degrees at all nine points at
       1.5 and 6 pF with the capacitor at its low corner. The stated range of source
       capacitance is 1.5 to 6 pF, where iz/ix peaks 0.98 dB or less with the capacitor at
       its high corner. The loops keep 45 degrees from 1 pF to at least 10 pF. At 0.2 pF
       the x_x loop keeps 34 degrees and iz/ix peaks 4.8 dB, a mode of the X node and x_pd
       that a larger capacitor does not restore.
     - the prediction check (margin of all four loops at 1.5 and 6 pF at tt 27 C, 45
       degrees or more; peaking at 1.5 pF, 1 dB or less), ``test_loop_gate``,
       ``test_peaking_gate``, ``test_tian_against_hand``; the study "Follower loops and
       iz/ix over corners and source capacitance" (``doc/studies/loops.py`` at commit
       22455a6, 2026-12-24), which holds nine points at six capacitances and gear steps at
       five corners
     - fixed inside 1.5 to 6 pF; below 1 pF not fixed and outside the stated range
   * - F2
     - high
     - The sizing predicts iz/ix -3 dB of 20.3 MHz at 2 pF, and AC simulation gives 32.6 to
       33.4 MHz (35.7 to 36.5 MHz compensated).
     - The pole model cascaded the mirror pole with the X pole as if all of ix passed the
       mirror. Half of it reaches Z through the X/Z split, so the mirror pole brings a zero
       at twice its frequency. The followers track only up to their loops' unity-gain
       frequencies, which makes X inductive, and the X follower's gate-source capacitance is
       bootstrapped. The model holds all three: 34.0 MHz predicted against 35.9 MHz
       simulated at tt 27 C.
     - the prediction check (15 %), ``test_bandwidth_gate``,
       ``test_izix_single_pole_closed_form``, ``test_izix_mirror_half_closed_form``
     - fixed
   * - F3
     - medium
     - The offset prediction took 6 and 8.6 mV um for a pair, not the kit's coefficients,
       and predicted 0.74 uA at 3 sigma against 0.624 uA over 40 samples.
     - The sizing reads sw_mm_vth0 and the delvto expression of each device from the kit's
       model files (rotor_trim.mismatch) and takes each group's spread one finger at a
       time: 0.669 uA predicted, 0.624 uA over seeds 1 to 40 of tt_mm.
     - the prediction check (40 samples, 35 %), ``test_offset_gate``,
       ``test_offset_gate_factor_two``, tests/test_mismatch.py (written model files, the
       ESD subcircuit first, a missing or garbled file)
     - fixed
   * - F4
     - medium
     - io+ at vz = 0 is +0.52 uA simulated against +0.02 uA predicted at tt 27 C, the
       -1.13 % of g_cp/g_cn, and the 40 samples spread io+ and io- by 2.0 to 2.6 uA sigma
       with no prediction.
     - The kit's pfet draws 1.1 % less per um at a 4.232 um finger than at the tables'
       4 um (its narrow-width terms, mostly k3). The transconductor's diodes and copies now
       keep 4 um fingers and take their ratio in whole fingers (8 and 25): -0.013 uA
       predicted, -0.014 uA simulated. The sizing prints the sigma of io+ and io- by group
       (1.99 uA predicted, 2.35 and 1.76 uA over 40 samples).
     - the prediction check (0.2 uA of the prediction and of zero; 35 % on the sigma),
       ``test_standing_gate``, ``test_standing_gate_prediction_off``
     - fixed at tt 27 C; the other corners remain (``unbuilt:row:standing_current``)
   * - F5
     - medium
     - A target sized to 347.9 uA at tt was written with exit 0.
     - The sizing refuses a design over 300 uA at tt after the tt prediction, with exit 2,
       the total and its three largest lines, and writes no design file.
     - ``test_supply_over_limit``, ``test_supply_under_limit``,
       ``test_size_command_over_supply``
     - fixed
   * - F6
     - low
     - The x-stage refusal named the stage of least offset, whatever its bandwidth, and
       called the sizing's margins limits.
     - It names the binding target and the nearest stage on each side, and calls 0.8 uA
       and 15 MHz the sizing's targets inside the specification's 1 uA and 10 MHz.
     - ``test_nearest_x_orders``, ``test_x_refusal``, ``test_size_command_x_refused``
     - fixed
   * - F7
     - low
     - SPEC= was not documented, a refused sizing left the older design in place, every
       corner of the check ran in one folder, make gmid had no job count, and the README's
       [target] table was wrong.
     - size removes the design before it starts, the design names its specification in
       [source] and the check prints it, the check runs in build/prediction/CORNER, make
       gmid takes JOBS=, and the README follows the code.
     - ``test_refused_size_removes_design``, ``test_check_prints_spec``,
       ``test_check_no_spec``, ``test_default_run_folder``, ``test_make_gmid_jobs``
     - fixed
   * - C1
     - high
     - The plan broke each loop between the follower drain and the shunt gate with the
       capacitor on the driving side, which leaves the path through the capacitor closed
       and reads 10 to 26 degrees high (54.7 against 42.2 degrees on x_y at tt, 0.2 pF).
     - The probe takes the shunt gate and every capacitor on that node to the load side.
     - ``test_loop_deck_breaks_every_path``
     - fixed
   * - C2
     - medium
     - The tt, ss and ff sections hold the MIM at nominal, so its own spread of -13 to
       +15 % was seen by no run.
     - The sizing takes the margins with the capacitor at its low corner, and the study
       takes the peaking at its high corner, each drawn as the nominal square of equal
       value.
     - the study's table "Capacitor at its corners" (55.8 degrees and 0.98 dB at worst)
     - fixed
   * - C3
     - medium
     - The plan stated 1.5 to 10 pF, but iz/ix falls to 6.8 MHz at 10 pF, under the
       specification's 10 MHz, and the claim that the loops keep 45 degrees below the range
       held only down to 1 pF.
     - The stated range is 1.5 to 6 pF (12.1 MHz or more at 6 pF), and the design notes
       give the margin and peaking at 1, 0.2 and 10 pF as measured.
     - the study; the prediction check at 1.5 and 6 pF
     - fixed
   * - C4
     - low
     - The drain nodes xdy and xdx leave the top plate on metal 4 with 55 dB of loop gain
       behind them, and the MIM rules (capm.11, capm.2a, capm.3) take room between and
       around the two squares.
     - None yet. The layout of the block must keep xdy and xdx short and away from X, Z,
       xpd and each other, and route nothing under the metal-3 plates but xsy, xsx or VSS.
     - the layout of the CCCTA
     - open (``unbuilt:cell:cccta``)
   * - W1
     - low
     - The transconductor is now the first candidate tried (gm/ID 14 before trim), whose
       shunts are 5 fingers, not 6, so the least saturation margin falls from 34 to 22 mV
       at tt 125 C and from 15 to 2 mV at ss 125 C.
     - None yet. The op bench's sat_margin row now reads it on the block netlist: 17.9 mV on
       g_np_0 at tt 125 C (N11). The crossings' bench (``make crossings``) is not built.
     - the sizing's printed margins; the op bench
     - open (``unbuilt:fix:g_shunt_margin_hot``, ``cccta:spec:sat_margin``)
   * - W2
     - low
     - The kit's mismatch is read with every other kit parameter set to 0, so a later kit
       that scaled the AGAUSS term by such a parameter would read 0 (refused) or a biased
       sigma (not refused).
     - None. The present kit scales neither term for nfet_01v8 or pfet_01v8.
     - tests/test_mismatch.py against the installed kit
     - accepted
   * - W3
     - low
     - ``rotor-trim size`` removes whatever --out names before it sizes, so a mistyped
       --out loses that file even when the sizing is refused. Only the specification is
       guarded.
     - The command refuses an --out whose first line is not that of a rotor-trim design,
       and leaves it in place.
     - ``test_size_out_not_a_design``
     - fixed
   * - W4
     - low
     - The x stage's pfet copies keep 4.12 um fingers, which draw 0.85 % less per um than
       the tables say. X settles 0.35 mV low and Rx reads 0.34 % under its prediction.
     - None. Z copies X, so iz stays balanced (-0.4 nA), and Rx is trimmed by the cal
       bench.
     - the prediction check (branch currents within 0.5 %)
     - accepted

Found while building the block netlist
--------------------------------------

The plan of the block netlist, its bias from IBIAS, its trim inputs and its op bench was
reviewed by one reviewer with no part in it before it was built (N1 to N4). The reviewer
ran the planned chain in ngspice at seven points. The rest were found by the workers that
built the parts and by the first sign-off runs of the block (N5 to N11).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - N1
     - high
     - The plan fed both array references from an IBIAS diode through copies of 16, 18 and 33
       4 um by 1 um fingers at 62.5 nA each. In weak inversion the copies, whose drains sit up to
       0.4 V above the diode, read 2.9 to 10.3 % high over corner (the review's ngspice run),
       while the LSB window of the base of 16 units is about 3 % wide.
     - The chain is drawn at L = 4 um, and the sizing works out every copy at its own drain
       voltage from the tables at all nine points, takes each point's LSB from it and sets each
       point's code from its own LSB.
     - ``make check-block`` (every reference within 0.6 %); tests/test_bias_reference.py
     - fixed
   * - N2
     - medium
     - The plan's rule of the fewest fingers put the IA LSB 0.56 % under the top of its window,
       and its stated IBIAS range (+-1.5 %) was not the one the ratios give.
     - The counts are the most centred in the code window, the fewest fingers only breaking a
       tie. The IBIAS range is worked out from each point's LSB and written to the design.
     - ``test_choice_centres_both_arrays``, ``test_choice_follows_the_error``, ``test_ibias_reach_by_hand``
     - fixed
   * - N3
     - medium
     - The plan held the IA array's output at 0.30 V instead of the 0.66 V of the headroom rule,
       with a loss figure measured at other unit currents.
     - The ia_out row keeps 0.66 V, and the ia_loss and ib_loss rows measure each array's output
       against its reference in the block. ia_out misses at tt -40 C (0.606 V) with an output
       error of +0.50 % there.
     - the op bench
     - open (``cccta:spec:ia_out/schematic``)
   * - N4
     - low
     - Scaling the base of 16 by 2^bits/32 gives a 1-bit array a single base unit, which the
       common-centroid placement refuses.
     - The base is rounded up to an even count of at least 2.
     - tests/test_circuit.py
     - fixed
   * - N5
     - medium
     - Buffered bit nets named ta0 to tb4 are the trim pins TA0 to TB4 to ngspice, which ignores
       case, so each pin would be shorted to its own buffer's output.
     - The nets are ta0_buffered and so on, and the netlister refuses a net that differs from a
       port or another net only in case.
     - tests/test_block.py
     - fixed
   * - N6
     - high
     - With the arrays compiled from the design (base 16) and the 2 um pfet unit, trim_step_b
       missed at 0.19 LSB in tt sample 28 of the dac bench, and dnl_b reached 0.81 LSB.
     - The pfet unit is 4 um long, as the mismatch study had measured. trim_step_b is 0.699 LSB
       and dnl_b 0.301 LSB over the 40 samples.
     - the dac bench (``signoff run``)
     - fixed
   * - N7
     - low
     - With no IBIAS current the pull-downs are off, so an open trim pin floats and its first
       inverter can draw through current.
     - None. The pin table tells you to drive every trim pin; an open pin reads 0 only while
       IBIAS flows.
     - doc/studies/trim_inputs.py (1.8 V on an open pin without IBIAS)
     - accepted
   * - N8
     - low
     - The op bench fails a run on any ngspice line that starts with ``Error:``, even one that
       does not touch the figures.
     - None. It fails safe, and the kit printed no such line in the five corners.
     - tests/test_opbench.py
     - accepted
   * - N9
     - medium
     - The op bench finds its devices by the schematic's instance names (x<group>_<k> and the
       array units). An extracted netlist renumbers them, so sat_margin and the loss rows can't be
       measured on the layout as the bench stands.
     - None yet. It must be mended when the block is drawn.
     - the layout of the CCCTA
     - open (``unbuilt:cell:cccta``)
   * - N10
     - low
     - The netlister's own check builds its expectations from the same design that it writes
       from, so it catches a writer fault but not a wrong design.
     - None. The block prediction check simulates the written netlist against the sizing's
       predictions.
     - ``make check-block``
     - accepted
   * - N11
     - medium
     - On the block netlist the least saturation margin is 17.9 mV (g_np_0 at tt 125 C), under
       the 50 mV of the sat_margin row, as W1 predicted (22 mV).
     - None yet, see W1.
     - the op bench
     - open (``cccta:spec:sat_margin/schematic``)

Found while building the cal bench
----------------------------------

The cal bench was built on the block netlist and run at the five corners and over 40
samples at tt. It changes no part of the circuit, so it had no review before it was built.
K1 to K8 were found by its first runs. K9 came from a later report of a code pair picked at
tt 27 C and run at -40 C and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - K1
     - medium
     - A full cal run takes about 11 s of one core. The 40 samples of offset_z, the same 40 for
       the fault z_mirror_half_offset and the five corners would add about 9 minutes to CI on
       two cores, against the 60-minute limit.
     - A sampled run simulates the operating point alone (about 5 s), because the rows that
       take samples read only the z offset, the standing currents and idd.
     - ``signoff run`` (offset_z over 40 samples, 0.626 uA both ways)
     - fixed
   * - K2
     - low
     - The standing currents io+ and io- at vz = 0 are equal in every nominal run, because the
       transconductor is symmetric with Z at REF. standing_on adds nothing to standing_op
       without mismatch.
     - None. Both rows are kept, because they part under mismatch (sigma 2.55 and 2.10 uA).
     - the cal bench
     - accepted
   * - K3
     - high
     - io+ and io- at vz = 0 read +1.070 uA at tt -40 C and -1.985 uA at tt 125 C, outside the
       1 uA of the standing rows. The sizing balances the pfet copies of the transconductor
       at tt 27 C only, and predicted +1.08 and -1.96 uA.
     - None yet. The study "Standing output current" (doc/studies/standing.py, commit 132d036)
       traces it to the VSG of the pfet diodes g_dp and g_dn, which moves both the pfet copies
       and the nfet feedback parts off their outputs' VDS. No copy count of the L = 0.5 um
       mirror keeps both ends within 1 uA (+-1.38 uA at best). The mirror at L = 1 um with
       16 diode and 49 copy fingers, its count set for the least worst current over the five
       corners, keeps io+ within +0.866 uA and moves no other row. The sizing does not do this
       yet, and the crossings and mismatch of that variant were not run.
     - the cal bench
     - open (``cccta:spec:standing_op/schematic``, ``unbuilt:fix:standing_balance``)
   * - K4
     - medium
     - Over 40 samples at tt, io+ and io- at vz = 0 spread by 2.55 and 2.10 uA sigma, so mean
       +- 3 sigma reaches -8.06 and +6.36 uA.
     - None yet. The stretch rows standing_op_mismatch and standing_on_mismatch print it. The
       prediction check names the single-finger followers g_fp and g_fn as the largest part.
     - the cal bench (stretch rows)
     - open (``unbuilt:fix:standing_mismatch``)
   * - K5
     - low
     - The supply current is 376.8 uA at tt 125 C and 275.6 uA at ss. The specification bounds
       it at tt only (268.8 uA).
     - None. The design notes give the figure at every corner.
     - the cal bench
     - accepted
   * - K6
     - low
     - While the block has no layout, signoff simulates the committed schematic, so a fault in
       the netlister is seen only when the fault's build rewrites netlists/cccta.spice.
     - The build of z_mirror_half is ``make views``, which writes the committed netlists from
       the patched netlister.
     - the faults check
     - accepted
   * - K7
     - low
     - The cal bench fails a run on any ngspice line that starts with ``Error:``, as the op
       bench does (N8).
     - None. It fails safe.
     - tests/test_calbench.py
     - accepted
   * - K8
     - low
     - The -3 dB point is read from the magnitude of iz/ix, so a reversed z output still gives
       a bandwidth.
     - None. The izix_sign row fails a reversed or halved z output.
     - the fault z_mirror_half_sign
     - accepted
   * - K9
     - medium
     - The documents did not say that a code pair picked at one temperature does not hold Rx
       and gm at another.
     - The design notes say to pick the codes at the temperature of use.
     - design notes, "Trim range"
     - fixed

Reported DRC on the drawn arrays
--------------------------------

The report's KLayout run on commit 3165a4e named trim_ia_b1 to trim_ia_b4 under nsd.5a
and six more failing items. The layout check, run on the arrays of
the same commit, gives the report's counts and places in those four and finds trim_ia_b5
under nsd.5a and trim_ib_b1 to trim_ib_b5 under psd.5a. Only the select implant
enclosure was added to the layout check. Other rules of the rule manual that neither the
kit's KLayout deck nor Magic's full rules check were not surveyed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - E1
     - high
     - An implant over the units that ends level with the source and drain ends of the top
       and bottom unit rows breaks nsd.5a (nsdm, trim_ia) and psd.5a (psdm, trim_ib), which
       ask for 0.125 um. The DRC of ``signoff run`` passes it, because neither the kit's
       KLayout deck nor Magic's full rules check this enclosure away from a butted junction
       (``cccta:drc:trim_ia_b1/nsd.5a`` to ``cccta:drc:trim_ia_b4/nsd.5a`` in the report).
     - The implant over the units encloses every unit diffusion by 0.125 um, and the layout
       check holds every select implant's enclosure of the diffusion and tap under it.
     - the layout check on every built GDS in ``make test``; the variants
       ``unit_implant_short`` and ``ring_implant_short`` (0.120 um) and
       ``ring_out_of_implant``, ``test_implant_at_rule_passes`` (0.125 um), and the
       butted-junction cases of tests/test_layout_check.py
     - fixed

Reported figures of an older drawing
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - P1
     - low
     - The area table gave the arrays of commit e7cd5bd; the IB arrays drawn now are up to
       26 % larger.
     - The area, placement and slot figures are those of commit 48823bf.
     - design notes, "Placement" and "Layout"
     - fixed
