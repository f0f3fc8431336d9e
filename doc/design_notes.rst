=====================
KHULP Design Notes
=====================

Each note records a failure met while the first transistor cut was built,
with its cause and the fix that was kept. Figures name the run that made
them.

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
