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

The charge amplifier (`csa`) and its feedback network (`fbnet`) are drawn. Every row of the channel runs
on their extracted netlists (capacitance only), with the schematics of the other four cells (`bias`,
`shaper_net`, `shaper_amp`, `buffer`); that is "extracted" below. signoff's own table calls the same
rows "met on the schematic", because those four cells are not drawn yet. "CI" is the run `signoff run
signoff/lufen_charge.toml` of 2026-12-25 (signoff 1.6c, started by `.ci/run` on a clean clone), "CI
(core)" the run of `signoff/core.toml` in it and "make rules" our own measurement of two kit rules in
it. Min, Typ and Max span the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and
fast_hot (ff, 1.32 V, 85 C, bcs passives), or the mismatch samples where the conditions say so; Typ is
tt. The table is the datasheet's.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Peak gain | 10 fC | 4.97 | 5.35 | 5.76 | mV/fC | 4.5 to 6.5 | extracted, CI |
| Peak gain, mismatch | 10 fC, tt, 10 samples | 5.34 |  | 5.37 | mV/fC | 4.5 to 6.5 | extracted, CI |
| Peaking time | 10 fC | 0.77 | 0.98 | 1.21 | us | 0.7 to 1.3, and 0.9 to 1.1 at tt | extracted, CI |
| INL, share of full scale | 0.5 to 50 fC | 0.008 | 0.030 | 0.061 | % | at most 1 (stretch: 0.3, met) | extracted, CI |
| INL, mismatch | 5 samples at slow_cold and at fast_hot | 0.007 |  | 0.061 | % | at most 1 | extracted, CI |
| ENC, estimate from .noise | 2 pF sensor, nominal 1 us peaking | 212 | 248 | 282 | e- rms | at most 300 (stretch: 200, missed) | extracted, CI |
| Charge-loop phase margin | 2 pF sensor | 73.8 | 75.1 | 77.0 | deg | at least 60 | extracted, CI |
| Shaper op-amp phase margin | whole channel, pad loaded | 71.7 | 73.8 | 76.0 | deg | at least 60 | extracted, CI |
| Reference current after a supply ramp | 10 us and 1 ms ramps, 1.08 and 1.32 V, -40 and 85 C | 4.9 |  | 11.1 | uA | 3 to 30 | extracted, CI |
| Start-up injection left after settling | as above, share of the reference current |  |  | 0.00015 | % | at most 1 | extracted, CI |
| Residue 12 to 60 us after a 50 fC event | share of the peak, undershoot included | 0.015 | 0.040 | 0.040 | % | at most 1 | extracted, CI |
| Residue, mismatch | tt, 10 samples | 0.012 |  | 0.087 | % | at most 1 | extracted, CI |
| Supply power at rest | tt |  | 0.51 |  | mW | at most 1 at tt | extracted, CI |
| Model against transistors, peak gain | 10 fC, tt |  | 0.21 |  | % | at most 3 at tt | model and extracted, CI |
| CSA step per fC, 50 fC against 10 fC (own row) |  | 0.008 | 0.008 | 0.011 | % | at most 0.5 | extracted, CI |
| Bias block's share of the pad noise power (own row) |  | 3.3 | 3.6 | 4.1 | % | at most 10 | extracted, CI |
| Smallest CSA saturation margin (own row) | at rest | 33.7 | 52.2 | 62.4 | mV | at least 20 | extracted, CI |
| Smallest CSA saturation margin, mismatch (own row) | tt, 10 samples | 50.4 |  | 60.9 | mV | at least 20 | extracted, CI |
| Smallest CSA saturation margin, low supply (own row) | at rest, ff, 85 C, bcs passives, 1.08 V | 31.7 |  |  | mV | at least 20 | extracted, CI |
| Charge-loop gain at 10 kHz (own row) | 2 pF sensor | 72.9 | 78.5 | 80.1 | dB | at least 60 | extracted, CI |
| CSA input level after a supply ramp (own row) | 10 us and 1 ms ramps, 1.08 and 1.32 V, -40 and 85 C | 0.22 |  | 0.34 | V | 0.1 to 0.6 | extracted, CI |
| Pad level at rest (own row) |  | 0.543 | 0.544 | 0.553 | V | 0.45 to 0.70 | extracted, CI |
| 10 mV supply step, as charge (own row) | 10 ns edges, against the 10 fC pad gain | 93 | 145 | 183 | e- | at most 300 | extracted, CI |
| Supply current at rest (own row) | tt, imon included |  | 425 |  | uA | at most 440 at tt | extracted, CI |
| Model residue after a 50 fC event (own row) | share of the peak | 0.009 | 0.016 | 0.060 | % | at most 1 | model, CI |
| Drawn core's charge-loop phase margin (own row) | 2 pF sensor, bias and shaper attached | 73.8 | 75.1 | 77.0 | deg | at least 60 | extracted, CI (core) |
| Largest distance from N+ to a substrate tie, LU.b (own row) | drawn core |  | 12.53 |  | um | at most 20 | layout, make rules |
| Wide-line spacing violations (own row) | drawn core, Metal1 to Metal5 and TopMetal2 |  | 0 |  |  | 0 | layout, make rules |

