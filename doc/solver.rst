=====================
bulksense cell solver
=====================

1 Design
========

Every cell of the library is drawn from its hand-written CDL (cells/NAME.cdl) and the port list of its recipe. A CP-SAT placement puts each transistor and tie into a column of its row. The routing then runs in two steps: one CP-SAT model chooses the contacts of every terminal, and one CP-SAT model per net joins that net's terminals with Metal1, Metal2 and Via1 on a grid, against the nets drawn before it. The shapes are written to build/gds, and ``make check-layout`` reads them back with code that does not import the solver before signoff sees them.

A recipe may state its width in sites, as bl_pbbics does. The solver then tries that width alone, and logs the lower bound of the placement beside it as a count proof. A stated width below that bound is refused with the bound in the message. Without a stated width the width is searched upward in whole sites from the lower bound. At each width both grid phases are tried, and for each phase the placement and then the routing. The first width at which both are solved is the cell's width.

2 Grid
======

The solver draws on tracks and rows taken from the row template and the rule table (bulksense/solver/grid.py). The values are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Item
     - Value
     - Source
   * - Track pitch
     - 0.34 um, in x and y
     - M1.a plus M1.b, read by the solver from the rule table
   * - Tracks
     - symmetric about the cell middle, either on it (phase 0) or half a pitch off (phase 1), no track centre within 0.17 um of a side
     - side keep-out of Metal1 plus half the wire
   * - Diffusion columns
     - every second track; a finger of length L takes the least even number of tracks that keeps each column's Activ Gat.d from the gate
     - column half width 0.15 um (Cnt.a, Cnt.c) plus Gat.d, which is above Cnt.f plus half a contact
   * - Rows
     - 0.51, 0.85, 1.19, 1.70, 2.04, 2.38, 2.72 and 3.27 um
     - upward from the anchors 0.51 (VPW track), 1.70 (gate row) and 3.27 um (VNW track) at the pitch
   * - Contacts
     - one per grid row inside each column's Activ, with its Metal1 end caps along or across the column
     - Cnt.c, M1.c1
   * - NMOS Activ
     - from y = 0.60 um, lowered for wide fingers, raised onto a contact row for a finger of 0.30 to 0.40 um, between 0.48 and 1.44 um
     - pSD.j from the substrate tie implant, NW.d from the NWell band
   * - PMOS Activ
     - from y = 2.06 um, raised onto a contact row for a finger of 0.30 to 0.47 um, up to 3.30 um
     - NW.c in the NWell band, pSD.i in the PMOS implant
   * - Finger split
     - a finger wider than its row (0.96 um NMOS, 1.24 um PMOS) is split into the least number of equal fingers on the 5 nm grid that are no narrower than Act.a; a width with no such split is refused
     - LVS merges the parallel fingers again
   * - Dogbone
     - a column too short for a contact (a finger under 0.30 um) grows its Activ to the nearest contact row inside the device row
     - Cnt.c
   * - Neck
     - a gate longer than one column whose NMOS end cap clears the gate row's poly pads by Gat.b stops at its end cap and reaches the gate row by a 0.13 um neck at its left end
     - Gat.a, Gat.b, Gat.c
   * - Gate row
     - y = 1.70 um
     - poly contacts keep Cnt.e from both rows of Activ
   * - Side keep-outs
     - Activ 0.105, GatPoly 0.09, Metal1 0.09, Metal2 0.105 um
     - half the layer's spacing, and no less than the spacing minus the kit's nearest shape

Every PMOS gate keeps its poly down to the gate row over its whole length, as does every NMOS gate that does not clear the pads. A PMOS gate stopped at its end cap (bottom edge at 1.88 um) would leave a 0.03 um notch under a pad whose top is at 1.85 um, which Gat.b forbids.

The Metal1 spacing that sets the pitch is the solver's own copy of M1.b. The planted fault solver_spacing_loose lowers that copy alone, so the wires move closer while the rule table, the checker and the kit's deck keep the true value. Under the fault the contact rows stand 0.30 um apart, too close for two contacts, so bl_inv_1, whose recipe states two contacts per column, has no layout. The fault's build therefore names bl_wellcap alone, which is built and shows the fault (tests/test_faults.py).

