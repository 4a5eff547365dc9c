lufen-charge datasheet
======================

lufen-charge is one readout channel for a capacitive sensor in IHP SG13G2 at 1.2 V. A charge-sensitive
amplifier (CSA) integrates the charge of each event on a 200 fF feedback capacitor, a CR-RC shaper with
pole-zero cancellation turns the step into a pulse that peaks about 1 us after the event, and a source
follower drives that pulse onto a pad. With the 2 pF sensor it is built for, it takes 0.5 to 50 fC of
linear input over an equivalent noise charge (ENC) of 213 to 285 electrons, and it draws 0.81 mW at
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
     - Pad. Rests at 0.54 to 0.86 V and falls about 5.4 mV per fC. Built for 10 pF of pad, ESD and board.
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
     - 5.01
     - 5.38
     - 5.76
     - mV/fC
     - 4.5 to 6.5
     - extracted, CI
   * - Peak gain, mismatch
     - 10 fC, tt, 10 samples
     - 5.37
     -
     - 5.40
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
     - 0.010
     - 0.010
     - 0.035
     - %
     - at most 1 (stretch: 0.3, met)
     - extracted, CI
   * - INL, mismatch
     - 5 samples at slow_cold and at fast_hot
     - 0.021
     -
     - 0.039
     - %
     - at most 1
     - extracted, CI
   * - ENC, estimate from .noise
     - 2 pF sensor, nominal 1 us peaking
     - 213
     - 250
     - 285
     - e- rms
     - at most 300 (stretch: 200, missed)
     - extracted, CI
   * - Charge-loop phase margin
     - 2 pF sensor
     - 70.2
     - 71.4
     - 72.7
     - deg
     - at least 60
     - extracted, CI
   * - Shaper op-amp phase margin
     - whole channel, pad loaded
     - 73.9
     - 75.2
     - 76.4
     - deg
     - at least 60
     - extracted, CI
   * - Reference current after a supply ramp
     - 10 us and 1 ms ramps, 1.08 and 1.32 V, -40 and 85 C
     - 4.9
     -
     - 10.5
     - uA
     - 3 to 30
     - extracted, CI
   * - Start-up injection left after settling
     - as above, share of the reference current
     -
     -
     - 0.0002
     - %
     - at most 1
     - extracted, CI
   * - Residue 12 to 60 us after a 50 fC event
     - share of the peak, undershoot included
     - 0.018
     - 0.042
     - 0.042
     - %
     - at most 1
     - extracted, CI
   * - Residue, mismatch
     - tt, 10 samples
     - 0.015
     -
     - 0.056
     - %
     - at most 1
     - extracted, CI
   * - Supply power at rest
     - tt
     -
     - 0.81
     -
     - mW
     - at most 1 at tt
     - extracted, CI
   * - Model against transistors, peak gain
     - 10 fC, tt
     -
     - 0.05
     -
     - %
     - at most 3 at tt
     - model and extracted, CI
   * - CSA step per fC, 50 fC against 10 fC (own row)
     -
     - 0.010
     - 0.010
     - 0.020
     - %
     - at most 0.5
     - extracted, CI
   * - Bias block's share of the pad noise power (own row)
     -
     - 3.0
     - 3.1
     - 3.7
     - %
     - at most 10
     - extracted, CI
   * - Smallest CSA saturation margin (own row)
     - at rest
     - 31.6
     - 51.5
     - 51.5
     - mV
     - at least 20
     - extracted, CI
   * - Smallest CSA saturation margin, mismatch (own row)
     - tt, 10 samples
     - 43.9
     -
     - 52.8
     - mV
     - at least 20
     - extracted, CI
   * - Charge-loop gain at 10 kHz (own row)
     - 2 pF sensor
     - 67.2
     - 73.3
     - 79.8
     - dB
     - at least 60
     - extracted, CI
   * - 10 mV supply step, as charge (own row)
     - 10 ns edges, against the 10 fC pad gain
     - 1591
     - 1592
     - 1616
     - e-
     - at most 300 (missed)
     - extracted, CI
   * - Model residue after a 50 fC event (own row)
     - share of the peak
     - 0.011
     - 0.022
     - 0.052
     - %
     - at most 1
     - model, CI
   * - Drawn core's charge-loop phase margin (own row)
     - 2 pF sensor, bias and shaper attached
     - 70.2
     - 71.4
     - 72.7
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
four cells from their schematics, with estimated wire loads. "Model" means the Verilog-A model of
``model/`` with the parameters that its bench fitted at that corner. "Module" means the Python
noise-budget module ``lufen/noise_budget.py``. ENC is an estimate: ngspice's ``.noise`` at the pad,
integrated from 1 Hz to 100 MHz and divided by the pad gain of a 10 fC event in the same deck.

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
     - ``signoff sim signoff/lufen_charge.toml BENCH --corner C --samples 0`` of 2026-12-25 on the
       same sources, for a bench at a corner where CI does not run it.

