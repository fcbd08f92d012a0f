=====================
bulksense cell solver
=====================

1 Design
========

Every cell of the library is drawn from its hand-written CDL (cells/NAME.cdl) and the port list of its recipe. A CP-SAT placement puts each transistor and tie into a column of its row. The routing then runs in three steps: one CP-SAT model chooses the contacts of every terminal, a plan by negotiated congestion gives every net a way that no other net's way crowds, and one CP-SAT model per net joins that net's terminals with Metal1, Metal2 and Via1 on a grid, seeded by and kept to its planned way, against the nets drawn before it. The shapes are written to build/gds, and ``make check-layout`` reads them back with code that does not import the solver before signoff sees them.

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

A recipe may give a range list: device names in groups, from left to right. The devices of each group then stand left of every device of the next, in both rows, meeting at most on a shared diffusion boundary. The reader refuses a list that names a device that is not in the CDL, names a device twice or leaves one out, and a list whose groups are not lists of names (tests/test_solver.py, with the ranges in both orders). bl_pbbics gives four groups: the sensing stage; the second stage with the set and reset devices; the latch and output; the well bias.

At a stated width the devices of every local net stand side by side. A local net joins only diffusions of one row and is neither a port, a tie net nor a gate net (HOLD, S2, SETP and TAIL of bl_pbbics). Its devices stay within a window of their summed spans, with one boundary of slack for each device past the second, or none for two devices that meet on the net. The window keeps the net's wire short and leaves the rows above it to the nets that pass. It is not a rule, so the width search of a cell without a stated width goes without it.

Only the count of tracks is a proof of a width. A placement's INFEASIBLE is a statement about its model, which also holds the crossing bound, the span bound, the ranges and, at a stated width, the local windows.

The lower bound of the width is the larger of two counts. Each row needs its fingers plus a break between its diffusion chains, and the least number of chains is half the nets of odd degree in each connected piece of the diffusion graph (one at least). Every gate net needs as many gate columns as its busier row claims.

4 Routing
=========

4.1 Elements and rules
----------------------

The routing grid holds Metal1 and Metal2 edges in both directions, Via1 at every grid node in two end-cap orientations, a drop from the lowest and highest row to each rail, pin pads, the contacts of every diffusion column, and for every gate column a poly contact on the gate row, over the gate or one track aside with a poly bar back to it, with its Metal1 end caps along or across the row. Fixed shapes (rails, bulk tracks, ties and gate poly) belong to their nets.

Every pair of shapes on one layer that comes within the solver's spacing is examined with klayout.db. Shapes of different nets that come that close may not both be drawn. Shapes of one net that do not touch are allowed together only where one edge, or two edges that turn a corner, fill the gap and the union then has no spacing fault. The legs of a Metal2 L-turn on adjacent rows stand 0.198 um apart diagonally, under M2.b, and the kit's deck judges the corner's union, so the pair is allowed with its corner. A pin pad keeps room above it for the block router's Metal2 landing (M2.b from Metal2 of every other net). Metal2 of the pin's own net may meet the landing, and the LEF writes every Metal1 and Metal2 shape joined to a port into its PORT, through vias, contacts, diffusion and poly, so the block router may land on any of it.

M1.e asks 0.22 um between Metal1 and a line wider than 0.3 um where the two run side by side for more than 1.0 um. The rails are such lines, and a wire on the lowest or highest row stands 0.21 um from its rail. On those rows every three consecutive Metal1 edges (1.18 um) form a window that one net may not fill, while two edges (0.84 um) may run together.

M2.e asks 0.24 um beside a Metal2 line wider than 0.39 um. It is in the rule table and the checker, and no Metal2 shape of the grid is that wide, so the routing model does not hold it.

4.2 Contacts first
------------------

