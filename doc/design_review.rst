Design review
=============

The plan was reviewed before design work by working concrete cases through it: headroom, range,
stability and start-up at the worst corner with real loads, and the budgets recomputed. The table keeps
each finding with its failing case, its severity, what was done and the bench, row or test that covers
it. R1 to R11 come from the review of the plan, S1 and S2 from a second reading of the plan and the
specification, A1 to A4 from the review of the charge amplifier's change to two stages (S1), F1 to F9
from the review of the first cut, and D1 to D10 from the review of the drawn core, the model and the
datasheet.

Rows R1 to A4 were first closed on the schematic netlists, and the F rows on the run ``signoff run
signoff/lufen_charge.toml`` of 2026-12-25 with ``csa`` and ``fbnet`` drawn. The D rows, and every
result below that names the CI run, come from the run ``signoff run signoff/lufen_charge.toml`` and
``signoff run signoff/core.toml`` of 2026-12-25 (signoff 1.6c, from ``.ci/run`` on a clean clone) at
tt, slow_cold and fast_hot with its mismatch samples, after the CSA became the folded cascode of D1.
``csa`` and ``fbnet`` are simulated from their extracted layouts and the other four cells from their
schematics. The crossing runs below used the same benches once, outside CI, on a copy of the
configuration with two more corners (ff, 85 C, 1.08 V and ss, -40 C, 1.32 V, typical passives), with
``signoff sim ... --samples 0`` on 2026-12-26. The csa_op bench was also run at every crossing of the
process, supply and temperature ends with typical, bcs and wcs passives (``doc/cells.rst``).

