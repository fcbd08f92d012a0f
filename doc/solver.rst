=====================
bulksense cell solver
=====================

1 Design
========

Every cell of the library is drawn from its hand-written CDL (cells/NAME.cdl) and the port list of its recipe. Two CP-SAT models do the work: a placement puts each transistor and tie into a column of its row, and a routing joins the terminals with Metal1, Metal2 and Via1 on a grid. The shapes are written to build/gds, and ``make check-layout`` reads them back with code that does not import the solver before signoff sees them.

The width is searched upward in whole sites from a lower bound. At each width both grid phases are tried, and for each phase the placement and then the routing. The first width at which both are solved is the cell's width. A width is left behind only on a proof: the placement or the routing answered INFEASIBLE, or a count showed before any model that no answer exists (too few tracks, an object with no column inside the sides, a terminal that no element can reach). Such counts are logged as INFEASIBLE with their reason and no variables.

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
     - every second track, so one contacted gate takes 0.68 um
     - a gate of 0.13 um needs 0.51 um between contact columns (Cnt.f, Cnt.a)
   * - Rows
     - 0.51, 0.85, 1.19, 1.70, 2.04, 2.38, 2.72 and 3.27 um
     - upward from the anchors 0.51 (VPW track), 1.70 (gate row) and 3.27 um (VNW track) at the pitch; a row nearer than the pitch to the next anchor is left out
   * - NMOS Activ
     - from y = 0.60 um, lowered for wide fingers, between 0.48 and 1.44 um
     - pSD.j from the substrate tie implant, NW.d from the NWell band
   * - PMOS Activ
     - from y = 2.06 um, up to 3.30 um
     - NW.c in the NWell band, pSD.i in the PMOS implant
   * - Gate row
     - y = 1.70 um
     - poly contacts keep Cnt.e from both rows of Activ
   * - Side keep-outs
     - Activ 0.105, GatPoly 0.09, Metal1 0.09, Metal2 0.105 um
     - half the layer's spacing, and no less than the spacing minus the kit's nearest shape (Activ 0.11, GatPoly 0.105, Metal1 0.105 um from a side)

The Metal1 spacing that sets the pitch is the solver's own copy of M1.b. The planted fault solver_spacing_loose lowers that copy alone, so the wires move closer while the rule table, the checker and the kit's deck keep the true value.

3 Placement
===========

The placement is a column assignment. Every device starts at one diffusion boundary of its row (NMOS or PMOS), every boundary holds at most one net, and every gate column holds at most one gate net, so an NMOS and a PMOS gate share a column only when they share the gate net. Two devices meet on a boundary only where their diffusion nets agree, which is how diffusion is shared. A device of several fingers covers consecutive columns with its source and drain alternating, and its flip is a variable. A tie takes one boundary and keeps both gate columns beside it empty in its row.

The search takes the devices boundary by boundary from the left, in chain order: each row's devices are ordered so that consecutive ones share a diffusion net, each new chain starting on a net of odd degree. This finds a packing where the default search did not. The sum of the net spans is bounded by half the largest it could be, a loose bound that keeps nets from spreading over the whole cell.

The lower bound of the width is the larger of two counts. Each row needs its fingers plus a break between its diffusion chains, and the least number of chains is half the nets of odd degree in each connected piece of the diffusion graph (one at least). Every gate net needs as many gate columns as its busier row has fingers on it.

4 Routing
=========

The routing grid holds Metal1 and Metal2 edges in both directions, Via1 at every grid node in two end-cap orientations, a drop from the lowest and highest row to each rail, pin pads, and for every gate column a poly contact on the gate row, over the gate or one track aside with a poly bar back to it. Fixed shapes (rails, bulk tracks, contact strips of the diffusion columns, ties and gate poly) belong to their nets.

Every pair of shapes on one layer that comes within the solver's spacing is examined with klayout.db. Shapes of different nets that overlap may not both be drawn. Shapes that do not touch are allowed together only where an edge between their nodes fills the gap and the union then has no spacing fault, as a wire does between a via pad and the next segment. A shape too near a fixed shape is dropped unless such an edge joins them. Each grid node belongs to one net at most.

Each net with two or more terminals (terminal groups and its pin) carries a flow from its first terminal to every other, and every drawn wire or via carries some of it. The exceptions are Metal1 stubs: a single edge may hang from a poly contact's node so that the contact's Metal1 reaches M1.d. A via and a pin pad stand on a wire or a fixed shape of their net, and every Metal2 edge meets another edge or a bulk track of its net, for M2.d. Every port without a rail or bulk track gets exactly one pin pad, with room above it for the router's Metal2 landing (M2.b from every Metal2 of the cell). Each net's wires and vias are bounded by its terminals' extent, and a net is kept within two tracks of its terminals.

