Supply step: attempts on the 300 e- aim
=======================================

The ``supply_step`` row asks that a 10 mV step on VDD with 10 ns edges move the pad by no more than
the pulse of 300 e- (48 aC), which is 0.26 mV at the tt pad gain of 5.39 mV/fC. The supply bench
prints the largest pad deviation within 8 us of the step, either sign, as electrons against the
pad gain of a 10 fC event at the same corner. Unless stated, figures are from the schematic at tt.

Before the attempts the step gave 1.52 mV (1760 e-) at tt and 1.4 to 2.1 mV over the corners, and
the pad followed VDD at -14 dB between 100 kHz and 1 MHz.

Where the step goes
-------------------

We split the supply into four sources (bias, CSA, shaper op-amp, buffer), stepped one at a time
in a transient and swept one at a time in an AC run. At 300 kHz the pad moved by 112 mV/V from the
CSA supply, 28 mV/V from the shaper op-amp, 27 mV/V from the buffer and 4 mV/V from the bias. In the
step response the CSA gave a shaped pulse of about 1 mV peaking 1 us after the step, the shaper
op-amp a spike of 1.03 mV 50 ns after it, the buffer a flat 0.27 to 0.33 mV, and the bias a slow
rise of 0.25 mV at 10 us.

Inside the CSA, the input cascode MC1 has an intrinsic gain of only 17 at L = 0.3 um (27 at 1 um),
so its drain pd, which follows VDD through the PMOS mirror diode, lifts the input drain nd by
55 to 60 mV/V. The input device then draws more current, and the loop moves the input by 2.6 to
2.8 mV/V to hold hz, which the closed loop multiplies by about 30 at the CSA output. The copy
cascode gate vpc followed VDD at only 0.83 V/V, because its 10 uA came unfiltered from the
reference (which moves by about 35% per volt) through MN8, whose Vds moved with VDD. That moved
the Vds of MP2 and added 1.2 mV/V at the input.

Attempt 1: CSA cascode bias and a cancelling resistor (kept)
------------------------------------------------------------

- MN8 now takes its gate from the filtered sink line vbn (4 kHz corner) instead of nref, and a
  cascode MN9 on vcas holds its drain. vpc now follows VDD at 0.99 V/V.
- RY, 52 kOhm of rppd from VDD to nd, feeds nd a current that rises with VDD by as much as the
  input device's current rises with nd, so the two cancel at the hz node. Its noise current is
  0.6% of the input device's, and it adds about 19 uA to the input device at rest.
- RS8 (44 to 57 um) and RC (34 to 38 um) give the saturation room of the first repair, as in
  the review table.

CSA path at 300 kHz: 112 mV/V down to 8 to 12 mV/V at the three corners, 28 and 67 mV/V at the
ss -40 C 1.32 V and ff 85 C 1.08 V crossings. Step: 1.37 mV, **1586 e-** at tt, 1611 e- at
slow_cold, 1586 e- at fast_hot. Pad over VDD: -18.8 to -20.0 dB (runs
``signoff sim signoff/lufen_charge.toml supply --corner C --samples 0``, on the schematic). With the
CSA and fbnet drawn, the CI run on the extracted core gives 1592 e- at tt, 1616 e- at slow_cold and
1591 e- at fast_hot, and -19.0 to -20.3 dB. The largest deviation is now the shaper op-amp's spike.

Attempt 2: cascode in the reference (not kept)
----------------------------------------------

A cascode MC2 on vcn over the reference's K device M2, so that its Vds no longer follows VDD
through the PMOS diode. The reference moved 9 times less at 30 kHz (vbn 11.7 to 1.3 mV/V), but
the pad baseline followed VDD more, because the vrefs replica had balanced part of the old drift:
the bias path's slow rise went from 0.25 to 0.39 mV at 10 us and the step from 1.37 to 1.50 mV
(1737 e-) at tt. The baseline also moved by 28 mV. Reverted.

Attempt 3: the shaper op-amp's output stage (not kept)
------------------------------------------------------

The spike comes from the op-amp's PMOS output device MP5: with its source on a quiet supply the
spike is gone. First we bootstrapped its gate with 2 pF and 6 pF from VDD to n1. The shaper path's
spike grew from 1.03 to 1.12 and 1.27 mV, because the Miller capacitor then carries the step to
the output. Then we fed MP5's source through 1 kOhm with 40 pF to ground, both ideal. The spike at
sh_out fell from 6.9 to 2.1 mV and the whole step from 1.37 to 0.99 mV (1146 e-) at tt. It costs
35 mV of the 0.21 V that sh_out keeps under VDD at rest and 40 pF of gate capacitance, for a figure
still four times the aim. Not kept.

