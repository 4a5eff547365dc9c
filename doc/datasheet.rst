lufen-charge datasheet
======================

lufen-charge is one readout channel for a capacitive sensor in IHP SG13G2 at 1.2 V. A charge-sensitive
amplifier (CSA) integrates the charge of each event on a 200 fF feedback capacitor, a CR-RC shaper with
pole-zero cancellation turns the step into a pulse that peaks about 1 us after the event, and a source
follower drives that pulse onto a pad. With the 2 pF sensor it is built for, it takes 0.5 to 50 fC of
linear input over an equivalent noise charge (ENC) of 212 to 282 electrons, and it draws 0.51 mW at
typical conditions. It has no trim, no logic and no mode pins, so every figure below is untrimmed.

.. code-block:: text

               fbnet: Cf 200 fF || Rf 50 x 400 kOhm rhigh, guarded legs on csa_out
             +--------------------------------------------------+
             |                                                  |
   sensor --+-- in --[ csa ]-- csa_out --[ shaper_net ]--[ shaper_amp ]-- sh_out --[ buffer ]-- out (pad)
   2 pF                ^        Cd || Rpz, Rd, Rs || Cs       ^                        ^
                       |                                      |                        |
                       +-------------- bias: reference, start-up, vrefs, imon ----------+

The sensor collects electrons, so conventional current leaves ``in``, the CSA output steps up by Q/Cf and
the pulse at the pad is negative going. The feedback resistor Rf discharges Cf with a 4 us time constant.
It is a line of 50 rhigh legs, and the 28 legs nearest the CSA output lie in an NWell tied to that
output, which returns the charge that the line borrows from the substrate (the guard). One more leg of
the same kind, Rpz, lies across the shaper's differentiating capacitor Cd (50 units of Cf), so the
pole-zero cancellation tracks over process and temperature. The bias block is a beta multiplier with
start-up, which feeds every block from its own mirror and builds the shaper's reference level vrefs.
vrefs hangs from a baseline level built up from vss, so the pad's rest level does not follow VDD.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V.
   * - vss
     - ground
     - Ground and substrate. Every block taps the substrate, so the channel must have one ground.
   * - in
     - analog input
     - Sensor node. The sensor's other plate goes to vss. It rests at the input device's Vgs and must
       not be loaded by more than the sensor: every figure is for 2 pF with no leakage.
   * - out
     - analog output
     - Pad. Rests at 0.543 to 0.553 V at tt, slow_cold and fast_hot. At a fixed process the level
       rises with temperature, so elsewhere in the operating range it lies outside that band. Falls
       about 5.4 mV per fC. Built for 10 pF of pad, ESD and board.
   * - imon
     - monitor
     - Sinks a copy of the bias reference current (5 to 11 uA) through an NMOS cascode. Tie it to
       vdd, through an ammeter if the current is to be read, as every bench does.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Sensor capacitance (no leakage)
     -
     - 2
     -
     - pF
   * - Pad load
     -
     - 10
     -
     - pF
   * - Input charge (electrons), linear range
     - 0.5
     -
     - 50
     - fC

