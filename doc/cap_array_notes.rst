==========================================
KHULP integrator capacitor array, layout
==========================================

.. image:: cap_array.png

1. Design
=========

The array is 17 columns by 9 rows of 200 fF cap_cmim units (11.495 um
square), drawn by ``layout/cap_array.py`` from the kit's PCell, one
instance per place. The inner 15 by 7 units are the 105 active units and the
outer ring holds 48 dummies whose plates are both tied to vss. The pitch is
14.0 um across and 13.3 um down. The MIM core measures 235.5 um by 117.9 um
and the drawn cell, with its buses, 271.9 um by 171.4 um (0.047 mm2).

The nine branch units sit around the centre unit, which holds c1in. The two
units of c2a and of c3a are mirrored about the centre. The integrating units
fill column segments that are point-symmetric about the centre, so ci1, ci2
and ci3 are common-centroid. Most columns hold one capacitor only.

The following table lists the plate routing.

=============== ============ =========================================================
Net             Layer        Route
=============== ============ =========================================================
integrating top TopMetal2    3 um strap over its own column segment, out through the ring
branch top      TopMetal2    2 um track in the 2.66 um gap between columns
top, outside    Metal5/4     via stack, Metal5 stub, Metal4 bus above and below, joined at the right
bottom          Metal3       one track per capacitor under each row, Metal4 bus at the left
shield          Metal4       under every gap between columns, tied to the vss frame
dummies         Metal5       top plate dropped on its own bottom plate, one frame of vss
=============== ============ =========================================================

No wire of another net crosses a top plate. Port labels sit on the Metal4
buses, in the schematic's order.

2. Results
==========

``signoff run signoff/cap_array.toml`` ends SIGNOFF PASS in 10 s.
``signoff extract signoff/cap_array.toml cap_array`` takes about 1.5 s.
The table below gives the figures of the run.

==================== ======== ======== ======== ========
Figure               tt       slow     fast     Limit
==================== ======== ======== ======== ========
ratio_error (%)      0.089    0.080    0.098    0.5
top_stray (fF)       2.30     2.30     2.30     3.0
==================== ======== ======== ======== ========

DRC reports no violation and LVS matches 11 devices and 21 ports. The
extracted wiring is 1926 fF. Each 1% of one coefficient moves the 20 kHz gain
by about 0.09 dB, so the ratio limit holds the array to 0.05 dB and the stray
limit to about 0.14 dB of the 0.44 dB window.

The stray row counts only other capacitors' bottom plates. Top plates of the
ladder all sit at the analog ground in both phases, so top-to-top coupling
carries no signal charge. It is large (up to 45 fF between ci1_t and ci2_t,
mostly along the parallel Metal4 buses) and is not limited here.

The worst stray is ci2_t from ci1_b. It comes from the edges of neighbouring
columns and is inherent in the interleaving.

3. Extracted netlist
====================

Magic writes each unit as its own ``cap_cmim`` instance without ``m`` and the
wiring as ``Cw`` elements between port nets. ``khulp.netlist.array_capacitors``
reads it and returns 6.436, 6.436 and 6.437 pF for ci1 to ci3, 201.0 fF for
the single branches and 402.0 fF for c2a and c3a.

The extracted netlist can be told from the schematic by its title line
``* cap_array, extracted by Magic``, its ``Cw`` lines, its 153 unit
instances and the ``untied_substrate`` node with ``Rsubstrate``.

4. Planted fault
================

``tests/faults/cap_array_input_over_ci1.patch`` adds a second c1in
bottom-plate feed on TopMetal2 over the top plates of column 1 (ci1). It
still passes DRC and LVS. ``top_stray`` reads 9.68 fF against its 3 fF limit,
so the fault is caught.

5. Failures met
===============

The following table lists each failure and its fix.

============================================ ==========================================================
Failure                                      Cause and fix
============================================ ==========================================================
PCell library SG13_dev missing               The klayout module does not run the kit's autorun. The
                                             script imports sg13g2_pycell_lib from the kit's python path.
Stray 2.66 fF with mixed column segments     Segments of ci1 and ci2 met at many edges. Whole columns
                                             per capacitor lowered it to 2.29 fF.
M5.f, 210 errors                             Bottom plates wider than 5 um need 0.6 um. The row pitch
                                             went from 13.0 to 13.3 um and Metal5 shields between
                                             columns were removed.
spec error, deck never uses {vdd}            The array has no supply. Each row now gives that reason.
fault could catch nothing                    It failed only because the rows failed first.
============================================ ==========================================================
