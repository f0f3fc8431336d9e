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
power-down. A shunt of 10 Gohm from every node to ground (``rshunt``) was
enough at ``tt`` but not at ``slow``, so the filter decks ramp the supplies
from zero in 0.2 us and run with ``uic``. The shunts were later found to
set the output offset and part of the power-down current, and are gone
from the configuration (section 5.1).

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
* A 400/1.2 um pair with 12 um sinks cut the input offset's spread from
  0.82 to 0.63 mV but was taken back with the buffers' larger pairs,
  because the 120 kHz response at fast moved (section 6.10).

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

A third attempt on the cost, on 24 Dec in the afternoon, ran the first
100 us of the 10 kHz deck at ``slow`` (one thread each, the CI run's
netlist). reltol 1e-4 with gear took 525 s; trtol 20 gave the same time
points. reltol 3e-4 with gear took 233 s and stopped with "timestep too
small" at 69.38 us, reported on ``mcug``, and so did the same with itl4 100,
and with chgtol 1e-13 and abstol 1e-11 added (147 s). At that instant the
phase generator's node ``a2`` stands at 1.24 V, charging into the threshold
of its restoring inverter at the start of p2, and nothing else moves.
reltol 3e-4 with trapezoidal integration ran the whole 100 us in 279 s, its
held samples within 231 uV rms (606 uV at most) of the reference; with
chgtol and abstol added it stopped at 3.46 us. Runs to 75 us with gmin
1e-11, vntol 1e-5, rshunt 1e9, reltol 2e-4, or an ideal 10 uA into the iref
pin in place of the bench mirror all passed 69.38 us, so a change moves
the stall rather than removing it, as the earlier runs had shown at other
instants. The time points gather in the few nanoseconds after each clock
edge, where the level shifter and the phase generator switch: about 1250
per microsecond once the clock runs, 200 before. Slower edges on the
sequencer's logic outputs (1 ns), the clock input (5 ns) or the bench ADC's
switches (4 ns) changed neither the count (within 2%) nor the time of a
40 us ``tone20k`` run at ``tt``. The settings stay at reltol 1e-4 with
gear, and the whole run stays over its budget (listed as pending).

3.3 Thin devices in the phase generator
---------------------------------------
Ten devices of the phase generator were 0.15 or 0.2 um wide, below the
kit's 0.30 um minimum for sg13_hv devices. Each was made 0.30 um wide with
its length raised in proportion (for example 0.15/3 um became 0.3/6 um).
``phases`` then reads a non-overlap of 18.3, 19.5 and 17.0 ns and an early
lead of 7.2, 7.0 and 7.1 ns at ``tt``, ``slow`` and ``fast``.