The stretch rows gate nothing: INL at most 0.3% is met, and ENC at most 200 e- is missed at every
corner (213 to 285 e-), because Rf alone gives 181 to 243 e- (see Noise). The supply-step row is missed
as well. It is the only unmet row, and three recorded attempts show that it needs more room than
1.08 V leaves (see Open items).

Further characteristics
-----------------------

The figures below need no row of the specification, but a designer who places the channel needs
them. Each comes from the extracted core.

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
     - 450
     - 674
     - 982
     - uA
     - power, CI (tt), sim
   * - Supply power at rest
     - 0.49
     - 0.81
     - 1.30
     - mW
     - power, CI (tt), sim
   * - Time from the start of a 10 us supply ramp until the pad stays within 1 mV of its baseline
     - 1.79
     - 1.15
     - 0.69
     - ms
     - power, CI (tt), sim
   * - Pad baseline at rest
     - 0.539
     - 0.700
     - 0.859
     - V
     - pulse, CI
   * - Pad baseline change per volt of VDD (DC)
     - +815
     - +834
     - +854
     - mV/V
     - supply, CI
   * - Largest pad over VDD, 100 kHz to 1 MHz
     - -19.0
     - -19.6
     - -20.3
     - dB
     - supply, CI
   * - Pad step for a 10 mV VDD step with 10 ns edges
     - 1.30
     - 1.37
     - 1.47
     - mV
     - supply, CI
   * - Charge-loop unity-gain frequency, sensor attached
     - 19.0
     - 20.0
     - 20.9
     - MHz
     - loop, CI
   * - Charge-loop phase margin, no sensor
     - 50.1
     - 52.7
     - 56.0
     - deg
     - loop, CI
   * - CSA step overshoot, no sensor, 10 fC in 10 ns with 1 ns edges
     - 15.1
     - 10.6
     - 7.4
     - %
     - loop, CI
   * - CSA step overshoot, 2 pF sensor, same event
     - 0.14
     - 0.001
     - 0.012
     - %
     - loop, CI
   * - Follower gain (pad over shaper output)
     - 0.873
     - 0.869
     - 0.867
     - 
     - pulse, CI
   * - Pad at the peak of a 50 fC pulse
     - 0.289
     - 0.431
     - 0.571
     - V
     - linearity, CI
   * - Bias reference current (imon), 1.08 to 1.32 V and -40 to 85 C at each process corner
     - 4.9
     - 
     - 10.5
     - uA
     - startup, CI

The drawn core takes 37,454 um2: ``csa`` is 209.6 x 146.7 um (30,748 um2) and ``fbnet`` 52.7 x 127.2 um
(6,706 um2). The bias, shaper and buffer are simulated from their schematics with estimated wire
loads.

The baseline follows VDD closely because vrefs, and with it the shaper's output at rest, is held a
fixed 0.2 V below VDD so that the shaper's output stage keeps its room at every corner. A system that
reads the pad against ground must therefore hold VDD steady, or read the baseline just before each
event. After power-up the pad needs up to 1.8 ms (slow_cold) to rest within 1 mV, because the bias
lines of the CSA and the vrefs line are filtered with time constants of 40 to 270 us against noise.

