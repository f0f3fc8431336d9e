=====================================================
KHULP Anti-Alias Filter Macro, Datasheet
=====================================================

1. Description
==============

KHULP is a third-order, 1 dB-ripple Chebyshev switched-capacitor low-pass
filter with a 20 kHz pass band, clocked at 2 MHz. It sits between a sensor
pin and the on-chip ADC of a microcontroller on IHP SG13G2, runs on
sg13_hv devices from a 3.0 to 3.6 V analog supply over -40 to 85 C, and
powers down and wakes with the microcontroller under a sequencer in the
1.2 V core domain.

The filter is a leapfrog simulation of the doubly terminated LC ladder
(C1 = C3 = 2.02359, L2 = 0.994102) by three stray-insensitive lossless
discrete integrators. Integrators 1 and 3 integrate on p1 and integrator 2
on p2. Every branch is one or two 200 fF MIM units into a 32-unit
integrating capacitor, drawn as one common-centroid array with a ring of
dummies. Nodes v1 and v2 are scaled by one half for equal swing. The input
branch is inverting, so the macro inverts:
vout - vcm = -H(z) (vin - vcm). The analog ground vcm is mid-supply and
made on chip.

::

              1 kohm                                                2 pF ADC, 1 MHz
   sensor ---/\/\/---> vin --[int 1]--v1--[int 2]--v2--[int 3]--v3--[buffer]--> vout
                                ^ |        ^ |           | ^
                                | +--------|-+-----------+ |   leapfrog couplings
                                +----------+               |   and terminations
   clk, pd, rst_n (1.2 V) --> [sequencer] --> [level shift] --> [phase gen] --> p1 p2 p1e p2e
   iref 10 uA -----> [bias mirror] --> OTAs, buffers     [vcm ref] --> [vcm buffer] --> vcm

The blocks are listed in the following table.

============  =========================================================  ===========
Block         Function                                                   Current, tt
============  =========================================================  ===========
ota           folded cascode, PMOS input, one design for three           3 x 40 uA
              integrators
tgate         transmission-gate switch; the six right-plate switches
              are single nmos devices
cap_array     96 integrating and 9 branch units, dummies                 
phasegen      non-overlapping p1, p2 with early phases p1e, p2e          30 uA
lvlshift      1.2 V to 3.3 V, no static current
bias          mirror from iref, cascode bias, power-down                 40 uA
vcm_ref       poly divider, power-down switch, RC filter                 10 uA
buffer        Miller two-stage, complementary input pair (vout and vcm)  2 x 150 uA
sequencer     wake-up sequence and clock gate, sg13g2_stdcell            5 uA
============  =========================================================  ===========

2. Pins
=======

The macro's pins are given in the following table.

======  =========  ================  ==================================================
Pin     Direction  Domain            Function
======  =========  ================  ==================================================
vdda    supply     3.0 to 3.6 V      analog supply
vddd    supply     1.08 to 1.32 V    core supply (sequencer, level-shifter inputs)
vss     ground                       one ground for both domains
vin     input      analog            sensor input, full scale 2 Vpp about mid-supply
vout    output     analog            to the ADC, inverted, drives 2 pF sampled at 1 MHz
iref    input      analog            10 uA into the macro, opened in power-down
clk     input      core              2 MHz
pd      input      core              power-down request, active high, asynchronous
rst_n   input      core              reset, active low, asynchronous
ready   output     core              output valid
======  =========  ================  ==================================================

3. Timing
=========

3.1 ADC sampling window
-----------------------

The ADC must sample vout inside the window below, given in nanoseconds after
a rising edge of clk, on every second rising edge (1 MHz). Its 2 pF kick
then lands while integrator 3 integrates, ahead of every branch that
samples v3, and has settled at every sampling edge of the filter. An ADC
that tracks through p2 puts its kick into integrator 2's coupling from v3
(THD of -42.6 dBc in the first transistor cut).

=================================  ==============
Event                              After clk rise
=================================  ==============
ADC capacitor reset to mid-supply  0 to 25 ns
bottom plate opened (hold)         485 ns
track switch closed                50 to 490 ns
=================================  ==============

3.2 Wake-up and power-down
--------------------------

pd and rst_n are asserted asynchronously and released synchronously. Either
one presets the two-flop synchroniser and clears the counter and state at
once, so the power-down state (bias_en = 0, int_rst = 1, clock gate
closed, ready = 0) is reached even when clk stops on the same edge. After
the release the sequencer counts core clocks as follows.

