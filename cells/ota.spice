* ============================================================================
* ota.spice  folded-cascode integrator OTA, PMOS input
* ============================================================================
.subckt ota inp inn out ibias vdda vss

* ----------------------------------------------------------------------------
* Bias from the ibias sink
* ----------------------------------------------------------------------------
* The ibias pin also biases the PMOS cascode gates, so it sits 0.9 to 1.2 V
* below vdda. With the sink off, vbp and the cascode gates rise to vdda and
* every branch turns off.
xpr   vbp   vbp   vdda  vdda  sg13_hv_pmos w=40u  l=4u   ng=4   $ 10 uA reference diode, long for mirror match
xrp   vbp   ibias vss         rppd  w=0.5u l=25u               $ 13 kohm, sets the top sources at 0.21 V Vsd
xpt   tail  vbp   vdda  vdda  sg13_hv_pmos w=52u  l=4u   ng=4   $ 1.3x reference, 13 uA tail
xpb   vbnc  vbp   vdda  vdda  sg13_hv_pmos w=8u   l=4u   ng=1   $ 0.2x reference, 2 uA into the nmos bias leg
xrn   vbnc  vbn   vss         rppd  w=0.5u l=250u              $ 127 kohm, sets the sinks at 0.20 to 0.24 V Vds over corners
xnb   vbn   vbn   vss   vss   sg13_hv_nmos w=30u  l=6u   ng=4   $ 1/6.4 of a sink, same current density

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
xp1   f1    inp   tail  vdda  sg13_hv_pmos w=200u l=1.2u ng=20  $ weak inversion for 136 uS, 240 um2 for flicker
xp2   f2    inn   tail  vdda  sg13_hv_pmos w=200u l=1.2u ng=20  $ matches xp1

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
xn1   f1    vbn   vss   vss   sg13_hv_nmos w=192u l=6u   ng=16  $ 12.8 uA sink, 6.3 uA left for the cascode, long for flicker
xn2   f2    vbn   vss   vss   sg13_hv_nmos w=192u l=6u   ng=16  $ matches xn1
xn3   nl    vbnc  f1    vss   sg13_hv_nmos w=48u  l=1.2u ng=4   $ wide for 0.14 V Vdsat at 0.4 V output, l for gds at 2.4 V Vds
xn4   c2    vbnc  f2    vss   sg13_hv_nmos w=48u  l=1.2u ng=4   $ matches xn3
* The hv NMOS cascode loses most of its output resistance to impact
* ionization once its Vds passes about 2 V, so xn5 is stacked above xn4 and
* takes up the drop at high output. Below mid-supply it is in triode.
xn5   out   vbp   c2    vss   sg13_hv_nmos w=12u  l=0.45u ng=2   $ small for the pm, under 2 mV drop in triode
xp3   nl    ibias p1    vdda  sg13_hv_pmos w=36u  l=1.2u ng=4   $ wide for 0.15 V Vdsat at 2.6 V output
xp4   out   ibias p2    vdda  sg13_hv_pmos w=36u  l=1.2u ng=4   $ matches xp3
xp5   p1    nl    vdda  vdda  sg13_hv_pmos w=36u  l=1.2u ng=6   $ low-voltage mirror, short and narrow for the nl pole, 43 um2 for flicker
xp6   p2    nl    vdda  vdda  sg13_hv_pmos w=36u  l=1.2u ng=6   $ matches xp5
.ends ota
