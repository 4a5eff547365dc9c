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

The charge amplifier (`csa`) and its feedback network (`fbnet`) are drawn. Every row of the
channel runs on their extracted netlists (capacitance only), with the schematics of the other four
cells; that is "extracted core" below. The figures are from the run `signoff run
signoff/lufen_charge.toml` of 2026-12-25 (signoff 1.6c, started by `.ci/run`). Each row gives the range
over its corners, tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff,
1.32 V, 85 C, bcs passives), or over its mismatch samples.

| Row | Limit | Result | Worst at | Netlist |
|---|---|---|---|---|
| Peaking time, 10 fC, tt | 0.9 to 1.1 us | 0.98 us | tt | extracted core |
| Peaking time, 10 fC | 0.7 to 1.3 us | 0.77 to 1.21 us | slow_cold | extracted core |
| Peak gain, 10 fC | 4.5 to 6.5 mV/fC | 5.01 to 5.76 mV/fC | slow_cold | extracted core |
| Peak gain, 10 mismatch samples | 4.5 to 6.5 mV/fC | 5.37 to 5.40 mV/fC | tt sample 9 | extracted core |
| INL, 0.5 to 50 fC | at most 1% | 0.010 to 0.035% | slow_cold | extracted core |
| INL, 5 mismatch samples at each extreme | at most 1% | 0.021 to 0.039% | slow_cold sample 2 | extracted core |
| INL, stretch | at most 0.3% | 0.035% (met) | slow_cold | extracted core |
| ENC, 2 pF sensor (estimate from .noise) | at most 300 e- | 213 to 285 e- | fast_hot | extracted core |
| ENC, stretch | at most 200 e- | 285 e- (missed) | fast_hot | extracted core |
| Charge-loop phase margin, sensor attached | at least 60 deg | 70.2 to 72.7 deg | slow_cold | extracted core |
| Shaper op-amp phase margin, whole channel | at least 60 deg | 73.9 to 76.4 deg | fast_hot | extracted core |
| Reference current after 10 us and 1 ms ramps | 3 to 30 uA | 4.9 to 10.5 uA | slow_cold, -40 C, 1.08 V | extracted core |
| Start-up injection left after settling | at most 1% | 2e-4% at most | fast_hot, 85 C, 1.32 V | extracted core |
| Residue from 12 us after 50 fC | at most 1% | 0.018 to 0.042% | tt | extracted core |
| Residue, 10 mismatch samples | at most 1% | 0.056% at most | tt sample 7 | extracted core |
| Supply power, tt | at most 1 mW | 0.81 mW | tt | extracted core |
| Model against transistors, gain at 10 fC | at most 3% | not built | | |
| CSA step per fC, 50 fC against 10 fC (project row) | at most 0.5% | 0.010 to 0.020% | fast_hot | extracted core |
| Bias block's share of the pad noise power (project row) | at most 10% | 3.0 to 3.7% | slow_cold | extracted core |
| Smallest CSA saturation margin (project row) | at least 20 mV | 31.6 to 51.5 mV | fast_hot (MN3) | extracted core |
| The same, 10 mismatch samples (project row) | at least 20 mV | 43.9 mV at least | tt sample 6 | extracted core |
| Charge-loop gain at 10 kHz (project row) | at least 60 dB | 67.2 to 79.8 dB | fast_hot | extracted core |
| 10 mV supply step, as charge (project row) | at most 300 e- | 1591 to 1616 e- (missed) | slow_cold | extracted core |

The ENC is an estimate: the pad noise from `.noise`, integrated from 1 Hz to 100 MHz, over the pad gain
of a 10 fC pulse at the same operating point. The stretch rows gate nothing. The ENC stretch row is out
of reach while Rf alone gives about 240 e- at fast_hot (73% of the pad noise power there). The supply
step row is missed: the CSA's share of the supply ripple fell about tenfold, but the shaper op-amp,
the buffer and the baseline reference still give about 1,600 e- (`doc/attempts/supply_step.rst`). The
pad follows VDD at -19.0 to -20.3 dB between 100 kHz and 1 MHz.

The drawn core alone is signed off in `signoff/core.toml` (run of the same day): zero DRC errors in the
kit's deck and an LVS match for both cells, and a charge-loop phase margin of 70.2 to 72.7 deg over
the three corners with the bias cell feeding it and the shaper loading it (at least 60 deg, a row of
the project's own). Our own measurement of two kit rules
(`layout/kit_rules.py`, run by `make rules`) gives 12.5 um as the largest distance from an N+ area
outside a well to a substrate tie (LU.b, at most 20 um) and no wide-line spacing violation on Metal1 to
Metal5 and TopMetal2. signoff takes no figure from that script, because it reads the GDS and not the
extracted netlist, so its two rows stay open as `tool:` rows in `signoff/pending`.

![Pulse at the pad at 10 fC, and the tail after 50 fC](doc/pulse.png)

![Noise density at the pad](doc/noise.png)

![Peak amplitude against the best-fit line](doc/linearity.png)

The three plots are drawn by `make plots` (`doc/plots.py`, which needs matplotlib) from the same run,
on the extracted core.

The Verilog-A model, the noise-budget module and the datasheet are not built yet; `signoff/pending`
lists them and every other open item.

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

    make sim     # the channel at tt for a 10 fC event, with its figures
    make test    # the measurement code's tests

`make netlist` writes the cells' netlists from the xschem schematics into `build/netlist/`, and `make
layout` builds the drawn cells' GDS into `build/layout/` (Magic, and KLayout's Python as `$PYTHON_EXE`).
CI runs `.ci/run`, which builds everything, runs `make rules` and `make test` and then `signoff run` on
each configuration in `signoff/`, and prints the open items and its wall time (16 to 17 minutes on 8 cores).

The sign-off tool `signoff` is needed, together with ngspice, xschem, Magic, KLayout and the IHP SG13G2
PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `bias`, `csa`, `fbnet`, `shaper_net`, `shaper_amp`, `buffer` |
| `layout/` | Magic scripts of the drawn cells, the resistor-layer step, our kit-rule measurement, the layout picture |
| `spice/` | the levels above them: `shaper` and `frontend` |
| `benches/` | ngspice testbenches, one for each bench of the specification |
| `lufen/` | measurements that need more than `.meas`: INL, residue, ENC, phase margin |
| `signoff/` | the channel's configuration, the drawn core's (`core.toml`), the locked limits and the pending list |
| `tests/` | tests of the measurements, and the planted faults |
| `doc/` | design review, design failures, sizing notes, recorded attempts, and the plots with their generators |
