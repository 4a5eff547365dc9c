Channel model
=============

``model/lufen_charge.va`` is one Verilog-A module of the whole channel, from the sensor node ``in`` to
the pad ``out``, with ``vss`` as its reference. It builds under OpenVAF (``make model`` writes
``build/model/lufen_charge.osdi``) and runs in ngspice with the same 2 pF sensor, 10 ns current event
and 10 pF pad as the channel's benches. It is continuous-time throughout: every filter is an internal
node with ``ddt``. Every signal inside is a deviation from rest, and only the pad carries its
baseline.

The model bench (``model`` in ``signoff/lufen_charge.toml``, ``python3 -m lufen.model``) fits every
parameter at the corner it is given from block benches on the netlist under test, writes them to
``model_params.txt`` in its run folder, runs the model, runs the transistors, and prints the two side
by side. Nothing is carried from one run to the next, and the bench compiles its own copy of the model
from the source, so a stale build is never simulated.

Equations
---------

Charge amplifier. The amplifier is one pole with DC gain A0 and gain-bandwidth GBW, driven by the
input node and by the series noise source ``en``::

    tau_a dVa/dt + Va = -A0 (Vin + en) - 10 A0 (Va - limit(Va))      tau_a = A0 / (2 pi GBW)
    Vcsa = Va

The input node carries Cin, Cf to the CSA output, the feedback line and the parallel noise current.
The clamp term is zero inside the swing. Beyond it, it holds the output at its limit without letting
the state wind up. A clipped amplifier therefore recovers at once, as the transistors do, instead of
slewing back over tau_a.

Feedback line. Rf is the kit's rhigh legs in series, 11 sections over ground and 14 guarded
sections with their capacitance to the CSA output. At the drawn split of 22 and 28 legs every section
is two legs. A section of m legs has R = m Rleg and keeps m Cleg / 2 at each end, as the kit lumps a
leg's capacitance at its two ends. Rleg and Cleg come from one leg at the corner and the leg counts
from the netlist, never from a fit of the channel's pulse. At the shaping time the line's charge
diffuses over about 15 legs, so coarser sections lose peak. With sections of two legs the model's
peak stays within 0.4% of the transistors' at every corner (table below).

Shaper. The transfer from the CSA output to ``sh_out`` is::

    Vsh(s) / Vcsa(s) = -K (1 + s tz) / ((1 + s ts/qs + (s ts)^2) (1 + s ta/qa + (s ta)^2))

tz is Rpz Cd, which cancels the feedback pole; the slow pair (ts, qs) holds the two shaping poles
of Cd (Rd || Rpz) and Rs Cs, and the fast pair (ta, qa) is the op-amp's closed loop. With the shaping
poles nearly equal, the fitted transfer has a slightly complex pair (qs just above 0.5), which two
real time constants cannot hold. Each pair is two nodes, y and ts dy/dt.

Buffer and pad::

    Vout = V0 + limit(Gf Vsh / ((1 + s tb)(1 + s tf)))

tb is the 10 kOhm, 10 pF filter and tf the follower with the pad.

Limits. ``limit`` joins the line to each level with a parabola of half-width k, so the slope falls
from 1 to 0 between level - k and level + k, and a signal more than one knee from a level is not
touched. The CSA has an upper and a lower level, and so does the pad, each with its own knee.

Noise. The series source has a white density en and a flicker part kf_en / f (V2/Hz). The parallel
current into ``in`` is white. ngspice 45 honours OpenVAF's ``white_noise`` and ``flicker_noise`` in
``.noise``. A lone module with both, checked against 4kT/R and KF/f, gave both densities exactly.

Block benches and fits
----------------------