3 Placement
===========

The placement is a column assignment. Every device starts at one diffusion boundary of its row (NMOS or PMOS), every boundary holds at most one net, and every gate column holds at most one gate net, so an NMOS and a PMOS gate share a column only when they share the gate net. A device claims every gate column under its gate, except a necked gate, which claims only the column of its neck, so the PMOS row above a long NMOS gate stays free for other gate nets. Two devices meet on a boundary only where their diffusion nets agree, which is how diffusion is shared. A device of several fingers covers consecutive columns with its source and drain alternating, and its flip is a variable. A tie takes one boundary and keeps both gate columns beside it empty in its row.

The nets that cross each diffusion boundary are bounded by five, the Metal2 rows of one row height on the 0.41 um Metal2 pitch. The sum of the net spans is bounded by half the largest it could be. The search takes the devices boundary by boundary from the left, in chain order: each row's devices are ordered so that consecutive ones share a diffusion net, each new chain starting on a net of odd degree.

A recipe may give a range list: device names in groups, from left to right. The devices of each group then stand left of every device of the next, in both rows, meeting at most on a shared diffusion boundary. The reader refuses a list that names a device that is not in the CDL, names a device twice or leaves one out, and a list whose groups are not lists of names (tests/test_solver.py, with the ranges in both orders). No cell of the library gives one yet.

The lower bound of the width is the larger of two counts. Each row needs its fingers plus a break between its diffusion chains, and the least number of chains is half the nets of odd degree in each connected piece of the diffusion graph (one at least). Every gate net needs as many gate columns as its busier row claims.

4 Routing
=========

4.1 Elements and rules
----------------------

The routing grid holds Metal1 and Metal2 edges in both directions, Via1 at every grid node in two end-cap orientations, a drop from the lowest and highest row to each rail, pin pads, the contacts of every diffusion column, and for every gate column a poly contact on the gate row, over the gate or one track aside with a poly bar back to it, with its Metal1 end caps along or across the row. Fixed shapes (rails, bulk tracks, ties and gate poly) belong to their nets.

Every pair of shapes on one layer that comes within the solver's spacing is examined with klayout.db. Shapes of different nets that come that close may not both be drawn. Shapes of one net that do not touch are allowed together only where one edge, or two edges that turn a corner, fill the gap and the union then has no spacing fault. The legs of a Metal2 L-turn on adjacent rows stand 0.198 um apart diagonally, under M2.b, and the kit's deck judges the corner's union, so the pair is allowed with its corner. A pin pad keeps room above it for the block router's Metal2 landing (M2.b from Metal2 of every other net). Metal2 of the pin's own net may meet the landing, and the LEF writes every Metal1 and Metal2 shape joined to a port into its PORT, through vias, contacts, diffusion and poly, so the block router may land on any of it.

4.2 Contacts first
------------------

One model chooses the contacts of every terminal before any wire is drawn: one poly contact per gate column, and per diffusion column the count the recipe states for its devices (two for bl_inv_1), at least one. In this model diffusion contacts keep their end caps along the column and poly contacts along the gate row, so the tracks between them start free. No two chosen contacts of different nets stand within the spacing of each other, and each keeps a Metal1 edge at its node that no contact of another net blocks. The grid nodes over every diffusion column and the gate row over every gate are then held for their own net, so no wire of another net runs through a terminal before it is routed.

4.3 One model per net
---------------------

