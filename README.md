# lufen-charge

lufen-charge is a single-channel charge-sensitive preamplifier and CR-RC shaper in IHP SG13G2 at 1.2 V,
for a 2 pF capacitive sensor. It takes 50 fC of linear input over an equivalent noise charge below 300
electrons and drives a 10 pF pad with a negative-going pulse of about 5.4 mV/fC that peaks 1 us after the
event.

```
          fbnet: Cf 200 fF || Rf 50 x 400 kOhm rhigh, guarded legs on out
        +--------------------------------------------------+
        |                                                  |
sensor --+-- in --[ csa ]-- csa_out --[ shaper_net ]--[ shaper_amp ]-- sh_out --[ buffer ]-- out (pad, 10 pF)
2 pF               ^        Cd || Rpz, Rd, Rs || Cs       ^                        ^
                   |                                      |                        |
                   +-------------- bias: reference, start-up, vrefs, imon ----------+
```

The sensor's electrons arrive at `in`, so the charge amplifier (CSA) output steps up by Q/Cf and decays
with RfCf = 4 us. The shaper differentiates that step with Cd and cancels the 4 us pole with Rpz, one leg
of Rf across Cd, then integrates it with Rs and Cs around a Miller op-amp. A filtered source follower
drives the pad.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is written for a designer who places the
channel: pins, operating conditions, every figure over the corners, the main curves, the model, the
noise budget and what changed from the resistive-load original.

The charge amplifier (`csa`) and its feedback network (`fbnet`) are drawn. Every row of the
channel runs on their extracted netlists (capacitance only), with the schematics of the other four
cells; that is "extracted" below. "CI" is the run `signoff run signoff/lufen_charge.toml` of
2026-12-25 (signoff 1.6c, started by `.ci/run` on a clean clone), "CI (core)" the run of
`signoff/core.toml` in it and "make rules" our own measurement of two kit rules in it. Min, Typ and
Max span the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot
(ff, 1.32 V, 85 C, bcs passives), or the mismatch samples where the conditions say so; Typ is tt.
The table is the datasheet's.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Peak gain | 10 fC | 5.01 | 5.38 | 5.76 | mV/fC | 4.5 to 6.5 | extracted, CI |
| Peak gain, mismatch | 10 fC, tt, 10 samples | 5.37 |  | 5.40 | mV/fC | 4.5 to 6.5 | extracted, CI |
| Peaking time | 10 fC | 0.77 | 0.98 | 1.21 | us | 0.7 to 1.3, and 0.9 to 1.1 at tt | extracted, CI |
| INL, share of full scale | 0.5 to 50 fC | 0.010 | 0.010 | 0.035 | % | at most 1 (stretch: 0.3, met) | extracted, CI |
| INL, mismatch | 5 samples at slow_cold and at fast_hot | 0.021 |  | 0.039 | % | at most 1 | extracted, CI |
| ENC, estimate from .noise | 2 pF sensor, nominal 1 us peaking | 213 | 250 | 285 | e- rms | at most 300 (stretch: 200, missed) | extracted, CI |
| Charge-loop phase margin | 2 pF sensor | 70.2 | 71.4 | 72.7 | deg | at least 60 | extracted, CI |
| Shaper op-amp phase margin | whole channel, pad loaded | 73.9 | 75.2 | 76.4 | deg | at least 60 | extracted, CI |
| Reference current after a supply ramp | 10 us and 1 ms ramps, 1.08 and 1.32 V, -40 and 85 C | 4.9 |  | 10.5 | uA | 3 to 30 | extracted, CI |
| Start-up injection left after settling | as above, share of the reference current |  |  | 0.0002 | % | at most 1 | extracted, CI |
| Residue 12 to 60 us after a 50 fC event | share of the peak, undershoot included | 0.018 | 0.042 | 0.042 | % | at most 1 | extracted, CI |
| Residue, mismatch | tt, 10 samples | 0.015 |  | 0.056 | % | at most 1 | extracted, CI |
| Supply power at rest | tt |  | 0.81 |  | mW | at most 1 at tt | extracted, CI |
| Model against transistors, peak gain | 10 fC, tt |  | 0.05 |  | % | at most 3 at tt | model and extracted, CI |
| CSA step per fC, 50 fC against 10 fC (own row) |  | 0.010 | 0.010 | 0.020 | % | at most 0.5 | extracted, CI |
| Bias block's share of the pad noise power (own row) |  | 3.0 | 3.1 | 3.7 | % | at most 10 | extracted, CI |
| Smallest CSA saturation margin (own row) | at rest | 31.6 | 51.5 | 51.5 | mV | at least 20 | extracted, CI |
| Smallest CSA saturation margin, mismatch (own row) | tt, 10 samples | 43.9 |  | 52.8 | mV | at least 20 | extracted, CI |
| Charge-loop gain at 10 kHz (own row) | 2 pF sensor | 67.2 | 73.3 | 79.8 | dB | at least 60 | extracted, CI |
| 10 mV supply step, as charge (own row) | 10 ns edges, against the 10 fC pad gain | 1591 | 1592 | 1616 | e- | at most 300 (missed) | extracted, CI |
| Model residue after a 50 fC event (own row) | share of the peak | 0.011 | 0.022 | 0.052 | % | at most 1 | model, CI |
| Drawn core's charge-loop phase margin (own row) | 2 pF sensor, bias and shaper attached | 70.2 | 71.4 | 72.7 | deg | at least 60 | extracted, CI (core) |
| Largest distance from N+ to a substrate tie, LU.b (own row) | drawn core |  | 12.53 |  | um | at most 20 | layout, make rules |
| Wide-line spacing violations (own row) | drawn core, Metal1 to Metal5 and TopMetal2 |  | 0 |  |  | 0 | layout, make rules |