3.4 OTA loop gain
-----------------
``ota_loop`` read 45 to 64 dB of DC loop gain against the 66 dB budget.
Most of the shortfall was the bench, whose 1 Hz reading was set by the
10 Gohm node shunts of the configuration. The bench now closes the DC loop
through a 0.86 divider. The rest was impact ionization in the output NMOS
cascode at ``fast`` with the output at vcm + 1.05 V, mended by a device
stacked above it. The crossings then showed 59.98 deg of phase margin in
the reset configuration at ff, 3.6 V and -40 C, mended by a smaller output
mirror. Both are described in the KHULP OTA Notes. The row ``ota_gain``
(at least 66 dB over vcm and vcm +- 1.05 V) and the row
``ota_stability_temperature`` (phase margin at -40 and 85 C at every
corner's process and supply) keep both cases.

3.5 The 120 kHz windows
-----------------------
With the 50 us raised-cosine onset the LDI model leaves the start-up
residue at -70 dB of the output from 250 us after the release, -77 dB from
280 us and -84 dB from 300 us. A ``tone120k`` run at ``tt`` on the landed
OTA with windows from 250 us was refused by the two-window check (-52.536
against -52.548 dB), so a residue that the model does not hold (the
integrators' offsets ringing from the release) is still present there. The
windows then started 280 us after the release and the run was 358 us long.
Section 3.10 shows that refusal to be the solver's.

3.6 Capacitor mismatch
----------------------
The kit draws a MIM's mismatch once for each instance, with a sigma of 1%
over the square root of its area in um2, which is 0.087% for one unit. The
schematic array gives each capacitor one instance with m, so its 32 units
share one draw and a branch-to-integrating ratio spreads by about 0.12%
(one sigma). The extracted array has one instance for each unit, so the 32
units average and the ratio spreads by about 0.088%, mostly from the branch
unit. The mismatch samples of ``tone20k`` are taken on the extracted
array.

3.7 The 10 kHz tone with the new window
---------------------------------------
``signoff sim`` runs of ``thd10k`` on 24 Dec (07:30 to 08:25 UTC), with the
extracted array and the final OTA, read the figures below. The THD of vout
at the ADC's hold and of each integrator output at the end of its phase is
printed beside the THD of the held samples.

====== ========= ===== ===== ===== ===== =====
Corner gain (dB) held  vout  v3    v2    v1
====== ========= ===== ===== ===== ===== =====
tt     -0.992    -72.6 -74.3 -79.1 -75.7 -74.4
slow   -0.998    -67.6 -68.2 -81.0 -78.1 -76.9
fast   -0.991    -76.9 -78.1 -78.5 -75.3 -75.8
====== ========= ===== ===== ===== ===== =====

THD figures are in dBc. ``thd_10k`` (-60 dBc) is met at every corner, where
the old window read -42.6, -40.5 and -47.9 dBc. The stretch row
(-70 dBc) is missed at ``slow`` only. There the distortion arises between
v3 (-81.0 dBc) and vout at the hold (-68.2 dBc), so in the output buffer.
The buffer alone in ``buffer_kick``, with the same ADC kick, an input
stepped like v3 through 1 kohm and an ideal 10 uA bias, reads -88.6 dBc at
the hold at ``slow``. The difference therefore lies in the buffer's
surroundings in the macro (its bias from the bias block, or v3 driven by
the OTA's output rather than 1 kohm) and is not mended yet.

3.8 The 120 kHz tone
--------------------
The same runs of ``tone120k`` read 52.76 dB of attenuation and 0.036 dB
from the LDI response at ``tt``. At ``slow`` and ``fast`` the settling
check refused the windows: -52.741 against -52.818 dB and -52.905 against
-52.894 dB. Fitting out the tone leaves 40 to 50 uV rms at ``slow`` and
``fast`` from 175 us after the release on (16 uV at ``tt``), with isolated
held samples off by up to 170 uV. The held value itself is steady through
the hold (6 uV of droop, the same for every sample), and the error was taken
to be in vout at the sampling instant; section 3.10 shows that it is not.
Isolated samples point at the solution's accuracy (reltol 1e-4 is 150 uV
on a 1.5 V node) rather than at the circuit, but that was not shown here.
This is the second attempt on these rows after the step-started tone of
the first cut.

3.9 Crossings
-------------
``make crossings`` ran each block's shortest bench at the crossings of the
ranges on 24 Dec, before the simulator settings returned to reltol 1e-4
without looser charge and current tolerances (section 3.2). ``ota_loop``
was run again at every crossing on the final OTA. The table below gives the
main figures.

============== ====== ==== ====== ===== ======= ======= ===============
Crossing       OTA PM OTA  Buffer vcm   Startup Non-    ``buffer_kick``
               (deg)  gain PM     Zout  (us)    overlap vout THD
                      (dB) (deg)  (ohm)         (ns)    (dBc)
============== ====== ==== ====== ===== ======= ======= ===============
ss, 3.6 V, -40 68.4   83.2 75.4   39.0  5.24    15.5    -83.4
ss, 3.0 V, 85  71.4   76.5 78.0   62.7  5.36    29.1    -81.6
ff, 3.0 V, 85  67.7   73.9 69.1   47.6  3.62    20.7    -81.2
ff, 3.6 V, -40 64.8   82.1 71.1   29.6  3.53    11.2    -89.0
ss, bcs R C    65.8   79.3 73.8   33.1  3.54    16.6    -83.6
ff, wcs R C    71.0   82.2 76.2   56.3  5.35    19.6    -85.0
============== ====== ==== ====== ===== ======= ======= ===============

Every row holds at every crossing. The OTA's phase margin at ff, 3.6 V and
-40 C was 59.98 deg before its mirror was shortened, and the row
``ota_stability_temperature`` now keeps both temperature ends at every
corner. The early lead is 4.5 ns at ff, 3.6 V and -40 C, its lowest, against
3 ns. ``active`` read 0.410 to 0.423 mA at four crossings and stopped with
"timestep too small" at ss, 3.6 V, -40 C and ff, 3.6 V, -40 C under the
looser settings; it was not run again.

3.10 The 120 kHz tone located
-----------------------------
The third attempt saved vout, v3, v1 and v2 in ``tone120k`` and compared
the tone of 25-sample windows, 5 us apart, from 150 to 245 us after the
release (run at ``slow``, 300 us, CI netlist of 24 Dec, one thread). At
reltol 1e-4 v1 stays within 0.0005 dB and v2, v3 at its sampling instant
and vout at the hold within 0.003 dB from 200 us on, while the held
samples wander by 0.05 dB (-52.74 to -52.84 dB). The held value minus
vout at the hold is a steady 2.085 mV pedestal of the bench switch, with
isolated jumps of up to 180 uV, all formed in the 5 ns in which the bottom
plate and then the track switch open. So the refused windows arise in the
bench ADC's hold transfer, not in the macro. The same run at reltol 1e-5
(3491 s against 1761 s) brings the pedestal's spread from 43.6 uV rms to
3.2 uV rms, and its windows agree: 52.833 dB of attenuation and 0.034 dB
from the LDI response with windows from 200 us (shifts of 0.0012 dB in the
held samples, 0.0018 dB in vout), 52.833 dB and 0.035 dB from 220 us.
A whole ``.ci/run`` on a clean clone (commit 4ada329, 24 Dec, 14:49 to
16:47 UTC, exit 0) ran ``tone120k`` with reltol 1e-5 in its own deck,
windows from 250 us and 328 us of simulation. It met both rows at every
corner: 52.84, 52.83 and 52.85 dB of attenuation and 0.040, 0.035 and
0.048 dB from the LDI response at ``tt``, ``slow`` and ``fast``, with
window shifts of the held samples of 0.0008, -0.0018 and 0.0003 dB. Each
of its runs took about 78 min of CPU, and the whole run 118 min (7054 s)
against the 60 min budget and the 120 min in which a CI run must end.
Windows from 200 to 220 us on the same records are refused at ``fast``
(0.0116 dB at 210 us), so a shorter run is no way out. The deck is back at
the common reltol 1e-4 with windows from 280 us, and atten_120k and
ldi_120k stay open at ``slow`` and ``fast`` after this third attempt, with
the figures above as their best. The deck keeps the saved nodes, and the
post prints the window shift of the held samples and of each node
(``window_shift_*_db``), so a refused window names where it arises.

4. Model, sequencer and flow
============================

4.1 Finite OTA gain in the model
--------------------------------
The real-number model writes one charge balance per integrator and phase.
With an OTA gain A the virtual ground sits at -v/A, so the integrating
capacitor keeps the charge CI (1 + 1/A) v and every branch that meets the
summing node in the integrating phase keeps C v / A. Integrator 1 then
settles at

   v1 (CI1 (1 + 1/A) + C1D + (C1IN + C1D + C1C)/A)
   = CI1 (1 + 1/A) v1_old - C1IN vin - C1C v2

and the other two likewise. At A = 1e12 the model equals the charge
simulation of the LDI function to 1e-9 V in every period (test_model). The
tone20k bench takes A from the worst loop gain of its own ``ota_loop``
run, divided by the bench's 0.86 feedback factor. At ``tt`` that gain is
82.9 dB and moves the 20 kHz figure by 0.004 dB against the LDI function,
so the model's agreement with the transistors (0.011 dB, ``signoff sim``
tone20k at ``tt``, 24 Dec 19:25 UTC) is set by the transistors themselves.

4.2 Silent parameter defaults in Icarus
---------------------------------------
An early model sweep measured the default tone, because a numpy value was
written into ``iverilog -P`` as ``np.float64(0.5)``, and Icarus kept the
parameter's default without a message. The runs now pass plain floats,
and the testbench echoes every parameter in its first line, which the
reader compares with what was asked (test_model).

4.3 Planted faults
------------------
The OTA fault draws the output-side cascode's gate on vbn in place of
vbnc. ``ota_loop`` at ``tt`` on a patched copy read a worst DC loop gain of
47.5 dB against 81.6 dB, so ota_gain fails. The same gain through the
model moves the 20 kHz figure from -1.180 to -1.444 dB at the extracted
ratios of the ``tt`` run (model runs of 24 Dec, 19:50 UTC). The buffer
fault draws the Miller capacitor 4.8 um square in place of 48 um, and
``buffer_loop`` at ``tt`` read a phase margin of -58.2 deg. The logic fault
takes the sequencer's release from the first synchroniser flop, and the
wake testbench counted 256 failures in Icarus and in Verilator.

4.4 Reset at time zero
----------------------
A testbench that declares rst_n low from time zero gives the asynchronous
clear no edge, so Icarus leaves bias_en, int_rst and ready unknown until
the first clock edge. This is a simulation effect of the usual
asynchronous-reset form. The wake testbench drives rst_n low at time zero
as a nonblocking update, so the clear sees an edge, and the sequencer is
unchanged.

5. Length of the sign-off run
=============================

5.1 Solver shunts
-----------------
The configuration's ``rshunt=1e10`` put 10 Gohm from every node to ground,
the internal node of every cap_cmim unit included. Each virtual ground
carried about 35 of them, which drain about 5.6 nA at 1.65 V, and every
integrator balanced that current with a DC offset. The shunts are gone from
the configuration. The filter decks start from ramped supplies with
``uic``, so no operating point needs them, and every block bench converged
without them, ``startup``, ``vcm_z`` and ``buffer_kick`` through ngspice's
transient fallback (listed as open). The table below gives the main figures
of the CI run with the shunts (commit 3e62923, 24 Dec 20:10 UTC) and the CI
run of 26 Dec (commit 51bb677) without them. The two runs also differ in
the decks' lengths, the pre-roll and the reading at the hold (sections 5.2
to 5.4), so a move of a tone figure is not the shunts' alone. Figures are
given at tt / slow / fast.

============================== ========================= ========================
Figure                         With shunts               Without
============================== ========================= ========================
Gain, 10 kHz (dB)              -0.992 / -0.998 / -0.990  -0.992 / -0.998 / -0.992
THD, 10 kHz, held (dBc)        -72.6 / -67.6 / -76.9     -72.4 / -66.8 / -78.4
THD, 10 kHz, vout at the hold  -74.3 / -68.2 / -78.1     -74.1 / -67.3 / -80.6
Gain, 20 kHz (dB)              -1.191 / -1.194 / -1.196  -1.189 / -1.191 / -1.193
Gain, 3 mismatch samples (dB)  -1.213 to -1.187          -1.208 to -1.185
Attenuation, 120 kHz (dB)      52.76 / refused / refused 52.81 / 52.80 / 52.96
LDI error, 120 kHz (dB)        0.036 / refused / refused 0.009 / 0.002 / 0.158
120 kHz ripple on vcm (mV)     0.068 (tt)                0.006 (tt)
Ready after release (us)       200.6 at every corner     200.6 at every corner
Settling to ready (us)         51.8 at every corner      53.0 at every corner
Power-down current (uA)        0.268 (fast)              0.060 (fast)
Active current (mA)            0.417 (tt)                0.416 (tt)
Dynamic range (dB)             74.79 / 75.92 / 73.89     74.49 / 75.66 / 73.58
OTA DC loop gain (dB)          81.6 / 80.3 / 78.1        82.1 / 80.6 / 78.4
OTA settling, 0.01% (ns)       144.4 / 143.9 / 140.9     145.5 / 144.8 / 142.2
Start-up to 1% (us)            4.39 / 5.25 / 3.61        4.39 / 5.23 / 3.61
vcm recovery (ns)              70.5 / 61.8 / 76.3        70.4 / 61.5 / 75.8
Buffer THD, buffer_kick (dBc)  -87.7 / -88.6 / -92.9     -87.7 / -88.2 / -93.0
Model against transistors (dB) 0.011 / 0.013 / 0.014     0.009 / 0.011 / 0.011
============================== ========================= ========================