The figures are given at three corners: tt (typical process, 1.2 V, 27 C), slow_cold (slow process,
1.08 V, -40 C, worst-case resistors and capacitors) and fast_hot (fast process, 1.32 V, 85 C, best-case
resistors and capacitors). "Typ" is tt, and "Min" and "Max" span the three corners.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 22 7 7 7 7 15 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Peak gain
     - 10 fC
     - 4.97
     - 5.35
     - 5.76
     - mV/fC
     - 4.5 to 6.5
     - extracted, CI
   * - Peak gain, mismatch
     - 10 fC, tt, 10 samples
     - 5.34
     -
     - 5.37
     - mV/fC
     - 4.5 to 6.5
     - extracted, CI
   * - Peaking time
     - 10 fC
     - 0.77
     - 0.98
     - 1.21
     - us
     - 0.7 to 1.3, and 0.9 to 1.1 at tt
     - extracted, CI
   * - INL, share of full scale
     - 0.5 to 50 fC
     - 0.008
     - 0.030
     - 0.061
     - %
     - at most 1 (stretch: 0.3, met)
     - extracted, CI
   * - INL, mismatch
     - 5 samples at slow_cold and at fast_hot
     - 0.007
     -
     - 0.061
     - %
     - at most 1
     - extracted, CI
   * - ENC, estimate from .noise
     - 2 pF sensor, nominal 1 us peaking
     - 212
     - 248
     - 282
     - e- rms
     - at most 300 (stretch: 200, missed)
     - extracted, CI
   * - Charge-loop phase margin
     - 2 pF sensor
     - 73.8
     - 75.1
     - 77.0
     - deg
     - at least 60
     - extracted, CI
   * - Shaper op-amp phase margin
     - whole channel, pad loaded
     - 71.7
     - 73.8
     - 76.0
     - deg
     - at least 60
     - extracted, CI
   * - Reference current after a supply ramp
     - 10 us and 1 ms ramps, 1.08 and 1.32 V, -40 and 85 C
     - 4.9
     -
     - 11.1
     - uA
     - 3 to 30
     - extracted, CI
   * - Start-up injection left after settling
     - as above, share of the reference current
     -
     -
     - 0.00015
     - %
     - at most 1
     - extracted, CI
   * - Residue 12 to 60 us after a 50 fC event
     - share of the peak, undershoot included
     - 0.015
     - 0.040
     - 0.040
     - %
     - at most 1
     - extracted, CI
   * - Residue, mismatch
     - tt, 10 samples
     - 0.012
     -
     - 0.087
     - %
     - at most 1
     - extracted, CI
   * - Supply power at rest
     - tt
     -
     - 0.51
     -
     - mW
     - at most 1 at tt
     - extracted, CI
   * - Model against transistors, peak gain
     - 10 fC, tt
     -
     - 0.21
     -
     - %
     - at most 3 at tt
     - model and extracted, CI
   * - CSA step per fC, 50 fC against 10 fC (own row)
     -
     - 0.008
     - 0.008
     - 0.011
     - %
     - at most 0.5
     - extracted, CI
   * - Bias block's share of the pad noise power (own row)
     -
     - 3.3
     - 3.6
     - 4.1
     - %
     - at most 10
     - extracted, CI
   * - Smallest CSA saturation margin (own row)
     - at rest
     - 33.7
     - 52.2
     - 62.4
     - mV
     - at least 20
     - extracted, CI
   * - Smallest CSA saturation margin, mismatch (own row)
     - tt, 10 samples
     - 50.4
     -
     - 60.9
     - mV
     - at least 20
     - extracted, CI
   * - Smallest CSA saturation margin, low supply (own row)
     - at rest, ff, 85 C, bcs passives, 1.08 V
     - 31.7
     -
     -
     - mV
     - at least 20
     - extracted, CI
   * - Charge-loop gain at 10 kHz (own row)
     - 2 pF sensor
     - 72.9
     - 78.5
     - 80.1
     - dB
     - at least 60
     - extracted, CI
   * - CSA input level after a supply ramp (own row)
     - 10 us and 1 ms ramps, 1.08 and 1.32 V, -40 and 85 C
     - 0.22
     -
     - 0.34
     - V
     - 0.1 to 0.6
     - extracted, CI
   * - Pad level at rest (own row)
     -
     - 0.543
     - 0.544
     - 0.553
     - V
     - 0.45 to 0.70
     - extracted, CI
   * - 10 mV supply step, as charge (own row)
     - 10 ns edges, against the 10 fC pad gain
     - 93
     - 145
     - 183
     - e-
     - at most 300
     - extracted, CI
   * - Supply current at rest (own row)
     - tt, imon included
     -
     - 425
     -
     - uA
     - at most 440 at tt
     - extracted, CI
   * - Model residue after a 50 fC event (own row)
     - share of the peak
     - 0.009
     - 0.016
     - 0.060
     - %
     - at most 1
     - model, CI
   * - Drawn core's charge-loop phase margin (own row)
     - 2 pF sensor, bias and shaper attached
     - 73.8
     - 75.1
     - 77.0
     - deg
     - at least 60
     - extracted, CI (core)
   * - Largest distance from N+ to a substrate tie, LU.b (own row)
     - drawn core
     -
     - 12.53
     -
     - um
     - at most 20
     - layout, make rules
   * - Wide-line spacing violations (own row)
     - drawn core, Metal1 to Metal5 and TopMetal2
     -
     - 0
     -
     -
     - 0
     - layout, make rules

