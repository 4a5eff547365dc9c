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

MP2 at the edge of triode at slow_cold
   The copy cascode's gate vpc sat only 0.13 V of drop below one MP1 Vsg, so MP2 kept 3 mV of
   Vsd - Vdsat at slow_cold and one mismatch draw put it in triode, while MN4 had 11 mV at ff, 85 C,
   1.08 V. Fix: RS8 from 23 to 29.6 kOhm lowers vpc by 50 mV, and RC from 17 to 19 kOhm lifts the
   cascode line by 20 mV, which shares the room under hz between MN3 and MN4. Every signal-path device
   now keeps 31 mV or more at the three corners (csa_op bench).

Supply steps reached the input through the input cascode
   A 10 mV supply step gave a false pulse of about 1,760 e- at tt. The input cascode's intrinsic gain
   is only 17, so its drain, which follows VDD, moved the input drain by 5% of the step, and the
   copy cascode's bias current came unfiltered from the reference. Fix: RY from VDD to the input drain
   cancels the first, and the vpc current now comes from the filtered sink line through a cascode.
   The CSA's share of the pad ripple fell about tenfold. The shaper op-amp and the buffer still give
   most of the step's 1,586 e- (``doc/attempts/supply_step.rst``).

Channel drew 674 uA against 440 uA
   The power bench feeds each block from its own source. At tt it reads 495 uA in the CSA, 94 uA in
   the shaper op-amp, 50 uA in the buffer and 35 uA in the bias with imon (``signoff sim
   signoff/lufen_charge.toml power --corner tt``, extracted core). The CSA's fold is a 1:1
   PMOS mirror, so the input device's 200 uA is drawn a second time in the output branch, and the
   second stage and the local bias lines add about 100 uA more. Fix: a folded cascode whose PMOS
   source carries the input current plus a fold current of about 20 uA, with one shared bias string
   and smaller op-amp and buffer currents (about 425 uA in all). The channel now draws 425 uA at tt,
   289 uA of it in the CSA (power bench, CI run).

The folding source's gate filter let the bias noise through
   The first cut of the folded cascode filtered pb with 1.2 MOhm and 7 pF, a 13 us corner. The bias
   block's noise, which reaches M1's drain through MP1 at 21 times the ib current, then took 6.7% of
   the pad noise power at tt and 9.1% at fast_hot, and RF itself 3.8%, so ENC rose to 251 e- at tt.
   Fix: RF 2.4 MOhm and CF 20 pF. The bias share is 3.1% at tt and RF's 0.4%.

No room for the input cascode of a wide-swing mirror
   At fast_hot the mirror device's Vgs less its saturation voltage (0.14 to 0.2 V for the sizes tried)
   is below the saturation voltage of the input cascode, so the input cascode of a wide-swing mirror
   sat in triode, whether its gate came from vcas or from the mirror's own input. Fix: the mirror has
   no input-side cascode. The output cascode MN4 is wide, and the 6% mirror error from the unequal
   drain voltages moves M1 by about 1 uA.

Mirror noise against the mirror pole
   A short 8/0.5 um mirror at 20 uA had its pole near 380 MHz, but its flicker noise made the mirror
   30% of M1's noise, and a long one with a tenth of M1's noise had its pole near 120 MHz. Fix:
   5/1 um with 1.6 kOhm of degeneration, 265 MHz and 21% of M1's noise power. The loop
   keeps 72 degrees or more with the sensor.

Output cascode in triode at ff, 85 C and 1.08 V
   With a 100/0.3 um MN4 and 2.1 kOhm in the mirror, the csa_op deck at the crossing of ff and 85 C
   with 1.08 V and typical passives left MN4 1 mV inside triode, while every corner kept 29 mV or more.
   A wider cascode has a lower Vgs, which lifts its source by more than its saturation voltage falls.
   Fix: MN4 60/0.3 um and 1.6 kOhm in the mirror. The crossing keeps 12 mV (MP4) and 16 mV (MN4), and
   the corners 27 mV or more.

The fold node held against vss took the supply step
   With vpc taken from the bias string, the fold node stays put when VDD steps, so MP1's Vsd follows
   VDD, and MP1's gate follows it only through CF against MP1's Cgd to the quiet fold node. The CSA's
   share of the pad ripple at 300 kHz rose from 10 to 70 mV/V. Fix: CP ties vpc to VDD above 8 kHz,
   so the fold node follows a step, and RY from VDD to nd cancels the input drain's share as in the
   first cut. RY in rppd left 6 to 24 mV/V over the corners, because the current it cancels grows at
   fast_hot, so it is rhigh: 9, 5 and 12 mV/V.