A net with a full-width rail or bulk track is routed as one model per terminal, which joins that terminal to its rail or track. Every other net is one model with all its terminals and its pin. The models run in a fixed order: joins to a rail or track first, from the left, then nets from the narrowest. Each model holds only its own net's elements within its window (its terminals' columns and two tracks beyond) and refuses any element that would stand beside a wire of another net drawn before it. A model may move its own terminals' contacts, in either orientation, so a contact of the final layout may have its end caps across its column, where it takes the track beside it. A net carries a flow from its first terminal to every other, and every drawn wire or via carries some of it. A via, pin or contact stands on a wire of its net. A Metal1 edge meets another edge of its net, a fixed shape of its net or pads at both ends, and a Metal2 edge meets another Metal2 edge of its net or a fixed track, for M1.d and M2.d. Wires are bounded by twice the window plus the rows, and vias by two per terminal.

Each model is seeded by a maze route: a tree of shortest paths over the net's elements that keeps clear of the pairs the tree may not hold. The hint only seeds the model, and the solver searches from it (CP-SAT's hint search), because the default search left six models of the sensor undecided that the hinted search closed in 0.05 to 2.0 units. Flow can circle in a closed loop that joins no terminal, so the answer keeps only the elements that reach the net's terminals. Dropping a whole piece takes no shape from a piece that stays, so it breaks no rule.

4.4 Rip-up
----------

A net whose model fails is routed again after the nets drawn across the route it would take on an empty board are ripped up: at most three, those with the most elements in its way. It is routed first and they follow it again. A net that fails a second time is routed in one joint model with the nets in its way, four nets at most, each seeded by its last routing; nets of different models never stand beside each other there. A ripped-up net takes back its first contacts where they are still free. A routing (one width and phase) is given up after 40 rip-ups, when no drawn net stands in a failed net's way, or when a joint model is proven infeasible. A joint model that ends undecided stops the build, as every solve does.

A model that fails does so against the nets drawn before it: its INFEASIBLE, and a terminal that no element can reach (logged as INFEASIBLE with "with the nets drawn before it"), prove nothing about the width. The width search therefore moves on from a routing that does not close without a proof, and a cell without a stated width could come out wider than it needs to be. Every cell of the library closes at its placement's lower bound (section 7), so none is affected; a recipe that is wider than its bound states its width.

Before any model, the nets that must cross each cut between two tracks in metal are counted against the rows free there: every Metal1 row whose edge across the cut no fixed shape bans, and the Metal2 rows that fit on their 0.41 um pitch. A net must cross a cut when one of its terminals lies wholly on each side; a gate terminal reaches one track to either side, where its poly contact may stand, because poly joins it there. A shortfall is logged as a count proof with the cut, the nets and the rows, and the width is left behind.

5 Solve policy
==============

Every solve is a satisfaction question (bulksense/solver/policy.py). It runs on one worker with the seed 20261 and stops at 100 units of CP-SAT's deterministic time, a count that does not depend on the load of the machine, so a build repeats exactly. OPTIMAL gives the layout and INFEASIBLE moves the search on. UNKNOWN, FEASIBLE at the limit and MODEL_INVALID stop the build with the cell's name, the status and the model size. No solve searches a total wire count after a routing is found. ``python -m bulksense.build --conflicts N`` sets a conflict count per solve, to try that path.

Every model is built in a fixed order: nets, nodes and elements are sorted, never taken in the iteration order of a set or dict of strings. A unit test builds bl_inv_1 and bl_wellcap under two hash seeds and compares their solve logs and GDS, and the grid cases of tests/test_grid_cases.py are built under six seeds.

The build writes every solve to build/gds/solve.log with its status, model size and work, then each cell's total and the library's (bulksense/solver/solvelog.py). tests/test_solvelog.py reads the log of the clean build and of the build of every layout fault named in signoff/bulksense.toml, and fails on any solve past half its limit and on a missing, garbled or UNKNOWN line.

6 Independent checker
=====================

``make check-layout`` runs bulksense/solver/checker.py on every built GDS. The module imports only klayout.db and the rule module, which a unit test holds. It checks every row of the rule table on the drawn layers and checks that every connected piece of diffusion, poly, contacts, metal and vias carries exactly one label name. A piece with two names is a short, a name on two pieces is an open, and a piece with metal and no name is floating. Every net of a cell therefore carries a label: ports on the pin purpose, inner nets as text on 8/25.