Every figure comes from one of three sources. "Extracted" means the whole channel in ngspice with the
charge amplifier and its feedback network from their extracted layouts (capacitance only) and the other
four cells (bias, shaper_net, shaper_amp and buffer) from their schematics, with estimated wire loads.
signoff's own table marks these rows "met on the schematic", because those four cells are not drawn yet.
"Model" means the Verilog-A model of ``model/`` with the parameters that its bench fitted at that
corner. "Module" means the Python noise-budget module ``lufen/noise_budget.py``. ENC is an estimate:
ngspice's ``.noise`` at the pad, integrated from 1 Hz to 100 MHz and divided by the pad gain of a 10 fC
event in the same deck.

The runs named in the Source column are these:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - What was run
   * - CI
     - ``signoff run signoff/lufen_charge.toml`` of 2026-12-25, started by ``.ci/run`` on a clean clone
       (signoff 1.6c), at tt, slow_cold and fast_hot with its mismatch samples.
   * - CI (core)
     - ``signoff run signoff/core.toml`` in the same CI run: the drawn core alone, with DRC, LVS
       and the core's own loop bench.
   * - make rules
     - ``layout/kit_rules.py --check`` on the drawn GDS, in the same CI run.
   * - sim
     - ``signoff sim signoff/lufen_charge.toml power --corner C --samples 0`` of 2026-12-26 on the same
       sources, for the power bench at slow_cold and fast_hot, where CI does not run it.

The stretch rows gate nothing: INL at most 0.3% is met, and ENC at most 200 e- is missed at every
corner (212 to 282 e-), because Rf alone gives 181 to 244 e- (see Noise). Every other row is met
wherever it runs, the supply-step row included (93 to 183 e- at the three corners).

Further characteristics
-----------------------

The figures below need no row of the specification, but a designer who places the channel needs
them. Each comes from the extracted core in the CI run, and the supply power is VDD times the
supply current.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10 14

   * - Quantity
     - slow_cold
     - tt
     - fast_hot
     - Unit
     - Run
   * - Supply current at rest
     - 283
     - 425
     - 653
     - uA
     - pulse, CI
   * - Supply power at rest
     - 0.31
     - 0.51
     - 0.86
     - mW
     - pulse, CI
   * - Time from the start of a 10 us supply ramp until the pad stays within 1 mV of its baseline
     - 1.79
     - 1.13
     - 0.67
     - ms
     - power, CI (tt), sim
   * - Pad baseline at rest
     - 0.543
     - 0.544
     - 0.553
     - V
     - pulse, CI
   * - Pad baseline change per volt of VDD (DC)
     - +75
     - +47
     - +40
     - mV/V
     - supply, CI
   * - Largest pad over VDD, 100 kHz to 1 MHz
     - -37.5
     - -32.6
     - -32.8
     - dB
     - supply, CI
   * - Pad step for a 10 mV VDD step with 10 ns edges
     - 0.074
     - 0.124
     - 0.169
     - mV
     - supply, CI
   * - Charge-loop unity-gain frequency, sensor attached
     - 16.3
     - 17.4
     - 18.9
     - MHz
     - loop, CI
   * - Charge-loop phase margin, no sensor
     - 57.0
     - 60.0
     - 64.4
     - deg
     - loop, CI
   * - CSA step overshoot, no sensor, 10 fC in 10 ns with 1 ns edges
     - 10.7
     - 6.0
     - 2.2
     - %
     - loop, CI
   * - CSA step overshoot, 2 pF sensor, same event
     - 0.025
     - 0.012
     - 0.018
     - %
     - loop, CI
   * - Follower gain (pad over shaper output)
     - 0.861
     - 0.859
     - 0.859
     - 
     - pulse, CI
   * - Pad at the peak of a 50 fC pulse
     - 0.295
     - 0.277
     - 0.266
     - V
     - linearity, CI
   * - Bias reference current (imon), 1.08 to 1.32 V and -40 to 85 C at each process corner
     - 4.9
     - 
     - 11.1
     - uA
     - startup, CI

