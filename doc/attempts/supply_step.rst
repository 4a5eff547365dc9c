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

Why 300 e- is out of reach in this topology
-------------------------------------------

The aim is 0.26 mV at the pad. After attempt 1, three paths remain that are each near or above it
on their own: the shaper op-amp's spike (1.03 mV), the buffer's follower, whose drain is the
supply (0.27 mV, the follower's 1/(gm ro)), and the slow drift of the baseline through the vrefs
replica (0.25 mV at 10 us). The cures known for each need room that 1.08 V does not leave: a
PMOS-input op-amp with an NMOS output stage or an indirectly compensated one would need the
input pair's tail above 1.1 V or the first-stage cascode 0.1 V above what slow_cold allows, a
cascoded follower would need its gate above VDD, and a filtered supply for the output stages costs
the headroom that R4 of the review set. The row stays in the pending list with its best figure,
1592 e- at tt on the extracted core (1586 e- on the schematic).
