=================
KHULP OTA Notes
=================

The integrator OTA is a folded cascode with a PMOS input pair, NMOS sinks,
NMOS cascodes and a low-voltage PMOS cascode mirror. The output branch
holds one more NMOS device (``xn5``) stacked above the NMOS cascode, with
its gate on the reference diode node ``vbp``. It takes up most of the drain
voltage of the cascode when the output is high and is in triode below
mid-supply. The supply current is unchanged at 40 uA for each OTA.

Each note below records a failure met while the loop gain was raised to
66 dB over vcm +/- 1.05 V, with its cause and the fix that was kept.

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
     - 103.5
     - 106.0
     - 82.6
   * - Loop gain, output at vcm - 1.05 V (dB)
     - 81.7
     - 80.3
     - 78.2
   * - Loop gain, output at vcm + 1.05 V (dB)
     - 101.3
     - 100.8
     - 99.2
   * - Phase margin (deg)
     - 63.8
     - 64.3
     - 63.4
   * - Unity-gain frequency, integrating (MHz)
     - 8.77
     - 9.62
     - 8.21
   * - Unity-gain frequency, reset (MHz)
     - 12.3
     - 13.5
     - 11.4
   * - Dynamic range, ``noise`` (dB)
     - 74.84
     - 75.97
     - 73.94

The dynamic range is 0.013 dB below that of the previous OTA at every
corner, and ``active`` reads 0.416 mA at ``tt`` as before.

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

3. Settling
===========

A transient check outside the sign-off benches (1 V step on the 3-unit
plate, 94 mV at the output, 1.2 pF load) gave 0.01% settling 187 ns after
the step at ``tt``, against 182 ns for the previous OTA in the same deck.
At ``slow`` the figures are 182 and 178 ns, at ``fast`` 186 and 184 ns.
Both OTAs still drift by up to 0.7e-4 of the step after 300 ns, so these
times are close to the resolution of the check. The 200 ns phase is met in
this check, with less margin than before.
