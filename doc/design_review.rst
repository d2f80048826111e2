Design review
=============

Each finding against the crimux plan is listed with the case that fails, its severity, the fix
and the test or run that covers it. DR rows are the findings of the design review of the plan,
under the same numbers (DR-12 to DR-14 are the second review's cases), and F rows come from work
on the design. Where the part concerned is
not built yet, the row names the step of the order of work that builds it and the pending row that
holds it open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The block's tri-state sum bus has several drivers, and Yosys's ``check -assert`` stops ORFS
       synthesis, so no database is written.
     - high
     - The structural netlist enters ORFS through SYNTH_NETLIST_FILES, with tie cells
       instantiated.
     - Not built yet (step 5). Will be covered by the block flow in CI and signoff's routed check.
       Pending: ``crimux:routed``, ``crimux-brief:block:csel8``.
   * - DR-2
     - Views written straight to their committed paths make signoff's rebuilt check compare a
       file with itself, so a stale view passes.
     - high
     - Every view is built under build/; ``make views`` copies it to cells/CELL/, and
       signoff/crimux.toml pairs the two under [[rebuilt]].
     - signoff's rebuilt check in CI (creinvn_2.lef, passing since the run of 2026-12-22). The
       Liberty and Verilog pairs come with step 4.
   * - DR-3
     - Characterisation left out of CI, and 100 minutes allowed on two cores.
     - high
     - Characterisation runs in CI, one ngspice run per arc, within a core-minute budget; stage
       times are printed by .ci/run and kept in doc/ci.md from a run pinned to two cores.
     - The timed CI run in doc/ci.md (stage times). Characterisation itself is not built yet
       (step 4, pending ``crimux-brief:char:crchar``).
   * - DR-4
     - A lexicographic z3 objective over integer positions does not finish on cells of ten
       columns, so crmux4_tg_1, crfa14_1 and crebufn_4 could never be built.
     - high
     - Only width and diffusion breaks are proven optimal, with successor Booleans, mirror
       symmetry excluded and multi-finger devices placed as one unit; routing is best found within
       its rlimit.
     - crgen's ctest units (a budget one unit short of the proof fails, never a wider plan) and
       ``make check-plans`` in CI. doc/solver.md records each cell's rlimit; crfa14_1, the largest
       so far, used 88,344,554 of 200,000,000 units in about 17 s.
   * - DR-5
     - Each planted fault rebuilt the whole library on one core, about 120 core-minutes each, and
       the dropped diffusion-sharing fault was missing.
     - high
     - Each fault rebuilds only its cell and names it in fails; the diffusion-sharing fault is
       caught by the plan check on a case in tests/cases/.
     - shared_diffusion_dropped is a [[fault]] whose build rebuilds crgen only and whose command is
       ``make check-plans``; tests/cases/no_sharing.cdl places one site narrower without the
       constraint. The other faults are not built yet (steps 3 and 4, the
       ``crimux-brief:fault:*`` rows).
   * - DR-6
     - OpenROAD's resizer can swap one mux2 topology for another, or for a kit cell with the same
       pins, so the per-topology comparison is wrong or a cell vanishes.
     - high
     - set_dont_touch on every cr instance in PRE_FLOORPLAN_TCL, and a test that compares the
       routed cell list with the netlist.
     - Not built yet (step 5). Pending: ``crimux-brief:block:csel8``.
   * - DR-7
     - The sensitivity estimate of sigma(tpd) used threshold shifts only, so a correct Monte
       Carlo run fails the factor-of-1.5 comparison.
     - medium
     - One deterministic one-sigma run for each kit mismatch parameter (delvto, factuo, dw, dl) of
       each device, added in quadrature.
     - Not built yet (step 6). Pending: ``crimux-brief:study:mismatch``.
   * - DR-8
     - The platform's decap fill cells break M1.b after routing, so the routed check's DRC fails.
     - high
     - FILL_CELLS holds sg13g2_fill_1 and sg13g2_fill_2 only.
     - Not built yet (step 5). Pending: ``crimux:routed``.
   * - DR-9
     - Pins off the router's tracks: the technology LEF has Metal1 at 0.42 um in y and Metal2 at
       0.48 um in x, while the platform's tracks are the other way round.
     - medium
     - The template takes the pin grid from the technology LEF (x on 0.48 um, y on 0.42 um, the
       row nine tracks high), and the cells' pins cover grid points. MAKE_TRACKS comes with the
       block.
     - tests/test_template.py (pin grid and whole tracks per row). creinvn_2's A, TE_B and Z
       labels sit on grid points (x = 1.44, 0.96, 1.92 um). MAKE_TRACKS: step 5.
   * - DR-10
     - The first step held about three issues of work.
     - medium
     - The order of work starts with the template and drawing backend on one cell drawn from a
       written plan, then placement, then routing and the other central cells.
     - The order of work: step 1 built the template, the drawing backend and creinvn_2, and step 2
       the placement with its checks and the four central schematics, without routing.
   * - DR-11
     - CI's 25-sample mismatch rows could pass with mismatch silently off, because the zero-spread
       and missing-parameter guards ran only in ``make mc``.
     - medium
     - The summariser runs in CI on the sign-off run's samples, with both guards.
     - Not built yet (step 6). Pending: ``crimux-brief:study:mismatch``.
   * - DR-12
     - The unrestored carry chain of crfa14_1 (four transmission gates, and a fifth pass device in
       the crmux2_pt_1 copy) is never checked for levels as a chain, so the block can pass every
       check and still give a wrong or late carry at ss.
     - high
     - Simulate the extracted four-bit ripple with its tie cell and carry mux at tt and ss, for
       every propagate length and both carry values, with the 10 % level check; add restoring
       buffers where it fails.
     - Not built yet (step 5). Pending: ``crimux-brief:block:carry_chain_levels``.
   * - DR-13
     - The select-path comparison sets output loads but no input drivers, which leaves the
       driver's resistance and charge out of the pass mux's delay and energy, and can rank the
       topologies wrongly.
     - high
     - benches/cmp_mux2.sp drives every data and select pin of every topology from the same kit
       gate, measures delay from that gate's input and counts its supply energy.
     - Not built yet. Pending: ``crimux-brief:study:select_path_drivers``.
   * - DR-14
     - A least-width placement that cannot be routed makes crgen exit with status 2, although a
       wider placement within the area goal would route, and such a plan would also fail the
       width-equals-CP-SAT check.
     - medium
     - When routing is unsat, exclude that placement and try the next, then the next width;
       compare z3 with CP-SAT on the unrouted optimum and record the routed width apart, against
       the area goal.
     - Built. crgen tries each width from the optimum's up to four sites wider: the placements of
       that width taken in turn with narrower ones widened, and the optimum spread by one or two empty
       columns, 32 on Metal1 alone and then 4 with Metal2, each attempt within its own limit and all
       within the cell's rlimit. The plan keeps ``placement.rows`` (the optimum, compared with
       CP-SAT) beside ``routing.rows`` and records ``routed_sites``. tests/cases/inverter.cdl is the
       fallback case: its 3-site optimum gives A no two access points, and it routes at 4 sites (the
       crgen unit test ``inverter_falls_back_one_site`` and the fixture
       tests/cases/inverter.routed.json). creinvn_2 falls back from 8 to 9 sites and crmux2_pt_1
       from 6 to 7. Still open: mirror_ab, crmux2_tg_1 and crmux2_cmos_1 route at no width up to
       four sites wider (F-17, F-23).
   * - DR-15
     - In the first column model (nMOS Activ top at 1.38 um, pMOS bottom at 2.06 um) a column
       with gates of two nets facing each other could contact neither gate, because their poly
       pads would be 0.13 um apart where Gat.b needs 0.18.
     - high
     - The rows stand 0.96 um apart (nMOS Activ top at 1.22, pMOS bottom at 2.18), derived from
       the template by crgen (F-13 gives why not 0.92). Facing contacts sit on the nMOS and pMOS
       tracks, 0.48 um apart, their pads Gat.b apart.
     - tests/cases/facing.cdl, whose two gate columns each hold an nMOS gate of A facing a pMOS
       gate of B, is routed by crgen (A and B each joined by a poly bar, contacted on their own
       tracks) and passes both of the kit's DRC decks in tests/test_routed_drc.py, with the
       inverter, buffer, pass_pair and nand2 cases; the ctest ``tracks_from_the_template``;
       signoff's drc check of creinvn_2 and of crmux2_pt_1, whose gate columns are all aligned
       in one net.
   * - DR-16
     - Pin access counted a Via1 point next to the cell's own Metal2.
     - medium
     - Built. An access point is a pin grid point inside the cell that the net's Metal1 covers and
       at which one of the technology LEF's single-cut Via1 (read into the template) fits with its
       Metal1 landing M1.b from other nets' Metal1 and the rails, its cut V1.b from every Via1 of the
       cell and its Metal2 landing M2.b from other nets' Metal2. crgen routes so that every signal
       pin has two, records them in the plan, and recounts them from the drawn shapes; the plan check
       recounts them again and fails on a pin with fewer than two.
     - tests/test_plan_check.py: a Metal2 line of Y 1 nm inside M2.b of A's access point (the point
       no longer counts, and the check fails), the same line at exactly M2.b and clear of every
       landing (the count stands), a pin with one access point, both orders of two pins. The crgen
       unit tests check two points on every pin of the inverter, nand2 and pass_pair. creinvn_2 and
       crmux2_pt_1 are drawn from crgen's plans with two points on every pin (F-17); crmux2_tg_1 and
       crmux2_cmos_1 do not route yet (F-23).
   * - DR-17
     - A route fallback could hide the diffusion-sharing fault behind a legal wider plan.
     - high
     - The plan keeps the optimum's rows beside the routed rows, and the plan check checks
       sharing on both and compares the optimum with CP-SAT. ``make check-plans`` builds the
       plans with ``make -k``, so a plan that crgen refuses fails the stage while every other
       plan is still checked and reported.
     - The shared_diffusion_dropped fault, run by signoff on a copy with the routed cases in
       ``check-plans``: the plan check prints "share a diffusion between" for the placed cells and
       no_sharing. tests/test_plan_check.py checks sharing in ``routing.rows``, and in
       ``placement.rows`` of the routed inverter, whose routing fell back from 3 to 4 sites
       (``placement_rows_share``).
   * - DR-18
     - Fallbacks and fault copies had no routing budget.
     - medium
     - One rlimit a cell covers placement, the enumeration of other placements and every routing
       attempt, each attempt within its own limit (20,000,000 units); the plan records what each
       stage used and what the excluded attempts spent, and a cell that spends its rlimit exits 2.
     - The ctest ``routing_refuses_rlimit_spent``: the inverter with a budget of its placement, its
       excluded attempts and one unit, so it is spent during the fallback (exit 2, no plan).
       doc/ci.md gives the stage times, with the fault copies' routing under signoff.
   * - DR-19
     - The routing step was three issues of work in one.
     - low
     - Split into Metal1 routing with crmux2_pt_1; Metal2, pin access, fallback and creinvn_2;
       then crmux2_tg_1 and crmux2_cmos_1.
     - The order of the issues.
   * - F-1
     - The kit's nmos and pmos PCells draw Metal1.pin boxes on every diffusion stripe and a name
       text on layer 63; left in a flattened cell they read as unlabelled pins.
     - medium
     - gen/draw_cell.py removes the PCells' Metal1.pin, GatPoly.pin and text shapes after
       flattening and draws only the plan's pins.
     - tests/test_draw_cell.py (the drawn cell's pin shapes are the plan's pins and rails only),
       and signoff's lef check (5 pins on creinvn_2).
   * - F-2
     - benches/cmp_einvn_2.sp, run for the kit's sg13g2_einvn_2 at the first point of the kit's
       Liberty table, gives delays up to 40 % above the table's, so its absolute figures are not
       confirmed.
     - low
     - None yet; the comparison between the two cells in one bench stands, and crchar will give a
       second measure.
     - Pending: ``crimux-brief:study:einvn_bench_check``.
   * - F-3
     - In the POSIX locale of a bare container (no LANG, LC_ALL=C), ``make`` stops in
       gen/draw_cell.py with a UnicodeDecodeError, because template/sg13g2_row.json carries a
       micro sign in its rule texts and the file was opened in the locale's encoding.
     - high
     - Every text file that the scripts and tests read or write (JSON, CDL, Verilog, LEF, decks,
       logs) is opened as UTF-8, and .ci/run runs with LC_ALL=C and no LANG.
     - tests/test_locale.py draws creinvn_2 and writes its LEF under LC_ALL=C; it failed with
       the UnicodeDecodeError before the fix. .ci/run itself runs under LC_ALL=C.
   * - F-4
     - On a fresh machine ``make test`` stops with "No module named pytest", because only .ci/run
       installed requirements.txt.
     - medium
     - ``make`` and ``make test`` depend on ``make setup``, which installs the pinned packages into
       the interpreter that runs the scripts and tests and checks that it imports klayout.db and
       pytest; .ci/run calls that same target.
     - .ci/run on a clean clone with an empty HOME, which installs only through ``make setup``.
   * - F-5
     - creinvn_2.lef gave Z as DIRECTION OUTPUT, so a router or timer would take a bus of such
       drivers for a short between outputs.
     - medium
     - gen/write_lef.py reads the cell's Verilog model and writes OUTPUT TRISTATE for an output
       driven by bufif0, bufif1, notif0, notif1 or an assignment of 'bz; the committed LEF was
       rebuilt with ``make views``.
     - tests/test_write_lef.py (each direction, comments ignored, and a missing, garbled or
       mismatched model failing), and signoff's lef and rebuilt checks on creinvn_2.lef.
   * - F-6
     - crgen places creinvn_2 in 8 sites, against 7 for its plan written directly, because each
       enable device has one net on both outer stripes and is placed as one two-finger unit.
     - low
     - None. Splitting a device into parts would undo the DR-4 fix, so the written plan stays the
       drawn cell until routing draws crgen's plans, and the area goal is judged on the drawn cell.
     - ``make solver-table`` (doc/solver.md).
   * - F-7
     - z3 reads its resource counter only now and then, so a check given a limit of 780,000 units
       finished after using 788,451, and a budget short of the proof still gave a plan.
     - medium
     - crgen takes any check that ends past the cell's budget as spent and exits with status 2.
     - The ctest unit ``rlimit_short_fails_rather_than_widening`` and the ctest
       ``refuses_rlimit_spent``, both with a budget one unit below the proof's use.
   * - F-8
     - crgen stopped with "z3: index out of bounds" on a cell with one device a row, because an
       empty vector reached z3's pseudo-Boolean and sum builders.
     - medium
     - Empty vectors are skipped.
     - The ctest unit ``one_device_a_row`` (tests/cases/inverter.cdl) and the plan check on its
       plan.
   * - F-9
     - A pre-layout bench that walks the vectors in counting order reaches A = B = 0 only from
       power-up, where the 3T XOR node H sits near 0.10 V, and so hides its weak low of about
       0.4 V.
     - medium
     - benches/fa14_truth.sp enters every vector from each of the other seven (57 vectors), and
       the table gives the worst level of each output.
     - ``make truth`` in CI, at tt and ss.
   * - F-10
     - benches/cmp_einvn_2.sp had a ``.tran`` line and a ``run`` in its ``.control`` block, so
       ``ngspice -b`` ran the transient twice and printed every measure twice.
     - low
     - The ``run`` line is removed. The figures are unchanged (creinvn_2 fall 53.0 ps and the kit
       cell's rise 57.8 ps at tt, ``make study-einvn``), so this does not explain F-2.
     - ``make study-einvn``; its log now holds one transient.
   * - F-11
     - z3 takes a check's rlimit as an unsigned int, so a crgen budget above 4,294,967,295 would
       have wrapped to a smaller limit without a message.
     - low
     - crgen refuses an rlimit outside 1 to 4,294,967,295 with exit status 2.
     - The ctest unit ``rlimit_beyond_z3s_range_is_refused``, one unit each side of the limit.
   * - F-12
     - ``make setup`` ran ``python3 -m pip install`` into the interpreter itself. On a clean clone
       whose python3 is the operating system's (Debian's 3.13), pip refused with
       "externally-managed-environment" (PEP 668) and .ci/run stopped in its install stage. The
       README also asked for a preinstalled klayout module.
     - medium
     - ``make setup`` creates build/venv from python3 and installs requirements.txt into it, which
       now pins klayout 0.30.12. Every Python step, the tests and crgen's CMake use the
       environment's interpreter. .ci/run installs python3-venv when venv or ensurepip is missing.
     - tests/test_setup.py (the tests run inside build/venv with the pinned versions) and the two
       clean-clone runs of doc/ci.md, section "Set-up with an operating system's Python".
   * - F-13
     - The rows of DR-15 (0.92 um apart, nMOS Activ from 0.50 to 1.24 um) counted poly only. The
       kit's PCells draw each stripe's Metal1 over its whole Activ, so a poly contact's Metal1
       beside a stripe of another net came within 0.15 um of it, and a 1.12 um pMOS with its top
       above 3.30 um put the PCell's pSD over the VDD tap (pSD.e) while a 0.74 um nMOS starting
       below 0.48 um broke pSD.j; on the first routed buffer the kit's main DRC deck flagged
       Cnt.g1 and the maximal deck pSD.e and pSD.j.
     - high
     - The rows follow from the template: nMOS top = max(rail + M1.b, pSD band + pSD.j) + 740,
       pMOS bottom = min(rail - M1.b, pSD band - pSD.i) - 1120, giving 1.22 and 2.18 um. The
       template extractor now reads pSD.i and pSD.j. crgen draws the stripes' Metal1 20 nm short
       of the Activ on the side of the tracks, and the tracks keep M1.b from it.
     - tests/test_routed_drc.py (three routed cases, both decks, no item); the ctest
       ``template_missing_a_rule_is_refused`` (a template without pSD.j).
   * - F-14
     - The kit's nmos PCell draws a 0.15 um finger as a dog bone, 0.87 um long with its contacts
       0.57 um apart, not on the 0.51 um column pitch that the placement model assumes.
       crfa14_1's MN0 and MN2 are 0.15 um, so its placement (20 sites) is not what would be drawn.
     - medium
     - crgen refuses to route a finger under Cnt.a + 2 Cnt.c (0.30 um) and names it. The placement
       model needs the dog bone's width before crfa14_1 can be drawn.
     - The crgen refusal "MN0: finger of 150 nm is under 300 nm" (run before the routing widths
       grew to four sites wider); ``make route-attempts`` now ends earlier, with the rlimit spent on
       the enumeration of placements. Pending: ``crimux-brief:cell:crfa14_1``.
   * - F-15
     - On the Metal1 grid of doc/plan_format.md the optimum placements of the central cells do not
       route: a contact on a gate column blocks Metal1 on both neighbouring stripe columns on its
       track and diagonally (0.17 um where M1.b needs 0.18), and the three tracks are closer than a
       Metal1 pitch. On Metal1 alone creinvn_2 routed in none of 96 placements and
       tests/cases/nand2.cdl, which the kit draws in 4 sites, in none of 60.
     - medium
     - Partly: Metal2 with Via1 gives the crossings that Metal1 cannot. creinvn_2 routes at 9 sites
       with four Metal2 lines, nand2 at 6 with three (doc/solver.md). Bare series stripes and
       larger pads, as the kit draws them, would free Metal1; they are not built.
     - The crgen unit test ``nand2_routes_with_metal2``; the ctest ``refuses_unroutable`` (nand2 held
       to 4 and 5 sites and one Metal2 attempt, exit 2); ``make route-attempts`` for the cells that do
       not route (F-17).
   * - F-16
     - The shape guard's first spacing check compared rectangles pairwise and flagged the inner
       corner of an L-shaped wire of one net as a 169 nm space, which the kit's deck does not.
     - low
     - The guard measures facing edges of the merged polygons only, euclidean at corners.
     - The ctest ``guard_space_at_and_under_the_limit`` (an inner corner passes, a notch fails).
   * - F-17
     - Two access points a pin (DR-16) cost width on three tracks. Between the rows only the middle
       track lies on a pin grid row, so a gate input needs a middle-track line across two grid points
       480 nm apart, with every other net's Metal1 clear of both landings on all three tracks. The
       middle track is within M1.b of both others (220 and 260 nm apart, 160 nm lines), so a
       middle-track line owns every column it crosses: no other net can use the nMOS or pMOS track
       there. A port whose one terminal is an nMOS stripe (crmux2_pt_1's D1) covered one grid row
       (y 840) in its Activ, and its second point needed a stub to the nMOS track, where it met S's
       middle-track line. The kit's own cells do not meet the rule: sg13g2_inv_1's A covers one grid
       point.
     - high
     - A port's stripe may reach on past its Activ to the grid row short of its track (y 1260 or
       2100), keeping M1.b from every other net's Metal1, which gives it a second access point
       without the track. crmux2_pt_1 now routes with two access points a pin at 7 sites (the width
       of its plan of before pin access), drawn from crgen's plan alone, and pass_pair at 4 sites
       (5 before). Gate inputs still need the middle-track line.
     - The crgen unit test ``pass_pair_reaches_past_its_activ`` (D1's second point lies between the
       nMOS Activ and track, its Metal1 ends M1.b short of the track's); signoff's drc, lvs and logic
       of crmux2_pt_1; tests/test_routed_drc.py runs both of the kit's decks on pass_pair.
       mirror_ab still routes at no width (a listed miss there), and crmux2_tg_1 and crmux2_cmos_1
       are F-23.
   * - F-18
     - The shape guard flagged a Metal1 line that steps from the middle track down to the nMOS track
       and runs on in the other direction: the two inner corners of the step are 171 nm apart
       diagonally, but the line itself fills the space between them. The kit's main and maximal
       decks report nothing on that routing of creinvn_2.
     - low
     - The guard skips a pair of facing edges when the layer fills the whole space between them
       (shielded, as the kit's deck measures).
     - Both of the kit's decks on the routed creinvn_2 (signoff's drc) and the routed cases
       (tests/test_routed_drc.py).
   * - F-19
     - With Metal2, a net's Metal1 can fall into pieces joined only through Metal2 or poly, and a
       piece (a pad and one rise, 76,800 nm2) came under M1.d while the net's total line length met
       the 403 nm the model required. The guard caught it, so no plan was written.
     - medium
     - After each model crgen finds the Metal1 islands of the drawn pieces; one under M1.d adds a
       clause that those pieces may not be drawn without one more piece touching them, and the
       search goes on. A Via1 on a stripe is allowed only where the stripe and its landing meet M1.d
       without a stub. Every routed attempt passes the guard before it is taken.
     - The plans' ``islands_excluded`` and ``guard_refusals`` figures (doc/solver.md); the guard's
       M1.d check on every plan.
   * - F-20
     - A poly bar between two gates of A and a contact of one of those gates, jogged on the middle
       track, left a notch of 170 nm (Gat.b is 180) between the bar's top and the jog's bottom; the
       model checked a bar only against other gates' poly.
     - medium
     - A bar may not be chosen with a contact of its own gates whose poly comes within Gat.b of it
       without touching it.
     - The shape guard's Gat.b check on every routed attempt; signoff's drc of creinvn_2.

   * - F-21
     - CI of 208195e failed in the cells stage: two draws ran at once under ``make -j2`` and one
       stopped with "No such file or directory: '/tmp/via_stack_code_pre.py'". The kit's PCell
       library (sg13g2_pycell_lib, loaded by every ``klayout -zz`` with the kit's KLAYOUT_PATH)
       writes ``<module>_pre.py`` under a fixed name in the temporary folder and removes it after
       loading, so two runs that share that folder race. This is in the kit, which the project
       does not change.
     - high (CI fails at random)
     - Each draw and extraction recipe in the Makefile runs with a TMPDIR of its own under
       build/tmp, and each test that starts klayout gives it the test's own folder.
     - tests/test_makefile.py reads ``make -n`` for two draws and two extractions and fails on a
       run without TMPDIR or two runs that share one.
   * - F-22
     - With the reach of F-17, crgen routed creinvn_2 so that one pair of A's gates facing each
       other across the rows took no contact and was reached from the other pair by a poly bar over
       the nMOS row. The model counted the pair as one node, but its straight poly line was drawn
       only as part of a contact, so the pMOS gate was left open: the plan check printed "net A is
       split into 2 parts", and signoff's lvs found 4 pMOS devices for 3.
     - high
     - Every pair of gates of one net facing each other is drawn joined straight whatever its
       contact; the line is among the fixed shapes that contacts and poly bars of other nets keep
       Gat.b from.
     - The crgen unit test ``joined_pairs_drawn_straight`` (inverter_2: both pairs drawn straight);
       the plan check's connectivity recount in ``make check-plans`` on every routed plan; signoff's
       lvs of creinvn_2.
   * - F-23
     - crmux2_tg_1 and crmux2_cmos_1 route at no width from 8 to 12 sites, on Metal1 alone or with
       Metal2, and they do not even when their pins need no access point (a debugging run outside
       the product, 2026-12-23). In the transmission-gate pair, S and SB, or D0B and D1B, or the
       inputs D0 and D1 must cross between the rows. Where two gates of different nets face each
       other, their contacts take the nMOS and the pMOS track of that column and the middle track
       between them is within M1.b of both, so nothing passes the column on Metal1. Metal2 runs only
       on stripe columns, and a Via1 on the nMOS or pMOS track only over a stripe of its own net, so
       a net with no stripe (a gate input) can use Metal2 only from the middle track. Runs outside
       the product on 2026-12-23, on a copy whose router also allowed horizontal Metal2 at every
       level for every net and tried the placements with fewest facing pairs first: with no access
       points required, crmux2_cmos_1 routed; with two a pin and a budget of 4,000,000,000 units
       (300,000,000 an attempt, six Metal2 placements a width) crgen proved no route for
       crmux2_cmos_1 at 8 to 12 sites (34 attempts, 910,734,547 units) nor for crmux2_tg_1. A copy
       of crmux2_cmos_1's CDL with its devices of 0.74 um and wider in two fingers, placed on rows
       set by its own widest fingers (nMOS Activ top at 1.03 um, pMOS bottom at 2.46 um, tracks at
       1.27, 1.68 and 2.22 um, the middle one clear of both others), placed at 14 sites and spent
       its rlimit on 81 attempts up to 16 sites without a route. With the enumeration's checks each held
       to 500,000 units (so that a hard proof is skipped, not waited for), the copy offered 81 and
       69 placements and still found no route within the rlimit; with up to six and eight sites
       wider (to 16 sites) the product found none either. The gate inputs' middle-track lines
       (S, D0 and D1, about 1.1 um of channel each on all three tracks) are what the channel cannot
       hold beside the crossings.
     - high
     - None yet. A channel of more tracks where the rows stand farther apart, a poly crossing (a
       gate's poly jogged across a neighbouring column between the rows), or Via1 on gate columns
       would give these nets a way past; each is a model change still to make. The cells stay
       pending with their figures.
     - ``make route-attempts`` (exit 2 with the figures for each); doc/solver.md. Pending:
       ``crimux-brief:cell:crmux2_tg_1``, ``crimux-brief:cell:crmux2_cmos_1``.
   * - F-24
     - The placer's enumeration of further placements proved each exact count of aligned gate
       pairs from the number of possible pairs down, and each break count: crmux2_cmos_1,
       crmux2_tg_1 and crfa14_1 spent their whole rlimit of 200,000,000 on it before any routing.
     - medium
     - The count of aligned pairs starts from the most that can face each other at once (a
       matching: for each gate net and finger count, the fewer of its nMOS and pMOS devices), and
       the enumeration has a budget of its own (50,000,000) inside the cell's rlimit; when that is
       spent it ends with the placements found, since the optimum is already proved. The plan
       records the budget, its use and whether it ended early.
     - The crgen unit tests ``most_aligned_is_a_matching`` (more nMOS than pMOS and the reverse,
       other finger counts, other gates) and ``enumeration_budget_at_and_under_its_use`` (with
       exactly the enumeration's use it ends as without a limit; one unit less ends it early and
       keeps the optimum).
   * - F-25
     - crmux2_pt_1 has no inverse of S: its pass pair's select inverse is the device polarity. So
       select_inverted_crmux2_pt_1, which exchanges S and its inverse at the pass pair by making the
       device that passes D1 a pMOS and the one that passes D0 an nMOS, gives the same netlist as
       d0_d1_swapped_crmux2_pt_1 up to device names (both Y = S ? D0 : D1). The two faults guard the
       same path from the CDL to the drawing for this cell.
     - low
     - None: it is what exchanging S and its inverse means for a complementary pass pair. A patch
       that added an inverter on S and drove the pair from it was also tried; crgen did not route
       that 8-device cell up to 12 sites (the same crossings as F-23), so it could not be the fault.
     - signoff's faults check: both faults must fail ``logic:crmux2_pt_1*``.
   * - F-26
     - The model kept a stripe's reach M1.b from the stripes and stubs of other nets only: its
       constraint was built before the track nodes, lines, contact pads and Via1 landings were
       among the model's shapes, so a model could draw a reach beside another net's Metal1 on the
       track. The shape guard, which checks every routed attempt, would have refused such a routing
       and excluded its placement; none was refused in the plans of 1d114cf to e7a45a6, and no
       drawn layout broke M1.b (signoff's drc and the kit's decks on the routed cases).
     - medium
     - The reach's M1.b constraint is built after every Metal1 shape of the model is listed. The
       routed plans change (creinvn_2 now 16,760 nm of wire and 4 Metal2 lines), with the same
       widths.
     - The crgen unit test ``pass_pair_reaches_past_its_activ`` now also requires that the guard
       refused no attempt; signoff's drc of creinvn_2 and crmux2_pt_1; tests/test_routed_drc.py.
