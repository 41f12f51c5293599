# hydracell_pa

hydracell_pa is a 2.45 GHz power-amplifier hard macro for a wearable health-patch radio on SKY130. A
self-biased inverter drives a lumped Wilkinson-type splitter, which feeds two cascode class-AB cells in
parallel. Their drains meet in a lumped Wilkinson-type combiner, and an isolation resistor across the two
drains damps the odd-mode loop that the two cells form through their shared split and combine nodes. The
combiner's arms turn the 50 ohm load into the cells' 450 ohm load line, the match feeds the drains and blocks
the DC, and a trimmed bias mirror sets the cells' quiescent current from a bench reference. The main figure is
at least 8 dBm at 1 dB compression into 50 ohm.

```
          VDDD (1.62 to 1.98 V)                                 VDDPA (3.0 to 3.6 V)
            |                                                          |
 RFIN --[C]-+-[inverter]--[splitter]--G1--[cell 1]--D1--[combiner]--OUTC--[match]-- RFOUT
            (Rf self-bias)    | Riso_s   |           | Riso |          (feed coil, DC block)
                              +------G2--[cell 2]--D2--+
 IREF, TRIM4..TRIM0 --[bias mirror, 5-bit DAC, cell replica]-- VB (gates, through 150 ohm), VCAS (from VDDD)
```

The core (the two cells and Riso) is drawn in Magic, and every row of the specification simulates its
extraction. The other blocks are schematics with estimated wire loads. A Python AM-AM/AM-PM envelope model
(`hydracell/model.py`) gives the whole compression curve from block transients made at the same corner, and
the large-signal rows are shown by transistor transients at the drives that it predicts. The datasheet is
`doc/datasheet.rst`.

The macro has no logic. The trim code arrives on five static pins, so the specification's logic bench, logic
flow and logic fault do not apply to it, and none is built.

![pa_core layout](doc/pa_core_layout.png)

## Results

All figures are from `signoff run signoff/pa.toml` on 2026-12-21, read from
`build/signoff/pa/spec/values.csv`. The column "From" says which netlist made each figure. "extracted" means
transistors, with the drawn pa_core from its Magic extraction (capacitance only, finger arrays merged by
`layout/merge_fingers.py`) and every other block on its schematic with estimated wire loads; signoff labels
such a mixed netlist "schematic" in its table. "model" means the envelope model.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_plow | From | Status |
|---|---|---|---|---|---|---|---|---|---|
| Output at 0 dBm available drive, tt alone (dBm) | at least 8 | 14.48 |  |  |  |  |  | extracted | met |
| Output at 0 dBm available drive (dBm) | at least 8 | 14.48 | 12.61 | 13.27 | 15.60 | 15.06 | 12.94 | extracted | met |
| Output P1dB (dBm) | at least 8 | 12.51 | 9.29 | 9.34 | 12.69 | 12.88 | 8.56 | extracted | met |
| Drain efficiency at 8 dBm (%) | at least 20 | 23.25 | 25.30 | 25.74 | 21.90 | 21.36 | 26.25 | extracted | met |
| Supply power at 8 dBm (mW) | at most 60, tt | 36.93 |  |  |  |  |  | extracted | met |
| Model output against transistors at the model's P1dB drive (dB) | at most 0.5, tt | 0.12 |  |  |  |  |  | model and extracted | met |
| Transducer gain, small signal (dB) | at least 10 | 24.47 | 22.59 | 23.87 | 25.10 | 22.31 | 21.80 | extracted | met |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 3.37 | 2.53 | 2.78 | 4.65 | 4.79 | 4.19 | extracted | met |
| Odd-mode loop gain at a zero-phase crossing | at most 0.5 | 0.371 | 0.390 | 0.369 | 0.432 | 0.420 | 0.434 | extracted | met |
| Odd-mode loop gain, 20 mismatch samples at tt | at most 0.5 | 0.360 to 0.381 | | | | | | extracted | met |
| Driver self-bias loop phase margin (deg) | at least 45 | 90.2 | 82.0 | 81.0 | 98.5 | 96.9 | 81.9 | extracted | met |
| Start-up settling (ns) | at most 1000 | 492 | 540 | 487 | 450 | 512 | 532 | extracted | met |
| Iq error after trim, -20 to 85 C (%) | at most 6 | 1.61 | 0.56 | 0.56 | 0.93 | 0.93 | 1.50 | extracted | met |
| Iq error after trim, 20 mismatch samples at tt and at ff_cold (%) | at most 6 | 2.14 worst | | | 3.09 worst | | | extracted | met |
| Iq at code 16 before trim (mA) | reported | 5.77 | 5.85 | 5.85 | 5.70 | 5.70 | 5.79 | extracted | stretch |
| Iq at code 16, 20 mismatch samples at tt and at ff_cold (mA) | reported | 4.97 to 6.40 | | | 4.88 to 6.33 | | | extracted | stretch |
| Third harmonic at 8 dBm (dBc) | at most -30 | -60.4 | -57.7 | -57.9 | -58.6 | -60.4 | -54.2 | extracted | stretch, met |
| Output P1dB (dBm) | reported | 12.86 | 9.85 | 10.11 | 13.36 | 13.49 | 9.50 | model | stretch |
| Transducer gain, small signal (dB) | reported | 24.72 | 22.68 | 23.91 | 25.33 | 22.64 | 21.94 | model | stretch |

