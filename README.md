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

All figures are from the schematic netlists, in the run `signoff run signoff/lufen_charge.toml` of
2026-12-25 (signoff 1.6c). Each row gives the range over its corners, tt (1.2 V, 27 C), slow_cold (ss,
1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives), or over its mismatch
samples.

| Row | Limit | Result (schematic) | Worst at |
|---|---|---|---|
| Peaking time, 10 fC, tt | 0.9 to 1.1 us | 0.98 us | tt |
| Peaking time, 10 fC | 0.7 to 1.3 us | 0.77 to 1.21 us | fast_hot |
| Peak gain, 10 fC | 4.5 to 6.5 mV/fC | 5.02 to 5.76 mV/fC | slow_cold |
| Peak gain, 10 mismatch samples | 4.5 to 6.5 mV/fC | 5.38 to 5.42 mV/fC | tt sample 9 |
| INL, 0.5 to 50 fC | at most 1% | 0.009 to 0.035% | fast_hot |
| INL, 5 mismatch samples at each extreme | at most 1% | 0.026 to 0.038% | slow_cold sample 2 |
| INL, stretch | at most 0.3% | 0.035% (met) | fast_hot |
| ENC, 2 pF sensor (estimate from .noise) | at most 300 e- | 218 to 287 e- | fast_hot |
| ENC, stretch | at most 200 e- | 287 e- (missed) | fast_hot |
| Charge-loop phase margin, sensor attached | at least 60 deg | 70.5 to 74.5 deg | slow_cold |
| Shaper op-amp phase margin, whole channel | at least 60 deg | 73.9 to 76.4 deg | fast_hot |
| Reference current after 10 us and 1 ms ramps | 3 to 30 uA | 4.9 to 10.5 uA | slow_cold, -40 C, 1.08 V |
| Start-up injection left after settling | at most 1% | 2e-4% at most | fast_hot, 85 C, 1.32 V |
| Residue from 12 us after 50 fC | at most 1% | 0.016 to 0.033% | tt |
| Residue, 10 mismatch samples | at most 1% | 0.067% at most | tt sample 3 |
| Supply power, tt | at most 1 mW | 0.81 mW | tt |
| Model against transistors, gain at 10 fC | at most 3% | not built | |
| CSA step per fC, 50 fC against 10 fC (project row) | at most 0.5% | 0.013 to 0.034% | fast_hot |
| Bias block's share of the pad noise power (project row) | at most 10% | 4.6 to 7.8% | slow_cold |

The ENC is an estimate: the pad noise from `.noise`, integrated from 1 Hz to 100 MHz, over the pad gain
of a 10 fC pulse at the same operating point. The stretch rows gate nothing. The ENC stretch row is out
of reach while Rf alone gives about 240 e- at fast_hot (71% of the pad noise power there).

![Pulse at the pad at 10 fC, and the tail after 50 fC](doc/pulse.png)

![Noise density at the pad](doc/noise.png)

![Peak amplitude against the best-fit line](doc/linearity.png)

The plots are drawn by `make plots` (`doc/plots.py`, which needs matplotlib) from the same run.

The drawn core, the extracted figures and the model are not built yet; `signoff/pending` lists them and
every other open item.

## Using it

    make sim     # the channel at tt for a 10 fC event, with its figures
    make test    # the measurement code's tests

`make netlist` writes the cells' netlists from the xschem schematics into `build/netlist/`. `make
schematics` types out the schematics that are generated from device tables (`xschem/*_sch.py`). CI runs
`.ci/run`, which builds everything, runs `make test` and then `signoff run` on each configuration in
`signoff/`, and prints the open items.

The sign-off tool `signoff` is needed, together with ngspice, xschem and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `bias`, `csa`, `fbnet`, `shaper_net`, `shaper_amp`, `buffer` |
| `spice/` | the levels above them: `shaper` and `frontend` |
| `benches/` | ngspice testbenches, one for each bench of the specification |
| `lufen/` | measurements that need more than `.meas`: INL, residue, ENC, phase margin |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, and the planted faults |
| `doc/` | design review, design failures, and the plots with their generator |