The OTA and buffer phase margins, the vcm impedance, the phase timing, the
array's rows and the logic rows are unchanged. The power-down current fell
by 0.21 uA, which the shunts had added. The dynamic range fell by about
0.3 dB at every corner, which was not traced further. The output offset is
now set by the circuit: the 10 kHz runs read -3.27, -1.59 and -3.69 mV and the tone20k runs -3.28, -1.62 and -3.73 mV at
tt, slow and fast (vout at the hold against 2 vcm - vin over the judged
windows), and vcm lies 1.74 to 1.84 mV below vdd/2. The review put v3 23.9
mV above vcm with the shunts. The 120 kHz figures moved most, because
their windows and their reading changed with them (section 5.3).

5.2 Pre-roll of the 10 and 20 kHz tones
---------------------------------------
A tone started at a zero crossing leaves the ladder off its steady state by
a transient that dies with the 19.1 kHz pole pair (32.5 us time constant)
and the 16.2 us real pole. Over the first T after the tone starts the
sensor source adds eight half-sine terms,

   vin(tau) = A sin(2 pi f tau) + sum_k x_k sin(pi k tau / T),  tau < T

whose x_k bring each integrator of the LDI ladder, at the ratios extracted
for the run, to the tone's steady state at the first sample after T.
Three terms meet the state, and the other five lower the input's peak:
``khulp.preroll`` takes the set of least peak by linear programming and
closes the residue by least squares, which leaves under 1e-9 of the tone
after T. The coefficients are solved in the bench from the run's own
``cells.spice``, because those of the nominal array leave -73 dBV (10 kHz)
and -66 dBV (20 kHz) on the extracted one. The bench refuses a pre-roll
that takes the input past 1.05 times the tone or a state past its largest
in-band steady-state peak. The table below gives the peaks of the ``tt``
runs for the 1 V tone, in volts.

===== ==== ===== ===== ===== ===== ======= =============
Tone  T    Input v1    v2    v3    Largest in band
(kHz) (us) peak  peak  peak  peak  v1 / v2 / v3
===== ==== ===== ===== ===== ===== ======= =============
10    50   0.851 0.386 0.608 0.897 0.636 / 1.041 / 1.000
20    60   1.004 0.521 0.942 0.873 0.636 / 1.041 / 1.000
===== ==== ===== ===== ===== ===== ======= =============

The integrators leave reset at vcm while their own operating point lies a
few millivolts away (section 5.1), and that step rings at the same pole
pair. At 20 kHz it leaves the gain alone. At 10 kHz it falls on the
second harmonic, since 19.1 kHz lies 0.18 of a bin from 20 kHz over two
periods, so the THD windows start 140 us after the release.

5.3 The 120 kHz windows
-----------------------
The 120 kHz tone has no pre-roll, because the pre-roll's terms lie at
multiples of 10 kHz up to 60 kHz, inside the main lobe of a window of a
few periods. The tone starts at a zero crossing at the release, and each
window is a four-term Blackman-Harris window over 6 periods (50 samples)
with the mean removed, which shuts the 19.1 kHz ring of both start-up
transients out of the 120 kHz bin. At ``fast`` the gain still drifts by
0.015 dB over the first 40 us after the release (windows from 10 us read
a shift of 0.0145 dB against windows 60 us later, in 197 us runs of
the deck on 26 Dec, one thread each), while ``tt`` and ``slow`` agree
within 0.0012 dB from 10 us on. The windows therefore start 60 us after the release and the deck is
187 us long.

5.4 Figures at the hold
-----------------------
Every tone figure reads vout at the ADC's hold instant, 2 ns before the
bottom plate opens, which is the sample that a bottom-plate ADC stores.
The held value after the switches open is printed beside it as the bench
ADC's own figure (``gain_held_db``, ``thd_held_dbc``, ``atten_held_db``).
The held value carries the solver's charge error on the bench switch
(section 3.10), so the 120 kHz windows of the held samples moved by up to
0.08 dB where vout at the hold moved by 0.001 dB. The 10 and 20 kHz decks
print the output offset, the mean of vout at the hold over the judged
windows minus 2 vcm - vin (``offset_mv``), and vcm - vdd/2
(``vcm_mid_mv``).

5.5 Window starts and their pairs
---------------------------------
Each window start was chosen with the LDI function and one transistor run.
Each shortened deck is run again with its windows 60 us later or more, at
every corner, with the committed settings and one thread, and the pair is
met when the gain moves by at most 0.005 dB and the THD by at most 0.2 dB.
The table below gives the pairs of the tone decks, and section 5.7 that
of the wake deck. The first runs of the 10 kHz and wake pairs on 26 Dec
were stopped by signoff's time-outs.

======== ====== ========= ======================== ====== ======
Deck     Corner Windows   Figure at the two starts Change Pair
                from (us) (dB, dBc for THD)        (dB)
======== ====== ========= ======================== ====== ======
tone20k  tt     70 / 130  gain -1.18871 / -1.19050 0.0018 met
tone20k  slow   70 / 130  gain -1.19131 / -1.19268 0.0014 met
tone20k  fast   70 / 130  gain -1.19339 / -1.19567 0.0023 met
tone120k tt     10 / 70   atten 52.8076 / 52.8069  0.0007 met
tone120k slow   10 / 70   atten 52.7958 / 52.7970  0.0012 met
tone120k fast   10 / 70   atten 52.9419 / 52.9564  0.0145 missed
tone120k tt     60 / 120  atten 52.8072 / 52.8067  0.0005 met
tone120k slow   60 / 120  atten 52.7964 / 52.7959  0.0005 met
tone120k fast   60 / 120  atten 52.9569 / 52.9538  0.0031 met
thd10k   tt     140 / 200 THD -74.07 / -73.93      0.14   met
thd10k   slow   140 / 200 THD -67.27 / -67.25      0.02   met
thd10k   fast   140 / 200 THD -80.63 / -80.37      0.26   missed
======== ====== ========= ======================== ====== ======

The 10 kHz gain moved by less than 0.00002 dB at every corner. The 10 kHz
window at fast is the first attempt on that pair and stays open. The thd10k
runs were 427 us long, the tone20k runs 257 us and the tone120k runs 197 us
and 247 us, on 26 Dec, one thread each. Each tone20k and tone120k long run
read the CI run's figures to every printed digit at the committed windows.
The 120 kHz windows moved from 10 to 60 us after the release, where the
same 197 us runs read 52.8072, 52.7964 and 52.9569 dB (tt, slow, fast),
within 0.0007 dB of the windows from 70 us.

5.6 Convergence pair
--------------------
The convergence pair of ``thd10k`` ran the committed deck at ``tt`` with
reltol 3.3e-5 (26 Dec, ``signoff sim`` of commit e3dd155, one thread,
100 min of CPU, 644,702 accepted and 229,182 rejected points, beside the
CI run of section 5.8 for its first 47 min). Against that CI run at
reltol 1e-4, the gain moved by 0.0006 dB (-0.99239 to -0.99299 dB) and the
output offset by 0.018 mV, but vout's THD at the hold moved by 0.29 dB
(-74.07 to -73.79 dBc). The held samples moved from -72.41 to -72.08 dBc,
v3 from -80.75 to -80.81 dBc and v1 from -77.05 to -79.20 dBc. The
committed setting therefore holds the gain, but not the THD within the
0.2 dB of the deck pairs. Both readings meet the -60 dBc row and the
-70 dBc stretch. The review's pair on the landed netlist, with the shunts
and the old 478 us deck, had moved the THD by 0.1 dB. The pair is listed
as open after this first attempt.