The mismatch runs have 20 samples each, at tt for the odd-mode loop and at tt and ff_cold for the quiescent
current. ss_cold_plow is ss_cold with the passives low, the least P1dB of the crossings (doc/corners.rst), and
a corner of `signoff/pa.toml` beside the five locked ones.

The project rows below carry goals in `signoff/pa.toml`, which gate CI.

| Project row | Goal | Worst | Where |
|---|---|---|---|
| Odd-mode margin (deg) | at least 45 | 55.9 | ss_hot |
| Trim law departure over 32 codes (%) | at most 1.0 | 0.64 | ss_cold |
| Peak cascode Vds at 0 dBm drive (V) | at most 10.5 | 6.25 | ff_cold |
| Peak cascode Vdg at 0 dBm drive (V) | at most 10.5 | 5.53 | ff_cold |
| Peak thin-device Vds at 0 dBm drive (V) | at most 1.95 | 1.48 | ff_hot |
| Peak thin-device Vgs at 0 dBm drive (V) | at most 1.95 | 1.31 | ss_cold |
| Odd-mode kick left after ten periods (share) | at most 0.1 | 5.75e-05 | ss_hot |
| Loss of combiner and match at 8 dBm (dB) | none | 0.85 | ss_hot and ss_cold |
| Least Rollett K, 0.1 to 10 GHz, through the package of the datasheet | above 1 | 1.87 | ss_cold |
| Transducer gain through the same package (dB) | at least 10 | 22.09 | ss_cold_plow |

The drawn core has its own sign-off, `signoff run signoff/pa_core.toml` of the same day, which ended SIGNOFF
PASS. DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches 11 devices and 7
ports. The area is 17,413 um2. The extraction holds 1,516 fF of wiring capacitance, most of it beside
the decoupling capacitors (VB to VSS 698 fF, VCAS to VSS 398 fF). Each drain carries 95.5 fF of it and each
gate 35.3 fF, and the combiner's arms take the drain's share as their own end capacitance. The core's own row,
odd_loop_gain_core, reads 0.371, 0.390 and 0.432 at tt, ss_hot and ff_cold. Its planted layout fault (the VCAS tap under
the drain plate) is caught by LVS.

### Design targets

| Target | Goal | Figure | |
|---|---|---|---|
| P1dB at every corner | at least 9 dBm | 9.29 dBm at ss_hot; 8.56 dBm at ss_cold_plow | met at the five locked corners, **not met** at ss_cold_plow |
| Drain efficiency at 8 dBm | at least 22 % | 21.36 % at ff_hot | **not met** |
| Odd-mode loop gain | at most 0.35 | 0.434 at ss_cold_plow, 0.432 at ff_cold | **not met** |
| Iq error after trim, with the mismatch runs | at most 4.5 % | 3.09 % at ff_cold sample 16 | met |
| Small-signal gain | 18 to 26 dB | 21.80 to 25.10 dB | met |
| Iq at code 16 before trim | 6 mA within 10 % | 5.70 to 5.85 mA over the corners; 4.88 to 6.40 mA over the mismatch samples | met at the corners |
| Saturated output at ss_hot, 0 dBm drive | at least 9 dBm | 12.61 dBm | met |
| Supply power at 8 dBm | below 40 mW | 36.93 mW | met |