The ENC is an estimate: the pad noise from `.noise`, integrated from 1 Hz to 100 MHz, over the pad gain
of a 10 fC pulse at the same operating point. The stretch rows gate nothing. The ENC stretch row is out
of reach while the 20 MOhm line alone gives 181 to 243 e-. The supply step row is missed: the CSA's
share of the supply ripple fell about tenfold, but the shaper op-amp, the buffer and the baseline
reference still give about 1,600 e- (`doc/attempts/supply_step.rst`). signoff takes no figure from
`layout/kit_rules.py`, because it reads the GDS and not the extracted netlist, so the two rule rows
stay open as `tool:` rows in `signoff/pending` while `make rules` holds them in CI.

The Verilog-A model (`model/lufen_charge.va`, `doc/model.rst`) takes its parameters from block
benches at each corner and gives the 10 fC gain within 0.3% of the transistors at every corner.
`make pileup` and `make linearity-fine` run it for the records that are too long for CI. The
noise-budget module (`lufen/noise_budget.py`) gives En, the flicker corner and ENC against peaking
time from the En-In model.

![Pulse at the pad at 10 fC, and the tail after 50 fC](doc/pulse.png)

![Noise density at the pad](doc/noise.png)

![ENC against peaking time](doc/enc_peaking.png)

![Peak amplitude against the best-fit line](doc/linearity.png)

`make plots` draws the pulse, noise and linearity plots (`doc/plots.py`) from the CI run, and
`doc/enc_peaking.py` the ENC curve from the same run with the noise-budget module. The plots need
matplotlib (`doc/requirements.txt`), which CI does not install; give `make plots` and `make pileup`
a Python that has it with `PYTHON=` and `PLOT_PYTHON=`.

## Layout

![The drawn core: csa and fbnet](doc/layout.png)

The core takes 37,454 um2: `csa` is 209.6 x 146.7 um (30,748 um2) and `fbnet` 52.7 x 127.2 um
(6,706 um2), as the lvs check reports. The CSA's filter capacitors are its own and take 81% of its area
on the MIM layers: CF (30 pF, four 70.7 um squares) covers the left 147 x 147 um above the input device,
the sink array, the mirrors and the resistor band, CV (5 pF) sits at the top right, CC (1.3 pF) at the
right and CP (1 pF) above the second stage, with all wiring under them on Metal1 to Metal4. In `fbnet`,
the 50 legs of Rf lie side by side and are joined at alternate ends; the 28 legs nearest `out` sit in
one NWell tied to `out` (the guard), and Cf lies over the first legs. Magic's extraction gives that well
no capacitance to the substrate, so `spice/frontend.spice` adds it with the kit's well diode.

`layout/<cell>.tcl` are the sources; `make layout` runs them in Magic and adds the resistor layers that
Magic leaves out (`layout/reslayers.py`). `layout/picture.py` draws `doc/layout.png` from the GDS.

## Using it

    make sim              # builds the cells and build/venv, then the channel at tt for a 10 fC event
    make test             # the tests of the measurement code, the model's fits and the noise module, in build/venv
    make model            # the Verilog-A model, compiled by OpenVAF into build/model/
    make pileup           # pile-up on the model, fitted at tt (doc/model.rst has the record)
    make linearity-fine   # INL in 0.5 fC steps and into clipping on the model

`make netlist` writes the cells' netlists from the xschem schematics into `build/netlist/`, and `make
layout` builds the drawn cells' GDS into `build/layout/` (Magic, and KLayout's Python as `$PYTHON_EXE`).
CI runs `.ci/run`, which builds everything, runs `make rules`, `make model` and `make test` and then
`signoff run` on each configuration in `signoff/`, and prints the open items and its wall time
(1565 s on a clean clone with 8 cores, of which the planted faults take 880 s).

The sign-off tool `signoff` is needed, together with ngspice, xschem, Magic, KLayout, OpenVAF and the
IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `bias`, `csa`, `fbnet`, `shaper_net`, `shaper_amp`, `buffer` |
| `layout/` | Magic scripts of the drawn cells, the resistor-layer step, our kit-rule measurement, the layout picture |
| `spice/` | the levels above them: `shaper` and `frontend` |
| `benches/` | ngspice testbenches, one for each bench of the specification |
| `lufen/` | measurements that need more than `.meas` (INL, residue, ENC, phase margin), the model's fitting bench and sweeps, the noise-budget module |
| `model/` | the Verilog-A model of the channel |
| `signoff/` | the channel's configuration, the drawn core's (`core.toml`), the locked limits and the pending list |
| `tests/` | tests of the measurements, and the planted faults |
| `doc/` | the datasheet, the model's record, design review, design failures, sizing notes, recorded attempts, and the plots with their generators |