The drawn core takes 35,894 um2: ``csa`` is 187.1 x 156.0 um (29,188 um2) and ``fbnet`` 52.7 x 127.2 um
(6,706 um2). The bias, shaper and buffer are simulated from their schematics with estimated wire
loads.

The baseline no longer follows VDD. The bias cell builds the shaper's baseline level up from vss, as a
replica of the follower's Vgs plus the reference current in rhigh and rppd, so the pad rests at 0.543
to 0.553 V at the three corners. That band is narrow because the corners pair slow process with cold
and fast process with hot. At a fixed process the level still rises with temperature. The settled
baseline moves by only 40 to 75 mV per volt of VDD. A slow 10 mV drift of the supply therefore moves
the baseline by 0.4 to 0.75 mV. A fast step is the supply row's case. At the three corners it reads as
at most 183 e- (0.17 mV at the pad), and at ff, 85 C and 1.08 V with bcs passives it misses the row's
300 e-. After power-up the pad rests within 1 mV of its baseline 0.67 to 1.79 ms after the start of
the ramp (1.13 ms at tt), because the CSA's bias lines and the vrefs line are filtered against noise,
and the buffer's cascode gate against supply steps, with time constants of up to about 150 us at tt.
CI runs the power bench at tt only; the figures at slow_cold and fast_hot come from the sim run.

Without the sensor the charge loop's feedback factor is three times higher, so its margin falls to
57 to 64 degrees and a fast event makes the CSA output overshoot. The shaped pulse is not affected.
The bench's event of 10 ns with 1 ns edges gives the overshoot in the table. A sharper event rings
more, so the channel should not be run with its input open.

Curves
------

.. figure:: pulse.png

   Pad pulse for a 10 fC event at the three corners, and the tail after a 50 fC event as a share
   of its peak (extracted core, CI run). ``doc/plots.py`` draws it.

.. figure:: noise.png

   Noise density at the pad (``.noise``, extracted core, CI run). ``doc/plots.py`` draws it.

.. figure:: enc_peaking.png

   ENC against the peaking time of an ideal CR-RC shaper, from the noise-budget module with the
   input device's operating point at each corner, and the noise bench's ENC of the channel at its
   nominal 1 us peaking (extracted core, CI run). ``doc/enc_peaking.py`` draws it.

.. figure:: linearity.png

   Peak amplitude from 0.5 to 50 fC against the best-fit line, as a share of full scale
   (extracted core, CI run). ``doc/plots.py`` draws it.

.. figure:: supply_rejection.png

   The pad's response to VDD from 1 kHz to 10 MHz, as charge per mV of supply against the 10 fC pad
   gain (supply bench, extracted core, CI run). ``doc/supply_rejection.py`` draws it.

The supply rejection is poorest at the low end, where 1 mV of ripple at 1 kHz reads as 39 to 52 e-.
From 100 kHz to 1 MHz, where the shaper passes most, it reads as at most 17 to 27 e- per mV.

.. figure:: pileup.png

   Pile-up from the model: the second of two 10 fC events against their spacing, and the baseline
   shift of a random train. ``doc/pileup.py`` draws it from ``make pileup``.

.. figure:: layout.png

   The drawn core, ``csa`` and ``fbnet``, whole and below Metal5. ``layout/picture.py`` draws it
   from the GDS.

Model
-----