LU.a and LU.b are not judged for bl_inv_1 and bl_wellcap, which are named tapless in the Makefile because their ties stand in bl_tapmon in the row. signoff's drc judges them with taps placed beside the cell. The unit tests draw each rule at its value, which must pass, and one grid step past it, which must report that rule. The grid's own features (a contacted PMOS of L 0.5 and 2 um, a split finger, the necks and a dogbone) are built by the solver in tests/test_grid_cases.py, checked clean, and moved one grid step past each rule they touch, which check-layout must report.

7 Results
=========

The cells of the library as solved are given below, from the solve log of ``make layouts`` at commit 08565f1 on the 8-core machine. Work is in units of CP-SAT's deterministic time.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 14 42

   * - Cell
     - Width
     - Lower bound
     - Kit cell
     - Solves
   * - bl_inv_1
     - 1.44 um (3 sites), 5.44 um2
     - 3 sites
     - sg13g2_inv_1, 1.44 um
     - 6 solves, work 0.004: placement (25 variables), contacts (37), VDD, VSS, A and Y (130 to 144 variables each)
   * - bl_tapmon
     - 0.96 um (2 sites), 3.63 um2
     - 1 site, proven too narrow by count
     - none
     - 7 solves, work 0.000
   * - bl_wellcap
     - 3.36 um (7 sites), 12.70 um2
     - 7 sites
     - none
     - 8 solves, work 0.035, the largest model 463 variables and 2685 constraints

bl_inv_1 keeps its width and its kit neighbours, and its shape changed: two chosen contacts per diffusion column replace the full contact strips (two NMOS and three PMOS contacts before), and its output now rises from the NMOS to the PMOS column on Metal2. Its Liberty and datasheet were made again from the new extraction. bl_tapmon keeps its shape. bl_wellcap is 7 sites, not the 4 that the sensor study planned, because its NMOS gate (VNW) and PMOS gate (VSS) are different nets and each keeps its poly to the gate row, so the two capacitors stand side by side. The layout stage took 2.4 s of wall time for the library.

8 Limits
========

The cases below were run on this machine. They do not close yet, and each stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Netlist
     - Outcome
   * - bl_pbbics (28 devices, 34 fingers after the split)
     - The lower bound is 111 tracks (79 sites). The recipe states 82 sites (39.36 um, 148.8 um2), where the placement closes in 1.94 units (6724 variables, 15143 constraints). The routing does not close there. In a trial run from the work tree at commit b10bc7b (``python -m bulksense.build bl_pbbics``, 67 s), HOLD, whose two devices the placement put 28 tracks apart, failed against the nets drawn before it, and its joint model with FLAG_OUT was proven infeasible in 0.20 units in both phases. Stated widths of 86, 90, 96, 102, 110 and 120 sites were given up in the same way, and so were 82, 90 and 100 sites with the widest nets routed first. With the bound of the net spans' sum taken to a quarter of its largest value the placement still closes (3.2 units); at a sixth it ends undecided at half the limit. The cell stays out of the library (bulksense.cells.UNROUTED) until its routing closes, and its placement at 82 sites is held by tests/test_solver.py.
   * - dice_latch_16 (one DICE latch slice, 16 devices)
     - The placement closes at 9.12 um. The routing does not close there: the clock nets clkb_a and clkb_b and RESET_B take each other's way in turn. Before joint models were bounded to four nets, a trial run with half the limit built a joint model of seven nets that ended UNKNOWN (6559 variables, 151463 constraints), larger than the whole-cell model that architecture 4.4 set aside.
   * - dice_ff_52 (52 devices), pair members at opposite ends
     - Placed at 28.8 um with every device of the _a member on the left half and every device of the _b member on the right (0.51 units), 12 nets cross the busiest cut and 11 the middle one. The crossing count does not refuse it: each cut offers 8 Metal1 rows and 5 Metal2 rows. The count is a bound that holds for any router, and it proves nothing at 12 nets. Unsliced and without the pair sides, the width search still does not close within half the limit (tests/test_solver_size.py keeps the case as a listed miss).