Each deck is a plain deck under ``benches/``. ``lufen.model`` puts the corner's header and the
netlist under test after its title line, so ``csa`` and ``fbnet`` are simulated extracted.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - What is simulated and read
   * - ``model_csa``
     - The channel with its 2 pF sensor. A 10 fC step read at its flat top 50 to 100 ns after the
       event gives Cf. An AC current into ``in`` gives A = -v(csa_out)/v(in), so A0 (lowest
       frequency) and GBW (median of abs(A) f from 0.3 to 3 MHz). The same run gives the
       least-squares fit of 1/(jw v(csa_out)) = Cf + Ct/A + G/(jw) from 1 to 30 MHz, and
       Cin = Ct - 2 pF - Cf. Two slow current ramps, each from rest in a transient of its own,
       give Rf at DC and the two swing limits with their knees.
   * - ``model_leg``
     - One rhigh leg of the size read from fbnet at the CSA input's rest level: R from the current
       through it, and its capacitance with the body under a grounded body and under a body at the
       level of its ends.
   * - fbnet netlist
     - The legs are followed from ``in`` to ``out``. Those nearest ``in`` must have their body on
       ``vss`` and the rest on ``out``, and any other order fails the bench.
   * - ``model_shaper``
     - The cells of the channel with a source between ``csa_out`` and the shaper input. AC gives the
       shaper transfer, fitted from 1 kHz to 5 MHz (a Sanathanan-Koerner start, then
       Levenberg-Marquardt on the log of the ratio), and ``sh_out`` to ``out``, fitted the same way
       with two real poles. The operating point gives the baseline, and DC sweeps of the source both
       ways give the pad's limits and knees.
   * - ``noise``
     - The channel's own noise deck. Its input-referred current is fitted as
       in^2 + (2 pi f Ct)^2 (en^2 + kf_en/f), each point weighted by its share of the pad noise
       power, and its 10 fC pulse gives the transistors' gain, peaking time and ENC.
   * - ``recovery``
     - The channel's own 50 fC deck, for the transistors' residue.

By the flat top the line and the loop's finite gain have already taken a little of the step, so Q over
the flat top overstates Cf, by about 0.4% at every corner in the CI run (201.4 against 200.6 fF at tt).
The bench runs the model once, reads its own flat top at the internal CSA node, and scales Cf so that
the model's flat top equals the transistors'. The extrapolated decay height that the pulse bench prints
(``csa_step_mv_fc``) is never used.

Parameters at the three corners, from the model bench of the CI run (``signoff run
signoff/lufen_charge.toml`` of 2026-12-25, started by ``.ci/run`` on a clean clone, extracted core),
as its ``model_params.txt`` holds them:

.. list-table::
   :header-rows: 1
   :widths: 16 34 14 12 12 12

   * - Parameter
     - Meaning
     - Bench
     - tt
     - slow_cold
     - fast_hot
   * - cf
     - feedback capacitance (fF)
     - model_csa
     - 200.6
     - 220.3
     - 180.9
   * - cin
     - input capacitance of the CSA (pF)
     - model_csa
     - 1.575
     - 1.473
     - 1.733
   * - a0
     - DC gain of the CSA
     - model_csa
     - 78980
     - 157300
     - 39090
   * - gbw
     - gain-bandwidth of the CSA (MHz)
     - model_csa
     - 332.1
     - 277.2
     - 414.2
   * - csa_high, csa_low
     - CSA swing about rest (V)
     - model_csa
     - 0.917, -0.274
     - 0.730, -0.344
     - 1.089, -0.217
   * - csa_high_knee, csa_low_knee
     - their knees (mV)
     - model_csa
     - 5.5, 12.6
     - 7.0, 12.5
     - 22.4, 16.1
   * - rleg
     - one rhigh leg (kOhm)
     - model_leg
     - 399.9
     - 581.5
     - 262.1
   * - cleg_ground, cleg_guard
     - its capacitance to its body (fF)
     - model_leg
     - 11.83, 11.83
     - 11.83, 11.83
     - 11.83, 11.83
   * - ground_legs, guard_legs
     - legs over ground and in the guard
     - netlist
     - 22, 28
     - 22, 28
     - 22, 28
   * - shaper_gain
     - K, shaper DC gain
     - model_shaper
     - 0.6306
     - 0.4971
     - 0.8132
   * - tz
     - Rpz Cd (us)
     - model_shaper
     - 4.012
     - 6.407
     - 2.371
   * - ts, qs
     - shaping pole pair (us)
     - model_shaper
     - 0.805, 0.508
     - 0.990, 0.509
     - 0.635, 0.506
   * - ta, qa
     - op-amp pole pair (ns)
     - model_shaper
     - 14.6, 0.758
     - 16.4, 0.729
     - 12.3, 0.787
   * - tb, tf
     - buffer filter and follower poles (ns)
     - model_shaper
     - 106.3, 11.31
     - 126.7, 12.41
     - 87.6, 9.85
   * - follower_gain
     - Gf
     - model_shaper
     - 0.8700
     - 0.8712
     - 0.8714
   * - baseline
     - pad at rest (V)
     - model_shaper
     - 0.5442
     - 0.5431
     - 0.5535
   * - pad_low, pad_high
     - pad swing about rest (V)
     - model_shaper
     - -0.544, 0.321
     - -0.543, 0.159
     - -0.549, 0.462
   * - pad_low_knee, pad_high_knee
     - their knees (mV)
     - model_shaper
     - 101.2, 24.5
     - 74.2, 19.5
     - 112.0, 56.6
   * - en
     - series white noise (nV/rtHz)
     - noise
     - 2.15
     - 2.09
     - 2.27
   * - kf_en
     - series flicker, kf_en/f (1e-12 V2)
     - noise
     - 16.4
     - 12.6
     - 18.8
   * - in_noise
     - parallel white noise (fA/rtHz)
     - noise
     - 28.8
     - 21.6
     - 38.6

Rf at DC from the ramp agrees with 50 legs to 0.01% at tt (19.994 against 19.995 MOhm) and
fast_hot (13.105 against 13.105 MOhm), and to 0.4% at slow_cold (28.96 against 29.08 MOhm). The
shaper fit stays within 0.7 to 2.6% of the transistors' transfer up to 5 MHz over the corners, and
the buffer fit within 0.54%.

Model against transistors
-------------------------

The same run. The transistor figures are the extracted core, where ``csa`` and ``fbnet`` come from
their extracted layouts and the other four cells from their schematics. The model figures are the
model with the parameters above. The residue is the largest deviation from 12 to 60 us after a 50 fC
event, as a share of the peak. The ENC is the pad noise from ``.noise`` over the 10 fC gain, an
estimate in both columns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt model
     - tt transistors
     - slow_cold model
     - slow_cold transistors
     - fast_hot model
     - fast_hot transistors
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
     - 244.8
     - 247.7
     - 208.4
     - 211.9
     - 279.6
     - 282.2
   * - CSA flat top (mV/fC)
     - 4.966
     - 4.966
     - 4.522
     - 4.522
     - 5.506
     - 5.506

The row ``model_gain`` holds the gain error under 3% at tt, and the project's row ``model_recovery``
holds the model's residue under 1% at every corner. A run of the bench takes about one CPU minute
(59 s at tt and 74 s at slow_cold, ``signoff sim signoff/lufen_charge.toml model --corner X
--samples 0``), most of it the CSA's block bench and the transistors' noise and recovery decks.

Planted fault
-------------

``tests/faults/rpz_two_legs.patch`` makes Rpz two rhigh legs in series, so Rpz Cd is twice Rf Cf.
The CI run of 2026-12-25 applies it to a copy, builds it with ``make netlist`` and runs the row
``model_recovery`` alone. There the fitted shaper carried tz = 8.01 us against 4.01 us at tt, and the
model's residue was 2.25% against 2.24% on the transistors. The row failed at tt and at slow_cold
(4.70%), as its ``[[fault]]`` entry expects, while the clean design gives 0.016% and 0.060%. At
fast_hot the fault gave 0.48%: there Rf Cf is only 2.4 us (rhigh at bcs and 85 C), so the uncancelled
tail has mostly died out by 12 us, where at slow_cold Rf Cf is 6.4 us.

