* ============================================================================
* phasegen.spice  non-overlapping two-phase clock generator
* ============================================================================
* Each phase starts from a NOR of the clock and the other phase's main line,
* so it begins only after the other phase has fallen at its load. The NOR
* pull-up is weak and loaded, which delays only the start of a phase.
.subckt phasegen clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdda vss

* clock inverter
xnck   clkb  clk   vss   vss   sg13_hv_nmos w=0.5u  l=0.45u ng=1  $ two small gates of load
xpck   clkb  clk   vdda  vdda  sg13_hv_pmos w=1u    l=0.4u  ng=1  $ 2x nmos

* ----------------------------------------------------------------------------
* Phase 1, active while clk is high
* ----------------------------------------------------------------------------
* start gate and non-overlap delay
xn1a   a1    clkb  vss   vss   sg13_hv_nmos w=0.5u  l=0.45u ng=1  $ ends the phase without delay
xn1b   a1    p2    vss   vss   sg13_hv_nmos w=0.5u  l=0.45u ng=1  $ same as xn1a
xp1a   s1    p2    vdda  vdda  sg13_hv_pmos w=1u    l=0.4u  ng=1  $ switch, current set by xp1b
xp1b   a1    clkb  s1    vdda  sg13_hv_pmos w=0.3u  l=6u    ng=1  $ 6 uA into xc1a sets the non-overlap time
xc1a   a1    vss   cap_cmim w=5u l=5u                              $ 38 fF, about 10 ns to the trip of xn1s
xn1s   b1    a1    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1  $ restores a sharp edge
xp1s   b1    a1    vdda  vdda  sg13_hv_pmos w=0.6u  l=0.4u  ng=1  $ 2x nmos

* early lines
xn1e   p1e   b1    vss   vss   sg13_hv_nmos w=0.3u  l=4u    ng=1  $ 2.5 ns edge into three tgate nmos gates
xp1e   p1e   b1    vdda  vdda  sg13_hv_pmos w=0.6u  l=2u    ng=1  $ 4x nmos for symmetric edges
xn1eb  p1eb  p1e   vss   vss   sg13_hv_nmos w=0.3u  l=3u    ng=1  $ three tgate pmos gates
xp1eb  p1eb  p1e   vdda  vdda  sg13_hv_pmos w=0.4u  l=1.5u  ng=1  $ 2.7x nmos

* early lead, slow rise only
xn1l   d1    p1e   vss   vss   sg13_hv_nmos w=0.5u  l=0.45u ng=1  $ fast fall starts p1 right after p1e
xp1l   d1    p1e   vdda  vdda  sg13_hv_pmos w=0.3u  l=4u    ng=1  $ 9 uA into xc1l sets the early lead
xc1l   d1    vss   cap_cmim w=3u l=3u                              $ 14 fF
xn1f   f1    d1    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1  $ restores a sharp edge
xp1f   f1    d1    vdda  vdda  sg13_hv_pmos w=0.6u  l=0.4u  ng=1  $ 2x nmos
xn1g   g1    f1    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1  $ drives p1 in step with p1b
xp1g   g1    f1    vdda  vdda  sg13_hv_pmos w=0.6u  l=0.4u  ng=1  $ 2x nmos

* main lines
xn1o   p1    g1    vss   vss   sg13_hv_nmos w=0.3u  l=1.5u  ng=1  $ 2.5 ns edge into twelve tgate nmos gates and wire
xp1o   p1    g1    vdda  vdda  sg13_hv_pmos w=0.6u  l=1u    ng=1  $ 3x nmos for symmetric edges
xn1ob  p1b   f1    vss   vss   sg13_hv_nmos w=0.4u  l=1u    ng=1  $ twelve tgate pmos gates, twice the load of p1
xp1ob  p1b   f1    vdda  vdda  sg13_hv_pmos w=1.2u  l=1u    ng=1  $ 3x nmos

* ----------------------------------------------------------------------------
* Phase 2, active while clk is low
* ----------------------------------------------------------------------------
* start gate and non-overlap delay
xn2a   a2    clk   vss   vss   sg13_hv_nmos w=0.5u  l=0.45u ng=1  $ as phase 1
xn2b   a2    p1    vss   vss   sg13_hv_nmos w=0.5u  l=0.45u ng=1  $ as phase 1
xp2a   s2    p1    vdda  vdda  sg13_hv_pmos w=1u    l=0.4u  ng=1  $ as phase 1
xp2b   a2    clk   s2    vdda  sg13_hv_pmos w=0.3u  l=6u    ng=1  $ as phase 1
xc2a   a2    vss   cap_cmim w=5u l=5u                              $ as phase 1
xn2s   b2    a2    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1  $ as phase 1
xp2s   b2    a2    vdda  vdda  sg13_hv_pmos w=0.6u  l=0.4u  ng=1  $ as phase 1

* early lines
xn2e   p2e   b2    vss   vss   sg13_hv_nmos w=0.3u  l=4u    ng=1  $ as phase 1
xp2e   p2e   b2    vdda  vdda  sg13_hv_pmos w=0.6u  l=2u    ng=1  $ as phase 1
xn2eb  p2eb  p2e   vss   vss   sg13_hv_nmos w=0.3u  l=3u    ng=1  $ as phase 1
xp2eb  p2eb  p2e   vdda  vdda  sg13_hv_pmos w=0.4u  l=1.5u  ng=1  $ as phase 1

* early lead, slow rise only
xn2l   d2    p2e   vss   vss   sg13_hv_nmos w=0.5u  l=0.45u ng=1  $ as phase 1
xp2l   d2    p2e   vdda  vdda  sg13_hv_pmos w=0.3u  l=4u    ng=1  $ as phase 1
xc2l   d2    vss   cap_cmim w=3u l=3u                              $ as phase 1
xn2f   f2    d2    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1  $ as phase 1
xp2f   f2    d2    vdda  vdda  sg13_hv_pmos w=0.6u  l=0.4u  ng=1  $ as phase 1
xn2g   g2    f2    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1  $ as phase 1
xp2g   g2    f2    vdda  vdda  sg13_hv_pmos w=0.6u  l=0.4u  ng=1  $ as phase 1

* main lines
xn2o   p2    g2    vss   vss   sg13_hv_nmos w=0.3u  l=1.5u  ng=1  $ as phase 1
xp2o   p2    g2    vdda  vdda  sg13_hv_pmos w=0.6u  l=1u    ng=1  $ as phase 1
xn2ob  p2b   f2    vss   vss   sg13_hv_nmos w=0.4u  l=1u    ng=1  $ as phase 1
xp2ob  p2b   f2    vdda  vdda  sg13_hv_pmos w=1.2u  l=1u    ng=1  $ as phase 1

.ends phasegen