=====  ======  ===================================================================
Count  Time    State
=====  ======  ===================================================================
0      0       bias, vcm reference and buffers on, integrators held, clock gated
40     20 us   clock to the phase generator enabled, glitch-free
48     24 us   integrators released, filter runs
400    200 us  ready = 1
=====  ======  ===================================================================

With the synchroniser's latency, ready rises about 201 us after the
release. A pd pulse of any width at any count restarts the sequence from
count 0.

::

   pd       ‾‾‾‾‾‾‾|__________________________________________________________
   clk      _|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_
   bias_en  _______________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   gclk     __________________________ ... _|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_
   int_rst  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________________________
   ready    ________________________________________________________ ... |‾‾‾‾‾
                   |<- 2 clocks ->|   count 40      count 48        count 400

4. Electrical characteristics
=============================

The figures below hold for vdda and temperature at the three corners of the
sign-off: tt (3.3 V, 27 C), slow (ss devices, 3.0 V, -40 C, worst-case
passives) and fast (ff devices, 3.6 V, 85 C, best-case passives). Transistor
figures come from the filter with the capacitor array extracted from its
layout and every other block as a schematic with estimated wire loads.
Unless a row says otherwise they come from the CI run of 27 Dec 2026,
01:24 UTC (commit ffa7413), and every tone figure reads vout at the ADC's hold
instant. All figures are untrimmed.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
     - Source
   * - Gain, 2 Vpp 10 kHz (dB)
     - -0.992
     - -0.998
     - -0.992
     - -1.6 to -0.4
     - transistors
   * - Gain, 2 Vpp 20 kHz (dB)
     - -1.188
     - -1.190
     - -1.193
     - -1.6 to -0.4
     - transistors
   * - Gain, 20 kHz, 3 mismatch samples (dB)
     - -1.200 to -1.170
     -
     -
     - -1.6 to -0.4
     - transistors
   * - Attenuation at 120 kHz (dB)
     - 52.80
     - 52.80
     - 52.96
     - at least 40
     - transistors
   * - THD, 2 Vpp 10 kHz through 1 kohm, vout at the ADC's hold (dBc)
     - -76.3
     - -67.8
     - -78.7
     - at most -60
     - transistors
   * - THD, the same, held samples of the bench ADC (dBc)
     - -74.5
     - -67.5
     - -78.6
     -
     - transistors
   * - Output offset, vout - (2 vcm - vin), untrimmed (mV)
     - -0.15
     - -0.10
     - +0.92
     - -4 to 4 (own row)
     - transistors (tone20k); +4.03, -0.98 and +0.34 on the 3 mismatch samples, over the row on sample 1
   * - Model gain, 20 kHz (dB)
     - -1.180
     - -1.181
     - -1.182
     -
     - model at the extracted ratios and the corner's OTA gain (79.7 to 83.4 dB)
   * - Model against transistors, 20 kHz (dB)
     - 0.008
     - 0.010
     - 0.011
     - at most 0.3
     - model and transistors
   * - Model against transistors, 3 mismatch samples (dB)
     - 0.010 to 0.020
     -
     -
     - at most 0.3
     - model and transistors
   * - LDI response, 10 / 20 kHz (dB)
     - -0.995 / -1.176
     -
     -
     -
     - scipy LDI function at the extracted ratios
   * - Transistors against LDI response, 10 kHz (dB)
     - 0.003
     - 0.002
     - 0.004
     - at most 0.3
     - transistors and LDI function
   * - Transistors against LDI response, 20 kHz (dB)
     - 0.012
     - 0.014
     - 0.017
     - at most 0.3
     - transistors and LDI function
   * - Transistors against LDI response, 120 kHz (dB)
     - 0.002
     - 0.003
     - 0.159
     - at most 0.3
     - transistors and LDI function
   * - Ready after power-down release (us)
     - 200.6
     - 200.6
     - 200.6
     - at most 250
     - transistors and sequencer
   * - Ready after 1% settling of vout (us)
     - 53.0
     - 53.0
     - 53.0
     - at least 0
     - transistors and sequencer
   * - Active current, vdda, vddd and iref (mA)
     - 0.416
     -
     -
     - at most 0.7
     - transistors
   * - Power-down current, clock gated (uA)
     -
     -
     - 0.060
     - at most 1
     - transistors
   * - Dynamic range, 20 kHz (dB)
     - 74.49
     - 75.66
     - 73.58
     - at least 72
     - estimate (section 7)
   * - Bias and vcm start-up to 1% (us)
     - 4.39
     - 5.23
     - 3.61
     - at most 20
     - transistors
   * - OTA DC loop gain over vcm +- 1.05 V (dB)
     - 82.1
     - 80.6
     - 78.4
     - at least 66
     - OTA block
   * - vcm output impedance, 10 to 200 kHz (ohm)
     - 43.6
     - 39.7
     - 46.9
     - at most 100
     - vcm buffer block

