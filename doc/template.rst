======================
bulksense row template
======================

1 Row
=====

Single-height cells of the library use the kit's own site, so they abut sg13g2_stdcell cells and place in the flow's rows. The values of the row are given below, with W the cell width.

===================  ================================================  ======================
Item                 Value                                             Source
===================  ================================================  ======================
Row height           3.78 um                                           kit SITE CoreSite
Site width           0.48 um                                           kit SITE CoreSite
VSS rail             Metal1, 0.44 um wide, centred on y = 0            kit LEF
VDD rail             Metal1, 0.44 um wide, centred on y = 3.78 um      kit LEF
NWell band           y = 1.75 to 4.17 um, x = -0.24 to W + 0.24 um     kit GDS (sg13g2_inv_1)
Cell boundary        prBoundary (189/4), equal to the LEF SIZE         kit GDS
Drawing grid         5 nm                                              kit rules
Double-height site   bl_site_2h, 0.48 um by 7.56 um                    this library's LEF
===================  ================================================  ======================

Both rails run over the full cell width. Cells of two rows declare bl_site_2h, with VSS rails at y = 0 and y = 7.56 um and the VDD rail at y = 3.78 um. Their NWell band lies around the middle rail, and they tie their own wells under the rails as kit cells do.

2 Kit bands
===========

Kit cells draw the bands below along their rails, as found in sg13g2_inv_1 and sg13g2_fill_1. Every cell of the library meets them in signoff's abutment check in every flip, so its own shapes keep the rule distances to them.

=====================  ======  ==================  ==========================
Band                   Layer   y (um)              x
=====================  ======  ==================  ==========================
Substrate tie strip    Activ   -0.15 to 0.15       0 to W
Substrate tie implant  pSD     -0.18 to 0.18       -0.07 to W + 0.07 um
NWell tie strip        Activ   3.63 to 3.93        0 to W
PMOS implant           pSD     1.76 to 3.60        -0.07 to W + 0.07 um
=====================  ======  ==================  ==========================

3 Bulk tracks
=============

Island cells carry the island's bulk nets on two Metal2 tracks, which are LEF pins and join by abutment. The tracks are given below.

=====  ======  =========  ==============  ======
Track  Layer   Width      y (um)          x
=====  ======  =========  ==============  ======
VPW    Metal2  0.20 um    0.41 to 0.61    0 to W
VNW    Metal2  0.20 um    3.17 to 3.37    0 to W
=====  ======  =========  ==============  ======

A Via1 that lands on Metal1 must keep M1.b (0.18 um) from the 0.44 um rail, so its Metal1 can come no closer than y = 0.40 um above VSS and y = 3.38 um below VDD. Each track lies just inside that limit, and the mirrored track of the neighbouring row stays 0.82 um away on the VSS side and 0.82 um away on the VDD side.

Other Metal2, of the cell or of the router, keeps M2.b (0.21 um) from the tracks. This leaves y = 0.82 to 2.96 um for Metal2 that reaches the Metal1 pins from above.

4 Device rows
=============

Transistors of single-height cells stand in two rows, NMOS below and PMOS above, with the poly contacts of every gate column on one line between them. The limits of the rows are given below.

===============  ======================  ==========================================================
Item             y (um)                  Reason
===============  ======================  ==========================================================
NMOS Activ       0.60 up, 0.48 to 1.44   pSD.j from the substrate tie implant, NW.d from the NWell
PMOS Activ       2.06 up, at most 3.30   NW.c inside the NWell band, pSD.i inside the PMOS implant
Gate row         1.70                    Cnt.e from both rows of Activ
===============  ======================  ==========================================================

A finger wider than the NMOS row allows from 0.60 um is lowered, down to 0.48 um. A wider finger is split by the solver's netlist reader.

5 Tapped cells
==============

A cell that stands in an ordinary row beside kit cells, as bl_pbbics does, ties its own wells as the kit cells do: its NWell is at VDD, its NMOS bodies are on VSS and its PMOS bodies on VDD, and it carries no bulk track. Its ties run under both rails over the full cell width, as given below.

===================  ======  ============  =========================================================
Item                 Layer   y (um)        x
===================  ======  ============  =========================================================
Substrate tie strip  Activ   -0.15, 0.15   0 to W, so that it meets a kit neighbour's strip
Substrate contacts   Cont    -0.08, 0.08   0.16 + 0.48 k um, one in the middle of each site
NWell tie strip      Activ   3.63, 3.93    0 to W, inside the NWell band (NW.e)
NWell contacts       Cont    3.70, 3.86    0.16 + 0.48 k um
===================  ======  ============  =========================================================

The contacts follow the kit's own pattern, measured on every kit cell (the nearest stands 0.16 um from a side), so two tapped cells, or a tapped cell and a kit cell, meet with 0.32 um between contacts. The strips run to the sides: a strip kept 0.105 um short of a side would stand only 0.105 um from a kit neighbour's full-width strip, against Act.b. A tapped cell must not abut an island cell, whose NWell is on VNW; bl_wellbreak stands between them.

Every layer keeps a least distance from the cell sides, so that a cell abuts its mirror image and the kit cells whose shapes come nearest their sides (Activ 0.11 um, GatPoly and Metal1 0.105 um). The distances are Activ 0.105 um, GatPoly and Metal1 0.09 um, and Metal2 0.105 um.

6 Source of the values
======================

The values above are held in the rule module (bulksense/rules.py), and the generator takes them from there only. The kit values are re-read from the kit's LEF and GDS by the unit tests, so a change of kit release is caught by a failing test.
