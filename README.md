# hydracell_pa

hydracell_pa is a 2.45 GHz power-amplifier hard macro for a wearable health-patch radio on SKY130. A
self-biased inverter drives a lumped Wilkinson-type splitter, which feeds two cascode class-AB cells in
parallel. Their drains meet in a lumped Wilkinson-type combiner, and an isolation resistor across the two
drains damps the odd-mode loop that the two cells form through their shared split and combine nodes. An output
match turns 50 ohm into the cells' load line, and a trimmed bias mirror sets their quiescent current from a bench
reference. The main figure is at least 8 dBm at 1 dB compression into 50 ohm.

```
          VDDD (1.62 to 1.98 V)                                 VDDPA (3.0 to 3.6 V)
            |                                                          |
 RFIN --[C]-+-[inverter]--[splitter]--G1--[cell 1]--D1--[combiner]--OUTC--[match]-- RFOUT
            (Rf self-bias)    | Riso_s   |           | Riso |          (feed coil)
                              +------G2--[cell 2]--D2--+
 IREF, TRIM4..TRIM0 --[bias mirror, 5-bit DAC, cell replica]-- VB (gates, through 150 ohm), VCAS (from VDDD)
```

The first cut is built as schematics on transistors. The core (two cells and Riso) is not drawn yet, and the
envelope model does not exist yet; both stand in `signoff/pending`.

## Results

All figures are on schematic netlists, from `signoff run signoff/pa.toml` on 2026-12-21 (48 s on 8 cores), read
from `build/signoff/pa/spec/values.csv`. Nothing here is from an extracted layout or from the model.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Output at 0 dBm available drive (dBm) | at least 8 | 13.85 | 12.04 | 12.61 | 15.15 | met |
| Output P1dB (dBm) | at least 8 | 11.07 | 8.61 | 8.61 | 11.15 | met |
| Drain efficiency at 8 dBm (%) | at least 20 | 23.55 | 25.76 | 26.45 | 22.00 | met |
| Supply power at 8 dBm (mW) | at most 60, tt | 36.55 | | | | met |
| Transducer gain, small signal (dB) | at least 10 | 24.85 | 22.90 | 24.31 | 25.69 | met |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 11.4 | 12.9 | 11.2 | 11.3 | met |
| Odd-mode loop gain at a zero-phase crossing | at most 0.5 | 0.279 | 0.328 | 0.314 | 0.344 | met |
| Driver self-bias loop phase margin (deg) | at least 45 | 90.3 | 82.1 | 81.1 | 98.6 | met |
| Start-up settling (ns) | at most 1000 | 386 | 515 | 516 | 316 | met |
| Iq error after trim, -20 to 85 C (%) | at most 6 | 1.91 | 0.76 | 0.76 | 3.73 | met |
| Iq error after trim, 20 mismatch samples at tt (%) | at most 6 | 2.81 worst | | | | met |
| Iq at code 16 before trim (mA) | reported | 6.06 | 5.89 | 5.89 | 6.61 | stretch |
| Iq at code 16, 20 mismatch samples at tt (mA) | reported | 5.26 to 6.49 | | | | stretch |
| Third harmonic at 8 dBm (dBc) | at most -30 | -52.5 | -50.6 | -51.1 | -51.2 | stretch, met |
| Model against transistors at P1dB (dB) | at most 0.5 | | | | | **not measured: no model yet** |

Two project rows are printed beside them. The output network (combiner and match) loses 0.80 to 0.86 dB from the
drains to RFOUT at 8 dBm. The antiphase kick of 0.25 V between D1 and D2 at the 8 dBm drive has decayed below
the simulator's resolution ten periods later at every corner, so odd_decay prints 0 against its goal of 0.1.
With Riso taken out, odd_loop at tt reads 0.89 at a crossing near 2.52 GHz (doc/design_review.rst).

### Design targets of the first cut, tt

| Target | Goal | Figure | |
|---|---|---|---|
| Small-signal gain | 18 to 26 dB | 24.85 dB | met |
| P1dB | at least 9 dBm | 11.07 dBm | met |
| Drain efficiency at 8 dBm | at least 24 % | 23.55 % | **not met** |
| Iq at code 16 before trim | 6 mA within 10 % | 5.89 to 6.61 mA over the corners | met |
| Rollett K | above 1 | 11.4 | met |
| Odd-mode loop gain | below 0.25 | 0.279 | **not met** |
| Supply power | below 40 mW | 36.55 mW | met |
| Saturated output at ss_hot, 0 dBm drive | at least 9 dBm | 12.04 dBm | met |