One model chooses the contacts of every terminal before any wire is drawn: one poly contact per gate column, and per diffusion column the count the recipe states for its devices (two for bl_inv_1), at least one. In this model diffusion contacts keep their end caps along the column and poly contacts along the gate row, so the tracks between them start free. No two chosen contacts of different nets stand within the spacing of each other, and each keeps a Metal1 edge at its node that no contact of another net blocks. While this model runs, the grid nodes over every diffusion column and the gate row over every gate are held for their own net. The holds are released once the contacts are chosen, and the plan of section 4.3 keeps each net's way instead.

A net that joins two devices on one shared diffusion column (S2 and SETP of bl_pbbics) has nothing to route, and it takes no contact: a contact would join nothing, and its Metal1 pad alone is under M1.d. check-layout notes such a column as a series node between gates.

4.3 Plan
--------

Before any routing model, every net is planned by negotiated congestion (bulksense/solver/negotiate.py). Each round routes every job again with a maze: a tree of least-cost paths over the elements its model may use, with the job's chosen contacts fixed. An element's cost is raised by its history and by the jobs of other nets whose footprint (their elements and every element within spacing of them) holds it now. The price is (cost + history) x (1 + present x holders) - cost. The present factor starts at 1 and grows by 1.2 each round, and every element still shared after a round adds 2 to its history. The plan settles when no element is shared, and it is given up after 400 rounds, twice the rounds that bl_pbbics needs. The values are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Value
     - Note
   * - Rounds
     - 400
     - a count, not a time
   * - Present factor, first round
     - 1.0
     -
   * - Present factor growth per round
     - 1.2
     -
   * - History step per shared element
     - 2.0
     -
   * - Maze costs
     - edge 2, drop 2, via 6, pin 1, contact 1
     - the same costs seed each model

An element counts as shared when it stands in the footprint of another net's route, when it is an element of another job of the same net (each model draws only its own), when two elements of one route may not stand together, and when one net's routes fill a Metal1 window beside a rail (section 4.1). The maze keeps the model's own rules, so that a settled plan is a routing the models accept. A via, pin or contact on a metal node needs a wire of the path at that node, a Metal2 run between two pads takes two edges at least, a pin ends the tree and never joins two pads, and a path keeps clear of its own last six elements where they may not stand together and fills no window with them. A tree held to those checks can shut itself out of a terminal, so the maze is then run without them, and then without prices; a terminal that none of them reaches ends the plan.

4.4 One model per net
---------------------

A net with a full-width rail or bulk track is routed as one model per terminal, which joins that terminal to its rail or track. Every other net is one model with all its terminals and its pin. The models run in a fixed order: joins to a rail or track first, from the left, then nets from the narrowest. Each model holds only its own net's elements within its window (its terminals' columns and two tracks beyond) and refuses any element that would stand beside a wire of another net drawn before it. A model may move its own terminals' contacts, in either orientation, so a contact of the final layout may have its end caps across its column, where it takes the track beside it. A net carries a flow from its first terminal to every other, and every drawn wire or via carries some of it. A via, pin or contact stands on a wire of its net. A Metal1 edge meets another edge of its net, a fixed shape of its net or pads at both ends, and a Metal2 edge meets another Metal2 edge of its net or a fixed track, for M1.d and M2.d. No net draws every edge of a window beside a rail, counting the edges drawn before. Wires are bounded by twice the window plus the rows, and vias by two per terminal.

When the plan settles, each model is seeded by its planned route, and every element in the footprint of another net's planned route, or planned for another job of the same net, is refused to it. Otherwise each model is seeded by the maze of its own elements. The solver searches from the hint (CP-SAT's hint search), because the default search left six models of the sensor undecided that the hinted search closed in 0.05 to 2.0 units. Flow can circle in a closed loop that joins no terminal, so the answer keeps only the elements that reach the net's terminals. Dropping a whole piece takes no shape from a piece that stays, so it breaks no rule.

4.5 Rip-up
----------