Cascodes in triode at ff, 85 C and 1.08 V
   Both cascode gates stood on the drop of the string current over RC, 22 kOhm of rhigh. That current is
   a copy of ib, which the bias cell sets with rppd, so the drop followed the rhigh/rppd sheet ratio. The
   ratio is about 17% low at bcs, and the gates moved by about 30 mV between bcs and typical passives. At
   ff, 85 C and 1.08 V the csa_op bench on the extracted core then left MP4 12.4 mV with bcs passives and
   MN4 16.0 mV with typical ones, and with bcs passives MP2 and MP4 had about 50 mV of room between them,
   so no level of vpc could give both 20 mV. Fix: RC is 12.0 kOhm of rppd (RC1) and 12.0 kOhm of rhigh
   (RC2), which halves the gates' movement with the sheet corners, MP3 and MP4 are 40/0.5 um for about 25
   mV more room at 1.08 V, and MN7 (14/0.3 um) sets vcas about 0.24 V above vpc. That crossing now keeps
   27.8 mV with bcs passives and 24.1 mV with typical ones.

The first split of RC starved MP4 at -40 C
   Half of the drop is now PTAT, so vpc falls in the cold. With RC1 and RC2 at 11.3 kOhm each and MN7 at
   11/0.3 um, MP4 kept 17.7 mV at ss, -40 C and 1.08 V with typical passives, where the rhigh string had
   left it 37 mV. Fix: RC1 and RC2 at 12.0 kOhm lift vpc by 14 mV, and MN7 at 14/0.3 um holds vcas where
   it was. MP4 keeps 26.4 mV there.

Four crossings of transistor and passive corners left the cascodes short
   With RC split into 12.0 kOhm of rppd and 12.0 kOhm of rhigh, the corners held, but the csa_op bench on
   the extracted core at the crossings of ss, -40 C and ff, 85 C with each supply end and each passive
   corner left MP4 11.3 mV at ss, -40 C and 1.08 V with bcs passives. MN4 kept 16.3 mV at ff, 85 C and
   1.32 V with typical passives, 8.5 mV at 1.08 V with wcs passives (M5 19.4 mV) and -1.8 mV, in triode,
   at 1.32 V with wcs passives. RC2's half of the drop still followed the rhigh/rppd sheet ratio, so vpc
   fell with bcs passives in the cold and vcas rose with wcs passives in the heat, while hz, which sets
   the window for both, follows M5's Vgs and no passive. Fix: RC is 11.7 kOhm of rppd alone, so ncr is a
   fixed multiple of the bias cell's drop. MN7 is 6/0.13 um, the length of M5, so vcas follows hz, and
   vpc comes from a divider of seven rhigh legs across MN7, two legs above ncr, a ratio that no sheet
   corner moves. Every crossing now keeps 21.1 mV or more (M5 at ff, 85 C and 1.08 V with wcs passives)
   and MP2, MP4, MN2 and MN4 keep 30.8 mV or more. ENC rose by 0.2 to 0.3 e-.

The folding source lost its room to a hotter reference
   Once the bias cell's reference was rebuilt for the baseline level, it gave 11.0 uA instead of 10.0 uA
   at ff, 85 C, 1.08 V with bcs passives. MP1 and MP2 carry 21 and 2 units of that current, and with
   0.1 V in their source resistors at tt the csa_op bench left MP1 0.7 mV and MP2 2.1 mV of room there
   (row csa_margin_low_supply, CI run on a clean clone). Every other crossing kept 23 mV or more. Fix:
   every source resistor of the PMOS units (RS0, RS6, RS1, RS2 and RS5) is three quarters of its first
   length, so the drop is 70 mV at tt and MP1 keeps 33 mV at that crossing on the schematic. ENC rose by
   0.1 to 0.7 e-.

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

Baseline followed VDD
   The shaper baseline equals vtop, and vtop hung 0.2 V below VDD on RB, so the pad rested at 0.54 V at
   slow_cold and 0.86 V at fast_hot and moved by 0.83 V per volt of VDD once vrefs had settled. Fix:
   vtop is built up from vss, as a replica of the buffer's follower on the Vgs of MRB and the reference
   current in RT and RL. The pad now rests at 0.54 to 0.55 V at the three corners and moves by 42 to
   75 mV per volt.

Reference moved 40% per volt of VDD
   The drain of the K device M2 sat on vbp and followed VDD, and a long lv NMOS gains 30% over 1 V of
   Vds. With RB that cost little, but the new level carries 0.3 V of reference current times
   resistance and would have moved by about 0.12 V per volt. Fix: MC2 cascodes M2 from vcn. Iref now
   moves by 6% per volt at slow_cold.