Crossings on the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 85 C, 1.08 V, typical passives
     - ss, -40 C, 1.32 V, typical passives
   * - Peak gain, 10 fC (mV/fC)
     - 5.22
     - 5.49
   * - Peaking time (us)
     - 0.972
     - 0.994
   * - Residue from 12 us after 50 fC (%)
     - 0.032
     - 0.044
   * - Charge-loop phase margin with the sensor (deg)
     - 77.7
     - 73.1
   * - Bare-input loop phase margin (deg)
     - 65.5
     - 55.8
   * - Charge-loop gain at 10 kHz (dB)
     - 79.9
     - 76.2
   * - Smallest CSA saturation margin (mV)
     - 27.2 (M5)
     - 65.5 (MN2)
   * - Supply step of 10 mV, as charge (e-)
     - 233
     - 89
   * - Channel supply current at rest (uA)
     - 557
     - 331

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 32 27

   * - Label
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result
   * - R1
     - Passive poles of 1 us peak at 1.29 to 1.32 us at slow_cold, against the 1.3 us limit.
     - serious
     - Passive poles from unit counts in ``shaper_net``. They sit at 0.79 us, not the planned 0.91 us,
       because the buffer's noise filter (A4) adds about 0.12 us.
     - pulse bench: 0.98 us at tt, 1.21 us at slow_cold, 0.77 us at fast_hot; 0.775 to 1.199 us at the
       crossings. Met.
   * - R2
     - The guarded line raises the peak by 7.6% and the follower gain is 0.88 to 0.95, so fast_hot
       would exceed 6.5 mV/fC.
     - serious
     - Rs set last, at 16 units (314 kOhm), for 5.4 mV/fC at tt. The follower gain is printed on its
       own.
     - pulse bench: 5.02 to 5.76 mV/fC over the corners, 5.38 to 5.42 over ten mismatch samples, 4.86
       to 6.04 at the crossings; follower gain 0.87. Met.
   * - R3
     - The op-amp's margin measured in the shaper network alone misses the follower's gate.
     - serious
     - ``shaper_loop`` runs on the whole channel with buffer, pad and bias, probed at the op-amp output.
     - shaper_pm 73.9 to 76.4 degrees; 71.5 degrees or more at the crossings. Met.
   * - R4
     - k = Rs/(Rd + Rpz) mixes rppd and rhigh, so a plain Vgs reference would put sh_out on its rail at
       fast_hot or the pad below the sink at slow_cold.
     - serious
     - ``vrefs`` comes from a replica of the shaper's DC path (input-device replica, one rhigh leg, rppd
       units for Rd and Rs) ending at a node 0.2 V below VDD, so the baseline equals that node.
     - sh_out rests 0.21 to 0.23 V below VDD at every corner (0.18 to 0.27 V at the crossings); the pad
       stays at 0.29 V or more at 50 fC (0.26 V at the crossings); inl_mismatch 0.038% at most. Met.
   * - R5
     - The noise bench could read its operating point on a rail and report a low ENC.
     - serious
     - R4's baseline; the noise bench takes its gain from a transient at the same operating point.
     - noise bench: ENC 218 to 287 e-, 214 to 290 e- at the crossings. Met.
   * - R6
     - A start-up circuit that keeps injecting would pass a reference-current window.
     - serious
     - The start-up injection runs through a sense resistor (``kick_p``, ``kick_n``), and the startup bench
       prints it as a share of the reference (startup_release).
     - startup: 4.9 to 10.5 uA; release 2e-4% at most. The planted fault ``startup_held_on`` fails
       startup_release (24% at tt in a development run). Met and caught.
   * - R7
     - The noise budget missed input-device flicker, the unshaped op-amp noise and the follower.
     - serious
     - Input device 250 x 1 um. The noise bench prints each cell's share, integrated from the device
       spectra. The op-amp noise above the shaper band is cut by a 1.5 MHz filter in the buffer (A4).
     - shares at fast_hot: fbnet 70.7%, csa 16.4%, shaper_net 5.8%, bias 4.6%, buffer 1.6%,
       shaper_amp 0.9%.
   * - R8
     - At 50 uA the input drain's Miller term reaches 0.35 to 0.9 pF.
     - minor
     - The two-stage CSA holds the input drain with a cascode (gm_casc 4.3 mS at tt).
     - noise bench: Cgd (1 + gm_in/gm_casc) = 203 fF at tt. Met.
   * - R9
     - A lumped CR-RC model misses the guarded line's 7% on the peak.
     - serious
     - The model carries Rf as 25 RC sections of two legs each (11 over ground, 14 with their
       capacitance on the CSA output), with the leg's R and C from a bench of one leg at the corner
       and the leg counts read from the fbnet netlist, not fitted to the channel's peak.
     - model bench (model_gain): 0.05% at tt, 0.27% at slow_cold and 0.28% at fast_hot against the
       extracted core (CI run). Met.
   * - R10
     - A 1 ms ramp at a 1 ns step cap costs hours of CPU.
     - minor
     - Every transient caps its step: at a fixed share of its length for the ramps (10,000 steps each),
       and at 2 to 10 ns for the event benches, which changed no figure by more than 1% of its margin.
     - The whole of ``.ci/run`` on the extracted core, with the model bench and six planted faults,
       took 1565 s on a clean clone with 8 cores (CI run of 2026-12-25).
   * - R11
     - 21 grounded legs leave 0.34 to 0.45% at 12 us; tying the guard to the substrate leaves 6 to 12%.
     - minor
     - 22 grounded legs and 28 guarded. The recovery bench keeps the split; a planted fault ties the
       guard to the substrate.
     - recovery 0.016 to 0.033%, 0.067% at most over ten mismatch samples. The planted fault
       ``guard_on_substrate`` failed recovery on the schematic. Now that ``fbnet`` is drawn the
       schematic fault changes nothing that runs and is a listed miss; the drawn fault
       ``guard_tap_on_vss`` (the guard well tapped to vss in the layout script) passes DRC and LVS and
       fails recovery on the extracted core. Extracted core: 0.018 to 0.042%, 0.056% at most over ten
       mismatch samples. Met and caught.
   * - S1
     - The CSA output rests at the input device's Vgs, 0.18 V at fast_hot, so a cascoded sink there sits
       in triode and the charge gain depends on event size.
     - serious
     - A single long sink (the first fix tried) has only gm ro of about 40 in this kit, which left the
       output step at 70 to 82% of Q/Cf. The CSA is now two stages: the input device, its cascode and a
       PMOS mirror drive a cascoded high-impedance node at a comfortable level, and only an NMOS
       common-source stage sits at the output.
     - csa_gain_spread, a row of the project's own: the CSA's step per fC at 50 fC differs from that at
       10 fC by 0.034% at most (the first cut's single sink gave 4%); INL 0.035% at most over the
       corners and 0.038% at the crossings. Fixed.
   * - S2
     - The vrefs divider's own noise (about 60 nV/rtHz at 85 C) reaches sh_out with a gain of 2 to 3 and
       was not in the budget, taking fast_hot over 300 e-.
     - serious
     - A filter of 32 rhigh legs (12.8 MOhm) and 12 pF of MIM on ``vrefs``. Its kT/C and the reference's
       flicker still reach the baseline below 1 kHz, so the bias core devices were made four times
       larger in area.
     - bias_noise_share, a row of the project's own: the bias block's share of the pad noise power is
       4.6 to 7.8% against 10%. Fixed.
   * - A1
     - Without the sensor the two-stage CSA's loop has less margin.
     - minor
     - None needed: no row covers the bare input, and the loop stays stable.
     - loop bench: bare-input margin 49.8 to 58.3 degrees, 47.6 degrees at the ss crossing with bcs
       passives.
   * - A2
     - The stage-2 device at the output has little headroom at fast_hot, where the output rests near
       0.23 V.
     - minor
     - Stage 2 runs in moderate inversion at minimum length; its gain loss is covered by stage 1.
     - CSA development runs: 37 mV of margin at fast_hot; loop gain and INL as above.
   * - A3
     - The filtered gate lines of the CSA need time to settle after power-up.
     - minor
     - RC chosen for a settling time under 500 us.
     - CSA development runs: output within 1 mV after 138 to 336 us. The power bench now runs 3 ms
       from the supply ramp and averages over its last 100 us, where the pad drifts by less than
       0.01 mV (``baseline_drift_mv``, which fails above 0.2 mV).
   * - A4
     - The op-amp's own noise reaches the pad with a noise gain of 1 up to its closed-loop bandwidth,
       a quarter of the pad noise above 1 MHz.
     - serious
     - A 10 kOhm, 10 pF filter between the op-amp and the follower, and a filtered bias line in the
       op-amp and the buffer. The extra pole costs about 0.12 us of peaking, taken back in R1.
     - noise bench: shaper_amp and buffer together 2.5% of the pad noise at fast_hot.
   * - F1
     - CSA saturation room at rest: MP2 kept 3 mV of Vsd - Vdsat at slow_cold and 21 mV at tt, MN4 11 mV
       at ff 85 C 1.08 V and M5 34 mV at fast_hot; one mismatch draw put MP2 in triode.
     - serious
     - RS8 from 23 to 29.6 kOhm lowers vpc by 50 mV for MP2, and RC from 17 to 19 kOhm lifts the
       cascode line by 20 mV, which shares the room under hz between MN3 and MN4. The csa_op bench
       prints the smallest Vds - Vdsat of the nine signal-path devices, read from the devices of the
       netlist under test, and the loop bench prints the charge-loop gain at 10 kHz, which falls when a
       device leaves saturation.
     - csa_margin and csa_margin_mismatch, rows of the project's own (at least 20 mV): 51.5 mV at tt, 44.2 mV at slow_cold (MP2), 31.6 mV at fast_hot (MN3) and 43.9 mV at least over ten mismatch samples on the extracted core; 31.3 mV (M5) and 56.2 mV at the crossings. Met.
       loop_gain_10k (at least 60 dB): 67.2 dB (fast_hot) to 79.8 dB; 65.4 dB at ff 85 C 1.08 V. Met.
   * - F2
     - A 10 mV supply step with 10 ns edges moved the pad by 1.4 to 2.1 mV (about 2,000 e-), and the
       pad followed VDD at -11 to -15 dB around 300 kHz.
     - serious
     - The supply bench prints the step as electrons against the 10 fC pad gain and the pad/VDD ratio
       over 100 kHz to 1 MHz. In the CSA, RY from VDD to the input drain cancels the current that the
       input cascode's low intrinsic gain lets through, and the vpc current now comes from the
       filtered sink line through a cascode. Three attempts are recorded in
       ``doc/attempts/supply_step.rst``; the shaper op-amp, the buffer and the vrefs replica still
       give about 1,600 e-, which their topologies at 1.08 V cannot bring to 300 e-.
     - supply_step, a row of the project's own (at most 300 e-): 1592 e- at tt, 1616 e- at slow_cold and 1591 e- at fast_hot on the extracted core (1760 e- at tt before); the pad follows VDD at -19.0 to -20.3 dB (-14 dB before). Then pending with its best
       figure; met since attempts 4 to 6 (D5).
   * - F3
     - Device probes by name fail on the drawn CSA, because extraction renumbers its devices.
     - serious
     - The operating-point figures moved from the noise bench to the csa_op bench, which finds each
       device by the nets on its terminals in the netlist under test and probes every finger.
       ``tests/test_csa_op.py`` checks the matching on a schematic and an extracted-style netlist.
     - csa_op bench: Cgd of the input device 123 fF, gm_in 3.6 to 4.3 mS, gm_casc 3.7 to 4.8 mS and the Miller term 237 to 245 fF on the extracted core (the schematic read 106 fF and 207 fF at tt: the extracted fingers are single devices, whose fringe capacitance the kit's model does not divide). Every figure runs.
   * - F4
     - With no sensor the charge loop has 50 to 57 degrees and the CSA step overshoots by 28 to 39%.
     - minor
     - No row. The loop bench prints the bare-input margin; the overshoot goes in the datasheet.
     - loop bench, pm_bare_deg: 50.1 to 56.0 degrees on the extracted core, 49.2 degrees at ss -40 C 1.32 V.
       csa_overshoot_bare_pct: 7.4 to 15.1% for the bench's 10 ns event (0.001 to 0.14% with the
       sensor). The review read 28 to 39% on the first cut. The figure depends on the event's
       edges, and the bench's 10 ns event smooths part of the ringing. The datasheet gives the
       margin and the overshoot with the event named.
   * - F5
     - After a supply ramp the pad takes about 1.5 ms at slow_cold to rest within 3 mV of its
       baseline.
     - minor
     - The power bench prints the time from the start of the ramp until the pad stays within 1 mV of
       its final baseline (``settle_ms``), and the datasheet gives it.
     - power bench, settle_ms: 1.15 ms at tt, 1.79 ms at slow_cold and 0.69 ms at fast_hot on the
       extracted core (``signoff sim`` of the power bench at each corner; CI runs it at tt only,
       where its row is).
   * - F6
     - The channel draws 675 uA at tt, against the specification's about 400 uA.
     - minor
     - Within the 1 mW row. The datasheet states the current and why, in its section on what changed
       from the resistive-load original.
     - power bench: 0.81 mW (674 uA) at tt on the extracted core; 450 and 982 uA at slow_cold and
       fast_hot (``signoff sim``). Since D1 and D3: 425 uA at tt (row supply_current).
   * - F7
     - The op-amp's output PMOS sits at the triode edge at rest at ff 85 C 1.08 V; the pulse swings away
       from it.
     - minor
     - None needed: the pulse moves sh_out down, away from the edge, and INL holds.
     - linearity bench: INL 0.010 to 0.035% on the extracted core. Met.
   * - F8
     - ``csa_step_mv_fc`` reads 5.52 mV/fC at tt, while the flat top after the event reads 4.99 mV/fC.
     - minor
     - The model takes Cf from the flat top 50 to 100 ns after the event, and scales it so that its
       own flat top equals the transistors'. ``csa_step_mv_fc`` is printed as the decay height that
       it is and never feeds the model.
     - model bench: CSA flat top 4.965 mV/fC at tt in the model and on the transistors (4.523 and
       5.501 at slow_cold and fast_hot), Cf 200.5 fF at tt.
   * - F9
     - Four leaf cells were typed out by scripts, with two- and three-line reasons a device.
     - minor
     - The committed schematics are the sources, with one-line reasons; the longer derivations are in
       ``doc/cells.rst``. The scripts and CI's comparison with them are gone.
     - ``make netlist`` in CI builds every netlist from the schematics.

   * - D1
     - The CSA was not the specification's folded cascode: M1's cascode fed a diode PMOS whose 1:1 mirror
       copied M1's 200 uA into the output branch. The channel drew 674 uA at tt, 495 uA of it in the CSA.
     - serious
     - M1 and MC1 fold into one degenerated PMOS source MP1 (21 units of 10/2 um, RS1 0.36 kOhm) that
       carries M1's current plus a fold current of about 20 uA. Only the fold current passes the PMOS
       cascode MP3. MC1 stays, so the Miller term is unchanged. The CSA's bias is one string. MP1's noise
       current is under half of M1's (En-In sizing in ``doc/cells.rst``). The new noise goes to MP1 and
       RS1 (1.7% of the pad noise power at tt on the schematic with RS1 at 0.48 kOhm, about 0.4% more at
       0.36 kOhm) and to the mirror (1.2%), and M1 keeps 5.5%. The CSA's share is 9.2 to 11.6% on the
       extracted core (first cut 13.0 to 16.0%).
     - supply_current, a row of the project's own (at most 440 uA at tt): 425 uA, 0.510 mW (power bench,
       CI run), of which the CSA takes 289 uA. The pulse bench prints the channel's current at every
       corner: 283 uA at slow_cold and 653 uA at fast_hot. ENC 211.9 / 247.7 / 282.2 e- at slow_cold /
       tt / fast_hot against 213 / 250 / 285 e- before. Met.
   * - D2
     - A plain fold inverts, so with the inverting second stage the charge loop turns positive and
       latches at power-up with ``in`` at 0 V, and a positive output step starves the high-impedance
       node.
     - serious
     - The fold current enters a degenerated NMOS mirror (MN1 and MN2, 5/1 um, 1.6 kOhm) with an output
       cascode MN4, whose output meets a cascoded PMOS source of the same current (MP2 and MP4) at hz.
       The first stage no longer inverts, and an event pulls hz down with up to the whole MP1 current.
       The mirror has no input-side cascode, because at fast_hot it would sit in triode; the unequal
       drain voltages cost 6% of the fold current. The mirror's pole is at 265 MHz at tt and 235 MHz at
       fast_hot, and its noise is 21% of M1's, not the 10% aimed at: at 20 uA a mirror with a tenth of
       M1's noise had its pole near 120 MHz, so the pole was kept and the noise accepted (1.2% of the
       pad noise power).
     - startup_loop, a row of the project's own: ``in`` rests at 0.221 to 0.342 V after the 10 us and
       1 ms ramps at both supply and temperature ends (0.1 to 0.6 V). The planted fault
       ``mirror_diode_on_output`` (the mirror's diode drawn on its output side) passes DRC and LVS and
       latches ``in`` at 4.2 to 15.3 mV in the CI run's fault runs, which fails startup_loop. csa_gain_spread 0.008 to 0.011% and INL
       0.008 to 0.061% at 50 fC. loop_pm 73.8 to 77.0 degrees. Met and caught.
   * - D3
     - The budget missed its own row: about 510 uA with the old bias, second stage, op-amp and buffer
       currents.
     - serious
     - One bias string in the CSA (19 uA in two branches), the second stage at 47 uA, the shaper
       op-amp's tail and output at 30 and 28 uA, the buffer near 35 uA and one reference unit into each
       of their bias chains.
     - power bench at tt (CI run): bias with imon 34 uA, csa 289 uA, shaper_amp 61 uA, buffer 41 uA,
       425 uA in all. Met.
   * - D4
     - The shaper's reference node sat 0.2 V below VDD, so the pad rested at 0.54 to 0.86 V and the
       baseline followed VDD at 0.83 V/V.
     - serious
     - vtop is built up from vss in the bias cell: a replica of the follower on one Vgs and a rhigh and
       rppd resistor carrying the reference current, so the baseline equals a level that ignores VDD.
       The reference's K device got a cascode, because the reference itself moved 40% per volt.
     - pad_rest, a row of the project's own (0.45 to 0.70 V): 0.543 to 0.553 V. The settled baseline
       moves 40 to 75 mV per volt of VDD (815 to 854 before), and the pad reaches 0.266 to 0.295 V at
       50 fC. Met.
   * - D5
     - With D4 fixed, a 10 mV supply step with 10 ns edges still gave 1.3 to 1.5 mV at the pad through
       the op-amp's PMOS output stage and Miller capacitor, the buffer and the bias.
     - serious
     - Attempts 4 to 6 in ``doc/attempts/supply_step.rst``: a drain cascode on the follower whose gate is
       a filtered VDD, an NMOS driver with the Miller capacitor referred to vss, and a folded-cascode
       first stage in the op-amp. The pad's rejection against frequency is in the datasheet
       (``doc/supply_rejection.py``).
     - supply_step (at most 300 e-): 93, 145 and 183 e- at slow_cold, tt and fast_hot (1591 to 1616 e-
       before); 233 e- at ff 85 C 1.08 V with typical passives. The CSA's path is now the largest
       part. Met.
   * - D6
     - signoff labels every row "met on the schematic", because bias, shaper_net, shaper_amp and buffer
       are not drawn.
     - serious
     - Not in this step: the circuits were settled first, so that the four cells and the channel cell
       are drawn once, in the next step.
     - Open. signoff's table still reads "met on the schematic" for every row of the channel.
   * - D7
     - CI took 1,360 to 1,565 s on 8 cores, 800 to 880 s of it in the planted faults, each of which reran
       a long row at every corner.
     - serious
     - Each fault is aimed at the shortest bench whose row it breaks (startup_held_on at the power row
       at tt, where it gives 1.31 mW, the new latch fault at startup_loop), every transient stops once its figures are in, steps
       are capped by count (the startup ramps at 4,000 steps), the loops sweep to 1 GHz, and the decks
       save only what the posts read. ``.ci/run`` prints each stage's time.
     - ``.ci/run`` on a clean clone: 618 s on 8 cores, 278 s of it in the faults. Met.
   * - D8
     - The layout picture showed the MIM plates, not the devices under them.
     - minor
     - ``layout/picture.py`` adds a view of each drawn cell below Metal5.
     - ``doc/layout.png``, drawn from the GDS of the CI build. Done.
   * - D9
     - The planted fault guard_on_substrate no longer changes anything that runs.
     - minor
     - Nothing to change. It stays in as a listed miss, with the drawn fault guard_tap_on_vss in its
       place.
     - ``signoff/pending`` lists it; guard_tap_on_vss fails recovery (3.8% at tt). Listed.
   * - D10
     - On a fresh clone with an empty HOME, ``make sim`` failed for want of the drawn cells and ``make
       test`` for want of pytest.
     - serious
     - ``make sim`` builds the netlists, the drawn cells and the venv; ``make test`` builds
       ``build/venv`` from ``requirements.txt`` and runs the tests in it. ``.ci/run`` calls both exactly
       as the README writes them.
     - ``.ci/run`` on a clean clone with an empty HOME: the stages "build (make sim)" (22 s) and "tests
       (make test)" (25 s, 328 tests) pass. Met.
   * - D11
     - The datasheet gave the pad's rest band and the 183 e- supply step as bounds over the operating
       range.
     - minor
     - Both are stated for the three corners, with where they do not hold.
     - Documents only. No run.