The first model that fails while the plan holds ends the plan's reservations, and that net is tried again without them before any rip-up. A net whose model fails then is routed again after the nets drawn across the route it would take on an empty board are ripped up: at most three, those with the most elements in its way. It is routed first and they follow it again. A net that fails a second time is routed in one joint model with the nets in its way, four nets at most, each seeded by its last routing; nets of different models never stand beside each other there. A ripped-up net takes back its first contacts where they are still free. A routing (one width and phase) is given up after 40 rip-ups, when no drawn net stands in a failed net's way, or when a joint model is proven infeasible. A joint model that ends undecided stops the build, as every solve does.

A model that fails does so against the nets drawn before it and the plan's reservations: its INFEASIBLE, and a terminal that no element can reach (logged as INFEASIBLE with "with the nets drawn before it"), prove nothing about the width. The width search therefore moves on from a routing that does not close without a proof, and a cell without a stated width could come out wider than it needs to be. Every cell of the library but bl_pbbics closes at its placement's lower bound (section 7); bl_pbbics states its width.

Before any model, the nets that must cross each cut between two tracks in metal are counted against the rows free there: every Metal1 row whose edge across the cut no fixed shape bans, and the Metal2 rows that fit on their 0.41 um pitch. A net must cross a cut when one of its terminals lies wholly on each side; a gate terminal reaches one track to either side, where its poly contact may stand, because poly joins it there. A shortfall is logged as a count proof with the cut, the nets and the rows, and the width is left behind.

5 Solve policy
==============

Every solve is a satisfaction question (bulksense/solver/policy.py). It runs on one worker with the seed 20261 and stops at 100 units of CP-SAT's deterministic time, a count that does not depend on the load of the machine, so a build repeats exactly. OPTIMAL gives the layout and INFEASIBLE moves the search on. UNKNOWN, FEASIBLE at the limit and MODEL_INVALID stop the build with the cell's name, the status and the model size. No solve searches a total wire count after a routing is found. ``python -m bulksense.build --conflicts N`` sets a conflict count per solve, to try that path.

Every model is built in a fixed order: nets, nodes and elements are sorted, never taken in the iteration order of a set or dict of strings. A unit test builds bl_inv_1, bl_wellcap and bl_pbbics under two hash seeds and compares their solve logs and GDS, and the grid cases of tests/test_grid_cases.py are built under six seeds.

The build writes every solve to build/gds/solve.log with its status, model size and work, then each cell's total and the library's (bulksense/solver/solvelog.py). tests/test_solvelog.py reads the log of the clean build and of the build of every layout fault named in signoff/bulksense.toml, and fails on any solve past half its limit and on a missing, garbled or UNKNOWN line.

6 Independent checker
=====================

``make check-layout`` runs bulksense/solver/checker.py on every built GDS. The module imports only klayout.db and the rule module, which a unit test holds. It checks every row of the rule table on the drawn layers and checks that every connected piece of diffusion, poly, contacts, metal and vias carries exactly one label name. A piece with two names is a short, a name on two pieces is an open, and a piece with metal and no name is floating. Every net of a cell therefore carries a label: ports on the pin purpose, inner nets as text on 8/25.

LU.a and LU.b are not judged for bl_inv_1 and bl_wellcap, which are named tapless in the Makefile because their ties stand in bl_tapmon in the row. signoff's drc judges them with taps placed beside the cell. The unit tests draw each rule at its value, which must pass, and one grid step past it, which must report that rule. The grid's own features (a contacted PMOS of L 0.5 and 2 um, a split finger, the necks and a dogbone) are built by the solver in tests/test_grid_cases.py, checked clean, and moved one grid step past each rule they touch, which check-layout must report.

7 Results
=========