5.7 Wake deck
-------------
The wake deck ends 250 us after its start, about 200 us after the
integrators' release, once ready has risen and the final value of the
step is decided within 0.1%. Its pair is the same deck run to 300 us at
every corner (26 Dec, commit e3dd155 with the longer ``tran``, ``signoff
sim``, one thread each, 62 to 65 min of CPU beside the CI run of section
5.8), posted once over the whole record and once over the record cut at
250 us. Both read ready 200.603 us after the power-down release and
ready 53.02 us after the 1% settling of vout at the hold, at ``tt``,
``slow`` and ``fast``, so ``ready_margin`` moved by less than 0.01 us
(at most 0.5). The CI run's own 250 us runs read the same figures.

5.8 Cost
--------
Every deck prints its CPU time and its accepted and rejected time points
after each analysis (``rusage``), and ``make cost RUN=build/signoff/khulp``
gathers them into a table by bench and corner with the total CPU time and
the wall time of the run. The README keeps the table of the last CI run.

The first run without the shunts (26 Dec, commit 51bb677) took 175 min
(10520 s, exit 1) with pair runs on the same cores. Its three ``thd10k``
runs passed their 100 min time-out and gave no figure, and the wake post
stopped on a missing figure (section 5.9). The machine ran the ``active``
deck at ``tt`` (40 us, one thread, 27,329 accepted and 9,553 rejected
points) in 290 to 324 s, where the review's table gives 149 s for the
same points.

The second run (26 Dec, commit e3dd155, 12:50 to 15:12 UTC) had the
machine to itself for its first 94 min and four pair runs of sections 5.6
and 5.7 beside its last two wake runs after that. It passed every row
and took 142 min (8500 s, exit 0) and 859 CPU-minutes. Its whole-filter
runs took 13 to 15 s of CPU a microsecond with every core busy
(``thd10k`` 90 to 93 min for 367 us, ``tone20k`` 44 to 48 min for
197 us), about twice the 6.8 s on which the budget of 450 CPU-minutes
rests. Eight runs of the first 8 us of the ``active`` deck side by side
took 23 to 28 s each, against 17 s with two side by side, so the cores
slow each other by about half.

The decks hold 3864 us of whole-filter transient in all (``thd10k``
3 x 367 us, ``wake`` 3 x 250 us, ``tone20k`` 6 x 197 us, ``tone120k``
3 x 187 us, ``pd`` and ``active`` 3 x 90 us), against 5472 us before.
signoff starts the benches in the order in which the rows name them, the
locked rows first, and not in the order of the ``[[bench]]`` entries: in
both runs the run folders were made in the order ``thd10k``, ``tone20k``,
``tone120k``, ``wake``, ``pd``, ``active``, then ``noise`` and the block
benches, while the configuration lists ``wake`` second. The three
``thd10k`` runs and five ``tone20k`` runs start together, the sixth
``tone20k`` run, the ``tone120k`` runs and the wake run at ``tt`` take the
cores of the first ``tone20k`` runs to end, and the wake runs at ``slow``
and ``fast`` wait for the next core. In the second run one ``tone20k``
run, one ``tone120k`` run and the wake run at ``slow`` followed each other
on one core (634 us, 12:50 to 15:11). In the first they waited for a
``thd10k`` run (617 us). No order of these runs on 8 cores ends in less
than 554 us of one core's simulation, because each core that runs a
``thd10k`` run must run one more long run or leave twelve long runs to
the other five cores. At the planned 6.8 s a microsecond that is 63 to
72 min of simulation, and at the 13 to 15 s of this machine 120 to
160 min. The windows start as early as their pairs and the pre-roll
allow (section 5.5), and the cheaper settings stall (section 5.10), so
the run stays over CI's limit on this machine until the clock path costs
less.

5.9 Wake post without the hold instant
--------------------------------------
The wake post reads vout at the ADC's hold instant, but the wake deck did
not print that instant (``adc_hold_us``), so the post stopped at every
corner of the CI run with "figure adc_hold_us missing from the run log".
The unit tests of the post had written the figure into their own logs.
The deck now prints it, and a test reads every filter deck for the
figures that its post needs. The wake figures of the README come from
the CI run's own waveforms, posted again with the instant that the deck
now prints (1.583 us after each rising clock edge, the fixture's
``adc_hold``).

5.10 Cheaper settings without the shunts
----------------------------------------
The settings were tried once more on the netlist without the shunts, on
26 Dec, because the decks alone cannot bring the run inside its limit on
this machine (section 5.8). The 40 us ``active`` deck at ``tt``, two to four
runs side by side, one thread each, gave the figures of the table below. The
supply current agreed within 0.01% in every row.

================================= ======= =================== ==========
Settings                          CPU (s) Accepted / rejected Iterations
================================= ======= =================== ==========
reltol 1e-4, xtrtol 7 (committed) 234     27,329 / 9,553      122,422
reltol 3e-4                       176     19,299 / 6,407      89,400
xtrtol 21                         165     19,272 / 6,407      90,905
reltol 3e-4 and xtrtol 21         120     13,203 / 3,526      64,809
================================= ======= =================== ==========

A second ``.option`` line changes reltol but leaves trtol at the first
line's xtrtol (the log still reads "Override trtol to 7"), while the
``option`` command in the control section before ``tran`` changes both,
to the same time points as the first line. The whole-filter decks were
then run with the cheaper settings from the control section (``signoff
sim``, one thread each). With reltol 3e-4 and xtrtol 21 every run stopped
with "timestep too small" on node ``mcug``: ``thd10k`` at 56.6 us (``tt``)
and 46.4 us (``slow``), ``tone20k`` at 75.6 us (``tt``), and ``wake`` at
90.6 us (``tt``), 51.4 us (``slow``) and 7.2 us (``fast``). With xtrtol 21
alone ``tone20k`` stopped at 57.4 us and ``wake`` at 49.4 us, both at
``slow``, and the runs at ``tt`` and ``fast`` were stopped after 11
minutes. Section 3.2 holds the three attempts of 24 Dec, with the shunts,
which stalled on the same node. The settings stay at reltol 1e-4 and
xtrtol 7.

6. Phase generator
==================

6.1 Both polarities and the slow nodes
--------------------------------------
The first phase generator drove p1eb one weak inverter after p1e, and p1b
one stage ahead of p1, and set its delays with current-starved nodes
(6 uA into 38 fF, 9 uA into 14 fF) that ramped for about 10 ns into a
restoring inverter. The ``phases`` bench measured only p1e against p1, at
half the supply, with twelve switches on each main line and 20 fF of wire.
The bench now carries the macro's loads (seven transmission gates on each
main line and three on each early line, 40 and 30 fF of wire), starts from
ramped supplies with ``uic`` as the filter decks do, and reads both
polarities. A line counts as off below 20% of vdda (nmos gates) or above
80% (pmos gates): a switch that passes the bottom of the signal range,
vcm - 1 V, turns on with its gate a threshold above that, which is above
30% of vdda at every supply, so 20% keeps a margin below every switch's
threshold (and 80% above, for the pmos halves at the top of the range).
The non-overlap runs from the last line of
one phase off to the first line of the other on; the early lead is read on
each polarity at 30, 50 and 70% of vdda; ``polarity_skew_ns`` is the
largest time between the two polarities of one line at mid-supply, read
on the p1 lines as they fall and on the p2 lines as they rise, the two
halves of the generator being one circuit (own row
``phase_polarity_skew``, at most 2 ns).

Run on the first generator (``signoff sim`` of 26 Dec, a scratch copy with
the new bench), the pmos half missed the 3 ns lead at every corner:

======================== ===== ===== ===== ============
Figure (ns)              tt    slow  fast  ff 3.6 V -40
======================== ===== ===== ===== ============
Non-overlap              15.29 16.15 14.29 9.39
Early lead, nmos lines   7.85  7.77  7.70  4.87
Early lead, pmos lines   2.76  2.57  2.94  1.80
Polarity skew            4.56  4.65  4.31  2.77
======================== ===== ===== ===== ============

6.2 The generator of full-swing stages
--------------------------------------
The generator is now dual-rail from the level shifter's complementary
outputs: each phase starts from a NOR on the true rail and a NAND on the
complement rail, the early lines are one stage after them and the main
lines two, so both lines of a pair come from the same stage. Every delay
is an inverter with one long device, slow in the direction that ends a
phase and fast in the other, loaded only by the next gate: no capacitor
and no current source. The other phase starts from the main line sensed at
its load, through two such inverters. The cell has 52 devices and no MIM
against 38 devices and 4 MIMs before.

