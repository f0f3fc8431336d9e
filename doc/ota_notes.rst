=================
KHULP OTA Notes
=================

The integrator OTA is a folded cascode with a PMOS input pair, NMOS sinks,
NMOS cascodes and a low-voltage PMOS cascode mirror. The output branch
holds one more NMOS device (``xn5``) stacked above the NMOS cascode, with
its gate on the reference diode node ``vbp``. It takes up most of the drain
voltage of the cascode when the output is high and is in triode below
mid-supply. The supply current is unchanged at 40 uA for each OTA.

Each note below records a failure met during the design, with its cause
and the fix that was kept. Notes 2.1 to 2.3 arose while the loop gain was
raised to 66 dB over vcm +/- 1.05 V.

1. Figures
==========

The following table gives the ``ota_loop`` figures of the kept design.
Gains are DC loop gains at the feedback factor 0.86, and the phase margin
is the worse of the integrating and reset configurations.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - tt
     - slow
     - fast
   * - Loop gain, output at vcm (dB)
     - 102.4
     - 105.1
     - 82.4
   * - Loop gain, output at vcm - 1.05 V (dB)
     - 81.6
     - 80.3
     - 78.1
   * - Loop gain, output at vcm + 1.05 V (dB)
     - 99.3
     - 98.9
     - 97.3
   * - Phase margin (deg)
     - 68.5
     - 68.9
     - 68.1
   * - Unity-gain frequency, integrating (MHz)
     - 8.92
     - 9.77
     - 8.39
   * - Unity-gain frequency, reset (MHz)
     - 12.7
     - 13.9
     - 11.8
   * - Dynamic range, ``noise`` (dB)
     - 74.79
     - 75.92
     - 73.89

The dynamic range is 0.05 dB below that of the design before the mirror
change of section 2.4. The ``active`` bench still reads 0.4166 mA at
``tt`` (``signoff sim signoff/khulp.toml active --corner tt``).

2. Failures
===========

2.1 Loop gain set by the node shunts
------------------------------------
The old bench read 62.3, 52.2 and 48.2 dB (mid, 0.4 V, 2.6 V) at ``tt``.
The same deck with ``rshunt`` raised from 10 Gohm to 1e14 ohm read 83.0,
72.8 and 71.2 dB. The shunts on the virtual ground and on the node behind
the inductor outweigh the 6.3 pF of CI below about 10 Hz, so the 1 Hz
figure measured the shunts rather than the OTA. The bench now drives each
virtual ground from an ideal 0.86 divider of the output through 5 Mohm
(``edc``, ``rdc``). With it, the gain at 10 Gohm and at 1e14 ohm of shunt
agrees within 0.5 dB for the lowest of the three gains. The mid and high
figures read up to 7 dB lower with the 10 Gohm shunts, because those load
the output, so the bench errs on the low side. The phase margin and the
unity-gain frequencies did not move.

2.2 Impact ionization in the NMOS cascode
-----------------------------------------
With the corrected bench the old OTA gave 63.9 dB at vcm + 1.05 V at
``fast`` (69.2 dB at ``tt``). The output resistance at 2.85 V was 15 Mohm
against 120 Mohm at mid-supply. The NMOS cascode ``xn4`` carried 16 nA of
avalanche current at 2.64 V Vds, and its slope against the drain voltage
set the output resistance. A cascode of 3 um length instead of 1.2 um only
raised the output resistance to 18 Mohm. Stacking ``xn5`` above ``xn4``
splits the drop into about 1.7 V and 0.9 V at ``fast`` and raises the
output resistance at 2.85 V to 1.16 Gohm.

2.3 Phase margin of the stacked devices
---------------------------------------
The first stack placed a 48/1.2 um device in both branches, with the gates
on ``ibias``. The phase margin fell to 61.2 deg at ``tt`` and 60.9 deg at
``fast``, from the capacitance of the new node between the two devices and
of the large gates. Devices of 12/0.45 um brought it back to 63.6 and
62.7 deg. The mirror branch needs no stack, because ``nl`` is a diode node
and the avalanche current of ``xn3`` (27 nA at ``fast``) only shifts the
offset by about 0.2 mV. The kept design stacks the output branch alone and
takes the gate from ``vbp``, whose large diode gate holds it quiet. This
gives 63.8, 64.3 and 63.4 deg at ``tt``, ``slow`` and ``fast``.

2.4 Phase margin at the cold fast crossing
------------------------------------------
The crossing ``ff_cold_high`` (ff, 3.6 V, -40 C, passives bcs) gave
59.98 deg in the reset configuration. The reset unity-gain frequency
rises there to 16.0 MHz against 12.3 MHz at ``tt``, from the higher
transconductance of the weak-inversion input pair at -40 C and the smaller
bcs load capacitor. The pole at the mirror node ``nl`` does not follow.
With 112 uS in ``xp5`` and the 0.5 pF of the two 60/1.5 um mirror gates,
it lies near 35 MHz and takes the largest share of the margin.

Mirror devices ``xp5`` and ``xp6`` of 36/1.2 um cut each gate from 90 to
43 um2 and move that pole up. The following trials were run at
``ff_cold_high`` before this size was kept.