Efficiency at 3.6 V and P1dB at 3.0 V pull the load line apart. We keep 450 ohm, and doc/attempts.rst records
the trade. The odd-mode loop gain against its fixed 450 ohm reference cannot reach 0.35 on this core for any
Riso, also recorded there.

### Cell operating point at code 16

From the iq_trim bench of the same run, at each corner's own temperature and supplies.

| Corner | Cell current (mA) | VB (V) | Thin drain (V) | VCAS (V) | Code the trim picks |
|---|---|---|---|---|---|
| tt | 2.89 | 0.778 | 0.731 | 1.80 | 18 |
| ss_hot | 2.94 | 0.797 | 0.558 | 1.62 | 17 |
| ss_cold | 2.91 | 0.843 | 0.493 | 1.62 | 17 |
| ff_cold | 2.83 | 0.741 | 0.915 | 1.98 | 18 |
| ff_hot | 2.87 | 0.697 | 0.983 | 1.98 | 18 |
| ss_cold_plow | 2.88 | 0.843 | 0.494 | 1.62 | 17 |

### Coils

Every coil is an inductor with a series resistor for Q of 15 at 2.45 GHz, as the specification states, and
nothing else. The largest are the combiner arms (13.2 nH), the splitter arms (11.3 nH) and the feed coil
(7.19 nH). A kit spiral of that size has about 205 fF across its winding and resonates near 3.5 GHz, and the
rows do not hold with that capacitance (doc/corners.rst, coil self-capacitance). The rows are therefore valid
for coils of Q 15 whose self-resonance lies well above the third harmonic, and not for the kit's on-die spirals
as they are.

## Use