A first cut built the delays from chains of symmetric inverters of 4 um
length on both rails (110 devices). On the 40 us ``active`` deck at ``tt``
(one thread, two runs side by side) it took 343 s against 196 s for the
first generator, with 33,976 accepted and 13,106 rejected points against
27,329 and 9,553. Every device costs the solver at every iteration: 36
inverters that never switch, added to the first generator, took the same
deck from 196 to 255 s. Stages slow in one direction only need two stages
where the symmetric chain needed five.

The kept generator, ``phases`` at every corner and at the crossings
(``signoff sim`` and ``make crossings`` of 26 Dec, committed settings):

================================ ============ ========== ======== ======
Corner                           Non-overlap  Early lead  Skew     Idd
                                 (ns)         (ns)        (ns)     (uA)
================================ ============ ========== ======== ======
tt                               18.85        6.18        0.97     5.04
slow                             16.35        6.10        0.54     4.19
fast                             21.53        6.29        1.27     6.24
ss, 3.6 V, -40 C                 13.81        4.97        0.40
ss, 3.0 V, 85 C                  26.27        9.15        1.61
ff, 3.0 V, 85 C                  25.10        7.51        1.35
ff, 3.6 V, -40 C                 13.18        3.98        0.39
ss, passives bcs                 16.22        5.67        0.46
ff, passives wcs                 21.72        6.77        1.38
ss, 3.6 V, -40 C, vcore 1.08 V   13.81        4.97        0.40
================================ ============ ========== ======== ======

The early lead is the smaller of the two polarities (nmos lines 7.00, 6.45 and
7.31 ns at tt, slow and fast). No run printed ngspice's transient fallback.
p1 starts about 31 ns after the clock's rising edge at ``tt``, as before,
and up to about 49 ns at ss, 3.0 V and 85 C in a scratch bench of the
generator alone (ideal clock into the level shifter), still inside the
ADC's track start.

6.3 Cost and the cheaper settings, fifth attempt
------------------------------------------------
The 40 us ``active`` deck at ``tt``, three runs side by side (one thread
each, 26 Dec): the first generator 226 s (27,329 accepted, 9,553 rejected,
122,422 iterations), a first form of the kept one with one more fast
inverter on each rail 258 s (27,667, 9,165, 130,613), the kept generator
243 s (27,132, 8,963, 123,480). The new generator keeps the time points
of the old one and costs about 7% more for its 14 more devices. The
review's ideal phase sources (441 points a period against 617) are out of
reach for real stages, as the review expected.

The review traced the stalls of the cheaper settings to the old
generator's slow nodes, so xtrtol 21 was set from each deck's control
section once more, in scratch copies run to 80 us (``signoff sim``, one
thread each). The first generator had stopped the ``wake`` deck at
``slow`` at 49.4 us (section 5.10). With ideal phase sources in its place,
the symmetric-chain cut, or the first form of the kept generator, the
``wake`` deck at ``slow`` ran through. On the kept generator, nine runs
side by side: ``wake`` ran through at ``tt``, ``slow`` and ``fast`` (670,
691 and 670 s), ``tone20k`` at all three (712, 791 and 712 s),
``tone120k`` at ``slow`` and ``fast`` (687 and 684 s), but ``tone120k`` at
``tt`` stopped with "timestep too small" on ``mcug`` at 64.88 us, at the
start of p2. reltol 3e-4 with xtrtol 21 stopped the ``wake`` deck at
``slow`` at 60.63 us on ``mcug`` with the first form. The stall is
therefore not the generator's alone, and the settings stay at reltol 1e-4
and xtrtol 7; this is the fifth recorded attempt on them.

6.4 Crossings
-------------
``make crossings`` ran every block bench again at the committed settings
on 26 Dec, on the kept generator, with the crossing ss, 3.6 V, -40 C and
vcore 1.08 V added (the level shifter's hardest pairing). Every row held
at every crossing. ``active`` ran through at every crossing (0.409 to
0.422 mA), where it had stalled at two under the looser settings of
24 Dec (section 3.9). Only ``phases`` and ``active`` have a core supply,
so the other benches repeat ss, 3.6 V, -40 C on the new crossing. The
non-overlap and lead at the crossings are in section 6.2.

========================== ====== ==== ====== ===== ======= ====== =========
Crossing                   OTA PM OTA  Buffer vcm   Startup vcm    Buffer
                           (deg)  gain PM     Zout  (us)    recov. kick THD
                                  (dB) (deg)  (ohm)         (ns)   (dBc)
========================== ====== ==== ====== ===== ======= ====== =========
ss, 3.6 V, -40             68.4   83.7 75.4   39.0  5.23    59.6   -89.0
ss, 3.0 V, 85              71.4   76.8 78.0   62.7  5.35    90.4   -83.6
ff, 3.0 V, 85              67.7   74.1 69.1   47.6  3.61    77.6   -81.9
ff, 3.6 V, -40             64.8   82.5 71.1   29.6  3.53    53.9   -92.9
ss, bcs R C                65.8   79.6 73.8   33.1  3.53    60.2   -85.6
ff, wcs R C                71.0   82.8 76.2   56.3  5.35    81.5   -90.9
ss, 3.6 V, -40, vcore 1.08 68.4   83.7 75.4   39.0  5.23    59.6   -89.0
========================== ====== ==== ====== ===== ======= ====== =========

6.5 Operating points of the block benches
-----------------------------------------
Without the solver's shunts, ``startup``, ``vcm_z`` and ``buffer_kick``
found their operating point only through ngspice's transient fallback in
the CI run of 26 Dec, and so did every crossing in ``make crossings``
above, which ran before this fix. In ``vcm_z`` both kick-load branch
capacitors sat between open switches at time zero, and in ``buffer_kick``
both plates of the bench ADC's capacitor. ``vcm_z`` now starts with p1
high (the same waveform from 5 ns on), and ``buffer_kick`` holds both
plates for the first 0.5 us with two bench switches, before the first
conversion at 1.1 us. ``signoff sim`` at every corner (26 Dec) then
printed no fallback note, with ``vcm_zout`` 43.61, 39.72 and 46.87 ohm,
``vcm_recovery`` 70.51, 61.74 and 76.10 ns, ``buffer_recovery`` -87.75,
-88.36 and -92.87 dBc and ``adc_settling`` 3.2, 4.5 and 2.4 uV at
``tt``, ``slow`` and ``fast``, against 43.6, 39.7 and 46.9 ohm, 70.4,
61.5 and 75.8 ns and -87.7, -88.2 and -93.0 dBc in the CI run of 26 Dec.
``startup`` still needs the fallback at ``slow``: in power-down most of
its nodes are held only by leakage, and the power-down currents that it
prints need that settled state, which a run from ramped supplies with
``uic`` does not reach in its 2 us (0.0017 nA against 2.6 nA of bias
current at ``tt``). Drawing the 1.3 uA vcm load only from the release on
did not remove it. It stays listed as open.

6.6 The sign-off with the new generator
---------------------------------------
The clean-clone ``.ci/run`` of commit 6f0b98d (26 Dec, 19:37 to 21:27 UTC,
empty HOME) passed every row and planted fault and took 109.5 min and
643.5 CPU-minutes. Against the run of the afternoon with the first
generator (commit e3dd155), the gains moved by 0.004 dB at most, the
10 kHz THD at vout at the hold went from -74.07, -67.27 and -80.63 dBc to
-76.90, -67.54 and -77.42 dBc at ``tt``, ``slow`` and ``fast``, and the
wake margin at ``fast`` from 53.02 to 52.02 us (one ADC sample). The
output offset changed sign: -3.27, -1.59 and -3.69 mV became +2.66, +1.28
and +5.79 mV, and the three mismatch samples read +6.88, +1.97 and
+3.12 mV against -3.0, -7.8 and -5.7 mV. The switches now open with both
polarities together (before, the two polarities of a phase line were 4.3
to 4.7 ns apart at the sign-off corners, section 6.1), so their charge
injection reaches the integrating capacitors in another balance: the offset is set largely by
the switches' timing. Its row (at most 4 mV) is not built yet and is
listed as open; at ``fast`` and on one sample the offset is over it. The
CPU per simulated microsecond fell from 14.7 to 15.1 s to 10.7 to 11.2 s
on ``thd10k`` with every core busy, for the same time points within 1%,
while the ``active`` deck side by side costs 7% more with the new
generator (section 6.3): the machine ran faster than in the afternoon.

6.7 Where the offset arises
---------------------------
DC-input runs (vin at vdd/2, 120 us, the ``active`` deck's netlist at the
commit of section 6.6, one thread each, 26 Dec), in scratch copies with
one group of the ladder's switches replaced by ideal switches (1 kohm, no
charge), read vout - (2 vcm - vin) at the ADC's hold over 100 to 120 us:

============================================ ========= =====
Ladder switches                              vout (mV) v3
============================================ ========= =====
as built, ``tt``                             +2.66     +2.98
the six on the early lines ideal, ``tt``     +0.24     +0.56
the fourteen on the main lines ideal, ``tt`` +2.82     +3.14
all ideal, ``tt``                            +0.22     +0.54
as built, ``slow``                           +1.14     +1.41
as built, ``fast``                           +5.77     +6.22
============================================ ========= =====

(v3 against the same ideal, 2 vcm - vin.) The runs as built agree within
0.15 mV with
the tone decks' offsets (+2.66, +1.28 and +5.79 mV). Almost all of the
offset is the charge that the six switches on the early lines (the
virtual-ground and vcm side, which open first) put on the integrating
capacitors; the main lines' switches add -0.16 mV and the OTAs, the
buffer and vcm about +0.2 mV. Section 6.8 gives the fix.

6.8 The early switches as single nmos devices
---------------------------------------------
The six right-plate switches (virtual-ground and vcm side of each
integrator, on the early lines) only ever join nodes at vcm. A scratch
bench of one integrator (the macro's OTA with an ideal 10 uA bias, 6.4 pF
with 1 Gohm across it, three 200 fF branches from vcm through 3 kohm, the
two right-plate switches, the level shifter and phase generator from an
ideal clock, 25 us, ngspice's thread count left unset, 27 Dec, not kept) read the drift of the
integrator's output per clock period. Its switch part, the drift with the
switches as drawn less the drift with ideal switches (1 kohm, no charge),
times 6.4 pF:

================================== ======== ======== ========
Right-plate switch                 tt (fC)  slow     fast
================================== ======== ======== ========
tgate, nmos 1/0.45, pmos 2.5/0.4   +0.202   +0.104   +0.316
tgate with pmos 1.5/0.4            +0.113   +0.059   +0.172
tgate with pmos 1.0/0.4            +0.069   +0.037   +0.102
nmos 1/0.45 alone                  -0.023   -0.008   -0.042
nmos 2/0.45 alone                  -0.114   -0.052   -0.199
================================== ======== ======== ========

The charge falls in step with the pmos width: the pmos half sets most of
it, and the nmos alone leaves about a tenth of the tgate's at every
corner. At vcm the pmos half carried a fifth to two fifths of the
tgate's current: the nmos alone reads 3.7 kohm from slow to fast (DC
operating point, 10 mV across it) against 2.9 to 2.2 kohm for the tgate,
and the right plates' time constant stays under 3 ns against a
230 ns phase (3.7 kohm times about 0.62 pF, an estimate). The six
switches are now one nmos each (1/0.45 um), and the
ladder no longer takes p1eb and p2eb.

The DC-input runs of section 6.7 with the nmos switches (first generator
sizes on the early pmos lines, which no longer drive a switch; ngspice's
thread count was left unset, about 1.06 cores each, with eleven runs on
the machine at once; about 2,980 s of CPU each
for 121,000 to 123,000 accepted points, against 971 s alone for the
deck as built) read vout - (2 vcm - vin) at the hold over 100 to 120 us:

============ ============= =========== ==============
Corner       as built (mV) nmos (mV)   v3, nmos (mV)
============ ============= =========== ==============
tt           +2.66         -0.24       +0.08
slow         +1.14         -0.23       +0.04
fast         +5.77         +0.87       +1.29
============ ============= =========== ==============

vcm sits 1.75 to 1.84 mV below vdd/2, as before.

The early pmos lines now drive only the inverter that starts p1b (or
p2b) and its local wire, a third of their former load, so their drivers
were made slower to keep both polarities together: xn1eb and xn2eb
0.3/6 um (from 0.3/3), xp1eb and xp2eb 0.4/4 um (from 0.4/1.5), and the
early-lead inverters' slow nmos 0.3/13.5 um (from 0.3/12). With the
drivers as they were, the two polarities were 4.3 to 5.2 ns apart at the
sign-off corners (row at most 2 ns). ``phases`` with the nmos lines'
loads of three 1/0.45 um gates and 30 fF, ``signoff sim`` at every corner
and crossing, 27 Dec, committed settings:

================================ ============ ========== ========== ======== ======
Corner                           Non-overlap  Lead nmos  Lead pmos  Skew     Idd
                                 (ns)         (ns)       (ns)       (ns)     (uA)
================================ ============ ========== ========== ======== ======
tt                               19.06        6.99       6.65       0.26     4.66
slow                             16.44        6.43       6.52       0.40     3.82
fast                             21.79        7.32       6.89       0.52     5.87
ss, 3.6 V, -40 C                 13.97        5.45       5.31       0.32     4.88
ss, 3.0 V, 85 C                  26.50        10.33      9.77       1.28     4.09
ff, 3.0 V, 85 C                  25.27        8.65       8.22       0.50     4.49
ff, 3.6 V, -40 C                 12.95        4.51       4.33       0.44     5.27
ss, passives bcs                 15.81        6.02       6.12       0.53     3.55
ff, passives wcs                 22.00        7.87       7.24       0.74     6.19
ss, 3.6 V, -40 C, vcore 1.08 V   13.97        5.45       5.32       0.33     4.89
================================ ============ ========== ========== ======== ======

No run printed ngspice's transient fallback. The other block benches do
not hold the ladder or the phase generator, and the rest of the crossings
table (section 6.4) was not run again.

``tone20k`` with both changes (``signoff sim`` of 27 Dec, one thread a
run, committed settings) reads the output offset at -0.15, -0.10 and
+0.92 mV at ``tt``, ``slow`` and ``fast`` (the CI run of section 6.6:
+2.66, +1.28 and +5.79 mV), and the 20 kHz gain at -1.188, -1.190 and
-1.193 dB, within 0.001 dB of that run. The own row ``output_offset``
(at most 4 mV) is met at every corner. Mismatch samples 1, 2 and 3
read +4.03, -0.98 and +0.34 mV (sample 3 from the CI run of 27 Dec
01:24 UTC, commit ffa7413, which read the tone20k figures of this
section and the phases figures at tt, slow and fast again to the digits
given), so ``output_offset_mismatch`` is missed on
sample 1 by 0.03 mV (first attempt). Where it arises, from vout, v3 and
vcm at the hold over the 100 samples from 70 us after the release
(a scratch reading of the run's saved nodes, within 0.3 mV of the
printed figure):

============ ============ ================== ============ ============
Run          offset (mV)  v3 - (2 vcm - vin)  vout - v3    vcm - vdd/2
============ ============ ================== ============ ============
tt           -0.44        -0.21              -0.22        -1.71
sample 1     +3.78        +2.56              +1.21        -3.59
sample 2     -1.26        -1.78              +0.53        -0.49
============ ============ ================== ============ ============

On sample 1 the ladder's own mismatch adds +2.8 mV and the output
buffer's +1.4 mV against ``tt``. DC-input runs of sample 1 (its deck of
the CI run of commit ffa7413 with vin at vdd/2, 120 us, one thread each,
27 Dec), with one amplifier at a time replaced by an ideal one (a
controlled source of gain 1e4 about vcm through 1 kohm for an OTA, a unit
follower for the buffer; the replaced cell left in place unloaded, so that
every device keeps its mismatch draw), read vout - (2 vcm - vin) over 100
to 120 us:

================================ ============ =================
Sample 1, DC input               vout (mV)    share (mV)
================================ ============ =================
as built                         +3.85
output buffer ideal              +2.76        buffer +1.09
OTA 1 ideal                      +5.51        OTA 1 -1.66
OTA 2 ideal                      +1.37        OTA 2 +2.48
OTA 3 ideal                      +1.81        OTA 3 +2.04
================================ ============ =================

The shares add to +3.95 mV. The offsets of OTAs 2 and 3 and of the
output buffer set the miss; OTA 1's partly cancels them on this sample.
As built the offset still moved by +0.59 mV from 60 to 80 us to 100 to
120 us of the run on this sample (0.03 mV at ``tt``), so it may settle
higher than these figures. Smaller input offsets in
the OTA (its mirror and sinks as well as its pair) and the buffer are the
next attempt; they are not done.

In the CI run of commit ffa7413 the 10 kHz THD at vout at the hold reads
-76.28, -67.79 and -78.69 dBc at ``tt``, ``slow`` and ``fast`` (section
6.6: -76.90, -67.54 and -77.42), and ``thd10k`` prints the offset at
-0.14, -0.05 and +0.94 mV. The whole-filter decks took 0.5 to 1.9% more
accepted time points than in the run of section 6.6.

6.9 Cheaper settings for the 20 kHz and wake decks, sixth attempt
-----------------------------------------------------------------
With the new generator and the single nmos right-plate switches (section
6.8), xtrtol 21 was set once more from the control section of the
``tone20k``, ``wake`` and ``tone120k`` decks, in a scratch copy of commit
bfbb43a run in full at every corner and mismatch sample (``signoff sim``,
27 Dec, one thread a run, twelve runs side by side on 8 cores). None
stopped: ``tone120k`` at ``tt``, which had stalled at 64.88 us (section
6.3), ran through. The pair of each figure is its value at the committed
xtrtol 7, three times tighter, from the CI run of commit ffa7413 (sample 3
of ``tone20k`` run again at xtrtol 7 in a scratch copy, which reproduced
that run's time points, 234,485 accepted, and read -1.18969 dB and
+0.342 mV). The bounds are 0.005 dB for a gain, 0.1 mV for an offset and
0.5 us for the ready margin.

======== ============== ================= =================== =================== ======
Deck     Point          Figure            xtrtol 7            xtrtol 21           Pair
======== ============== ================= =================== =================== ======
tone20k  tt             gain (dB)         -1.188              -1.1878             met
tone20k  slow           gain (dB)         -1.190              -1.1892             met
tone20k  fast           gain (dB)         -1.193              -1.1938             met
tone20k  sample 1       gain (dB)         -1.200              -1.1995             met
tone20k  sample 2       gain (dB)         -1.170              -1.1690             met
tone20k  sample 3       gain (dB)         -1.18969            -1.18925            met
tone20k  tt             offset (mV)       -0.15               -0.17               met
tone20k  slow           offset (mV)       -0.10               -0.13               met
tone20k  fast           offset (mV)       +0.92               +0.89               met
tone20k  sample 1       offset (mV)       +4.03               +4.01               met
tone20k  sample 2       offset (mV)       -0.98               -1.01               met
tone20k  sample 3       offset (mV)       +0.342              +0.313              met
tone20k  tt, slow, fast LDI error (dB)    0.012, 0.014, 0.017 0.011, 0.013, 0.017 met
tone20k  tt, slow, fast model error (dB)  0.008, 0.010, 0.011 0.008, 0.008, 0.011 met
wake     tt, slow, fast ready (us)        200.6               200.6               met
wake     tt, slow, fast ready margin (us) 53.0                53.02               met
tone120k tt             attenuation (dB)  52.80               52.86               missed
tone120k slow           attenuation (dB)  52.80               52.76               missed
tone120k fast           attenuation (dB)  52.96               refused             missed
======== ============== ================= =================== =================== ======

At ``fast`` the 120 kHz post refused the run: its two windows read
-53.0217 and -53.0100 dB. The 120 kHz output is about 5 mVpp, and the
looser step moves its attenuation by 0.04 to 0.06 dB, so ``tone120k``
stays at xtrtol 7. ``tone20k`` and ``wake`` hold every figure that their
rows read and now set xtrtol 21 before ``tran``; the 10 kHz deck stays at
the committed settings, as its THD must. The looser step took 31% fewer
accepted time points: ``tone20k`` 156,569 to 162,005 against 233,192 to
236,149, ``wake`` 199,075 to 205,169 against 295,258 to 297,409, and
``tone120k`` at ``fast`` 145,471 against 209,474. Mismatch sample 1 still
misses the output offset row (+4.01 mV, section 6.8).

