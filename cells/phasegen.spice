* ============================================================================
* phasegen.spice  non-overlapping two-phase clock generator
* ============================================================================
* Dual-rail from the level shifter's complementary outputs ck and ckb: each
* phase starts from a NOR (true rail) and a NAND (complement rail) at the
* same depth, so p1e and p1eb, and p1 and p1b, come from the same stage and
* both polarities of every switch open and close together. The delays are
* inverters with one long device each, loaded only by the next gate: each
* is slow in the direction that ends a phase and fast in the other, and
* every node swings rail to rail with no capacitor and no current source.
* Early lines: one stage after the start gates. Main lines: two stages,
* the early-lead inverter slow on the fall only. The other phase starts from the
* main line sensed at its load through two slow inverters, and the
* complement rail through one fast inverter more.
* The early pmos lines drive no switch (the ladder's early switches are
* single nmos devices); they only start the main pmos lines.
* phases bench, signoff sim runs of 27 Dec (macro wire loads, switch levels
* at 20 and 80% of vdda): non-overlap 12.9 ns at ff, 3.6 V, -40 C and
* 26.5 ns at ss, 3.0 V, 85 C; early lead of both polarities 4.3 ns or more;
* the two polarities of a line within 1.3 ns of each other.

* true-rail start gate: y = not (a or b)
.subckt pg_nor a b y vdda vss
xna    y     a     vss   vss   sg13_hv_nmos w=0.5u  l=0.45u ng=1  $ parallel pull-downs end the phase at once
xnb    y     b     vss   vss   sg13_hv_nmos w=0.5u  l=0.45u ng=1  $ as xna
xpa    s     a     vdda  vdda  sg13_hv_pmos w=2u    l=0.4u  ng=1  $ series pull-ups, 4x nmos for a symmetric edge
xpb    y     b     s     vdda  sg13_hv_pmos w=2u    l=0.4u  ng=1  $ as xpa
.ends pg_nor

* complement-rail start gate: y = not (a and b)
.subckt pg_nand a b y vdda vss
xna    y     a     s     vss   sg13_hv_nmos w=1u    l=0.45u ng=1  $ series pull-downs, 2x the NOR's
xnb    s     b     vss   vss   sg13_hv_nmos w=1u    l=0.45u ng=1  $ as xna
xpa    y     a     vdda  vdda  sg13_hv_pmos w=1u    l=0.4u  ng=1  $ parallel pull-ups, edge matched to the NOR's
xpb    y     b     vdda  vdda  sg13_hv_pmos w=1u    l=0.4u  ng=1  $ as xpa
.ends pg_nand

.subckt phasegen ck ckb p1 p1b p2 p2b p1e p1eb p2e p2eb vdda vss

* ----------------------------------------------------------------------------
* Phase 1, active while ck is high and p2 has been off for the non-overlap
* ----------------------------------------------------------------------------
xg1    ckb   q2    g1    vdda vss pg_nor                         $ g1 high: phase 1 on
xg1b   ck    q2b   g1b   vdda vss pg_nand                        $ g1b low: phase 1 on

* early lines
xn1e   p1e   g1b   vss   vss   sg13_hv_nmos w=0.3u  l=4u    ng=1  $ 2.5 ns edge into three nmos switch gates and wire
xp1e   p1e   g1b   vdda  vdda  sg13_hv_pmos w=0.6u  l=2u    ng=1  $ 4x nmos for symmetric edges
xn1eb  p1eb  g1    vss   vss   sg13_hv_nmos w=0.3u  l=6u    ng=1  $ only the a1 inverter and local wire, edge matched to p1e
xp1eb  p1eb  g1    vdda  vdda  sg13_hv_pmos w=0.4u  l=4u    ng=1  $ edge matched to p1e

* early lead: slow only toward the end of the phase
xn1l   a1b   p1e   vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1  $ fast: p1 starts right after p1e
xp1l   a1b   p1e   vdda  vdda  sg13_hv_pmos w=0.3u  l=6u    ng=1  $ slow rise sets the early lead of p1, 4.5 ns at ff, 3.6 V, -40 C
xn1lb  a1    p1eb  vss   vss   sg13_hv_nmos w=0.3u  l=13.5u ng=1  $ slow fall sets the early lead of p1b; p1b rises as p1 falls, 0.26 ns apart at tt
xp1lb  a1    p1eb  vdda  vdda  sg13_hv_pmos w=0.6u  l=0.4u  ng=1  $ fast: p1b starts right after p1eb