Where attempts 1 to 3 left it
-----------------------------

After attempt 1, three paths were each near or above the 0.26 mV aim on their own: the shaper
op-amp's spike (1.03 mV), the buffer's follower, whose drain was the supply (0.27 mV, the follower's
1/(gm ro)), and the slow drift of the baseline through the vrefs replica (0.25 mV at 10 us). The cures
then in view each needed more room than 1.08 V seemed to leave, and the row was listed as pending
with 1592 e- at tt on the extracted core. Attempts 4 to 6 below found structures that fit.

The baseline level, before attempt 4
------------------------------------

The drift came from vtop, which hung 0.2 V below VDD, so the baseline followed VDD at 0.83 V/V.
vtop is now built up from vss (``doc/cells.rst``, bias). Because that level carries the reference
current in 0.3 V of resistance, the reference's own supply sensitivity (40% per volt, from M2's drain
on vbp) had to go as well, and M2 got the cascode MC2 of attempt 2. Attempt 2 had made the step
worse only because the old replica partly cancelled the reference's drift. The pad now rests at
0.54 to 0.55 V at the three corners and the settled baseline moves by 42 to 75 mV per volt of VDD.

With the new level alone the step gave 1547 e- at tt. The op-amp's and buffer's currents were then cut
to the power plan (tail 30 uA and output 28 uA in the op-amp, 35 uA in the buffer). That lowered the
op-amp's loop gain and raised the spike: 1766 e- at tt, 1899 e- at slow_cold and 1622 e- at
fast_hot (-18.3, -17.3 and -19.6 dB). This is the starting point of attempts 4 to 6.

From here on, every figure of the supply bench comes from
``signoff sim signoff/lufen_charge.toml supply --corner C --samples 0`` with bias, shaper_net,
shaper_amp and buffer from their schematics and the CSA and fbnet extracted. The block readings come
from a deck of our own, not part of the project, that feeds each block from its own supply source
(a 0 V source in series with VDD, stepped or swept one at a time) on the same netlists.

Block by block, before attempt 4 (tt):

.. list-table::
   :header-rows: 1

   * - Supply of
     - Pad over VDD at 100 kHz
     - at 300 kHz
     - at 1 MHz
     - Largest pad step for 10 mV
   * - bias
     - 2.2 mV/V
     - 1.2 mV/V
     - 0.3 mV/V
     - -0.022 mV at 4.7 us
   * - CSA
     - 9.2 mV/V
     - 11.4 mV/V
     - 7.5 mV/V
     - -0.091 mV at 3.5 us
   * - shaper op-amp
     - 8.9 mV/V
     - 41.1 mV/V
     - 96.5 mV/V
     - +1.247 mV at 63 ns
   * - buffer
     - 21.1 mV/V
     - 21.5 mV/V
     - 24.1 mV/V
     - +0.270 mV, flat

The responses add up to the bench's 1.52 mV. The op-amp's spike and the buffer's flat step were the
two to remove.

Attempt 4: a follower whose drain is not the supply (kept)
----------------------------------------------------------

The buffer's follower MN3 got a drain cascode MN4 (200/2 um). Its gate cg sees VDD through 12.8 MOhm
of rhigh and 10 pF (130 us), so the follower's drain stays one Vgs under a quiet node during the
first microseconds after a step. The follower keeps 0.20 V of Vds at slow_cold (``xschem/buffer.sch``).

The buffer's share of the step fell from 0.270 mV to 0.021 mV (at 8 us, as cg follows), and its pad
over VDD from 21 to 0.7 mV/V at 100 kHz. Step: **1465 e-** at tt, 1588 e- at slow_cold, 1337 e- at
fast_hot; pad over VDD -20.0, -18.9 and -21.5 dB. The pulse gain fell by 1.1% (5.379 to 5.319 mV/fC at
tt), because the follower's Vds is now smaller.

Attempt 5: a driver and compensation referred to vss (kept, then replaced)
--------------------------------------------------------------------------

The op-amp's PMOS driver on a PMOS mirror, with CC from its gate to the output, was replaced by a
symmetric first stage whose mirrors hand the signal current to n1 near vss, an NMOS driver with a
PMOS current-source load, and CC from the output to n1. The driver's gate and both ends of CC are then
referred to vss, and the PMOS load's gate line is filtered to VDD, so its current holds during a step.
The first try at 50/4 um PMOS mirrors had 34 degrees of margin; 16/2 um mirrors with 45 mV of
degeneration gave 65 to 69 degrees. The PMOS mirror units of the bias went to 40/16 um at the same
time, for noise (``doc/failures.rst``).