The cells of the library as solved are given below, from the solve log of ``make layouts`` on the 8-core machine at the revision that added the plan (build/gds/solve.log). Every solve runs on one worker with a fixed seed and a count limit, so any build of that revision writes the same log but for its wall times. Work is in units of CP-SAT's deterministic time.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 14 40

   * - Cell
     - Width
     - Lower bound
     - Kit cell
     - Solves
   * - bl_inv_1
     - 1.44 um (3 sites), 5.44 um2
     - 3 sites
     - sg13g2_inv_1, 1.44 um
     - 7 solves, work 0.002, the largest model 134 variables and 705 constraints
   * - bl_tapmon
     - 0.96 um (2 sites), 3.63 um2
     - 1 site, proven too narrow by count
     - none
     - 7 solves, work 0.000
   * - bl_wellcap
     - 3.36 um (7 sites), 12.70 um2
     - 7 sites
     - none
     - 8 solves, work 0.033, the largest model 431 variables and 2493 constraints
   * - bl_pbbics
     - 42.72 um (89 sites, stated), 161.48 um2
     - 79 sites (111 tracks)
     - sg13g2_dfrbp_1, 13.92 um, 52.6 um2
     - 35 solves, work 2.150: placement 7321 variables, 16557 constraints, 0.999 units; contacts 589 variables; 32 routing models, each OPTIMAL on its first try, the largest 3855 variables and 22424 constraints at 0.329 units (BULK)

The plan of bl_pbbics settles in 177 rounds at 89 sites (a probe of the plan alone on the same placement). The stated width is the narrowest that closed: with the four groups the placement is INFEASIBLE at 82, 84 and 86 sites, and with the local windows also at 88, where without them it closes and its routing did not (in a probe with the lone contacts still chosen); the cell closed at 89 and 90 sites, and before the lone contacts were dropped also at 92, 94 and 96 sites, in probes that ran ``generate()`` at each width. The plan's values were swept on the placement at 96 sites (phase 0), with the lone contacts still chosen: with present-factor growths of 1.1, 1.2 and 1.3 and history steps of 1, 2 and 4 it settled after 24 to 85 rounds in eight of the nine pairs, and at growth 1.2 with step 1 it did not settle in 200 rounds. The layout stage took 83.64 s of wall time and 84.23 s of CPU time for the library (1.40 core-minutes), 82.0 s of it for bl_pbbics.

bl_pbbics is 3.1 times the area of sg13g2_dfrbp_1 and 13.3 times the 12.1 um2 of the reference paper's sensor scaled to this node (48.4 um2 as published). Its schematic keeps gate lengths up to 12 um for matching in the sensing stage (sensor study), and the rows over its long gates hold only their own gate nets. It is 10 sites wider than its placement's lower bound of 79, which counts fingers and gate columns and not the local windows.

bl_inv_1 keeps its width and changed its shape with the plan and the release of the holds: its output now rises from the NMOS to the PMOS column on Metal2 over the right-hand track instead of the left, and two of its contacts moved one row. bl_wellcap keeps its width; its PMOS contacts moved one row down and its NMOS gate contact turned its end caps along the gate row. Their LEF, Liberty and datasheet were made again from the new build (``make views``). bl_tapmon keeps its shape.

8 Limits
========