* main lines, both from the early-lead stage, same drive
xn1o   p1    a1b   vss   vss   sg13_hv_nmos w=0.3u  l=1.5u  ng=1  $ 2.5 ns edge into seven tgate nmos gates and wire
xp1o   p1    a1b   vdda  vdda  sg13_hv_pmos w=0.6u  l=1u    ng=1  $ 3x nmos for symmetric edges
xn1ob  p1b   a1    vss   vss   sg13_hv_nmos w=0.3u  l=1.5u  ng=1  $ as xn1o, so p1b switches with p1
xp1ob  p1b   a1    vdda  vdda  sg13_hv_pmos w=0.6u  l=1u    ng=1  $ as xp1o

* non-overlap: p1 sensed at its load, two stages slow only when p1 falls;
* q1 bars phase 2 on the true rail and q1b, one fast stage on, on the other
xn1a   x1    p1    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1  $ fast: phase 2 is barred at once when p1 rises
xp1a   x1    p1    vdda  vdda  sg13_hv_pmos w=0.3u  l=11u   ng=1  $ slow rise, about half the non-overlap
xn1b   q1    x1    vss   vss   sg13_hv_nmos w=0.3u  l=11u   ng=1  $ slow fall, the other half
xp1b   q1    x1    vdda  vdda  sg13_hv_pmos w=0.6u  l=0.4u  ng=1  $ fast
xn1c   q1b   q1    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1  $ complement rail for the NAND
xp1c   q1b   q1    vdda  vdda  sg13_hv_pmos w=0.6u  l=0.4u  ng=1  $ 2x nmos

* ----------------------------------------------------------------------------
* Phase 2, active while ck is low and p1 has been off for the non-overlap
* ----------------------------------------------------------------------------
xg2    ck    q1    g2    vdda vss pg_nor                         $ as phase 1
xg2b   ckb   q1b   g2b   vdda vss pg_nand                        $ as phase 1

xn2e   p2e   g2b   vss   vss   sg13_hv_nmos w=0.3u  l=4u    ng=1  $ as phase 1
xp2e   p2e   g2b   vdda  vdda  sg13_hv_pmos w=0.6u  l=2u    ng=1  $ as phase 1
xn2eb  p2eb  g2    vss   vss   sg13_hv_nmos w=0.3u  l=6u    ng=1  $ as phase 1
xp2eb  p2eb  g2    vdda  vdda  sg13_hv_pmos w=0.4u  l=4u    ng=1  $ as phase 1

xn2l   a2b   p2e   vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1  $ as phase 1
xp2l   a2b   p2e   vdda  vdda  sg13_hv_pmos w=0.3u  l=6u    ng=1  $ as phase 1
xn2lb  a2    p2eb  vss   vss   sg13_hv_nmos w=0.3u  l=13.5u ng=1  $ as phase 1
xp2lb  a2    p2eb  vdda  vdda  sg13_hv_pmos w=0.6u  l=0.4u  ng=1  $ as phase 1

xn2o   p2    a2b   vss   vss   sg13_hv_nmos w=0.3u  l=1.5u  ng=1  $ as phase 1
xp2o   p2    a2b   vdda  vdda  sg13_hv_pmos w=0.6u  l=1u    ng=1  $ as phase 1
xn2ob  p2b   a2    vss   vss   sg13_hv_nmos w=0.3u  l=1.5u  ng=1  $ as phase 1
xp2ob  p2b   a2    vdda  vdda  sg13_hv_pmos w=0.6u  l=1u    ng=1  $ as phase 1

xn2a   x2    p2    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1  $ as phase 1
xp2a   x2    p2    vdda  vdda  sg13_hv_pmos w=0.3u  l=11u   ng=1  $ as phase 1
xn2b   q2    x2    vss   vss   sg13_hv_nmos w=0.3u  l=11u   ng=1  $ as phase 1
xp2b   q2    x2    vdda  vdda  sg13_hv_pmos w=0.6u  l=0.4u  ng=1  $ as phase 1
xn2c   q2b   q2    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1  $ as phase 1
xp2c   q2b   q2    vdda  vdda  sg13_hv_pmos w=0.6u  l=0.4u  ng=1  $ as phase 1

.ends phasegen