Reference stuck with its cascodes off
   With MC2 on vcn, the operating point of the pulse bench at slow_cold had vbn at 0.28 V and vcn at
   0.07 V: MC1 and MC2 were off, no current flowed, and MSN held the start-up off (13 nA of reference).
   A small bleeder from vbn to vss removed that state but then throttled the kick: the kick current
   lifted vbn until MSN half released it, and a 10 us ramp at slow_cold left 19 nA after 300 us. M1B
   (80/8 um) from vbn into vcn passes the kick current on to the cascodes' gate, and the reference then
   started after 100 us, slowed by the 70 pF or so of the large PMOS units on vbp. The operating point of some
   decks still stopped in that half-released state. Fix: M1B, and an inverter (MIP, MIN) on kick_gate
   that drives vcn up through MKV as long as kick_gate is above about 0.4 V. The reference now starts
   within 20 us at slow_cold, and M1B and MKV are off once it runs.

Reference flicker through the new level
   vtop now carries the reference current in 0.3 V of resistance and two Vgs, where RB carried 0.2 V,
   and the cascoded M2 let more of M3's noise through. The bias block's share of the pad noise rose
   from 3.1% to 6.2% at tt. Fix: every PMOS mirror unit went from 20/8 um to 40/16 um. The share is
   3.6% at tt.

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

Supply steps through the follower's drain
   The follower's drain was VDD, and its gm ro is only about 40, so the pad followed VDD at 21 mV/V from
   DC to 1 MHz. Fix: the cascode MN4 holds the drain one Vgs below a gate that sees VDD through a 130 us
   filter. At 100 kHz the buffer's share fell to 0.7 mV/V.

Supply steps through the PMOS driver and its Miller capacitor
   The op-amp's driver was a PMOS on a PMOS mirror, with CC from its gate to the output. At a supply
   step CC held the gate, so the driver's Vsg took the step, and a 10 mV step gave a spike of 1.2 mV
   at the pad. Cutting the op-amp's currents to the power plan made it worse, because the loop gain
   fell. Fix: the first stage hands its current to n1 near vss and the driver is an NMOS with a PMOS
   load, so the Miller capacitor and the driver's gate are both referred to vss.

First symmetric stage at 34 degrees
   The first cut of that stage had 50/4 um PMOS mirrors, whose gate capacitance put a pole near 7 MHz,
   next to the loop's unity gain. Fix: 16/2 um devices; the folded stage that replaced it has no PMOS
   mirror in the signal path.

Input pair coupled VDD into vrefs
   With the input drains on PMOS diodes, they followed VDD, and Cgd of the 192 um input devices put a
   share of every supply step on vrefs (6.5 mV/V behind its 12 pF) and on the summing node. Fix: a
   folded-cascode first stage whose input drains sit one Vsg above nbf, a level referred to vss. The
   op-amp's share of a 10 mV step fell from 0.11 mV to 0.02 mV at slow_cold.

