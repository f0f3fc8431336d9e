* ============================================================================
* buffer.spice  rail-to-rail Miller follower amplifier
* ============================================================================
.subckt buffer inp inn out ibias vdda vss

* bias from the ibias pull
xmb   ibias ibias vdda  vdda  sg13_hv_pmos w=10u  l=1u   ng=2  $ 10 uA diode, Vsg near 1.0 V
xmbn  nbias ibias vdda  vdda  sg13_hv_pmos w=10u  l=1u   ng=2  $ 10 uA copy for the nmos side
xmnb  nbias nbias vss   vss   sg13_hv_nmos w=4u   l=1u   ng=1  $ 10 uA diode, Vov near 0.2 V

* tail currents
xmtp  tailp ibias vdda  vdda  sg13_hv_pmos w=20u  l=1u   ng=4  $ 20 uA, 2x reference
xmtn  tailn nbias vss   vss   sg13_hv_nmos w=8u   l=1u   ng=2  $ 20 uA, 2x reference

* nmos input pair, active above about 1.1 V
xm1   da    inp   tailn vss   sg13_hv_nmos w=24u  l=4u   ng=4  $ area for 1 mV pair offset
xm2   db    inn   tailn vss   sg13_hv_nmos w=24u  l=4u   ng=4  $ matched to xm1

* pmos input pair, active below about vdda - 1.3 V
xm5   dc    inn   tailp tailp sg13_hv_pmos w=40u  l=3u   ng=4  $ own well cuts body effect near 0.4 V input
xm6   y     inp   tailp tailp sg13_hv_pmos w=40u  l=3u   ng=4  $ matched to xm5

* nmos pair currents folded down by mirrors
xma   da    da    vdda  vdda  sg13_hv_pmos w=16u  l=3u   ng=2  $ low Vsg keeps xm1 saturated at 2.6 V input
xmb2  db    db    vdda  vdda  sg13_hv_pmos w=16u  l=3u   ng=2  $ matched to xma
xmac  dc    da    vdda  vdda  sg13_hv_pmos w=16u  l=3u   ng=2  $ 1:1 copy of xm1 current
xmbc  y     db    vdda  vdda  sg13_hv_pmos w=16u  l=3u   ng=2  $ 1:1 copy of xm2 current

* summing mirror
xm7   dc    dc    vss   vss   sg13_hv_nmos w=24u  l=10u  ng=4  $ up to 20 uA, long for low flicker noise
xm8   y     dc    vss   vss   sg13_hv_nmos w=24u  l=10u  ng=4  $ matched to xm7

* output stage
xmo   out   y     vss   vss   sg13_hv_nmos w=48u  l=1u   ng=8  $ wide for gm near 0.9 mS at 60 uA
xml   out   ibias vdda  vdda  sg13_hv_pmos w=60u  l=1u   ng=12 $ 60 uA source, 6x reference

* miller compensation
xrz   y     cz    vss   rppd  w=1u   l=36u              $ about 9 kohm, zero near the output pole on vcm
xcc   out   cz          cap_cmim w=48u l=48u             $ 3.5 pF, unity gain near 4 MHz at one pair

* output snubber
* The nulling resistor leaves a loop-gain plateau near gm1/gm2 up to some
* hundred MHz, so a light output load would see under 10 dB gain margin.
xco   out   vss         cap_cmim w=14u l=14u             $ 0.3 pF, gain margin above 10 dB with 24 kohm load
.ends buffer