The 10 kHz windows were tried earlier, as the smaller release transient
of the offset might allow: the committed 367 us ``thd10k`` deck was run at
``tt``, ``slow`` and ``fast`` (scratch copy of commit bfbb43a, committed
settings, one thread a run, three runs side by side, 27 Dec; it reproduced
the CI run's time points, 454,309, 450,615 and 451,143 accepted) and
posted with its windows from 60 us after the release (the earliest that
the 50 us pre-roll allows) and from the committed 140 us. The gain moved
by at most 0.00006 dB and the offset by at most 0.007 mV, but vout's THD
at the hold read -77.19, -67.99 and -80.20 dBc from 60 us against
-76.28, -67.79 and -78.69 dBc from 140 us: 0.91, 0.20 and 1.50 dB, over
the 0.2 dB of the deck pairs at ``tt`` and ``fast``. The windows stay at
140 us and the deck at 367 us (first attempt on the new generator).

In the CI runs of 26 and 27 Dec signoff, which starts the runs in the
order in which the rows name them, began the wake runs at ``slow`` and
``fast`` only when the 120 kHz runs ended, which began when the 20 kHz
runs ended, while the three 10 kHz runs held their cores throughout.
``.ci/run`` now gives signoff two runs more than the machine's cores
(``-j 10`` on 8), so that the wake and 120 kHz runs start together once
the 20 kHz runs end; a processor-sharing estimate from the analysis
times of the run of ffa7413 (76 min a thd10k run, 34 min a tone120k run),
with the tone20k and wake runs taken 30% shorter (28 and 33 min), put the
end at 86 min against 94 min with one run a core.

The clean-clone ``.ci/run`` of commit 39c90cb (27 Dec, 08:44 to 10:10 UTC,
empty HOME) passed every row but ``output_offset_mismatch`` and every
planted fault, and took 85.9 min (5155 s) against 122.4 min for commit
ffa7413. Its tone20k and wake runs read the figures and time points of
the scratch runs above; every other deck took the time points of the run
of ffa7413, and the thd10k, tone120k, active, pd, noise and phases figures
read there are that run's. The three thd10k runs ended the run, at 84 to
85 min. ngspice's printed analysis time, which ``make cost`` sums, is
elapsed time and counts the waits for a core: in the scratch runs ``ps``
read about 33 CPU-minutes for a tone20k run whose analysis time printed
54 min, twelve runs on 8 cores. The 60 min budget is not met.

6.10 Larger amplifier pairs, second attempt, taken back
-------------------------------------------------------
Each amplifier's input offset was split by device in a DC operating point
of the amplifier alone as a unity follower (the cells of commit 4a108b4,
``tt``, an ideal 10 uA bias, 27 Dec, not kept). 1 mV in series with one
gate at a time gives that device's sensitivity, and the kit's mismatch
parameters give each device a threshold spread of 4.5 mV um (pmos) or
7 mV um (nmos) over the square root of its gate area. Their product is
the device's share of the input offset, one sigma. Every device not
listed shares less than 0.01 mV.

========================= ============ =========== ============ ==========
Devices                   Size (um)    Sensitivity Spread (mV)  Share (mV)
========================= ============ =========== ============ ==========
OTA pair xp1, xp2         200/1.2      1.00        0.29         0.29
OTA sinks xn1, xn2        192/6        1.38        0.21         0.28
OTA mirror xp5, xp6       36/1.2       0.60        0.69         0.41
Buffer nmos pair          24/4         0.54        0.71         0.39
Buffer pmos pair          40/3         0.46        0.41         0.19
Buffer folding mirrors    16/3 (four)  0.31        0.65         0.20
Buffer summing mirror     24/10        0.56        0.45         0.25
========================= ============ =========== ============ ==========

Both devices of each pair count, so the OTA's input offset spreads by
0.82 mV and the buffer's by 0.81 mV. The ladder's DC charge balance
(branches of 1, 1 and 1 units on integrator 1, 2 and 1 on integrator 2,
2 and 1 on integrator 3) puts the output offset at 3 Vos1 + 1.5 Vos2 +
1.5 Vos3 plus the buffer's offset, where Vos is a virtual ground against
vcm. With these spreads the output offset would spread by about 3.1 mV,
an estimate.

The attempt made the OTA pair 400/1.2 um and its sinks 192/12 um, with
their bias diode ``xnb`` at 30/12 um for the same current density, and the
buffers' pairs 34/5.6 um (nmos) and 56/4.2 um (pmos), twice the area at
the same aspect. The pair carried the same current deeper in weak
inversion (153 uS from 136 uS at ``tt``), and the sinks' Vds stayed 95 mV
above their saturation voltage (81 mV before). The wider pair adds
transconductance, and drain capacitance at the folding nodes, which cost
1.3 deg of phase margin at ``fast``, -40 C. The OTA's shares became 0.21
(pair), 0.14 (sinks) and 0.37 mV (mirror, whose sensitivity falls to 0.54
with the pair's transconductance), 0.63 mV in all, and the buffer's
0.69 mV, which puts the output offset's spread at about 2.4 mV
(estimate). The
mirror kept its size: its gates set the pole at ``nl`` and with it the
phase margin at ``fast``, -40 C (KHULP OTA Notes, section 2.4), and a
longer mirror needs more headroom than the top of the output swing leaves.
At a normal spread of 2.4 mV about one macro in ten would read more than
4 mV (estimate), and about one in five at 3.1 mV. Offset cancellation in the
integrators would be the step after, and it is not done.

Each sample's draw of every device can be printed from its deck
(``print @n.xdut.xladder.xota1.xp1.nsg13_hv_pmos[delvto]`` after ``op``),
and the node means of v1, v2, v3 and vout over the judged windows of
``tone20k`` give each integrator's Vos through the same balance. Less the
means at ``tt`` (CI run of commit 39c90cb), they agree with the follower
estimate from the draws within 0.4 mV for every amplifier and sample but
two, OTA 3 of sample 3 (+0.75 mV against -0.08 mV) and OTA 2 of sample 3
(+0.07 against -0.36 mV). The cause was not found. DC-input runs of that
commit (vin at vdd/2, 240 us, one thread each, 27 Dec, with vcm from the
mean of the tone runs) read vout - (2 vcm - vin) at +3.83 mV on sample 1
and +0.21 mV on sample 3 at the end, within 0.12 mV over each 20 us from
140 us on, against +4.01 and +0.31 mV in the ``tone20k`` windows.

The larger pairs read as follows (``signoff sim``, committed settings, one
thread a run, 27 Dec, and the CI run of commit c04c09d below, which read
the same figures) against the CI run of commit 39c90cb. Block rows are
given at ``tt``, ``slow`` and ``fast``.

=================================== ========================== ==========================
Figure                              Before                     New sizes
=================================== ========================== ==========================
Output offset, tone20k (mV)         -0.17 / -0.13 / +0.89      -0.34 / -0.26 / +0.33
Output offset, samples 1 to 3 (mV)  +4.01 / -1.01 / +0.31      +3.64 / -0.15 / +0.38
Gain, 20 kHz (dB)                   -1.188 / -1.189 / -1.194   -1.190 / -1.188 / -1.199
Gain, 20 kHz, samples (dB)          -1.200 to -1.169           -1.202 to -1.171
Model against transistors (dB)      0.008 / 0.008 / 0.011      0.013 / 0.010 / 0.020
OTA phase margin (deg)              68.5 / 68.9 / 68.1         67.4 / 67.5 / 67.0
OTA margin at -40 and 85 C (deg)    64.85 worst                63.54 worst
OTA DC loop gain (dB)               82.1 / 80.6 / 78.4         86.8 / 85.0 / 83.3
OTA settling to 0.01% (ns)          145.5 / 144.8 / 142.2      149.1 / 146.4 / 147.2
Buffer phase margin (deg)           74.5 / 78.9 / 68.3         71.3 / 74.0 / 64.3
Buffer THD at the hold (dBc)        -87.7 / -88.4 / -92.9      -87.5 / -87.8 / -93.5
Follower THD, samples (dBc)         -83.1 worst                -80.3 worst
Dynamic range (dB)                  74.49 / 75.66 / 73.58      74.67 / 75.77 / 73.79
vcm recovery (ns)                   70.5 / 61.7 / 76.1         70.5 / 59.2 / 77.8
Wake ready, margin (us)             200.6, 53.02 every corner  200.6, 53.02 every corner
=================================== ========================== ==========================

``output_offset_mismatch`` was met, with 0.36 mV to spare on sample 1.
The planted OTA fault, redrawn on the new netlist, still failed
``ota_gain`` (49.8 dB worst). The crossings of ``make crossings`` were
run again for ``ota_loop``, ``buffer_loop``, ``buffer_kick``, ``vcm_z``
and ``startup``, with its command for each. Every row held, the OTA's margin worst at ``ff_cold_high``
(63.54 deg) and the buffer's at ``ff_hot_low`` (65.11 deg). The
``phases`` crossings hold no changed cell and the ``active`` crossings
were not run again.

The pairs of section 6.9 belong to a netlist, so they were run again on
the new one at xtrtol 7 against the decks' xtrtol 21 (``tone20k`` at ``tt``
and samples 1 and 2, ``wake`` at ``tt``). The gains moved by 0.0016 to
0.0022 dB, the offsets by 0.026 to 0.037 mV, the LDI and model errors
by at most 0.0023 dB, and the ready time and margin not at all
(200.6 us, 53.02 us), inside the bounds of that section. The ``tone20k``
runs took 156,793 to 162,048 accepted points at xtrtol 21 and 233,829 to
236,350 at 7, ``wake`` 204,528 and 297,128.

The clean-clone ``.ci/run`` of commit c04c09d (27 Dec, 13:27 to 14:50
UTC, empty HOME) took 80.9 min (4856 s) and exited 1. The sign-off itself
took 4815 s and 35,393 s of user and 249 s of system CPU (594
CPU-minutes, from bash's ``time`` around it). The array signed off, every
planted fault passed, and the macro read SIGNOFF FAIL on one spec item:
``ldi_120k`` at ``fast`` read 0.373 dB against at most 0.3 (0.159 dB
before). The 120 kHz attenuation read 52.87, 52.75 and 53.17 dB at
``tt``, ``slow`` and ``fast`` (52.80, 52.80 and 52.96 before), and the
10 kHz THD at vout at the hold -78.24, -69.13 and -76.32 dBc (-76.28,
-67.79 and -78.69 before). Every other row held. At ``fast`` the node
samples of the 120 kHz deck over its judged windows put the change at
integrator 3: v1 and v2 moved by -0.006 and -0.012 dB against the CI run
of commit 39c90cb, but v3 by -0.233 dB and vout at the hold by -0.214 dB.
v3 drives the output buffer, whose input pairs had doubled, and the
sampling branches of integrators 2 and 3. The cause was not traced
further. The sizes were taken back (commit 10312f0), so
``output_offset_mismatch`` is open again, and a next attempt would keep
the buffer as built and run ``tone120k`` at ``fast`` first.

The clean-clone ``.ci/run`` of commit 10312f0, with the landed sizes
(27 Dec, 14:51 to 15:47 UTC, empty HOME), exited 0 in 56.0 min (3362 s),
with the sign-off at 3330 s and 24,506 s of user and 168 s of system CPU
(411 CPU-minutes). It passed every row but ``output_offset_mismatch`` and
every planted fault, and every figure and every deck's time points were
those of the CI run of commit 39c90cb, which took 85.9 min. The machine
ran the same work about a third faster, so the minutes of one run do not
show the budget, and the 330 CPU-minutes are not met.