``model/lufen_charge.va`` is a Verilog-A model of the whole channel, from ``in`` to the pad, that
builds under OpenVAF (``make model``) and runs in ngspice with the same sensor, event and pad. It
carries the CSA's charge gain 1/Cf with its loop's finite bandwidth, the feedback line as 25 RC
sections with the guarded share kept (22 legs over ground, 28 in the guard), the shaper's poles
and pole-zero residue, the buffer's filter and follower, the pad baseline, smooth clipping of the
CSA and pad swings, and input-referred series (white and flicker) and parallel noise. The ``model``
bench fits every parameter at its corner from block benches on the netlist under test, runs the
model and the transistors, and prints both. ``doc/model.rst`` gives its equations, its parameters
at the three corners and the sweeps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt model
     - tt extracted
     - slow_cold model
     - slow_cold extracted
     - fast_hot model
     - fast_hot extracted
   * - Peak gain, 10 fC (mV/fC)
     - 5.365
     - 5.354
     - 4.989
     - 4.970
     - 5.768
     - 5.763
   * - Gain error (%)
     - 0.21
     -
     - 0.37
     -
     - 0.10
     -
   * - Peaking time (us)
     - 0.980
     - 0.984
     - 1.206
     - 1.210
     - 0.770
     - 0.772
   * - Residue after 50 fC (%)
     - 0.016
     - 0.040
     - 0.060
     - 0.024
     - 0.009
     - 0.015
   * - ENC (e-)
     - 245
     - 248
     - 208
     - 212
     - 280
     - 282
   * - CSA flat top (mV/fC)
     - 4.966
     - 4.966
     - 4.522
     - 4.522
     - 5.506
     - 5.506

Pile-up, from ``make pileup`` on the model that the CI run fitted at tt: the second of two 10 fC
events is read within 1% from 5 us after the first. The channel is DC-coupled through Rf, so a random
train shifts the baseline by the mean current through Rf and the shaper's DC gain: 1.2 mV at 10 k
events/s, 12 mV at 100 k/s and 23 mV at 200 k/s of 10 fC events, where 95%, 55% and 29% of the events
are read within 1%. Fine linearity, from ``make linearity-fine`` on the same model: INL from 0.5 to
50 fC in 0.5 fC steps is 0.00008% (the model is linear up to its limits, so this shows the sweep, not
the transistors), and the gain first falls 1% below the line at 95 fC, where the pad nears its lower
limit. The pad now rests at 0.544 V at tt, so a pulse reaches that limit sooner than it did from the
first cut's baseline of 0.70 V. The CSA itself would clip near 185 fC.

Noise
-----

At the nominal 1 us peaking the feedback resistor sets most of the noise. The noise bench splits
the pad's noise power by block (CI run, extracted core):

.. list-table::
   :header-rows: 1

   * - Block
     - slow_cold
     - tt
     - fast_hot
   * - fbnet (Rf line and Cf)
     - 73.3%
     - 74.5%
     - 74.7%
   * - csa
     - 9.2%
     - 10.0%
     - 11.6%
   * - shaper_net (Rpz, Rd, Rs)
     - 7.3%
     - 6.6%
     - 6.0%
   * - bias, vrefs line included
     - 4.1%
     - 3.6%
     - 3.3%
   * - shaper_amp
     - 3.6%
     - 3.2%
     - 2.7%
   * - buffer
     - 2.5%
     - 2.1%
     - 1.7%
   * - ENC
     - 212 e-
     - 248 e-
     - 282 e-

The 20 MOhm line's distributed capacitance lifts its noise current above 4kT/R in the shaper band,
so fbnet alone gives 181, 214 and 244 e- at the three corners, where a lumped 20 MOhm would give
126, 173 and 233 e- (its value follows rhigh over the corners).

The curve of ENC against peaking time comes from the noise-budget module (``lufen/noise_budget.py``)
with the operating point of the input device at each corner (gm, capacitances, gate current and an
equivalent KF from a ``.noise`` run of one device of its size at the channel's gm), the 2 pF sensor,
Cf and Rf. It is an ideal CR-RC shaper with the input device and Rf alone. At 1 us it gives 136, 183
and 245 e-, against the bench's 212, 248 and 282 e-. The difference of 37 to 76 e- (in quadrature 140
to 168 e-) is what the module leaves out: the rise of the line's noise above 4kT/R, Rpz, Rd and Rs, the
folding source, the cascodes and the mirror, the op-amp, the buffer and the bias lines, and the real
shaper, whose peaking time runs from 0.77 to 1.21 us. The module's optimum peaking time for the input
device and Rf is 0.17 to 0.27 us, so at 1 us the channel is limited by parallel noise.
``doc/enc_peaking.txt`` holds the module's terms at each corner.