After a first solve, the sum of wires and vias is bounded at the lower bound plus 0, 1, 2, 4 and so on, up to the count already found, and the first bound that admits a routing is taken.

5 Solve policy
==============

Every solve is a satisfaction question (bulksense/solver/policy.py). It runs on one worker with the seed 20261 and stops at 100 units of CP-SAT's deterministic time, a count that does not depend on the load of the machine, so a build repeats exactly. OPTIMAL gives the layout and INFEASIBLE moves the search on. UNKNOWN, FEASIBLE at the limit and MODEL_INVALID stop the build with the cell's name, the status and the model size. ``python -m bulksense.build --conflicts N`` sets a conflict count per solve, to try that path.

Each build run writes a solve log, build/gds/solve.log by default beside the GDS (``--log`` names another). It holds one line per solve in the form printed by the build, then a total line for each cell (solves, summed work and conflicts, wall time) and one for the library. Wall time appears only in the totals, so two runs of one build give the same solve lines. A build that stops still writes its log, with the failing solve, a ``stopped:`` line and the totals so far. bulksense/solver/solvelog.py reads the log back and refuses a stopped or unclosed solve, a line it cannot parse and a total that differs from its lines. tests/test_solvelog.py holds every solve of the clean build and of each planted layout fault's build to half its limit, and builds one cell under two hash seeds to compare the logs and the GDS.

6 Independent checker
=====================

``make check-layout`` runs bulksense/solver/checker.py on every built GDS. The module imports only klayout.db and the rule module, which a unit test holds. It checks every row of the rule table on the drawn layers and checks that every connected piece of diffusion, poly, contacts, metal and vias carries exactly one label name. A piece with two names is a short, a name on two pieces is an open, and a piece with metal and no name is floating. Every net of a cell therefore carries a label: ports on the pin purpose, inner nets as text on 8/25.

LU.a and LU.b are not judged for bl_inv_1, which is named tapless in the Makefile because its ties stand in bl_tapmon in the row. signoff's drc judges them with taps placed beside the cell. The unit tests draw each rule at its value, which must pass, and one grid step past it, which must report that rule, with the structures of the rule-table test against the kit's deck.

7 Results
=========

The cells of the library as solved are given below, from the build log of the two-core CI rehearsal recorded in doc/risks.rst, section 2.2. Work is in units of CP-SAT's deterministic time.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 56

   * - Cell
     - Width
     - Kit cell
     - Solves
   * - bl_inv_1
     - 1.44 um (3 sites)
     - sg13g2_inv_1, 1.44 um
     - placement OPTIMAL at the lower bound (25 variables, 28 constraints, no conflict); routing OPTIMAL free (929 variables, 2458 constraints, work 0.015, 3 conflicts), INFEASIBLE at 0, 1, 2 and 4 wires and vias, OPTIMAL at 8 (work 0.014, 46 conflicts)
   * - bl_tapmon
     - 0.96 um (2 sites)
     - none
     - 0.48 um proven too narrow by count (no column keeps a tie's Activ off the sides); placement OPTIMAL at 0.96 um (8 variables); routing OPTIMAL free with two vias (154 variables, 351 constraints, work 0.004), INFEASIBLE at 0 and 1

The library stage (both cells, GDS, LEF and Verilog) took 2.2 s of wall time in that run, and check-layout 0.4 s.

8 Limits
========

The solver closes on the cells of this library so far. Larger netlists do not close yet. The cases below were run on this machine from tests/cases.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Netlist
     - Outcome
   * - dice_ff_52 (52 devices)
     - The lower bound is 73 tracks (52 sites). At 52 to 55 sites the placement answered neither OPTIMAL nor INFEASIBLE within 20 units, and at 56 sites it found a placement in 0.3 units. The width search therefore stops at its first width. tests/test_solver_size.py keeps the case as a listed miss under half the limit.
   * - dice_latch_16 (one DICE latch slice, 16 devices)
     - The placement closes: 8.64 um is proven too narrow in 2.3 units at most, and 9.12 um is placed in 0.02 units (a unit test holds this). The routing at 9.12 um did not close within 50 units (21541 variables, 51074 constraints), and at 14.4 um it was proven INFEASIBLE in 198 units (21997 variables). A search for a tighter span sum also failed to close at 64 tracks, which is why the span bound is a fixed loose one.

The routing of a packed row pair fails for a reason of the grid. Contact strips cover the full height of every diffusion column, so the rows inside the diffusion and the rows next to the rails are blocked for horizontal Metal1, and the gate row is filled with the poly contacts. Every net then crosses on Metal2, whose 0.41 um pitch leaves only every second row. The flip-flop slices need shorter contact strips, or free columns left in the placement, before their routing can close.