The first command sets up a fresh machine (pip packages, xschem's folder), netlists the schematics, draws and
extracts the core, and runs the PA at the typical corner with its results table. The second runs the unit
tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`.

```
make
make test
```

On 8 cores `make test` in a fresh clone with an empty HOME and a copy of shared/ beside it (`.ci/run`) took
10 min 27 s of wall time and 43 CPU minutes on 2026-12-21. Most of it is large_signal, which builds the
envelope model from 20 block transients at each corner, and its rerun at every corner under the match fault.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice,
xschem, Magic and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that every failure is on the pending list, and the macro is not released while
it is. `make crossings` runs every bench at the crossings of the specification's ranges, and `make coil-study`
the rows with spiral self-capacitance, both outside CI.

`make datasheet` redraws every figure of the datasheet: the layout plot above and the plots in `doc/plots/`
(drawn by `hydracell/datasheet.py`). It runs sparam, odd_loop, iq_trim and large_signal at the six corners,
and odd_loop at tt on a copy of the project in `build/datasheet/riso_removed` with
`tests/faults/riso_removed.patch` applied, which gives the curves labelled "Riso removed". The plots of output
power, gain and drain efficiency read `model_curve.csv` and `transistor_points.csv` from each large_signal
run. The datasheet's table of electrical characteristics is written from a full run by
`python3 -m hydracell.characteristics build/signoff/pa/spec/values.csv doc/datasheet.rst`.

## Blocks

| Block | Entry | Ports |
|---|---|---|
| pa_driver | xschem/pa_driver.sch | IN OUT VDDD VSS |
| pa_splitter | xschem/pa_splitter.sch | IN G1 G2 VSS |
| pa_cell | xschem/pa_cell.sch | G VB VCAS D VSS |
| pa_core | spice/pa_core.spice, drawn by layout/pa_core.tcl | G1 G2 VB VCAS D1 D2 VSS |
| pa_combiner | xschem/pa_combiner.sch | D1 D2 OUTC VSS |
| pa_match | xschem/pa_match.sch | IN OUT VDDPA VSS |
| pa_bias | xschem/pa_bias.sch | IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VB VCAS VDDD VSS |
| pa_frame, pa_top | spice/pa_top.spice | pa_top: RFIN RFOUT IREF TRIM4..TRIM0 VDDPA VDDD VSS VSSPA |

| Pin | Range | Notes |
|---|---|---|
| RFIN | 50 ohm source | AC-coupled inside |
| RFOUT | 50 ohm load | DC-blocked inside |
| IREF | 100 uA sunk | bench reference with 1 Mohm in parallel |
| TRIM4..TRIM0 | VDDD logic levels | binary code, 16 is nominal |
| VDDPA | 3.0 to 3.6 V | the two cells alone, through the match's feed coil |
| VDDD | 1.62 to 1.98 V | driver, bias, trim and VCAS |
| VSS | ground | driver and splitter |
| VSSPA | ground | cells, bias, combiner and match, joined to VSS on the board only |

The layout script draws the two cells as mirror images about the vertical axis, with Riso on the axis between
the drain straps, dummy poly at both ends of each finger array, a ptap ring around each cell, and the MIM
decoupling below the devices. `make layout` writes `build/layout/pa_core.gds`, `make extract` extracts it
through signoff and merges each finger array into one device, and `make layout-png` redraws the picture above.

## Trim

The tester reads the VDDPA current with no RF at code 16 and 27 C, and runs the procedure on it:

```
$ python3 -m hydracell.trim 5.77
5.7700 mA: code 18  TRIM4=1 TRIM3=0 TRIM2=0 TRIM1=1 TRIM0=0  expected 6.061 mA
```

With no argument it reads one reading a line from standard input, for a lot. The procedure takes the DAC as
built to give I(code) = I16 (23.7 + code) / 39.7 and picks the nearest code. It accepts exactly the readings
that code 31 or code 0 can bring within 6 % of 6 mA by that law, 4.093 to 10.654 mA. A reading that is missing,
not a number, not finite or outside that window gets a one-line error naming it, and the exit status is 1.
The dac_law bench sweeps the 32 codes at every corner and prints the largest departure from the law.

## Benches

| Bench | Form | Prints |
|---|---|---|
| drive | deck, 0 dBm available from 50 ohm | pout_dbm, peak cascode Vds and Vdg, peak thin-device Vds and Vgs |
| sparam | `.sp` deck with 50 ohm ports, post in `hydracell/sparam.py` | gain_db, k_min |
| sparam_package | the same through the package of the datasheet, ports on the board | gain_db, k_min |
| odd_loop | deck with antiphase AC injection at G1/G2 and D1/D2, codes 16 and 31, post in `hydracell/odd_loop.py` | loop_gain_max, crossings, odd_margin_deg |
| large_signal | command, `hydracell/large_signal.py` with the model `hydracell/model.py` | trim_code, model_p1db_dbm, model_gain_db, model_error_db, p1db_dbm, drain_eff_pct, supply_mw, hd3_dbc, output_loss_db, odd_decay |
| iq_trim | command, `hydracell/iq_trim.py` around the trim procedure `hydracell/trim.py` | iq_midscale_ma, trim_code, iq_error_pct |
| dac_law | command, `hydracell/dac_law.py`, all 32 codes in one deck | law_departure_pct |
| startup | deck, supplies ramped in 100 ns with no RF, post in `hydracell/startup.py` | settle_ns |
| driver_loop | deck, double injection at the end of Rf on three copies of the PA | phase_margin_deg |

large_signal trims the part with the product procedure at 27 C and takes a gain reference from a transistor
transient at -30 dBm. It then builds the envelope model from two sets of ten block transients: the driver with
the splitter into the core, whose drains sit on VDDPA (available power at RFIN to the gate voltage), and the
core with the combiner and match into 50 ohm, its gates driven from a 5 ohm source (gate voltage to output
voltage). The sweep runs on the model. Transistor transients of the whole PA follow at the model's 8 dBm drive
and 1 dB either side, which bracket 8.0 dBm for efficiency, supply power and HD3, and at the model's P1dB
drive, which gives model_error_db. P1dB on transistors is bracketed within 1 dB of drive by at most three 1 dB
steps from the model's P1dB drive. If the transistors compress 1 dB or more at the model's 8 dBm drive while
the model puts P1dB above 8 dBm, the model is not confirmed and the bench fails. Figures named `model_` come
from the model and the rest from transistors. Each run leaves `model_curve.csv` and `transistor_points.csv` for
the datasheet's plots.

odd_loop takes the wave loop gain against the splitter's and combiner's port impedances (150 and 450 ohm),
which are fixed in one place. Beside it, odd_margin_deg is the phase margin of Z_network / Z_core where their
magnitudes meet, which needs no reference and reads the damping of the odd mode (45 degrees is a Q of 1).

## Documents

- `doc/datasheet.rst`: the datasheet, with its plots in `doc/plots/`.
- `doc/design_review.rst`: the review table, with the test or run that covers each finding.
- `doc/corners.rst`: the crossings of the specification's ranges and the coil self-capacitance study.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/attempts.rst`: the attempts made on each missed limit and design target.