The ENC is an estimate: the pad noise from `.noise`, integrated from 1 Hz to 100 MHz, over the pad
gain of a 10 fC pulse at the same operating point, and it runs from 212 e- at slow_cold to 282 e- at
fast_hot. The stretch rows gate nothing. The ENC stretch row is out of reach while the 20 MOhm line
alone gives 181, 214 and 244 e- at slow_cold, tt and fast_hot (fbnet's share of the noise bench's pad
noise, as charge, in `doc/enc_peaking.txt`). The supply step row is met at 93 to 183 e- at the three
corners, where it stood near 1,600 e- before attempts 4 to 6. The baseline level is now built up from
vss, the buffer's follower has a drain cascode whose gate is a filtered VDD, and the shaper op-amp's
input drains, driver and Miller capacitor are referred to vss (`doc/attempts/supply_step.rst`).
signoff takes no figure from `layout/kit_rules.py`, because it reads the GDS and not the extracted
netlist, so the two rule rows stay open as `tool:` rows in `signoff/pending` while `make rules` holds
them in CI.

The Verilog-A model (`model/lufen_charge.va`, `doc/model.rst`) takes its parameters from block
benches at each corner and gives the 10 fC gain within 0.4% of the transistors at every corner.
`make pileup` and `make linearity-fine` run it for the records that are too long for CI. The
noise-budget module (`lufen/noise_budget.py`) gives En, the flicker corner and ENC against peaking
time from the En-In model.

![Pulse at the pad at 10 fC, and the tail after 50 fC](doc/pulse.png)

![Noise density at the pad](doc/noise.png)

![ENC against peaking time](doc/enc_peaking.png)

![Peak amplitude against the best-fit line](doc/linearity.png)

`make plots` draws the pulse, noise and linearity plots (`doc/plots.py`) from the CI run,
`doc/enc_peaking.py` the ENC curve from the same run with the noise-budget module, and
`doc/supply_rejection.py` the pad's supply rejection against frequency. The plots need
matplotlib (`doc/requirements.txt`), which CI does not install; give `make plots` and `make pileup`
a Python that has it with `PYTHON=` and `PLOT_PYTHON=`.

## Layout

![The drawn core: csa and fbnet](doc/layout.png)

The core takes 35,894 um2: `csa` is 187.1 x 156.0 um (29,188 um2) and `fbnet` 52.7 x 127.2 um
(6,706 um2), as the lvs check reports. In `csa` the PMOS units stand in one row, each island on its
own diffusion because each unit has its own source resistor. The cascodes MP3 and MP4 stand above the
middle of that row, the NMOS mirror below its output cascode MN4, and every row ends in dummies. The
CSA's filter capacitors are its own and take 71% of its area on the MIM layers: CF (20 pF) is four
57.7 um squares over the devices, and CP and CV (5 pF each) and CC (1.3 pF) stand in a column to the
east, with the divider RD under CP and CV. The lower view of the picture leaves out Metal5 and the
layers above it, so the devices under the capacitors show.

In `fbnet`, the 50 legs of Rf lie side by side and are joined at alternate ends; the 28 legs nearest
`out` sit in one NWell tied to `out` (the guard), and Cf lies over the first legs. Magic's extraction
gives that well no capacitance to the substrate, so `spice/frontend.spice` adds it with the kit's well
diode.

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
`make pileup` and `make linearity-fine` fit the model at tt first. With `FIT=` naming a finished
sign-off run's folder (`FIT=build/signoff/lufen_charge`) they take that run's fit instead, as the
records in `doc/model.rst` do.

CI runs `.ci/run`, which builds everything with `make sim`, runs `make rules`, `make model` and `make
test` and then `signoff run` on each configuration in `signoff/`, and prints the open items, the time
of each stage and its wall time. On a clean clone with 8 cores it took 618 s. The channel's sign-off
run took 548 s of that, 278 s of it for the planted faults.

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