Limits of the model
-------------------

The model is linear up to its limits, so its INL below 50 fC is nil, while the transistors show 0.008
to 0.061%. It has no slew limit and no supply, and its noise is the three input sources, which
leave out the shape of the line's noise in the shaper band. Its residue differs from the transistors'
by 0.01 to 0.04% of the peak, well inside the row.

Pile-up
-------

``make pileup FIT=build/signoff/lufen_charge`` on 2026-12-26, with ``FIT`` naming the folder of the
CI run above and ``PLOT_PYTHON`` a Python that has matplotlib, took the parameters that the CI run
fitted at tt and ran the model alone (``lufen.sweeps pileup``). It took 13 s, the model's build
included, and ``doc/pileup.py`` drew ``doc/pileup.png`` from the results.

Two 10 fC events. The second is read as a peak-sensing converter reads it, as its lowest level
within 3 us against the baseline before the first. The tail is what the first leaves at the second's
peak time.

.. list-table::
   :header-rows: 1

   * - Spacing (us)
     - 0.5
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 10
     - 20
   * - Second event's error (%)
     - 90.4
     - 67.8
     - 26.0
     - 7.58
     - 1.76
     - 0.26
     - -0.020
     - 0.047
     - 0.033
   * - First event's tail (%)
     - 86.0
     - 61.5
     - 23.9
     - 7.26
     - 1.71
     - 0.22
     - -0.050
     - 0.015
     - 0.002

The second event is read within 1% from 5 us on, and within 0.05% from 6 us on, where the figures
reach the resolution of the runs (10 ns steps).

Random trains of 200 events of 10 fC, Poisson times from a fixed seed (20261225 plus the rate's
index), as one PWL current each. The baseline shift is the mean level at the events' arrivals
against the quiet baseline. Each event is read from the quiet baseline over 1.5 peaking times.

.. list-table::
   :header-rows: 1

   * - Rate (events/s)
     - 10 k
     - 50 k
     - 100 k
     - 200 k
   * - Baseline shift (mV)
     - 1.18
     - 5.57
     - 11.9
     - 23.1
   * - Baseline shift, share of a 10 fC pulse (%)
     - 2.2
     - 10.4
     - 22.2
     - 43.1
   * - Mean amplitude error (%)
     - 2.7
     - 8.8
     - 20.6
     - 55.0
   * - Amplitude spread, rms (%)
     - 13.8
     - 23.1
     - 33.6
     - 59.0
   * - Events read within 1% (%)
     - 95
     - 77.5
     - 54.5
     - 28.5

The channel is DC-coupled through Rf, so the baseline moves with the mean current. At 200 k/s the
event current of 2 nA through Rf and the shaper's DC gain gives about 22 mV, as seen. The spread is
set by the events that land on a neighbour's pulse.

.. image:: pileup.png

Fine linearity
--------------

``make linearity-fine FIT=build/signoff/lufen_charge`` on 2026-12-26, on the same fit, ran 100
events from 0.5 to 50 fC in 0.5 fC steps and 50 more from 55 to 300 fC in 5 fC steps on the model.
From 0.5 to 50 fC the INL against the best-fit line is 0.00008% of full scale, at 5.366 mV/fC. The
gain first falls 1% below that line at 95 fC, where the pad nears its lower limit (0.544 V below a
baseline of 0.544 V). The pad now rests at 0.544 V at tt instead of the first cut's 0.70 V, so a large
event reaches that limit sooner than before, when the gain held to 125 fC. The pad holds 544.0 mV from
120 fC on, and at 300 fC the amplitude is 33.8% of the line. The CSA would limit at 185 fC (0.917 V
over 4.966 mV/fC), behind the pad.

Every run named here passed. An earlier ``make pileup`` of 2026-12-25 stopped when a second
``make model`` was started beside it and both compiled into ``build/model`` at once. Run the targets
one at a time.