Further trials on bl_pbbics were run from the work tree at commit 2896695 with the changes named below, each with ``generate()`` at a stated width. Only the range list was kept; the other changes were taken out again, as none closed the cell.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Trial
     - Outcome
   * - Range list of four groups: sensing stage; second stage, set and reset; latch and output; well bias
     - Placement proven infeasible at 82 sites in both phases and parities (0.42 to 0.76 units). Placed at 88 and 96 sites; the routing stopped at HOLD, whose devices the placement put 24 tracks apart inside the latch group.
   * - Range list of five groups, the latch split in two
     - Placement proven infeasible at 82 and 88 sites.
   * - The devices of each net that joins only diffusions of one row (HOLD, S2, SETP, TAIL) held side by side in the placement
     - HOLD routes. The first failure moved to FLAG_B, OUT1, FLAG or N2 at 82, 86, 88 and 90 sites, with and without the four groups, and with the nets routed widest first or most terminals first.
   * - A plan of every net by negotiated congestion (maze routes priced by the elements other nets use now and used in past rounds, 80 rounds), seeding each model and reserving each net's planned way, with the holds over diffusion columns released once contacts are chosen
     - The plan did not settle at 82, 84, 86, 88, 96, 100, 104 and 112 sites. At 88 sites with the four groups, 29 to 78 elements stayed shared after each late round, among FLAG, FLAG_B, FLAG_OUT, RST, RESET_N and N2 in the latch group. On the latch slice it did not settle at 9.12, 9.6 or 10.08 um. A first version settled in 11 rounds only because its maze let a pin join two pads and took poly contacts of its own, which the routing model refuses.
   * - The same plan over 200 rounds, with the local nets held side by side and the nets crossing each boundary bounded by four instead of five
     - With the four groups, the placement closes at 92 and 96 sites and the plan ends with four elements shared after every one of the last rounds: Metal2 of FLAG_B and of RST beside the poly contact of XM28 (RST) and the FLAG_B column of XM12. With the bound at three nets, the placement with the four groups is proven infeasible at 96 sites (1.5 to 2.0 units).

One trial closed. It kept the plan above, held the local nets side by side, released the holds over diffusion columns once contacts are chosen, and corrected the plan where the routing model refused it: a job of the same net may not use another job's very elements, a pin ends the maze's tree and never joins two pads, each terminal keeps its chosen contacts, and a route with two of its own elements too close to each other counts as unsettled. With XM28 (FLAG pull-down, gated by RST) moved from the latch group to the group of the set and reset devices, the plan settled after 49 rounds (crossing bound five) and after 32 rounds (bound four) at 96 sites, and the routing closed after FLAG_B failed twice and was routed again after a rip-up: 42 solves, work 2.832 units, 38 s of wall time for the cell, 46.08 um wide (174.2 um2). The independent checker (``make check-layout``) reports two M1.d faults on that layout, Metal1 pads of 0.0416 um2 at (26.780, 0.850) and (13.180, 2.380) um, so it is not a clean layout yet; signoff was not run on it. At 88 sites the placement with these groups is proven infeasible, and at 92 sites the plan ends with two elements shared. The trial's code carries debug switches set from the environment and is kept apart from the product; it is not part of the library.

The trials point at the rows across the latch group: the Metal2 rows on the 0.34 um grid hold five wires of different nets at most, and with the rows over the diffusion columns held for their nets, the PMOS half has one Metal1 row that runs along the cell, under the VDD rail, which every VDD drop crosses. Metal2 on its own 0.41 um grid, or a Metal1 channel, is the next step; neither is built.

The architecture's windows of about six tracks, routed on Metal1 with a joining Metal2 model, were not built. One model per net, with contacts chosen first, closed every cell of the library and every grid case, and it needs no join, whose Metal2 room around the pads was the open part of the windowed design. It does not yet close bl_pbbics or the latch slice, so neither decomposition is measured to close them.