What changed from the resistive-load original
---------------------------------------------

The design started from the FET amplifier of "Lecture 6: Noise in field-effect transistors", a
common-source input device with a resistive load. Its section "Modified model for somewhat higher
frequencies" shows why that load is a poor fit here: the drain swings by gm RL times the gate, so the
gate sees Cgd (1 + gm RL) and, with a capacitive load, an input conductance that rises with the square
of frequency and adds parallel noise. The lecture's example (gm 500 uS, RL 200 kOhm, Cgd 1 pF) has
101 pF at the gate.

Our input device keeps the En-In model's sizing but not its load:

* The input device M1 is an sg13_lv_nmos of 250/1 um at about 190 uA at tt, gm/Id near 19 (gm 3.3 to
  4.2 mS over the corners). Its white series noise, sqrt(8kT/3gm), is 1.6 to 1.8 nV/rtHz. The
  large gate area holds its flicker noise down. The module finds its flicker corner at 257 to 320
  kHz, and the device's own terms give 49 to 60 e- at 1 us, against 126 to 233 e- from Rf alone.
* A cascode MC1 holds M1's drain, so the drain moves by only gm_in/gm_casc (about 0.92) times the
  gate. The Miller term Cgd (1 + gm_in/gm_casc) is 234 to 237 fF on the extracted core (csa_op
  bench, Cgd 121 to 125 fF), about 6.5% of the 3.5 to 3.8 pF at the input. A resistive load with a
  gain of 500 would put 62 pF on the gate, and one that fits under 1.08 V at 190 uA (about 2.5 kOhm,
  gain 10) would still add 1.3 pF, 65% of the sensor, while its gain of 10 could not hold the virtual
  ground.
* The CSA is the specification's folded cascode with a second stage. M1 and MC1 fold into one
  degenerated PMOS source MP1, which carries M1's current plus a fold current of about 20 uA. Only
  the fold current passes the PMOS cascode MP3 into a degenerated NMOS mirror, whose cascoded output
  meets a cascoded PMOS source of the same current at the high-impedance node hz. The first stage
  does not invert, so the charge loop stays negative from power-up on (row startup_loop). A
  common-source stage with Miller compensation drives the output. The output rests at M1's Vgs,
  where a one-stage design's cascoded sink had no room and a single long sink gave only 70 to 82%
  of Q/Cf.
* The channel draws 425 uA at tt (0.51 mW), where the specification names about 400 uA, and the
  project's row holds it to 440 uA. The CSA takes 289 uA of it, because M1's current is drawn only
  once and just the fold current reaches the output branch. The shaper op-amp takes 61 uA, the buffer
  41 uA and the bias with imon 34 uA (power bench, CI, tt). At fast_hot the current rises to 653 uA
  (0.86 mW), because the reference current is proportional to absolute temperature and its rppd
  resistor is at its low corner.
* The 20 MOhm feedback resistor sets an ENC floor of 173 e- at 1 us when lumped, and the line's
  distributed capacitance lifts its share to 181 to 244 e-. The 200 e- stretch row is therefore out of
  reach at tt and fast_hot while Rf is 20 MOhm. A larger Rf would lower the floor as 1/sqrt(Rf), but
  lengthen the 4 us decay that pile-up and the pole-zero cancellation depend on.

Open items
----------

``signoff/pending`` lists what is not met, and CI prints it:

* The rows for LU.b and the wide-line spacing on the drawn core are ``tool:`` rows. signoff takes no
  figure from a command that reads the GDS rather than the extracted netlist, so ``make rules``
  measures them in CI and fails above the limits.
* The planted fault guard_on_substrate no longer changes what runs, since fbnet is simulated from
  its layout. It stays as a listed miss, and the layout fault guard_tap_on_vss takes its place.

The 200 e- ENC stretch row is missed and gates nothing. The bias, shaper_net, shaper_amp and buffer
cells are not drawn yet, so every row simulates them from their schematics with estimated wire
loads, and only ``csa`` and ``fbnet`` are extracted.