Without the sensor the charge loop's feedback factor is three times higher, so its margin falls to
50 to 56 degrees and a fast event makes the CSA output ring. The shaped pulse is not affected. The
bench's event of 10 ns with 1 ns edges gives the overshoot in the table. A sharper event rings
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

.. figure:: pileup.png

   Pile-up from the model: the second of two 10 fC events against their spacing, and the baseline
   shift of a random train. ``doc/pileup.py`` draws it from ``make pileup``.

.. figure:: layout.png

   The drawn core, ``csa`` and ``fbnet``. ``layout/picture.py`` draws it from the GDS.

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
     - 5.383
     - 5.380
     - 5.025
     - 5.011
     - 5.744
     - 5.760
   * - Gain error (%)
     - 0.05
     -
     - 0.27
     -
     - 0.28
     -
   * - Peaking time (us)
     - 0.978
     - 0.982
     - 1.204
     - 1.210
     - 0.770
     - 0.773
   * - Residue after 50 fC (%)
     - 0.022
     - 0.042
     - 0.052
     - 0.026
     - 0.011
     - 0.018
   * - ENC (e-)
     - 249
     - 250
     - 211
     - 213
     - 286
     - 285
   * - CSA flat top (mV/fC)
     - 4.965
     - 4.965
     - 4.523
     - 4.523
     - 5.501
     - 5.501

Pile-up, from ``make pileup`` on the model at tt: the second of two 10 fC events is read within 1%
from 5 us after the first. The channel is DC-coupled through Rf, so a random train shifts the
baseline by the mean current through Rf and the shaper's DC gain: 1.2 mV at 10 k events/s, 12 mV at
100 k/s and 23 mV at 200 k/s of 10 fC events, where 95%, 55% and 28% of the events are read within
1%. Fine linearity, from ``make linearity-fine`` on the model at tt: INL from 0.5 to 50 fC in 0.5 fC
steps is 0.0001% (the model is linear up to its limits, so this shows the sweep, not the
transistors), and the gain first falls 1% below the line at 125 fC, where the pad nears its lower
limit. The CSA itself would clip near 184 fC.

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
     - 72.6%
     - 73.3%
     - 72.6%
   * - csa
     - 13.0%
     - 14.1%
     - 16.0%
   * - shaper_net (Rpz, Rd, Rs)
     - 7.3%
     - 6.5%
     - 5.9%
   * - bias, vrefs line included
     - 3.7%
     - 3.1%
     - 3.0%
   * - buffer
     - 2.4%
     - 2.0%
     - 1.6%
   * - shaper_amp
     - 1.1%
     - 1.0%
     - 0.9%
   * - ENC
     - 213 e-
     - 250 e-
     - 285 e-

The 20 MOhm line's distributed capacitance lifts its noise current above 4kT/R in the shaper band,
so fbnet alone gives 181, 214 and 243 e- at the three corners, where a lumped 20 MOhm would give
126, 173 and 233 e- (its value follows rhigh over the corners).

The curve of ENC against peaking time comes from the noise-budget module (``lufen/noise_budget.py``)
with the operating point of the input device at each corner (gm, capacitances, gate current and an
equivalent KF from a ``.noise`` run of one device of its size at the channel's gm), the 2 pF sensor,
Cf and Rf. It is an ideal CR-RC shaper with the input device and Rf alone. At 1 us it gives 136, 183
and 245 e-, against the bench's 213, 250 and 285 e-. The difference of 41 to 77 e- (in quadrature 130
to 170 e-) is what the module leaves out: the rise of the line's noise above 4kT/R, Rpz, Rd and Rs, the
folding source, cascode and sink, the op-amp, the buffer and the bias lines, and the real shaper, whose
peaking time runs from 0.77 to 1.21 us. The module's optimum peaking time for the input device and Rf
is 0.17 to 0.26 us, so at 1 us the channel is limited by parallel noise. ``doc/enc_peaking.txt``
holds the module's terms at each corner.