Operating point lost at slow_cold
   At some points of slow_cold gmin and source stepping both failed, and ngspice's transient operating
   point stopped with vrefs and sh_out still near 0 V. The benches then read a channel that had not
   settled (the linearity bench's pulse was still moving), and the model bench's CSA ramp once stopped
   with "timestep too small". Long chains of short rhigh legs that carry only gate leakage made it more
   likely. With the buffer's cascode gate filter as 32 legs, 3 of 26 operating points over RC from 28.8
   to 30.0 um failed, and as 4 long legs of the same 12.8 MOhm none did. The vrefs filter was changed
   the same way after a mismatch draw at slow_cold failed with it. Fix: both filters are 4 legs of
   3.2 MOhm. The bias, the CSA and fbnet alone still lose the operating point at 1 or 2 of 20 points
   of slow_cold, with the first cut's bias as with this one, so part of the hazard stays with the CSA.
   In the last run of the model bench at slow_cold, its DC sweep of the shaper input stopped at 1.8 V
   with "timestep too small" at the CSA's node hz.

Layout
------

Small Metal2 under a via stack
   The kit's via generator leaves Metal2 under 0.144 um2 (M2.d) where a resistor end is not joined.
   Fix: a 0.36 x 0.6 um Metal2 pad is painted under each such stack.

LVS refused the schematic's wire loads
   The estimated wire loads (cap_cpara) are ideal elements that the layout cannot hold. Fix: the drawn
   cells lost their wire loads, and the extraction gives the real ones.

No resistor in the extracted netlist
   Magic writes rhigh and rppd with no EXTBlock and rhigh with no nSD, so LVS found no device, while
   DRC passed. The two resistors differ in Magic's GDS only by their cell names. Fix:
   ``layout/reslayers.py`` adds the layers in every generator cell by its name.

Magic exits 0 after a Tcl error
   A failed script could leave the last run's GDS in place. Fix: the Makefile removes the outputs
   first and fails on an error in Magic's log.

A strap that stopped short of its via
   LVS reported a device in the CSA reaching the rest of its net only through the substrate: the
   vss Metal3 strap of M5 ended 1 um short of its Via3. Fix: the strap was extended.

EXTBlock spacing between separate resistors
   rppd legs placed 1.0 um apart in separate generator cells left their added EXTBlock shapes closer
   than 0.31 um (EXTB.b), since the layer step only joins shapes within one cell. Fix: the legs are
   1.3 um apart.

N-tap at the edge of its well
   A tap strip that ran to the edge of the PMOS well broke the NWell overlap of the tap (NW.e,
   0.24 um). Fix: the tap was shortened.

A MIM larger than one device may be
   CF at 141.4 um square is 20,000 um2, and the kit allows at most 5,625 um2 a MIM (MIM.g). Fix: four
   70.7 um squares in parallel, which LVS compares by summed area with the single schematic device.

Dummies that LVS kept
   A dummy with its source and drain on a signal net and its gate on a rail is a device LVS keeps
   and does not find in the schematic. Fix: a dummy at a row end on a rail shares that rail's
   diffusion with gate, source and drain on it; at a row end on a signal net it sits on its own
   diffusion 0.7 um away, tied to the rail.

The guard well's capacitance is not extracted
   Magic's extraction rules for this kit give NWell no capacitance to the substrate, so the 0.35 pF
   between the guard well (on the CSA output) and ground vanished with the wire load that had stood
   for it, and the loop read 3 degrees optimistic. Fix: ``spice/frontend.spice`` and the loop benches
   add the kit's well diode at the drawn well's size.

TopMetal1 islands in 4 um channels
   The top-plate islands of CP, CV and CC stood in the 4 um channels between capacitors, where
   TopMetal1 keeps only 1.38 um from the plates beside it, below TM1.b (1.64 um). Fix: the column of
   CP, CV and CC moved out by 1 um, so the channels are 5.4 um wide on TopMetal1.

Measurement
-----------

Device probes failed on the drawn CSA
   Extraction renumbers devices and gives one a finger, so ``@n.xfe.xcsa.xm1...`` in the noise bench
   could not run on the drawn core. Fix: the csa_op bench finds each device by the nets on its
   terminals in the netlist under test and probes every finger.

A latched loop gave no phase margin, so its fault was not caught
   The fault ``mirror_diode_on_output`` makes the charge loop positive. It was aimed at loop_pm, and the
   loop bench's post stopped with "the loop is not negative feedback" at every corner. signoff counts a
   run that gives no value as an error, not as a failed row, so the fault was reported as not caught.
   Fix: the fault is aimed at startup_loop, which reads the latch itself (``in`` at 4.2 to 15.3 mV after
   the supply ramps in the CI run's fault runs, against at least 0.1 V).

Noise shares overstated the buffer fourfold
   ngspice's integrated noise per device (its second noise plot) disagreed with the same device's
   spectrum by up to a factor of four, while the total agreed with the integrated spectrum. Fix: the
   noise bench writes every device's spectrum to a rawfile and integrates each one the way the ENC is
   integrated; it refuses a run whose device powers do not add up to the total within 1%.

Power bench read a pad that had not settled
   The power bench averaged its current from 500 to 600 us after the supply ramp, while the pad was
   still drifting by 22.9 mV over that window at tt and needed 1.8 ms at slow_cold to come within
   1 mV. The current moved by 1% at most, but the window was not at rest. Fix: the run lasts 3 ms, and
   the bench refuses a quiet window in which the pad drifts by more than 0.2 mV.

Model
-----

Model missed the shaper by up to 7% with real poles
   One zero over three real poles could not follow the shaper's transfer, because the two shaping
   poles are nearly equal and the fitted pair is slightly complex (q just above 0.5). Fix: the shaper
   is K (1 + s tz) over two pole pairs, each with its time constant and q.

Clipped model CSA slewed back over microseconds
   The first model limited the amplifier's drive at the swing limits, so a clipped output wound up and
   returned over tau_a = A0/(2 pi GBW), about 5 us. Fix: the limit acts on the output and holds the
   state, so the model recovers at once, as the transistors do.

Smooth limits bent small signals
   A softplus limit whose knee reached into the signal range bent a 10 fC pulse by 0.2%. Fix: a
   parabola joins the line to each level, so a signal more than one knee from a level is untouched.

Bias did not start in the model's DC sweep
   A ``.dc`` sweep of the CSA input current left the beta multiplier in its zero-current state, so Rf
   at DC and the CSA's limits read wrong. Fix: slow current ramps in a transient from rest, one for
   each direction.
