Design review
=============

Each finding against the crimux plan is listed with the case that fails, its severity, the fix
and the test or run that covers it. DR rows are the findings of the design review of the plan,
under the same numbers (DR-12 to DR-14 are the second review's cases, DR-15 to DR-19 the third's
DR-20 to DR-23 the fourth's and DR-24 to DR-28 the fifth's), and F rows come from work on the design. Where the part
concerned is not built yet, the row names the step of the order of work that builds it and the
pending row that holds it open.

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
     - When routing is unsat, exclude that placement and try the next, then the next width; compare
       z3 with CP-SAT on the unrouted optimum and record the routed width apart, against the area
       goal.
     - Built. crgen tries each width from the optimum's up to four sites wider: the placements of
       that width taken in turn with narrower ones widened, and the optimum spread by one or two
       empty columns, 8 on Metal1 alone and then 2 with Metal2, each attempt within its own limit
       and all within the cell's rlimit. The plan keeps ``placement.rows`` (the optimum, compared
       with CP-SAT) beside ``routing.rows`` and records ``routed_sites``. tests/cases/pass_pair.cdl
       is the fallback case (DR-23). Its 3-site optimum cannot route, and it routes at 5 sites (the
       crgen unit test ``pass_pair_falls_back``). creinvn_2 falls back from 8 to 10 sites and
       crmux2_pt_1 from 6 to 9. Still open: crmux2_tg_1 and crmux2_cmos_1 route at no width up to
       four sites wider (F-23, F-27).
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
       Metal1 landing M1.b from other nets' Metal1 and the rails, its cut V1.b from every Via1 of
       the cell and its Metal2 landing M2.b from other nets' Metal2. crgen routes so that every
       signal pin has two, records them in the plan, and recounts them from the drawn shapes; the
       plan check recounts them again and fails on a pin with fewer than two.
     - tests/test_plan_check.py: a Metal2 line of Y 1 nm inside M2.b of A's access point (the point
       no longer counts, and the check fails), the same line at exactly M2.b and clear of every
       landing (the count stands), a pin with one access point, both orders of two pins. The crgen
       unit tests check two points on every pin of the inverter and pass_pair. creinvn_2 and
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
       attempt, each attempt within its own limit (20,000,000 units on Metal1 alone, 60,000,000 with
       Metal2); the plan records what each stage used and what the excluded attempts spent, and a
       cell that spends its rlimit exits 2.
     - The ctest ``routing_refuses_rlimit_spent``: pass_pair with a budget of its placement, its
       excluded attempts and one unit, so it is spent during the fallback (exit 2, no plan).
       doc/ci.md gives the stage times, with the fault copies' routing under signoff.
   * - DR-19
     - The routing step was three issues of work in one.
     - low
     - Split into Metal1 routing with crmux2_pt_1; Metal2, pin access, fallback and creinvn_2;
       then crmux2_tg_1 and crmux2_cmos_1.
     - The order of the issues.
   * - DR-20
     - With the rows of today (nMOS Activ top at 1.22 um, pMOS bottom at 2.18 um) the pin rows in
       the gap are 1.26, 1.68 and 2.10 um. A poly contact at 1.26 or 2.10 um breaks Cnt.e, and one
       at 1.68 um has its poly pad 0.13 um from a facing nMOS gate's end cap where Gat.b needs 0.18,
       so in every break-free 8-site placement of crmux2_cmos_1 (16) and crmux2_tg_1 (8) some gate
       net could not be contacted.
     - high
     - Built. The gap holds exactly the two contact tracks of DR-15 (1.46 and 1.94 um), and the pin
       row at 1.68 um between them is not a track. crgen derives the tracks from the template and
       stops with "the gap between the rows ... cannot hold two poly contact tracks" when the gap
       cannot hold both.
     - The ctests ``tracks_from_the_template`` (the five tracks, none at 1.68 um) and
       ``gap_too_narrow_for_two_contact_tracks`` (a 0.90 um nMOS finger); tests/cases/facing.cdl
       through both of the kit's decks (tests/test_routed_drc.py). The routing of both muxes, which
       the review also named, does not happen yet (F-23, F-27).
   * - DR-21
     - gen/draw_cell.py removed only the PCells' Metal1. In crmux2_cmos_1 the series nodes n1 and n2
       take no contact, but each PCell still drew two there with no Metal1 over them (Cnt.h), and a
       Metal1 line crossing them would short its net to n1. Where the 0.55 um nMOS of the S inverter
       shares VSS with a 0.74 um device, the two fingers' contacts merge into a 160 x 235 nm bar
       (CntB.h1).
     - high
     - Built. gen/draw_cell.py deletes every Cont on Activ from the flattened PCells and draws the
       plan's, and it refuses a plan Cont at none of the PCells' positions. The plan holds each
       chosen contact as a Cont shape at the PCell's positions (the wider finger's on a shared
       stripe) and each stripe as a record in ``routing.terminals``. The shape guard checks Cnt.a,
       Cnt.b, Cnt.c and Cnt.f on them.
     - tests/test_drawn_contacts.py (no Cont of a drawn routed plan lacks Metal1 over it);
       tests/test_draw_cell.py (a contact off the PCells' positions is refused, and a routed drawing
       holds only the plan's contacts); the plan check's contact recount on every routed plan, with
       its cases in tests/test_plan_check.py; the guard ctests ``contact_on_activ_to_gate``,
       ``activ_encloses_contact``, ``contacts_on_activ_spaced`` and
       ``contact_on_activ_size_and_metal1``; tests/cases/nand3.cdl, a series stack whose nodes take
       no contact and which Metal1 crosses, through both of the kit's decks and, with the other
       eight routed cases, through the kit's LVS deck (sg13g2.lvs, flat) in tests/test_routed_lvs.py.
       That test also fails a nand3 schematic whose middle nMOS takes A in place of B; a schematic
       with B and C swapped still matches, because the two inputs are alike and the deck matches by
       topology. Missed: a stripe shared by 0.55 and 0.74 um fingers cannot be drawn yet (F-27).
   * - DR-22
     - An outer track placed M1.b from a 0.44 um rail gives a line at 0.40 to 0.56 um, 0.18 um from
       the rail. The kit's main deck asks 0.22 um (M1.e) beside a line wider than 0.3 um over a run
       longer than 1.0 um, so a longer run there fails signoff's drc.
     - high
     - Built. The outer tracks keep M1.e plus half a line from the rails, as well as M1.b from the
       contact nearest the rail on the row's widest finger, which with the rows of today puts them
       at 1.12 and 2.62 um. The template records M1.e (and M2.e) with its width and run, and the
       shape guard checks it.
     - The guard ctests in gen/tests/test_guard.cpp: ``metal1_beside_the_rail`` (a 1.2 um line 0.18
       and 0.215 um from the rail is refused, one 0.22 um away is accepted, and a run of 1.0 um
       passes at 0.18 um where one of 1.005 um does not), ``metal1_wide_means_wider_than`` and
       ``wide_spacing_needs_width_and_run``; the template's M1.e width (300 nm) and run (1000 nm) in
       tests/test_template.py. The outer tracks of today lie 0.82 and 0.86 um from the rails, so no
       routed case draws a line at M1.e from a rail. At 759f356 aoi21 drew 1,180 nm on the track beside VSS, and pass_pair 1,180 nm on the track
       beside VDD. The test ``test_outer_tracks_carry_a_run_past_m1e_in_the_deck_cases`` fails when
       no deck case keeps such a run beside either rail. Missed since the solved columns: pass_pair
       now routes at 4 sites without that run, and no case draws one beside VDD, so the test is a
       listed miss (xfail, strict; pending ``crimux-brief:route:dr22_outer_track_run``).
   * - DR-23
     - On the new grid tests/cases/inverter.cdl routes at its 3-site optimum (A on pin column 0.48
       um by a poly jog, Y on 0.96 um), so the ctests that used it to show the fallback and a budget
       spent during it fail, and the sharing check on ``placement.rows`` after a fallback runs only
       on a committed plan of the old router.
     - medium
     - Built. tests/cases/pass_pair.cdl takes over as the fallback case, with the reason written
       beside its test. Its four ports need two access points each, and a 3-site cell has two
       interior pin grid columns, both over stripes, so its 3-site optimum cannot route. crgen
       rebuilds it inside the tests, and it routes at 5 sites. The inverter becomes a case that must
       route at 3 sites.
     - The ctests ``pass_pair_falls_back``, ``routing_refuses_rlimit_spent`` (pass_pair with a
       budget of its placement, its excluded attempts and one unit, exit 2 and no plan) and
       ``refuses_unroutable`` (pass_pair held to 3 and 4 sites), and
       ``inverter_routes_at_its_optimum``. ``make check-plans`` runs the plan check, sharing on both
       sets of rows included, on pass_pair's fresh plan. The planted sharing fault on
       ``placement.rows`` after a fallback (``placement_rows_share`` in tests/test_plan_check.py)
       still uses the committed tests/cases/inverter.routed.json of the old router.
   * - DR-24
     - With vertical Metal1 on device columns only, tests/cases/inverter.cdl cannot give both pins
       two access points at 3 sites: only the rail column reaches the pin grid column at 0.48 um,
       and Y then cannot stand at 0.96 um. nand2 at 4 sites fails the same way.
     - high
     - Built. Between every two device columns, left of the first and right of the last, the
       solved model keeps a column for wiring alone, whose x the solver chooses like the others,
       so any of them may stand exactly on a pin grid column, and a pad may be jogged in poly onto
       it. The gap's pin row (1.68 um) is a track, so a line on it over two pin grid columns also
       meets the rule.
     - The ctests ``inverter_routes_at_its_optimum`` (3 sites, two access points a pin) and
       ``nand2_routes_at_four_sites``; both plans through the kit's decks and LVS deck in
       tests/test_routed_drc.py and tests/test_routed_lvs.py.
   * - DR-25
     - A folded device is one PCell that draws its fingers 510 nm apart wherever it is placed. A
       model that moves one of its stripes to clear M1.b puts the plan's contact and Metal1 off the
       drawn stripe, and a plan check that reads the plan alone passes it.
     - high
     - Built. The columns inside one PCell are tied by equalities at its pitch (and an outer stripe
       used by one device at half of it), and the plan check, given the drawn GDS with ``--gds``,
       compares each recorded gate and contacted stripe column with the drawing.
     - The plan check's tests in tests/test_plan_check.py: facing and creinvn_2 against their
       drawings, a copy of each plan with a folded device's gate column moved by 5 nm failing, and
       the device rules recomputed from the plan (each at its limit and 5 nm past it).
   * - DR-26
     - With columns free to spread and Metal2 available, nearly every placement routes at some
       width, so the first that routed decided the cell's width.
     - medium
     - Built. The search first tries the least width with the first two placements, then finds a
       routing at the widest width and goes one site narrower at a time while any placement still
       routes there, on Metal1 alone and then with Metal2, each attempt bounded below the best so
       far (fewer sites, or as many with fewer Metal2 lines). A placement that Metal1 alone cannot
       route (F-29) is tried with Metal2 only. The plan records every attempt in ``routing.tried``.
     - The ctest ``crossed_placement_first_comes_back_uncrossed`` (tests/cases/two_outputs.cdl given
       its crossed placement first comes back in the uncrossed one with no Metal2). Missed: no test
       gives a placement that routes one site wider before a narrower one.
   * - DR-27
     - Wire length measured from solved x on the 5 nm grid lets each step of the descent save 5 nm,
       so a cell spends its whole rlimit without a proof.
     - high
     - Built. The objective counts each drawn edge at its least length (the columns' least spacing
       for a horizontal edge), and the descent toward the shortest wiring is run once, on the
       narrowest routing found, with the larger of the two attempt limits (60,000,000 units);
       the plan records ``shortest_on_grid``.
     - The ctests ``inverter_routes_at_its_optimum`` and ``nand2_routes_at_four_sites`` require
       ``proved`` within the ctest budget of 50,000,000 units. The pinned two-core run of c3f1881 in
       doc/ci.md gives the generator's time with every central cell routed that routes today; it
       is over its budget (F-32).
   * - DR-28
     - crfa14_1's 0.15 um fingers are dog bones, which the column model does not draw.
     - high
     - None yet. crgen still refuses fingers under 0.30 um (F-14).
     - Pending: ``crimux-brief:cell:crfa14_1``.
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
     - On the first router's Metal1 grid (three tracks between the rows) the optimum placements of
       the central cells do not route: a contact on a gate column blocks Metal1 on both neighbouring
       stripe columns on its track and diagonally (0.17 um where M1.b needs 0.18), and the three
       tracks are closer than a Metal1 pitch. On Metal1 alone creinvn_2 routed in none of 96
       placements and tests/cases/nand2.cdl, which the kit draws in 4 sites, in none of 60.
     - medium
     - Metal2 with Via1 first gave the crossings that Metal1 could not, and creinvn_2 routed at 9
       sites with four Metal2 lines and nand2 at 6 with three. The grid router replaces that model.
       Its five tracks lie a line pitch apart, its sites meet M1.b by construction, and the contacts
       are chosen among the PCell's positions, with series stripes left bare (DR-21). nand2 now
       routes at the kit's 4 sites on Metal1 alone (doc/solver.md).
     - The crgen unit test ``nand2_routes_at_four_sites`` (its series node takes no contact); the
       routed nand2 through both of the kit's decks (tests/test_routed_drc.py).
   * - F-16
     - The shape guard's first spacing check compared rectangles pairwise and flagged the inner
       corner of an L-shaped wire of one net as a 169 nm space, which the kit's deck does not.
     - low
     - The guard measures facing edges of the merged polygons only, euclidean at corners.
     - The ctest ``guard_space_at_and_under_the_limit`` (an inner corner passes, a notch fails).
   * - F-17
     - Two access points a pin (DR-16) cost width on three tracks. Between the rows only the middle
       track lies on a pin grid row, so a gate input needs a middle-track line across two grid
       points 480 nm apart, with every other net's Metal1 clear of both landings on all three
       tracks. The middle track is within M1.b of both others (220 and 260 nm apart, 160 nm lines),
       so a middle-track line owns every column it crosses: no other net can use the nMOS or pMOS
       track there. A port whose one terminal is an nMOS stripe (crmux2_pt_1's D1) covered one grid
       row (y 840) in its Activ, and its second point needed a stub to the nMOS track, where it met
       S's middle-track line. The kit's own cells do not meet the rule: sg13g2_inv_1's A covers one
       grid point.
     - high
     - A port's stripe may reach on past its Activ to the grid row short of its track (y 1260 or
       2100), keeping M1.b from every other net's Metal1, which gives it a second access point
       without the track. crmux2_pt_1 now routes with two access points a pin at 7 sites (the width
       of its plan of before pin access), drawn from crgen's plan alone, and pass_pair at 4 sites (5
       before). Gate inputs still needed the middle-track line. The grid router replaces the three
       tracks and the reach. On its grid no track lies on a pin grid row, and its pin access is
       F-28.
     - The crgen unit test ``pass_pair_reaches_past_its_activ``, removed with the reach, and
       signoff's drc, lvs and logic of crmux2_pt_1 on the old router's plan. On the grid router
       mirror_ab routes at 4 sites and pass_pair at 5 (doc/solver.md), and crmux2_tg_1 and
       crmux2_cmos_1 are F-23.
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
       its rlimit on 81 attempts up to 16 sites without a route. With the enumeration's checks each
       held to 500,000 units (so that a hard proof is skipped, not waited for), the copy offered 81
       and 69 placements and still found no route within the rlimit; with up to six and eight sites
       wider (to 16 sites) the product found none either. The gate inputs' middle-track lines (S, D0
       and D1, about 1.1 um of channel each on all three tracks) are what the channel cannot hold
       beside the crossings.
     - high
     - Not fixed. The grid router replaces the model described here with five tracks over the whole
       cell, none on the gap's pin row, contacts chosen by the router and Metal2 over every track.
       Neither cell routes on it yet. The Gat.d exclusion leaves 1 of crmux2_cmos_1's 26 placements
       and 6 of crmux2_tg_1's 21 (F-27), the rlimit is spent on those, and pin access holds both
       tracks next to each access point (F-28). The cells stay pending with their figures.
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
       constraint was built before the track nodes, lines, contact pads and Via1 landings were among
       the model's shapes, so a model could draw a reach beside another net's Metal1 on the track.
       The shape guard, which checks every routed attempt, would have refused such a routing and
       excluded its placement; none was refused in the plans of 1d114cf to e7a45a6, and no drawn
       layout broke M1.b (signoff's drc and the kit's decks on the routed cases).
     - medium
     - The reach's M1.b constraint is built after every Metal1 shape of the model is listed. The
       routed plans change (creinvn_2 now 16,760 nm of wire and 4 Metal2 lines), with the same
       widths. The reach is gone with the grid router (F-17).
     - The crgen unit test ``pass_pair_reaches_past_its_activ``, which also required that the guard
       refused no attempt, until the reach was removed; signoff's drc of creinvn_2 and crmux2_pt_1;
       tests/test_routed_drc.py.
   * - F-27
     - A narrower finger that shares a stripe with a wider one leaves its gate's end cap beside the
       wider Activ. In crmux2_pt_1 the 0.42 um MN1 beside the 0.74 um MN2, both top-aligned in the
       nMOS row, puts MN1's end cap 40 nm from MN2's Activ edge where Gat.d asks 70. The kit's main
       deck reported Gat.d twice on the first crmux2_pt_1 plan of the grid router (2026-12-23). The
       column model does not see it.
     - high
     - For now route_cell does not try such placements (``gate_cap_clash``), and the plan counts
       them in ``routing.cap_clashes``. This excludes 40 placements of crmux2_pt_1, 25 of
       crmux2_cmos_1's 26 and 15 of crmux2_tg_1's 21, which is what now stops the two muxes. A notch
       in the wider Activ (30 nm, with only the positions inside the narrower finger contacted)
       would keep such placements. It was tried on a working copy on 2026-12-23: every placement was
       then tried, crmux2_tg_1 and crmux2_cmos_1 still routed at no width from 8 to 12 sites within
       the rlimit, and crmux2_pt_1 spent its rlimit at 10 sites without a route, so it is not
       built. Tried again on 2026-12-23 on top of F-29's walls (a working copy with the notch):
       crmux2_pt_1 again spent its rlimit at 10 sites, every one of crmux2_tg_1's 21 placements is a
       wall, and crmux2_cmos_1 spent its rlimit at 12 sites without a route. The kit draws the same step: in sg13g2_mux2_1 the nMOS Activ, read from the kit's GDS,
       steps from the 0.55 um finger (bottom at 0.78 um) to the 0.74 um ones (bottom at 0.59 um) at x
       0.835 um, 70 nm from the 0.55 um gate's edge at 0.765 um, which is Gat.d exactly.
       With solved columns (DR-25 to DR-27) the exclusion is gone: a stripe shared by fingers of
       different widths keeps its contacts on the wider finger's own stripe, and the narrower gate
       stands 540 nm (405 + 65 + Gat.d) from the wider one, 30 nm more than the PCell pitch. The
       kit's Activ step, which would keep them 510 nm apart, is not drawn yet. It was tried on a
       working copy (2026-12-23): the contacts on the narrower finger's own stripe and positions,
       the gates a contacted pitch apart (430 nm over a stripe with no contact, for Act.c), and
       gen/draw_cell.py cutting the Activ beside every gate end cap back to Gat.d. crmux2_pt_1 then
       routed at 10 sites with two steps (0.42 beside 0.74 um on VSS, 0.64 beside 1.12 um on VDD),
       clean in both of the kit's decks and its LVS deck, but two sites wider than with the 540 nm
       rule, because the narrower finger offers fewer contact positions; crmux2_tg_1 and
       crmux2_cmos_1 still found no routing. So it is not taken; offering both, stepped or not, on
       each such stripe is what would keep both results.
     - The crgen unit test ``device_rules_between_columns`` (the Gat.d rule at 540 nm passes and
       535 fails, with the wider finger on either side); both of the kit's decks on the routed plans
       (tests/test_routed_drc.py). Pending: ``crimux-brief:route:activ_step``,
       ``crimux-brief:cell:crmux2_tg_1``, ``crimux-brief:cell:crmux2_cmos_1``.
   * - F-28
     - Pin access needs vertical lines. No track lies on a pin grid row, so every access point is on
       a vertical line, and its Via1 landing (about 1535 to 1825 nm in y at the pin row 1680) comes
       within M1.b of both neighbouring tracks. Each access point therefore holds both tracks near
       it. With the pin access rule skipped (debugging runs outside the product on 2026-12-23,
       before the Gat.d exclusion of F-27) creinvn_2 routed at 8 sites with 7 Metal2 lines,
       crmux2_cmos_1 at 9 sites with 10, and crmux2_pt_1 at 6 with none.
     - high
     - Partly. The solved columns put the gap's pin row (1.68 um) among the tracks, so a line on it
       over two pin grid columns meets the pin rule, and any wiring column may stand on a pin grid
       column. crmux2_pt_1 routes at 8 sites (9 before) with two access points a pin; creinvn_2
       still takes the fixed grid's 10 sites (F-32).
     - Nothing covers a fix yet. doc/solver.md gives the widths that it costs. Pending:
       ``crimux:goals:creinvn_2.area_um2``, ``crimux-brief:route:crmux2_pt_1_width``,
       ``crimux-brief:route:creinvn_2_width``, ``crimux-brief:cell:crmux2_tg_1``,
       ``crimux-brief:cell:crmux2_cmos_1``.
   * - F-29
     - A net joined only by diffusion (no gate of the cell on it) whose stripes lie either side of
       another such net that joins the rows cannot be routed on Metal1 alone. On the grid every
       stripe is held to its rail: no track lies between a contact position and the rail, M1.b from
       the contact's Metal1, so the second net's Metal1 from its pMOS stripe to its nMOS stripe,
       with the two rails, parts the cell in two. In crmux2_tg_1 the placer's optimum orders the
       nMOS row SB VSS D1B YB D0B VSS Y and the pMOS row SB VDD D0B YB D1B VDD Y: D0B joins pMOS
       column 2 to nMOS column 4, and D1B has a stripe on each side of it. Every one of the six
       placements that the Gat.d exclusion leaves (the optimum and its spreads) has such a pair.
       Before the check, crgen spent 30,958,379 of crmux2_tg_1's 57,065,203 units of routing on
       proving these Metal1 attempts unroutable (``make route-attempts``, 2026-12-23).
     - medium
     - Built. ``metal1_wall`` finds such a pair in a placement (each pair of the crossing net's pMOS
       and nMOS stripes, each other diffusion-only net; both nets' stripes held to their rails,
       which it checks against the template's tracks) and names it. route_cell does not try such a
       placement on Metal1 alone, only with Metal2, and the plan counts them in ``routing.walls``.
       A net that drives a gate is never taken for either net, because poly may carry it across.
       The same holds for a stripe closed in: a stripe of a net that has a stripe in the other row,
       lying between two stripes of a diffusion-only net, whose Metal1 between them closes it in
       with the rail. There the enclosed net may drive gates, as long as none lies within a column
       of the span, where a pad's jog or a join could carry it out in poly. crmux2_cmos_1's one
       placement free of the Gat.d clash is such a case: YB's pMOS stripe at column 4 lies between
       n3's stripes at columns 3 and 5. creinvn_2 keeps the same routing with 6 attempts instead of
       30 (165 placements walled); crmux2_pt_1 has none.
     - The crgen unit tests ``metal1_wall_of_crossed_outputs`` (tests/cases/two_outputs.cdl in
       placements written in the test: X and Y in one order in both rows and mirrored, no wall; crossed both ways, a wall
       that names Y and X), ``metal1_wall_not_claimed_for_a_gate_net``
       (tests/cases/output_to_gate.cdl, crossed) and ``metal1_wall_needs_stripes_held_to_their_rails``
       (a track added M1.b from the Metal1 of the contact nearest the gap passes and drops the
       claim, one nm nearer it stands, in both rows) and ``metal1_wall_of_a_closed_in_stripe``
       (tests/cases/pocket.cdl given a placement written in the test: the enclosed net's gate two columns past the span
       leaves the claim standing, one column past drops it). Pending:
       ``crimux-brief:cell:crmux2_tg_1``, ``crimux-brief:cell:crmux2_cmos_1``.
   * - F-30
     - On the grid a stripe's Metal1 can cross the gap only where neither neighbouring gate column
       holds a pad of another net: the columns are 255 nm apart and Metal1 needs 160 nm of line and
       180 nm of space, so a pad on a gap track closes that track to both neighbouring stripe
       columns, and a column of facing gates of two nets (DR-15) closes both tracks. A placement
       optimum that shares most stripes leaves few such passages. In crmux2_cmos_1's one placement
       free of the Gat.d clash (placement 15 at 10 sites), a deletion-minimised unsat core of the
       Metal1 attempt with pin access dropped holds only YB's pMOS stripe at column 4 and the gate
       groups S at column 3, D0 and D1 facing at column 4 and SB at column 5: that stripe has no way
       out. In debugging runs outside the product (2026-12-23: pin access dropped, the Gat.d
       exclusion dropped, every one of crmux2_cmos_1's 26 placements at each width), no placement
       routed on Metal1 alone at 8 to 12 sites. With Metal2 on every half-column instead of the
       stripe columns only, and pin access kept, crmux2_cmos_1 did not route up to 11 sites nor
       crmux2_tg_1 up to 12 in the attempts made. With the optimum spread by up to four empty columns instead
       of two (the Gat.d exclusion dropped, pin access kept), neither routed in its first 230 and
       216 attempts, which reached 12 sites; the runs were stopped there.
     - high
     - None yet. The placer does not see gap passages, and the grid cannot put a line between a pad
       and its neighbouring stripe. What would change it is a placement model that keeps a passage
       for each net that joins the rows (and keeps such nets out of F-29's order), or pads that
       can move off their gate column by poly further than one half-column. The solved columns
       (DR-24 to DR-27) now let a stripe move away from a pad, with a wiring column between, and a
       pad be jogged up to four columns aside. crmux2_cmos_1 still finds no routing: on solved
       columns its 4 attempts end unrouted or undecided, and the fixed grid finds none in 3
       (``make route-attempts`` on the sources of 548e81b, 2026-12-23).
     - Nothing covers a fix. The runs above were made on a working copy with debugging switches;
       their logs are not kept. Pending: ``crimux-brief:cell:crmux2_tg_1``,
       ``crimux-brief:cell:crmux2_cmos_1``.
   * - F-31
     - The select stage of a transmission-gate mux alone does not route. tests/cases/tg_select.cdl
       holds two transmission gates onto one output (MN0 Y SB A, MP0 Y S A, MN1 Y S B, MP1 Y SB B).
       ``make route-attempts`` (working tree of fefcff5 with the case added, 2026-12-23) records 7
       attempts on 3 placements at 4 and 5 sites, 1 of them tried with Metal2 only, using 9,117,786
       units. Each attempt was proved unroutable. With the default four sites wider, the run spends
       the cell's 200,000,000 units at 8 sites (126 s), after an attempt with Metal2 at 7 sites is
       undecided within its 60,000,000. Its optimum faces SB with SB and S with S, so A and B cross
       between the rows, which is F-29's wall, and they need Metal2. Facing S with SB instead puts
       two pads in each gate column, and then A, Y and B must join the rows 255 nm beside them
       (F-30). Debugging runs on a working copy, with switches outside the product and logs not
       kept (2026-12-23):

       * With pin access dropped, tg_select routes at 7 sites with Metal2.
       * With pin access dropped and the pMOS tracks moved to the contact centres (2330 and 2740
         nm, the nMOS track to 1070), tg_select routes at 4 sites with 3 Metal2 lines. S and SB
         are then joined by their straight poly alone and draw no Metal1, so they have no pin.
         The grid is not what stops that placement: pin access beside the cell's Metal2 is.
         With pin access kept, the same tracks give no route from 4 to 8 sites, and the budget is
         spent at 8 sites, as it is today. This still holds when only the access point's Metal2
         spacing to the cell's own Metal2 is dropped. So the other access conditions are enough to
         stop it: S and SB each need a pad and Metal1 that covers two pin grid points, with the
         Via1's Metal1 landing M1.b clear of A, Y and B.
       * crmux2_tg_1 was also routed from placements given to crgen. One had D0B and D1B each in
         one column of both rows, at 8 sites. Its Metal1 attempt has an unsat core of 59
         assertions. In it, MP3's gate S has one pad position, on the pMOS gap track between
         D0B's and YB's stripes, and both of those stripes must join the rows there. VDD's
         stripe at column 1 closes both pMOS tracks to the left.
       * Spread by breaks on both sides of the transmission gates to 9, 10 and 11 sites, with pin
         access dropped, crmux2_tg_1 routed at no width up to 12. This held on Metal1 and with
         Metal2, and each attempt was proved.
       * The contact-centre tracks with the Activ notch of F-27 were tried on the muxes. Over 8 to
         12 sites, crmux2_tg_1 made 40 attempts on 21 placements and crmux2_cmos_1 made 42 on 26;
         neither routed. The same runs were repeated with pin access dropped too. crmux2_tg_1 still
         made 40 attempts on 21 placements up to 12 sites with no route. crmux2_cmos_1 spent its
         budget at 11 sites after 32 attempts. So for the muxes, unlike tg_select, pin access is
         not the only thing that stops them.
       * With the contact-centre tracks alone, crmux2_pt_1 routes at 9 sites with 15,840 nm of
         wire (17,460 today). creinvn_2 routes at 10 sites with 6 Metal2 lines and 21,560 nm
         (19,430 today), and its routing uses 135,980,235 units (82,186,353 today). With the
         notch as well, crmux2_pt_1 routes at 10 sites with 9 Metal2 lines.
     - high
     - None yet. The contact-centre tracks are not taken: they route neither mux, and they
       lengthen creinvn_2's wiring. The runs show what a transmission gate's select pair needs:
       either Metal2 for the crossing data nets, with pin access kept beside that Metal2, or a gap
       that holds a crossing beside a column of two pads. The solved columns give the second in
       principle, but tg_select still does not route: its Metal1 attempt at 4 sites is proved
       unroutable and the one at 5 is undecided within 20,000,000 units (``make route-attempts``
       on the sources of 548e81b). A working copy with Metal2 on every column, wiring columns
       included, was also undecided at 5 sites (2026-12-23).
     - tests/cases/tg_select.cdl in ``make route-attempts``, tried one site wider than its
       optimum. CI prints its line, and its exit status 2 is recorded, not failed. It is a listed
       miss until a grid routes it. Pending: ``crimux-brief:cell:crmux2_tg_1``.
   * - F-32
     - The solved columns are slow for z3 where a placement cannot route. Every distance between
       routed shapes of two columns is a conditional difference constraint, and proving that no
       routing exists takes far longer than on the fixed grid: tests/cases/tg_select.cdl is
       undecided at 5 to 8 sites within 20,000,000 units an attempt, and creinvn_2, every one of
       whose 160 placements is an F-29 wall, is undecided with Metal2 at 12 sites within
       60,000,000. The pin rule was the largest part of it: written as one nested formula a point,
       it left crmux2_pt_1 undecided at every width; with a literal of its own for each access
       point and each Via1 shape at it, whose clauses the solver sees apart, crmux2_pt_1 routes
       at 8 sites (runs on the working tree, 2026-12-23).
     - high
     - Partly. Unused wiring columns are held next to their left neighbour, so the solver does not
       try their every x, and the search starts where a routing is found soonest. The solved
       columns take half of the cell's rlimit until they have routed; where they have not, the
       fixed half-column grid of the previous router (gen/src/fixed_*.cpp, without the pin row)
       routes the cell with what is left, and the plan says so in ``routing.fixed_grid``.
       creinvn_2 and aoi21 are routed that way today.
     - ``make plans`` and signoff on creinvn_2; ``make route-attempts`` on tg_select,
       crmux2_tg_1 and crmux2_cmos_1. Pending: ``crimux-brief:route:solved_columns_cost``.
   * - F-33
     - The placer offers placements that the solved columns cannot draw. It still counts a shared
       stripe as 510 nm, but with solved columns a stripe shared by fingers of different widths
       needs 540 nm between the gates (F-27), while a folded PCell and a gate faced across the rows
       hold their columns fixed. In crmux2_cmos_1's placement optimum these rules contradict each
       other: the device rules alone are unsat at 8 and at 12 sites (a debugging run on a working
       copy that stopped after the device rules, 2026-12-23), so that placement cannot route at
       any width. The enumeration of further placements ends at its budget with 6 placements for
       crmux2_cmos_1 and 1 for crmux2_tg_1, whose one placement is an F-29 wall.
     - high
     - None yet. The placement stage must know the column rules (the 540 nm of a shared stripe with
       unequal fingers, or the Activ step that keeps 510 nm, with the contact positions it costs),
       so that the placements it offers can be drawn; that changes the placement model and the
       CP-SAT cross-check with it.
     - Nothing covers a fix. ``make route-attempts`` records both muxes as not routed. Pending:
       ``crimux-brief:cell:crmux2_tg_1``, ``crimux-brief:cell:crmux2_cmos_1``,
       ``crimux-brief:route:placement_column_rules``.
   * - F-34
     - The documents named no temperature range or SUM load, and two cell pages kept an earlier
       layout's size and pins.
     - medium
     - The READMEs state both limits and the shipped layouts.
     - Working-copy runs of 2026-12-24; no test.