.. list-table::
   :header-rows: 1
   :widths: 46 16 20

   * - Change
     - Margin (deg)
     - Dynamic range at ``tt`` (dB)
   * - None
     - 59.98
     - 74.85
   * - MIM capacitor of 12 x 12 um (0.2 pF) on ``out``
     - 62.5
     - not run
   * - Sinks ``xn1``, ``xn2`` of 96/3 um
     - 57.8
     - not run
   * - Mirror of 48/1.2 um
     - 63.7
     - 74.80
   * - Mirror of 36/1.2 um (kept)
     - 64.8
     - 74.79
   * - Mirror of 24/1.2 um
     - 66.2
     - 74.78
   * - Mirror of 40/1.0 um
     - 66.2
     - 74.74

The 40/1.0 um mirror loses 0.107 dB of dynamic range at ``tt``, which is
more than the 0.1 dB allowed. The 24/1.2 um mirror leaves ``xp5`` 53 mV
above its saturation voltage at ``fast``, against 67 mV for the kept size.
The output capacitor lowers both unity-gain frequencies by about 10% and
gains less margin.

The table below gives the ``ota_loop`` figures of the kept design at the
sign-off corners and the crossings, from
``signoff sim crossings/khulp_crossings.toml ota_loop --corner NAME``.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 16 16 14

   * - Corner
     - Integrating margin (deg)
     - Reset margin (deg)
     - Unity-gain, integrating (MHz)
     - Unity-gain, reset (MHz)
     - Loop gain (dB)
   * - ``tt``
     - 76.2
     - 68.5
     - 8.92
     - 12.7
     - 81.6
   * - ``slow``
     - 76.6
     - 68.9
     - 9.77
     - 13.9
     - 80.3
   * - ``fast``
     - 75.6
     - 68.1
     - 8.39
     - 11.8
     - 78.1
   * - ``ss_cold_high``
     - 75.9
     - 68.4
     - 9.96
     - 14.3
     - 83.2
   * - ``ss_hot_low``
     - 78.9
     - 71.4
     - 6.99
     - 9.94
     - 76.5
   * - ``ff_hot_low``
     - 75.6
     - 67.7
     - 8.34
     - 11.7
     - 73.9
   * - ``ff_cold_high``
     - 72.9
     - 64.8
     - 11.8
     - 16.7
     - 82.1
   * - ``ss_passive_bcs``
     - 74.1
     - 65.8
     - 11.3
     - 15.8
     - 79.3
   * - ``ff_passive_wcs``
     - 77.8
     - 71.0
     - 7.26
     - 10.4
     - 82.2

The other figures were measured with
``signoff sim signoff/khulp.toml ota_settle --corner tt,slow,fast`` and
``signoff sim signoff/khulp.toml noise --corner CORNER``, and are compared
with the design before the change in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ``tt``
     - ``slow``
     - ``fast``
   * - ``settle_ns``, before (ns)
     - 130.8
     - 136.0
     - 121.6
   * - ``settle_ns``, kept design (ns)
     - 144.3
     - 143.7
     - 140.9
   * - ``dr_db``, before (dB)
     - 74.847
     - 75.974
     - 73.945
   * - ``dr_db``, kept design (dB)
     - 74.793
     - 75.921
     - 73.892

The settling time grows as the mirror pole moves up. The 48/1.2 um and
24/1.2 um mirrors read 142.5 and 146.4 ns at ``tt``. The kept design
stays 56 ns inside the 200 ns row. The loss of dynamic range comes from
the flicker noise of the smaller mirror gates.

2.5 Input offset, taken back
----------------------------
On mismatch sample 1 the input offsets of the three OTAs and of the
output buffer put the macro's output offset at +4.01 mV, over its 4 mV
row. A unity follower at ``tt`` split the OTA's spread of 0.82 mV into
0.29 mV from the pair, 0.28 mV from the sinks, whose transconductance is
1.38 times the pair's, and 0.41 mV from the mirror. A 400/1.2 um pair with
192/12 um sinks (``xnb`` 30/12 um) gave 0.63 mV, and with the buffers'
pairs at twice the area it met the offset row. It read 86.8, 85.0 and
83.3 dB of loop gain and 67.4, 67.5 and 67.0 deg of margin at ``tt``,
``slow`` and ``fast`` (63.5 deg at ``fast``, -40 C, and at
``ff_cold_high``). The filter's 120 kHz response at ``fast`` moved past
its row, so these sizes were taken back, and the table of section 1
still holds. KHULP Design Notes, section 6.10, gives the split and the
runs. The mirror keeps its 36/1.2 um for the margin of section 2.4.

3. Settling
===========

A transient check outside the sign-off benches (1 V step on the 3-unit
plate, 94 mV at the output, 1.2 pF load) gave 0.01% settling 187 ns after
the step at ``tt``, against 182 ns for the previous OTA in the same deck.
At ``slow`` the figures are 182 and 178 ns, at ``fast`` 186 and 184 ns.
Both OTAs still drift by up to 0.7e-4 of the step after 300 ns, so these
times are close to the resolution of the check. The 200 ns phase is met in
this check, with less margin than before.
