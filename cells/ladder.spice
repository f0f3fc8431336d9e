* ============================================================================
* ladder.spice  three LDI integrators of the leapfrog ladder
* ============================================================================
* Integrators 1 and 3 integrate on p1, integrator 2 on p2. The right plates
* of one integrator's branches share one node and one pair of switches,
* which open on the early phases so that their charge injection does not
* depend on the signal. Those right-plate switches only ever join nodes at
* vcm, so each is one nmos: a pmos half there carried a fifth to two
* fifths of the current and set most of the output offset with its charge
* (KHULP Design Notes, section 6.8).
.subckt ladder vin v3 vcm p1 p1b p2 p2b p1e p2e rst rstb
+ ib1 ib2 ib3 vdda vss

* ----------------------------------------------------------------------------
* Amplifiers and capacitors
* ----------------------------------------------------------------------------
xota1  vcm vg1 v1 ib1 vdda vss ota
xota2  vcm vg2 v2 ib2 vdda vss ota
xota3  vcm vg3 v3 ib3 vdda vss ota

xarray vg1 v1 vg2 v2 vg3 v3
+ r1 l1in r1 l1d r1 l1c
+ r2 l2a r2 l2b
+ r3 l3a r3 l3d vss cap_array

* ----------------------------------------------------------------------------
* Reset across the integrating capacitors
* ----------------------------------------------------------------------------
xrst1  vg1 v1 rst rstb vdda vss tgate
xrst2  vg2 v2 rst rstb vdda vss tgate
xrst3  vg3 v3 rst rstb vdda vss tgate

* ----------------------------------------------------------------------------
* Integrator 1: input, source damping, coupling from v2 (all delay-free)
* ----------------------------------------------------------------------------
xs1g   r1   p1e  vg1  vss   sg13_hv_nmos w=1u l=0.45u ng=1  $ the tgate's nmos alone: 3.7 kohm at vcm, a tenth of the tgate's charge
xs1m   r1   p2e  vcm  vss   sg13_hv_nmos w=1u l=0.45u ng=1  $ as xs1g
xs1in  vin  l1in p1 p1b vdda vss tgate
xs1inm l1in vcm  p2 p2b vdda vss tgate
xs1d   v1   l1d  p1 p1b vdda vss tgate
xs1dm  l1d  vcm  p2 p2b vdda vss tgate
xs1c   v2   l1c  p1 p1b vdda vss tgate
xs1cm  l1c  vcm  p2 p2b vdda vss tgate

* ----------------------------------------------------------------------------
* Integrator 2: coupling from v1 (delayed), coupling from v3 (delay-free)
* ----------------------------------------------------------------------------
xs2g   r2   p2e  vg2  vss   sg13_hv_nmos w=1u l=0.45u ng=1  $ as xs1g
xs2m   r2   p1e  vcm  vss   sg13_hv_nmos w=1u l=0.45u ng=1  $ as xs1g
xs2a   v1   l2a  p1 p1b vdda vss tgate
xs2am  l2a  vcm  p2 p2b vdda vss tgate
xs2b   v3   l2b  p2 p2b vdda vss tgate
xs2bm  l2b  vcm  p1 p1b vdda vss tgate

* ----------------------------------------------------------------------------
* Integrator 3: coupling from v2 (delayed), load damping (delay-free)
* ----------------------------------------------------------------------------
xs3g   r3   p1e  vg3  vss   sg13_hv_nmos w=1u l=0.45u ng=1  $ as xs1g
xs3m   r3   p2e  vcm  vss   sg13_hv_nmos w=1u l=0.45u ng=1  $ as xs1g
xs3a   v2   l3a  p2 p2b vdda vss tgate
xs3am  l3a  vcm  p1 p1b vdda vss tgate
xs3d   v3   l3d  p1 p1b vdda vss tgate
xs3dm  l3d  vcm  p2 p2b vdda vss tgate

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* The array's own wiring comes with its extraction. These are the switch
* and amplifier connections outside it.
xwvg1  vg1 vss cparasitic c=15f    $ summing node, short
xwvg2  vg2 vss cparasitic c=15f
xwvg3  vg3 vss cparasitic c=15f
xwr1   r1  vss cparasitic c=20f    $ shared right plates
xwr2   r2  vss cparasitic c=20f
xwr3   r3  vss cparasitic c=20f
.ends ladder