### Cell operating point at code 16

From the iq_trim bench of the same run, at each corner's own temperature and supplies.

| Corner | Cell current (mA) | VB (V) | Thin drain (V) | VCAS (V) |
|---|---|---|---|---|
| tt | 3.03 | 0.783 | 0.727 | 1.80 |
| ss_hot | 2.95 | 0.798 | 0.557 | 1.62 |
| ss_cold | 2.94 | 0.845 | 0.492 | 1.62 |
| ff_cold | 3.24 | 0.752 | 0.905 | 1.98 |

## Use

The first command sets up a fresh machine (pip packages, xschem's folder), netlists the schematics and runs the
PA at the typical corner with its results table. The second runs the unit tests, then `signoff run` on each
configuration in `signoff/`, then prints `signoff/pending`.

```
make
make test
```

On 8 cores `make test` in a fresh clone with an empty HOME (`.ci/run`) took 69 s of wall time on 2026-12-21,
of which `signoff run` was about 56 s (some 4.6 CPU minutes).

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice,
xschem and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off;
SIGNOFF OPEN means that every failure is on the pending list, and the macro is not released while it is.

## Blocks

| Block | Entry | Ports |
|---|---|---|
| pa_driver | xschem/pa_driver.sch | IN OUT VDDD VSS |
| pa_splitter | xschem/pa_splitter.sch | IN G1 G2 VSS |
| pa_cell | xschem/pa_cell.sch | G VB VCAS D VSS |
| pa_core | spice/pa_core.spice | G1 G2 VB VCAS D1 D2 VSS |
| pa_combiner | xschem/pa_combiner.sch | D1 D2 OUTC VSS |
| pa_match | xschem/pa_match.sch | IN OUT VDDPA VSS |
| pa_bias | xschem/pa_bias.sch | IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VB VCAS VDDD VSS |
| pa_frame, pa_top | spice/pa_top.spice | pa_top: RFIN RFOUT IREF TRIM4..TRIM0 VDDPA VDDD VSS |

| Pin | Range | Notes |
|---|---|---|
| RFIN | 50 ohm source | AC-coupled inside |
| RFOUT | 50 ohm load | DC-blocked inside |
| IREF | 100 uA sunk | bench reference with 1 Mohm in parallel |
| TRIM4..TRIM0 | VDDD logic levels | binary code, 16 is nominal |
| VDDPA | 3.0 to 3.6 V | the two cells alone, through the match's feed coil |
| VDDD | 1.62 to 1.98 V | driver, bias, trim and VCAS |

## Benches

| Bench | Form | Prints |
|---|---|---|
| drive | deck, 0 dBm available from 50 ohm | pout_dbm |
| sparam | `.sp` deck with 50 ohm ports, post in `hydracell/sparam.py` | gain_db, k_min |
| odd_loop | deck with antiphase AC injection at G1/G2 and D1/D2, codes 16 and 31, post in `hydracell/odd_loop.py` | loop_gain_max, crossings |
| large_signal | command, `hydracell/large_signal.py` | trim_code, p1db_dbm, drain_eff_pct, supply_mw, hd3_dbc, output_loss_db, odd_decay |
| iq_trim | command, `hydracell/iq_trim.py` around the trim procedure `hydracell/trim.py` | iq_midscale_ma, trim_code, iq_error_pct |
| startup | deck, supplies ramped in 100 ns with no RF, post in `hydracell/startup.py` | settle_ns |
| driver_loop | deck, double injection at the end of Rf on three copies of the PA | phase_margin_deg |

large_signal trims the part with the product procedure at 27 C, then finds the 8 dBm drive by a secant search on
transistors (at most four transients), because the envelope model that should predict it does not exist yet.
It runs 1 dB below and above that drive, steps 1 dB at a time (at most three more) until 1 dB of compression is
bracketed, and never extrapolates. Mismatch is simulated only in the 20-sample iq_trim rows at tt. The crossings
of the specification's ranges outside the four corners have not been run yet.

## Documents

- `doc/design_review.rst`: the review table, with the test or run that covers each finding.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/attempts.rst`: the attempts made on each missed limit.