The op-amp's share of the step fell from 1.23 mV to about 0.12 mV at tt. Step: **91 e-** at tt, 158 e-
at slow_cold, 111 e- at fast_hot; pad over VDD -40.8, -34.4 and -40.8 dB. The row was met at every
corner.

What was left of the op-amp was the input pair: its drains sat on PMOS diodes and followed VDD, and
Cgd of the 192 um input devices put a share of each step on vrefs (6.5 mV/V behind its 12 pF) and on
the summing node. The two parts have opposite signs (-0.11 mV at 0.3 us, +0.09 mV from 2 us on, at
slow_cold), and the second partly cancelled the CSA's own -0.17 mV.

Attempt 6: input drains referred to vss (kept)
----------------------------------------------

The symmetric first stage was replaced by a folded cascode. The input drains sit one PMOS cascode Vsg
above nbf, a level referred to vss, and the PMOS sources above them hold their current from the
filtered pbf line. The input pair keeps 0.34 to 0.44 V of Vds, and the stage draws 30 uA where the
symmetric one drew 33 uA. Phase margin 74 to 78 degrees.

The op-amp's share of the step fell from 0.11 mV to 0.02 mV at slow_cold. The bias, the op-amp and the
buffer now give 0.014, 0.020 and 0.013 mV at slow_cold, and the CSA alone gives 0.17 mV. Step:
**110 e-** at tt, 212 e- at slow_cold, 73 e- at fast_hot; pad over VDD -38.0, -33.0 and -38.5 dB.
At tt and slow_cold that is more than after attempt 5, because the op-amp's input coupling no longer
cancels part of the CSA's response. We keep attempt 6 all the same: every block but the CSA is now
well under the aim on its own, which does not rest on two blocks cancelling.

Where it stands
---------------

After attempt 6 the start-up was mended (M1B and the boost on vcn, ``doc/failures.rst``) and the
reference was brought back to 7.2 uA at tt, so that ib_csa stays at 9.6 uA. That moved every current
by a few percent, and with them the CSA's part of the step. The row is met at every corner on
the final netlists, with the CSA path as the largest part at each of them. That path belongs to the
CSA and must be read again whenever the CSA changes. The largest pad step for 10 mV on each block's
own supply, from the deck of our own on the final netlists:

.. list-table::
   :header-rows: 1

   * - Supply of
     - slow_cold
     - tt
     - fast_hot
   * - bias
     - -0.012 mV
     - -0.016 mV
     - -0.023 mV
   * - CSA
     - -0.109 mV
     - +0.063 mV
     - +0.193 mV
   * - shaper op-amp
     - +0.019 mV
     - +0.017 mV
     - +0.016 mV
   * - buffer
     - +0.013 mV
     - +0.022 mV
     - +0.031 mV

The buffer's figure is its value 8 us after the step, as cg follows VDD through its filter. The
sign-off figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, e-
     - Step, mV
     - Pad over VDD, 100 kHz to 1 MHz
     - Charge per mV of VDD, largest from 100 kHz to 1 MHz
     - Settled baseline
   * - slow_cold
     - 133
     - 0.106
     - -37.1 dB
     - 17.6 e-/mV
     - 75 mV/V
   * - tt
     - 74
     - 0.064
     - -40.1 dB
     - 11.5 e-/mV
     - 48 mV/V
   * - fast_hot
     - 211
     - 0.194
     - -30.5 dB
     - 32.5 e-/mV
     - 42 mV/V

These figures are from the first folded-cascode CSA. With the CSA whose cascode levels hold at every
crossing and whose source resistors are three quarters of their first value (``doc/cells.rst``), the
CI run (``signoff run signoff/lufen_charge.toml`` from ``.ci/run`` on a clean clone, CSA and fbnet
extracted) gives 93, 145 and 183 e- at slow_cold, tt and fast_hot (0.074, 0.124 and 0.169 mV), with
the pad over VDD at -37.5, -32.6 and -32.8 dB and the settled baseline at 75, 47 and 40 mV/V. At ff,
85 C and 1.08 V with typical passives, run once outside CI, it is 233 e-. The CSA is still the largest
part.

.. figure:: ../supply_rejection.png

   The pad's response to VDD as charge against the 10 fC pad gain, from 1 kHz to 10 MHz, at the three
   corners. Drawn by ``doc/supply_rejection.py`` from the supply bench of the CI run above.