The cases below were run on this machine and do not close. Each stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Netlist
     - Outcome
   * - dice_latch_16 (one DICE latch slice, 16 devices), every port taken as a pin
     - At 19, 20, 21 and 22 sites (9.12 to 10.56 um) the placement closes and the routing does not. At 19 sites it stops in both phases at rst_b, a port on one NMOS gate (track 9), whose model is INFEASIBLE with only the rail joins drawn. With only the contacts drawn, its model with the way forced up the gate's track to a pin pad on the highest row is OPTIMAL. In the routing order the VDD join of the PMOS column beside it (track 10) stands within spacing of that pad, and the rip-up does not take it up: the maze it runs on an empty board reaches a pin pad on the gate row beside another net's poly contact (track 11), which the model refuses, so no drawn net is found in the way. At 20 to 22 sites the routing stops at clkb_a, m1 and RESET_B after their rip-ups. The probes ran ``generate()`` on a recipe with the stated width; the same stop at rst_b is seen with the solver before the plan.

       The plan never settles on the slice. It was run alone six times for 600 or 1000 rounds: at 19 sites with growth 1.05 and step 1; at 24 sites with 1.02 and 2, 1.05 and 1, 1.1 and 0.5, and 1.2 and 8; and at 30 sites with 1.05 and 1. At its best round each run kept 97 to 107 elements shared, and the runs at 24 and 30 sites ended alike, as the placement packs the devices from the left at both widths. Over 200 rounds at 19 and 22 sites it does not settle either with m1 to m4 taken as inner nets without pins. Only five nets must cross the busiest cut at 19 sites and six at 24, against the count's 8 Metal1 and 5 Metal2 rows, but horizontal Metal1 cannot pass a diffusion column within one row of another net's contact (0.13 um from its end cap to the wire), so in the device rows the crossing nets ride on the Metal2 rows, which stand apart by one grid row at least on the 0.34 um grid. Metal2 on its own 0.41 um grid, or the double-height row that the flip-flop takes, is the next step; neither is built.
   * - dice_ff_52 (52 devices), pair members at opposite ends
     - Placed at 28.8 um with every device of the _a member on the left half and every device of the _b member on the right (0.51 units), 12 nets cross the busiest cut and 11 the middle one. The crossing count does not refuse it: each cut offers 8 Metal1 rows and 5 Metal2 rows. The count is a bound that holds for any router, and it proves nothing at 12 nets. Unsliced and without the pair sides, the width search still does not close within half the limit (tests/test_solver_size.py keeps the case as a listed miss).

Before the plan closed it, bl_pbbics was tried as follows. Each trial ran ``generate()`` at a stated width from the work tree, and the changes named were taken out again where they did not help.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Trial
     - Outcome
   * - One model per net with rip-up, no plan, at 82 sites (39.36 um)
     - The placement closes in 1.94 units (6724 variables, 15143 constraints). HOLD, whose two devices the placement put 28 tracks apart, failed against the nets drawn before it, and its joint model with FLAG_OUT was proven infeasible. Widths of 86 to 120 sites were given up in the same way.
   * - Range list of four groups
     - Placement proven infeasible at 82 sites in both phases and parities; placed at 88 and 96 sites, where the routing stopped at HOLD.
   * - Local nets held side by side
     - HOLD routes; the first failure moved to FLAG_B, OUT1, FLAG or N2 at 82 to 90 sites.
   * - A first plan by negotiated congestion (80 rounds), seeding and reserving, with the holds released
     - The plan did not settle at 82 to 112 sites; its maze let a pin join two pads and took contacts of its own, which the models refuse.
   * - The plan corrected for those (same-net jobs, pins, chosen contacts, a route's own pairs), 200 rounds, the four groups with XM28 in the second, local nets side by side
     - Settled after 49 rounds at 96 sites and routed, with two M1.d faults (the lone contacts of section 4.2) and, in signoff's drc, two M1.e faults of Metal1 beside the rails, a rule that the rule table did not hold then.
   * - The same with the lone contacts dropped from the contacts model
     - The plan did not settle in 200 rounds, and a joint model of four nets ended UNKNOWN at 100 units (20187 variables, 314032 constraints) after 16 minutes.
   * - The same with M1.e in the rule table and the models
     - The plan did not settle: RST ran four edges under the VDD rail and FLAG_INT kept a pair of its own, both refused by the models.
   * - The maze held to the model's rules (section 4.3) and each job's planned elements kept from the other jobs of its net
     - Settles in 24 rounds at 96 sites and closes, with the lone contacts kept while routing and left out of the written cell. The stated width was then brought down to 89 sites.
   * - The same with the lone contacts dropped from the contacts model
     - Closes at 89 and 90 sites with every routing model OPTIMAL on its first try. This is the solver as built (section 7).

The architecture's windows of about six tracks, routed on Metal1 with a joining Metal2 model, were not built. One model per net with contacts chosen first closed every cell of the library before bl_pbbics, and with the plan it closes bl_pbbics too. It needs no join, whose Metal2 room around the pads was the open part of the windowed design. Neither decomposition is measured on the latch slice.
