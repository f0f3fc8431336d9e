* ============================================================================
* khulp.spice  KHULP anti-alias filter macro
* ============================================================================
* Needs ladder.spice and sequencer.spice, and the model khulp_seq_cosim
* defined by the deck (the sequencer runs in d_cosim).
.subckt khulp vdda vddd vss vin vout iref clk pd rst_n ready

* ----------------------------------------------------------------------------
* Sequencer and level shifters
* ----------------------------------------------------------------------------
xseq     clk pd rst_n bias_en int_rst gclk ready vddd vss sequencer
xshclk   gclk    clkh clkhb vddd vdda vss lvlshift
xshen    bias_en en   enb   vddd vdda vss lvlshift
xshrst   int_rst rst  rstb  vddd vdda vss lvlshift

* ----------------------------------------------------------------------------
* Clock phases
* ----------------------------------------------------------------------------
xphase   clkh clkhb p1 p1b p2 p2b p1e p1eb p2e p2eb vdda vss phasegen

* ----------------------------------------------------------------------------
* Bias, analog ground and buffers
* ----------------------------------------------------------------------------
xbias    iref en enb ib1 ib2 ib3 ib4 ib5 vdda vss bias
xvref    vref en enb vdda vss vcm_ref
xbufcm   vref vcm  vcm  ib5 vdda vss buffer
xbufout  v3   vout vout ib4 vdda vss buffer
xdecap   vcm  vss  cap_cmim w=57.5u l=57.5u    $ 5 pF, vcm loop margin and kick recovery

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
xladder  vin v3 vcm p1 p1b p2 p2b p1e p2e rst rstb
+        ib1 ib2 ib3 vdda vss ladder

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
xwp1     p1   vss cparasitic c=40f    $ phase lines run along the array
xwp1b    p1b  vss cparasitic c=40f
xwp2     p2   vss cparasitic c=40f
xwp2b    p2b  vss cparasitic c=40f
xwp1e    p1e  vss cparasitic c=30f
xwp2e    p2e  vss cparasitic c=30f
xwrst    rst  vss cparasitic c=30f
xwrstb   rstb vss cparasitic c=30f
xwvcm    vcm  vss cparasitic c=80f    $ analog ground reaches every switch
xwvout   vout vss cparasitic c=50f    $ route to the ADC
xwgclk   gclk    vss cparasitic c=30f  $ core to analog crossing
xwen     bias_en vss cparasitic c=30f
xwrstc   int_rst vss cparasitic c=30f
xwclkh   clkh    vss cparasitic c=30f  $ shifter to phase generator
xwclkhb  clkhb   vss cparasitic c=30f
.ends khulp
