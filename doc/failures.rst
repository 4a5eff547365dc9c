Design failures
===============

Each entry is a failure met while building the channel, with its cause and the fix. Figures are from
schematic simulations of the cell or the channel named.

Charge amplifier
----------------

Output step 70 to 82% of Q/Cf (folded cascode with one long sink)
   The output rests at the input device's Vgs (0.18 V at fast_hot), so the output branch was sunk by a
   single long NMOS in weak inversion. In this kit a long lv NMOS has an intrinsic gain of only about
   40 (ro 22 to 30 kOhm at 100 uA, even at L = 6 um and Vds = 0.5 V), and Rd loads the same node, so the
   open-loop gain was about 80 and the loop gain with the sensor 2.4 to 4.6. The gain also rose by 4%
   from 10 fC to 50 fC at fast_hot. Fix: a two-stage amplifier. The input device, its cascode and a
   PMOS mirror feed a cascoded high-impedance node, and an NMOS common-source stage with Miller
   compensation drives the output. The open-loop gain is now 3250 to 3650 at 100 kHz.

Folding-source gate filter was the largest noise term
   A 2.1 MOhm filter resistor on a 300 uA PMOS gate had a corner of only 4.8 kHz, because gate leakage
   through the resistor shifted the current and the power-up time limited the RC. Fix: the two-stage
   amplifier's PMOS mirror is self-biased, so no bias line feeds a large current source in the signal
   path. The hz sink's gate line is filtered by 1.2 MOhm of rhigh and 30 pF.

Cascode gate line noise reached the input
   The small PMOS of the ib mirror put about 55 nV/rtHz on the input cascode's gate, which reaches the
   input through the input device's 6 kOhm output resistance. Fix: an RC filter on that line.

rhigh as mirror degeneration
   rhigh carrying DC current shows a large 1/f noise. Fix: 0.5 kOhm of rppd degeneration in the PMOS
   mirror sources.

Bias
----

Sinks drifted 33% over their output range
   Simple NMOS mirrors at L = 4 um changed their current by 33% from 0.3 V to 1.2 V of drain voltage.
   Fix: the master device and every sink are cascoded; the drift is now about 1%.

Node B moved 0.15 V to 0.26 V below VDD over the corners
   With an rppd resistor the PTAT current times a positive temperature coefficient added up. Fix: rhigh,
   whose negative coefficient cancels the current's; the spread is now 0.18 to 0.22 V.

Replica read 45 mV high against the input device
   Narrow fingers raise Vgs in this kit, so a replica with different finger width does not match the
   input device at equal current density. Fix: the replica's finger width was chosen by simulation
   against the input device.

Reference flicker noise on the baseline
   The baseline equals node B, which is VDD less a copy of the reference current through RB, so the
   reference's flicker reached the pad below 1 kHz (4.5% of the pad noise power at tt). Fix: the core
   and mirror devices are twice as wide and twice as long; the share fell to 1.9%.

Shaper op-amp and buffer
------------------------

Unshaped op-amp noise above 1 MHz
   The op-amp's noise reaches the pad with a noise gain of 1 to 1.4 up to its closed-loop bandwidth of
   about 9 MHz, and its own bias chain (ib diode, copy and NMOS diode) added to it, so a quarter of the
   pad noise lay above 1 MHz (ENC 313 e- at tt). Fix: the op-amp's bias gate line is filtered (0.8 MOhm,
   2 pF), its input pair runs at twice the current, and the buffer puts a 10 kOhm, 10 pF low-pass
   (1.5 MHz) between the op-amp and the follower. The op-amp and buffer now give 2.5% of the pad
   noise, and ENC is 252 e- at tt.

Peaking at slow_cold over 1.3 us
   The buffer's filter pole added 0.12 to 0.14 us, which put slow_cold at 1.35 us. Fix: both passive
   time constants of the shaper moved from 0.91 us to 0.79 us (Rd 5 units, Rs 16 units, Cs 2.51 pF), and
   the vrefs replica follows the same unit counts. The peak is now at 0.77 to 1.21 us.

Systematic offset of 3.6 mV
   The second-stage PMOS did not match the mirror load's Vsg. Fix: its size was brought near a Vsg
   match; the offset is now 1.4 to 2.4 mV.

Mirror ratios 11 to 20% high
   Output conductance at large drain voltage, and a diode and sink with different finger widths. Fix:
   every mirror uses one finger width and the ratios were trimmed in unit counts.

Measurement
-----------

Noise shares overstated the buffer fourfold
   ngspice's integrated noise per device (its second noise plot) disagreed with the same device's
   spectrum by up to a factor of four, while the total agreed with the integrated spectrum. Fix: the
   noise bench writes every device's spectrum to a rawfile and integrates each one the way the ENC is
   integrated; it refuses a run whose device powers do not add up to the total within 1%.