What changed from the resistive-load original
---------------------------------------------

The design started from the FET amplifier of "Lecture 6: Noise in field-effect transistors", a
common-source input device with a resistive load. Its section "Modified model for somewhat higher
frequencies" shows why that load is a poor fit here: the drain swings by gm RL times the gate, so the
gate sees Cgd (1 + gm RL) and, with a capacitive load, an input conductance that rises with the square
of frequency and adds parallel noise. The lecture's example (gm 500 uS, RL 200 kOhm, Cgd 1 pF) has
101 pF at the gate.

Our input device keeps the En-In model's sizing but not its load:

* The input device M1 is an sg13_lv_nmos of 250/1 um at about 200 uA, gm/Id near 19 (gm 3.6 to
  4.3 mS over the corners). Its white series noise, sqrt(8kT/3gm), is 1.5 to 1.7 nV/rtHz. The
  large gate area holds its flicker noise down. The module finds its flicker corner at 295 to 329
  kHz, and the device's own terms give 49 to 60 e- at 1 us, against 126 to 233 e- from Rf alone.
* A cascode MC1 holds M1's drain, so the drain moves by only gm_in/gm_casc (about 0.95) times the
  gate. The Miller term Cgd (1 + gm_in/gm_casc) is 237 to 245 fF on the extracted core (csa_op
  bench, Cgd 123 fF), about 6% of the 3.7 pF at the input. A resistive load with the voltage
  gain of our first stage (500 to 1300 at 1 kHz) would put 62 to 160 pF on the gate, and one that
  fits under 1.08 V at 200 uA (about 2.5 kOhm, gain 10) would still add 1.3 pF, 65% of the sensor,
  while its gain of 10 could not hold the virtual ground.
* The CSA is two stages: the folded cascode into a high-impedance node, then a common-source
  stage with Miller compensation. Its output rests at M1's Vgs (0.18 V at fast_hot on the first
  cut), where a cascoded sink had no room, and a single long sink gave only 70 to 82% of Q/Cf.
* The channel draws 674 uA at tt (0.81 mW), where the specification names about 400 uA and the plan
  460 uA. The CSA takes about 520 uA of it, because the folded cascode copies M1's 200 uA through a
  1:1 mirror and the second stage takes 67 uA. It stays within the 1 mW row at tt. At fast_hot the
  current rises to 982 uA (1.30 mW), because the reference current is proportional to absolute
  temperature and its rppd resistor is at its low corner.
* The 20 MOhm feedback resistor sets an ENC floor of 173 e- at 1 us when lumped, and the line's
  distributed capacitance lifts its share to 181 to 243 e-. The 200 e- stretch row is therefore out of
  reach at tt and fast_hot while Rf is 20 MOhm. A larger Rf would lower the floor as 1/sqrt(Rf), but
  lengthen the 4 us decay that pile-up and the pole-zero cancellation depend on.

Open items
----------

``signoff/pending`` lists what is not met, and CI prints it:

* The supply-step row (10 mV on VDD at most 300 e-) is missed at 1591 to 1616 e-. The CSA's share of
  the supply ripple fell about tenfold, but the shaper op-amp's output stage, the buffer's follower and
  the drift of vrefs remain. ``doc/attempts/supply_step.rst`` records three attempts. Until it is
  met, VDD must be quiet: a 1 mV step on VDD reads as about 160 e-.
* The rows for LU.b and the wide-line spacing on the drawn core are ``tool:`` rows. signoff takes no
  figure from a command that reads the GDS rather than the extracted netlist, so ``make rules``
  measures them in CI and fails above the limits.
* The planted fault guard_on_substrate no longer changes what runs, since fbnet is simulated from
  its layout. It stays as a listed miss, and the layout fault guard_tap_on_vss takes its place.

The 200 e- ENC stretch row is missed and gates nothing.
