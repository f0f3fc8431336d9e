=====================
KHULP Design Notes
=====================

Each note records a failure met while the filter was built and its corners
closed, with its cause and the fix that was kept. Figures name the run that
made them. The OTA and the capacitor array have notes of their own (KHULP
OTA Notes, and KHULP integrator capacitor array, layout).

1. Whole filter
===============

1.1 Operating point in power-down
---------------------------------
The whole-filter decks stopped at the operating point ("timestep too
small", NaN on the reference mirror). In power-down every OTA and buffer is
fully off, so most analog nodes are held only by leakage. Pull-ups on the
ibias pins (in ``bias``) now hold every reference diode at vdda in
power-down, and the configuration adds 10 Gohm from every node to ground
(``rshunt``), which was enough at ``tt`` but not at ``slow``. The filter
decks therefore ramp the supplies from zero in 0.2 us and run with ``uic``.
The shunts add at most about 0.33 nA for each node near vdda to the
power-down figure, so that figure reads high, never low.

1.2 Simulation cost
-------------------
The first whole-filter runs cost about 7 s of CPU for each clock period.
Three causes were found and fixed:

* XSPICE lowers ``trtol`` to 1 when any code-model device is present (the
  sequencer's d_cosim and bridges). ``xtrtol=7`` restores the usual value.
* A ``tran`` step of 2 ns also capped the time step at 2 ns through every
  quiet stretch. The decks now give a 100 ns maximum step.
* ``reltol=3e-4``, a ``vntol`` of 10 uV and trapezoidal integration were
  each faster (together 1.8 times on a 30 us run at ``slow``), but every
  one of them stopped some long runs with "timestep too small" on the
  gate of the bench's reference mirror, for example the 20 kHz tone at
  ``tt`` after 180 us and a mismatch sample after 91 us. ``reltol=1e-4``
  with gear integration ran the 300 us and 478 us benches through, so it
  is kept.

The switching itself remains the main cost. After every clock edge the
phase generator and the three OTAs take about 40 ns of steps of 20 to 50 ps,
so a clock period holds about 560 time points of about 240 PSP devices.
The measured cost per period and per bench is given in the README.

1.3 Measures in control mode
----------------------------
``.meas`` lines with ``param=`` failed ("insertnumber: fails") when the
analysis was started from the control section. Every bench now measures in
its control section, and deck parameters reach it through ``.csparam``.

1.4 Tone windows
----------------
The plan's 120 kHz window from 150 us after the release still holds the
19.3 kHz ringing of the start-up, which moves the gain of one 25-sample
window by up to 0.4 dB against the next, so the two-window check refuses
it. The window now starts 300 us after the release, where the ideal filter
passes with 0.001 dB. The harmonic agreement is judged at 10 kHz only,
because at 20 and 120 kHz the ringing leaks into the harmonic bins although
the gain agrees within 0.001 dB.

1.5 THD and the bench ADC
-------------------------
The first 10 kHz run at ``tt`` (``signoff sim``, 23:47, ADC edges 60 ns
before the end of p2) read -49.6 dBc of THD, almost all second harmonic,
while the gain was within 0.023 dB of the LDI response. A 135 us run that
saved the integrator outputs put the error in integrator 2 alone, whose
charge equation missed by 8e-5 V per period at the second harmonic, and
showed a disturbance of vcm and of integrator 2's virtual ground at the
ADC's edges. Integrator 2 integrates in p2, the phase in which the ADC's
kick on vout arrives, and its coupling branch from v3 samples the output
that the buffer's input kicks back into.

The ADC's edges were then moved to 20 to 55 ns into p2, which made it
worse: -42.6 dBc at ``tt``, -40.5 dBc at ``slow`` and -47.9 dBc at
``fast`` in the full sign-off run. The kick is therefore not only a
settling matter at the end of p2. ``thd_10k`` stays open. The next step is
to measure the kickback on v3 and vcm directly and to isolate the output
buffer's input (a smaller input pair behind a cascode, or separate bias
lines for the output buffer).

2. Blocks
=========

2.1 OTA
-------
* Bias resistors of rhigh moved the sink Vds from 0.28 V (slow) to 0.13 V
  (fast) through their temperature coefficient and put the sinks in triode.
  Both are rppd now.
* Loop gain was only 60 dB at 0.4 V output, because the NMOS cascode fell
  into triode. Wider cascodes of 1.2 um length and a rebalanced sink bias
  fixed it.
* An 80/2 um input pair gave a 6.6 MHz loop unity-gain frequency, too slow
  for one phase. A 200/1.2 um pair in weak inversion (136 uS) is used.
* A 16 uA tail starved the cascodes to 5 uA and cut the phase margin to
  59.6 deg, so the tail is 13 uA.
* A longer top mirror for less flicker noise cut the phase margin to
  58.6 deg and was not kept. The sinks were lengthened to 6 um instead.

2.2 Bias, analog ground and buffers
-----------------------------------
* A divider of 2 x 240 kohm rhigh drew 10.5 uA at ``fast``. The legs are
  270 kohm of rppd now.
* A 10 pF filter capacitor on the divider gave 12.5 us start-up at
  ``slow``. It is 6 pF now.
* The vcm loop had 54 deg of phase margin. A larger nulling resistor, 5 pF
  of decoupling on vcm and a wider output device bring it above 68 deg and
  halve the vcm output impedance.
* With the bare 24 kohm ADC switch as load the buffer's gain margin was
  about 7 dB, from the loop-gain plateau that the nulling resistor leaves.
  A 0.3 pF capacitor on the output raised it above 10 dB.
* Flicker noise of an rhigh divider and of short summing-mirror devices
  gave 16.8 uV in band at vcm. rppd and a 10 um mirror length give
  11.6 uV.

2.3 Sequencer and clock phases
------------------------------
* The first phase generator gave 2.5 ns of non-overlap and sub-ns edges,
  because the thick-oxide devices are far stronger than first estimated.
  Weak current-setting devices into small MIM capacitors now set the delays.
* Driving the lines from the delay nodes gave 8 ns edges. A restoring
  inverter follows each slow node.
* Icarus 13's ``$isunknown`` flagged known outputs in the testbench. A
  reduction XOR compared against x is used.
* A pd edge in the same time step as a clk edge gives a zero-width gclk
  pulse in the logic simulation. The testbench judges gated pulses 100 ps
  after they start.

3. Corners and cost
===================

3.1 The ADC window
------------------
The first bench ADC tracked for a whole clock period that started and ended
in p2, so its 2 pF kick reached v3 while integrator 2's coupling branch
sampled it. The whole sign-off run of 24 Dec (00:21 to 01:40 UTC) read
-42.6 dBc at ``tt``. The sampling window is now part of the macro's
interface: reset from 0 to 25 ns after a rising clock edge, track from
50 ns to 490 ns, bottom plate opened 5 ns before the track switch, one
conversion for every second edge. The kick then lands while integrator 3
integrates, ahead of every branch that samples v3. The bench switch was
made twice as wide (about 5 kohm at mid-supply), so 2 pF settles to 0.01%
in well under the 440 ns track. The run with the new window is given in
section 3.6.

3.2 Simulator settings
----------------------
The 40 us ``active`` deck at ``tt`` took 185 s of CPU with the landed
settings (reltol 1e-4, gear), 105 s with chgtol 1e-13 and abstol 1e-11
added, 98 s with reltol 3e-4 and trapezoidal integration, and 66 s with
both (``signoff sim`` runs of 24 Dec, one thread each). Every run with
reltol 3e-4 stopped with "timestep too small" somewhere between 3 and 76 us
in the 10 kHz deck, gear or trapezoidal alike, always at the start of p2
and on the bench reference mirror (node ``mcug``). These bench changes did
not remove it: a ramped reference current, a 10 pF, an ideal or no gate
capacitor, 100 kohm between the two gates, 1 pF and 1 kohm between the
mirror output and the pin, a resistor in place of the current source, and
a buffered gate, after which the trouble moved to the mirror output. The
stall is therefore kept out by reltol 1e-4, with chgtol 1e-13 and abstol
1e-11, which ran the 10 kHz deck at ``slow`` through 90 us where reltol 3e-4
stopped at 61 us. The ramped reference current stays, because without it
the reference forces 10 uA into a mirror whose supply is still rising and
the run stopped at 0.12 us.

3.3 Thin devices in the phase generator
---------------------------------------
Ten devices of the phase generator were 0.15 or 0.2 um wide, below the
kit's 0.30 um minimum for sg13_hv devices. Each was made 0.30 um wide with
its length raised in proportion (for example 0.15/3 um became 0.3/6 um).
``phases`` then reads a non-overlap of 18.3, 19.5 and 17.0 ns and an early
lead of 7.2, 7.0 and 7.1 ns at ``tt``, ``slow`` and ``fast``.