5. Typical curves
=================

The frequency response of the transistors, the scipy LDI function and the
model is shown in the figure below. The transistor points come from the CI
run of 24 Dec 20:10 UTC (commit 3e62923), which had no 120 kHz value, so no
120 kHz point is plotted. The model curve comes from ``make model-sweep`` at the nominal
capacitors and an OTA gain of 80 dB.

.. image:: response.png

The model sweep (``make model-sweep``, nominal capacitors, OTA gain 80 dB,
output range +-1.1 V about vcm, 24 Dec 2026) gives the figures below.

==========================================  ===========================
Quantity                                    Model
==========================================  ===========================
gain at 10 kHz / 20 kHz                     -0.998 / -1.172 dB
attenuation at 120 kHz                      52.78 dB
largest difference from the LDI function    0.0075 dB (at 20 kHz)
group delay at 1 kHz                        19.9 us
group delay, 1 to 20 kHz                    15.7 to 35.7 us
largest node swing at full scale            1.036 V on v2 at 18 kHz
input amplitude at the output range         1.3 V peak (10 kHz)
DC transfer within 1 mV of a line           -1.1 to +1.1 V input
==========================================  ===========================

The 10 kHz output spectrum at tt (held ADC samples, two periods from 250 us
after the release, CI run of 24 Dec 20:10 UTC) is shown below.

.. image:: spectrum_10k.png

The wake transient at tt with the input 0.8 V above mid-supply (CI run of
24 Dec 20:10 UTC) is shown below. vout settles within 1% at 148.8 us after the release and ready
rises at 200.6 us.

.. image:: wake.png

The capacitor array's layout is shown below (``make layout-png``).

.. image:: cap_array.png

6. Application notes
====================

6.1 Board filter
----------------

A sampled filter passes the band around its clock, so a first-order RC on
the board must guard the band near 2 MHz. A corner near 200 kHz gives about
20 dB at 2 MHz and costs about 0.04 dB at 20 kHz, by first-order
arithmetic. The input branch draws 200 fF of charge from vin in every p1,
so the board capacitor should be at least 1000 times larger (200 pF) to
keep the charge sharing below 0.1% of the signal. This combination has not
been simulated with the macro.

6.2 Supplies and reference
--------------------------

vdda must be 3.0 to 3.6 V and vddd 1.08 to 1.32 V, with one ground. vcm is
made on chip from a divider of vdda and is not a pin, so supply noise on
vdda appears at half its value on vcm, and about twice that in vout,
because vout holds (1 - H) vcm. iref expects 10 uA sourced from vdda, as
from a PMOS mirror, and the macro opens the iref path in power-down, so the
source must tolerate an open load. Full scale is 2 Vpp at the input. The output range of the
integrators is 0.4 to 2.6 V at 3.0 V, which the model puts at 1.3 V peak
input.

7. Estimates and what is not verified
=====================================

The dynamic range is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so the figure combines ``.noise`` of
the OTAs and buffers, folded where they are sampled, with the sampled kT/C
of each branch at its noise gain from the LDI function.

The following have not been verified:

* only the capacitor array is drawn and extracted. Every other block is a
  schematic with estimated wire loads, and the macro has no top-level
  layout.
* the THD stretch goal of -70 dBc at slow (-67.8 dBc).
* the 10 kHz window at fast, whose THD moved by 0.26 dB against windows
  60 us later, and the 10 kHz deck's convergence pair at tt, whose THD
  moved by 0.29 dB at a tolerance three times tighter (KHULP Design Notes,
  sections 5.5 and 5.6); both were first attempts, run on the first phase
  generator and not repeated on the new one.
* the output offset over the mismatch samples: its row (at most 4 mV)
  reads +4.03 mV on sample 1 and is listed open; the input offsets of
  OTAs 2 and 3 and of the output buffer set it (KHULP Design Notes,
  section 6.8).
* the sequencer's timing comes from the OpenROAD flow on sg13g2_stdcell
  at its slow and fast Liberty corners, not from a drawn macro.
* the board filter of section 6.1.
