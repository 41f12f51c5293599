# hydracell_pa

hydracell_pa is a 2.45 GHz power-amplifier hard macro for a wearable health-patch radio on SKY130. A
self-biased inverter drives a lumped Wilkinson-type splitter, which feeds two cascode class-AB cells in
parallel. Their drains meet in a lumped Wilkinson-type combiner, and an isolation resistor across the two
drains damps the odd-mode loop that the two cells form through their shared split and combine nodes. The
combiner's arms are L sections on the drains' own capacitance, and with the match's 7 pF DC block each cell
sees a load line of 428 to 444 ohm at the pads and 557 to 578 ohm behind the package's output lead (drain_load
bench, every corner). The match feeds the drains and blocks the DC, and a trimmed bias mirror sets the cells'
quiescent current from a bench reference. The main figure is at least 8 dBm at 1 dB compression into 50 ohm.
A second output match, chosen at integration, gives the 5 dBm mode with a higher load line and a third of the
idle current's power (see 5 dBm mode below).

```
          VDDD (1.62 to 1.98 V)                                 VDDPA (3.0 to 3.6 V)
            |                                                          |
 RFIN --[C]-+-[inverter]--[splitter]--G1--[cell 1]--D1--[combiner]--OUTC--[match]-- RFOUT
            (Rf self-bias)    | Riso_s   |           | Riso |          (feed coil, DC block)
                              +------G2--[cell 2]--D2--+
 IREF, TRIM4..TRIM0, EN --[bias mirror, 5-bit DAC, cell replica]-- VB (gates, through 150 ohm), VCAS (from VDDD)
                          \-- DON to the driver once VB has risen
 VSS: driver, splitter     VSSPA: cells, bias, combiner, match     joined on the die by a 0.3 ohm strap
```

The core (the two cells and Riso), the driver and the bias are drawn in Magic, and every row of the
specification simulates their extractions. The splitter, combiner and match are schematics of coils and
capacitors, and the routes between blocks carry estimated wire loads. A Python AM-AM/AM-PM envelope model
(`hydracell/model.py`) gives the whole compression curve from block transients made at the same corner, and
the large-signal rows are shown by transistor transients at the drives that it predicts. The datasheet is
`doc/datasheet.rst`.

The macro has no logic. The trim code arrives on five static pins, and the enable pin EN switches kit
transistors in the driver and the bias directly, with the driver's turn-on sequenced by a transistor whose
gate follows VB (Power-down, below). No part of it is standard cells, so the specification's logic bench,
logic flow and logic fault do not apply to it, and none is built.

![pa_core layout](doc/pa_core_layout.png)

![pa_driver layout](doc/pa_driver_layout.png)

![pa_bias layout](doc/pa_bias_layout.png)

## Results

All figures are from `signoff run signoff/pa.toml` in `.ci/run` on a clean clone on 2026-12-23, read from
`build/signoff/pa/spec/values.csv`. The column "From" says which netlist made each figure. "extracted" means
transistors, with the drawn pa_core, pa_driver and pa_bias from their Magic extractions (capacitance only, each
finger array merged into one finger repeated by m by `layout/merge_fingers.py`) and the splitter, combiner and
match on their schematics, with estimated wire loads on the routes between blocks; signoff labels such a mixed
netlist "schematic" in its table. "model" means the envelope model.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_plow | sf_hot_high | From | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| Output at 0 dBm available drive, tt alone (dBm) | at least 8 | 14.19 |  |  |  |  |  |  | extracted | met |
| Output at 0 dBm available drive (dBm) | at least 8 | 14.19 | 12.41 | 13.02 | 15.36 | 14.76 | 12.74 | 14.99 | extracted | met |
| Output P1dB (dBm) | at least 8 | 11.79 | 9.16 | 9.21 | 11.84 | 12.15 | 8.63 | 12.81 | extracted | met |
| Drain efficiency at 8 dBm (%) | at least 20 | 24.32 | 26.66 | 27.37 | 22.44 | 21.82 | 26.92 | 21.81 | extracted | met |
| Supply power at 8 dBm (mW) | at most 60, tt | 35.89 |  |  |  |  |  |  | extracted | met |
| Model output against transistors at the model's P1dB drive (dB) | at most 0.5, tt | 0.28 |  |  |  |  |  |  | model and extracted | met |
| Transducer gain, small signal (dB) | at least 10 | 23.85 | 21.99 | 23.45 | 24.38 | 21.41 | 20.77 | 23.10 | extracted | met |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 6.40 | 6.09 | 5.48 | 7.45 | 8.70 | 7.35 | 5.99 | extracted | met |
| Odd-mode loop gain at a zero-phase crossing | at most 0.5 | 0.380 | 0.442 | 0.425 | 0.436 | 0.424 | 0.439 | 0.375 | extracted | met |
| Odd-mode loop gain, 20 mismatch samples at tt | at most 0.5 | 0.378 to 0.403 | | | | | | | extracted | met |
| Driver self-bias loop phase margin (deg) | at least 45 | 80.6 | 75.3 | 74.9 | 86.8 | 85.2 | 74.7 | 81.0 | extracted | met |
| Start-up settling (ns) | at most 1000 | 480 | 530 | 481 | 440 | 497 | 511 | 463 | extracted | met |
| Iq error after trim, -20 to 85 C (%) | at most 6 | 0.54 | 1.24 | 1.24 | 1.33 | 1.33 | 1.23 | 1.39 | extracted | met |
| Iq error after trim, 20 mismatch samples at tt and at ff_cold (%) | at most 6 | 2.32 worst (tt sample 10) | | | | | | | extracted | met |
| Iq at code 16 before trim (mA) | reported | 5.86 | 5.81 | 5.81 | 5.91 | 5.91 | 5.75 | 5.91 | extracted | stretch |
| Iq at code 16, 20 mismatch samples at tt and at ff_cold (mA) | reported | 5.37 to 6.39 over both | | | | | | | extracted | stretch |
| Third harmonic at 8 dBm (dBc) | at most -30 | -48.4 | -45.5 | -45.8 | -48.0 | -49.2 | -45.2 | -50.3 | extracted | stretch, met |
| Output P1dB (dBm) | reported | 12.24 | 9.67 | 9.85 | 12.43 | 12.78 | 9.38 | 13.41 | model | stretch |
| Transducer gain, small signal (dB) | reported | 24.18 | 22.25 | 23.67 | 24.71 | 21.78 | 21.20 | 23.43 | model | stretch |

The mismatch runs have 20 samples each, at tt for the odd-mode loop and at tt and ff_cold for the quiescent
current. ss_cold_plow is ss_cold with the passives low, the least P1dB of the first crossings, and
sf_hot_high (sf, 3.6 V, 1.98 V, 85 C) the least drain efficiency of the crossings (doc/corners.rst).
Both are corners of `signoff/pa.toml` beside the five locked ones.

### In the package

The specification's rows are judged at the die's pads. The integration environment is the datasheet's stated
package on every pin (`spice/pa_package.spice`), with the RF source, the load and the supplies on the board, and
every coil resonating at its least self-resonance (2.5 times the carrier) while it keeps its inductance and Q
at 2.45 GHz (`benches/coils.py`). large_signal runs transistor transients of the whole PA there, on a ladder
of drives that starts from the die-level model's drives. These are project rows with goals, from the same run.

| Project row | Goal | tt | ss_hot | ss_cold_plow | sf_hot_high | From |
|---|---|---|---|---|---|---|
| Output P1dB in the integration environment (dBm) | at least 8 | 10.65 | 9.03 | 8.61 | 11.44 | extracted |
| Drain efficiency at 8 dBm in the integration environment (%) | at least 20 | 25.63 | 28.13 | 28.46 | 22.94 | extracted |

`make integration` ran the same ladder at every corner and crossing (doc/corners.rst), before the power-down
switches went in: the least P1dB in the package was 8.76 dBm (ss_hot_plow) and the least efficiency 23.81 %
(sf_hot_high). The studies outside CI (doc/corners.rst) were not run again with the switches, nor with the
cascode's half-length stripes (pa_core below), except the 5 dBm mode's crossed supplies.

The other project rows below also carry goals in `signoff/pa.toml`, which gate CI.

| Project row | Goal | Worst | Where |
|---|---|---|---|
| Odd-mode margin (deg) | at least 45 | 53.7 | ss_hot |
| Trim law departure over 32 codes (%) | at most 1.0 | 0.62 | ss_cold_plow |
| Peak cascode Vds at 0 dBm drive (V) | at most 10.5 | 6.59 | ff_cold |
| Peak cascode Vdg at 0 dBm drive (V) | at most 10.5 | 5.70 | ff_cold |
| Peak thin-device Vds at 0 dBm drive (V) | at most 1.95 | 1.38 | sf_hot_high |
| Peak thin-device Vgs at 0 dBm drive (V) | at most 1.95 | 1.28 | ss_cold |
| Odd-mode kick left after ten periods (share) | at most 0.1 | 5.76e-05 | ss_hot |
| Gain peak over the carrier's gain, 0.1 to 10 GHz (dB) | at most 1 | 0.32 | ss_cold |
| Least K through the stated package | above 1 | 2.13 | ff_cold |
| Least K through a chip-scale package (0.1 nH supplies, 0.05 nH grounds) | above 1 | 6.61 | ff_cold |
| Least K, grounds at 0.2 nH, each supply at 0.1 and 2 nH | above 1 | 1.79 | ff_cold |
| Least K, grounds at 0.3 nH, each supply at 0.1 and 2 nH | above 1 | 1.41 | ff_cold |
| Loss of combiner and match at 8 dBm (dB) | none | 0.60 | ss_hot and ss_cold |
| Transducer gain through the stated package (dB) | at least 10 | 22.75 | ss_cold_plow |

The three drawn blocks have their own sign-offs in the same CI run, each of kind analog with its one block
extracted in the whole PA and one row on that block alone at tt, ss_hot and ff_cold. All three ended SIGNOFF
PASS, with DRC clean in the kit's KLayout deck and in Magic's full rules and LVS matching.

| Configuration | Block | Area (um2) | LVS | Row on the block, worst | Planted layout fault |
|---|---|---|---|---|---|
| `signoff/pa_core.toml` | pa_core | 17,413 | 11 devices, 7 ports | odd-mode loop gain 0.442 at ss_hot (at most 0.5) | the VCAS tap under the drain plate, caught by LVS |
| `signoff/pa_driver.toml` | pa_driver | 1,795 | 6 devices, 5 ports | self-bias loop phase margin 75.3 deg at ss_hot (at least 45) | none |
| `signoff/pa_bias.toml` | pa_bias | 26,706 | 42 devices, 12 ports | Iq error after trim 1.33 % at ff_cold (at most 6) | one unit of the DAC's most significant bit off its track, caught by LVS |

### Stability in a package

The RF source and load return on the board, so the output current reaches them through the ground wires, and
the die's ground moves against the board with it. VSS and VSSPA are joined on the die by a metal-4 strap of
about 0.3 ohm, the VDDPA decoupling is 80 pF in series with 4.0 ohm, and the driver's VDDD carries no RF
decoupling. `make package-sweep` runs every supply wire at 0.1, 0.5 and 2 nH against every ground wire from
0.05 to 0.5 nH, set apart, at every corner (225 packages in one deck a corner). On 2026-12-22 K stayed above 1
for every supply wire with each ground wire up to 0.3 nH at the seven sign-off corners, and up to 0.2 nH with
the crossings as well, where sf and fs at 3.6 V and -20 C hold only to 0.2 nH. With VSS and VSSPA bonded to one
pin, that pin must stay at or below 0.1 nH. The sweep ran on the core with full-length cascode stripes and was not
run again. With the half stripes the window's 0.3 nH edges in CI read at least 1.41 (ff_cold), against 1.03
before. The datasheet (Package) gives the window and the stated package.

### Design targets

| Target | Goal | Figure | |
|---|---|---|---|
| P1dB at every corner, at the pads | at least 9 dBm | 8.63 dBm at ss_cold_plow and 9.16 dBm at ss_hot (8.91 dBm at the crossing ss_hot_plow in `make crossings`, before the power-down switches, the drawn driver and bias and the half stripes) | **not met** at 3.0 V with the passives low |
| P1dB at every corner, in the package | at least 9 dBm | 8.61 dBm at ss_cold_plow and 9.03 dBm at ss_hot; 8.76 dBm at the crossing ss_hot_plow in `make integration`, before the power-down switches, the drawn driver and bias and the half stripes | **not met** at ss_cold_plow and two crossings |
| Drain efficiency at 8 dBm | at least 22 % | 21.81 % at sf_hot_high and 21.82 % at ff_hot | **not met** since the half stripes; met before them (22.49 % at ff_hot) |
| Odd-mode loop gain | at most 0.35 | 0.442 at ss_hot | **not met** |
| Iq error after trim, with the mismatch runs | at most 4.5 % | 2.32 % at tt sample 10 | met |
| Small-signal gain | 18 to 26 dB | 20.77 to 24.38 dB | met |
| Iq at code 16 before trim | 6 mA within 10 % | 5.75 to 5.91 mA over the corners; 5.37 to 6.39 mA over the mismatch samples | met at the corners |
| Saturated output at ss_hot, 0 dBm drive | at least 9 dBm | 12.41 dBm | met |
| Supply power at 8 dBm | below 40 mW | 35.89 mW | met |
| Window of ground inductance in a package | at least 0.3 nH | 0.3 nH at the sign-off corners, 0.2 nH with the crossings in `make package-sweep` (on the 18 pF network, before the drawn driver and bias and the half stripes); now the 0.3 nH edges of CI hold at the sign-off corners (1.41 at ff_cold) | **not met** at the crossings in the last full sweep, which was not repeated |

The output network's L-section arms (doc/attempts.rst, drain efficiency) met the P1dB and efficiency targets at
the pads, which the first network's load line could not give together. They raise the gain and the odd-mode
loop gain. The odd-mode loop gain against its fixed 450 ohm reference cannot reach 0.35 on this core for any
Riso, also recorded there. In the stated package the output lead raises the load line, and the DC block of
7 pF in place of 18 pF takes back part of it. That raised the least P1dB over the pads and the package from
8.65 to 8.90 dBm, but at ss_cold_plow neither place reaches 9 dBm for any DC block from 3.5 to 18 pF, because
there the soft compression of the driver and the cells' gates sets the 1 dB point (doc/attempts.rst, P1dB in the
integration environment). The package sweep that gives the window was run on the 18 pF network and not repeated;
K through the stated package, the chip-scale package and the window's edges in CI moved by at most 0.01 with
the new block.

The cascode's half-length stripes (doc/failures.rst) took out most of the coupling from each drain to its mid
node. That coupling had made the drains' conductance negative near the carrier, which also raised the gain, so
small-signal gain fell by 0.46 to 0.64 dB and drain efficiency at 8 dBm by 0.57 to 0.91 points, and P1dB moved
by -0.32 to +0.32 dB (doc/attempts.rst, die-level K of the 5 dBm mode).

### Cell operating point at code 16

From the iq_trim bench of the same run, at each corner's own temperature and supplies. VCAS sits about
16 mV under VDDD, the drop of the bias's current across its 75 ohm feed.

| Corner | Cell current (mA) | VB (V) | Thin drain (V) | VCAS (V) | Code the trim picks |
|---|---|---|---|---|---|
| tt | 2.93 | 0.779 | 0.717 | 1.78 | 17 |
| ss_hot | 2.92 | 0.800 | 0.543 | 1.60 | 17 |
| ss_cold | 2.89 | 0.847 | 0.479 | 1.60 | 17 |
| ff_cold | 2.95 | 0.741 | 0.903 | 1.97 | 17 |
| ff_hot | 2.97 | 0.697 | 0.970 | 1.97 | 17 |
| ss_cold_plow | 2.86 | 0.846 | 0.483 | 1.61 | 18 |
| sf_hot_high | 2.97 | 0.701 | 1.005 | 1.96 | 17 |

### Coils

Every coil is an inductor with a series resistor for Q of 15 at 2.45 GHz, as the specification states, and the
rows at the pads use it. The coils are the combiner arms (11.0 nH), the splitter arms (11.3 nH) and the feed
coil (8.28 nH). A real coil is bought by its inductance and Q at 2.45 GHz and its least self-resonance.
`make coil-study` gives each coil a self-capacitance that resonates it at a multiple m of the carrier while it
keeps its inductance and Q at 2.45 GHz, and runs every bench at tt, ss_hot, ss_cold_plow, ff_hot and
sf_hot_high. On 2026-12-22 every row held from 2.5 times the carrier up, and at twice the carrier die-level K
and K at the window's edges fell below 1, so each coil must resonate at 6.12 GHz or above (doc/corners.rst,
coil self-resonance). The integration environment takes that least self-resonance. A kit spiral of this size
carries about 205 fF and resonates near 3.3 GHz, so the rows do not hold for the kit's on-die spirals as they
are.

## 5 dBm mode

The second mode keeps the driver, splitter, drawn core, combiner and bias and replaces pa_match with
pa_match_5dbm, whose feed coil and series coil form an L-section that puts 34 + j26 ohm at OUTC. Each drain
then sees 682 to 706 ohm at the pads and 863 to 890 ohm behind the RF lead, against 428 to 444 and 557 to 578
ohm in the 8 dBm mode. The cells idle at 3.5 mA in place of 6 mA. IREF is scaled with it, to 58.3 uA, so the
trim DAC works about midscale as in the main mode, and the trim takes the mode's target
(`python3 -m hydracell.trim --mode 5dbm READING`). `signoff/pa_5dbm.toml` binds pa_back (the combiner and the
match) to `spice/pa_back_5dbm.spice` and includes `spice/mode_5dbm.spice` (pa_iref), so every bench runs the
mode unchanged, and pa_top read that way is pa_top_5dbm.

| Mode | Match | Z_OUTC at tt (ohm) | Load line at the drain, pads and behind the RF lead (ohm) | Network loss, pads and lead (dB) | Iq (mA) | IREF (uA) |
|---|---|---|---|---|---|---|
| 8 dBm | pa_match: 8.28 nH feed coil, 7 pF block | 48.5 + j9.5 | 428 to 444, 557 to 578 | 0.59 to 0.60, 0.69 to 0.70 | 6.0 | 100 |
| 5 dBm | pa_match_5dbm: 7.27 nH feed coil, 1.63 nH series coil, 7 pF block | 34.5 + j26.4 | 682 to 706, 863 to 890 | 0.94 to 0.96, 1.09 to 1.12 | 3.5 | 58.3 |

The operating point comes from `make mode-sweep` (doc/mode_sweep.rst, discussed in doc/corners.rst): transients
of the whole PA over the load line (600 to 900 ohm) and the quiescent current (1.5 to 3.5 mA) at tt, ss_hot,
ss_cold_plow, ff_hot and sf_hot_high, at the pads and in the integration environment. Efficiency rises as the
cells go toward class B, and the highest line that keeps P1dB at 6 dBm in the package at 1.5 mA is 850 ohm
(26.9 % at ff_hot, 6.50 dBm at ss_cold_plow in the package). On the core as it was then, with full-length
cascode stripes, that point had K below 1 at the carrier at all seven corners, and an S-parameter scan over
IREF and the load line put the least die-level K above 1.3 only from 3.5 mA (doc/failures.rst). At 3.5 mA the
sweep's highest line with 6 dBm in the package is 700 ohm (6.41 dBm at ss_hot in the package, 19.4 % at
ff_hot), which is the built point. The half stripes removed that limit: at 700 ohm the least die-level K over
the seven corners and ss_hot_pahigh is 12.1 at 1.5 mA and 8.9 at 2.5 mA (sparam with IREF scaled, 2026-12-23).
The mode sweep was not run again, and the mode stays at 3.5 mA.

All figures below are from `signoff run signoff/pa_5dbm.toml` in `.ci/run` on a clean clone on 2026-12-23,
read from `build/signoff/pa_5dbm/spec/values.csv`, every core extracted as in the main mode. The limits are
the project's own for this mode. ss_hot_pahigh (ss, VDDPA 3.6 V, VDDD 1.62 V, 85 C, passives high) is a corner
of this mode alone, the crossing of the two supplies with the least die-level K (doc/corners.rst).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_plow | sf_hot_high | ss_hot_pahigh | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| Output P1dB (dBm) | at least 5 | 10.96 | 9.43 | 9.43 | 11.22 | 11.41 | 9.20 | 11.96 | 10.94 | met |
| Output P1dB in the integration environment (dBm) | at least 5 | 9.00 | 8.04 |  |  |  | 8.10 | 9.82 |  | met |
| Drain efficiency at 5 dBm (%) | at least 15 | 20.37 | 22.14 | 22.96 | 18.79 | 18.19 | 22.57 | 18.17 | 18.39 | met |
| Drain efficiency at 5 dBm, integration environment (%) | at least 15 | 21.27 | 23.08 |  |  |  | 23.61 | 18.97 |  | met |
| Drain efficiency at 5 dBm against the 18 % design target (%) | at least 18, tt | 20.37 |  |  |  |  |  |  |  | stretch, met |
| Supply power at 5 dBm, driver and bias included (mW) | at most 28, tt | 25.22 |  |  |  |  |  |  |  | met |
| Model output against transistors at the model's P1dB drive (dB) | at most 0.5, tt | 0.29 |  |  |  |  |  |  |  | met |
| Transducer gain, small signal (dB) | at least 10 | 21.94 | 19.92 | 21.73 | 22.68 | 19.34 | 19.03 | 20.93 | 20.03 | met |
| Least Rollett K, die level | above 1 | 8.70 | 8.76 | 7.54 | 9.48 | 11.65 | 9.97 | 8.26 | 8.39 | met |
| Least Rollett K, stated package | above 1 | 3.57 | 4.72 | 3.83 | 2.88 | 4.28 | 4.08 | 3.97 | 4.55 | met |
| Least Rollett K, chip-scale package | above 1 | 11.14 | 14.03 | 11.01 | 9.20 | 15.51 | 14.69 | 12.68 | 13.33 | met |
| Least Rollett K, grounds at 0.2 nH, supplies at 0.1 and 2 nH | above 1 | 2.54 | 3.01 | 2.55 | 2.30 | 3.20 | 2.92 | 2.75 | 2.88 | met |
| Least Rollett K, grounds at 0.3 nH, supplies at 0.1 and 2 nH | above 1 | 1.95 | 2.21 | 1.93 | 1.77 | 2.37 | 2.18 | 2.08 | 2.12 | met |
| Gain peak over the carrier's gain (dB) | at most 1 | 0.17 | 0.17 | 0.28 | 0.12 | 0.10 | 0.28 | 0.38 | 0.29 | met |
| Odd-mode loop gain at a zero-phase crossing | at most 0.5 | 0.379 | 0.441 | 0.424 | 0.434 | 0.422 | 0.438 | 0.374 | 0.435 | met |
| Odd-mode phase margin (deg) | at least 45 | 59.7 | 53.4 | 55.1 | 66.7 | 65.1 | 66.8 | 59.7 | 53.7 | met |
| Iq error after trim from 3.5 mA, -20 to 85 C (%) | at most 6 | 0.56 | 1.74 | 1.74 | 1.55 | 1.55 | 0.98 | 1.54 | 1.01 | met |
| Iq error after trim, 20 mismatch samples at tt and at ff_cold (%) | at most 6 | 2.40 worst (tt sample 2) | | | | | | | | met |
| Iq at code 16 before trim (mA) | reported | 3.41 | 3.38 | 3.38 | 3.45 | 3.45 | 3.34 | 3.45 | 3.40 | stretch |
| Iq at code 16, 20 mismatch samples at tt and at ff_cold (mA) | reported | 3.09 to 3.78 over both | | | | | | | | stretch |
| Peak cascode Vds at 0 dBm drive (V) | at most 10.5 | 6.28 | 5.50 | 5.82 | 6.91 | 6.49 | 5.66 | 6.70 | 6.60 | met |
| Peak cascode Vdg at 0 dBm drive (V) | at most 10.5 | 5.42 | 4.65 | 4.88 | 6.05 | 5.72 | 4.69 | 5.98 | 5.76 | met |
| Peak thin-device Vds at 0 dBm drive (V) | at most 1.95 | 1.09 | 0.88 | 0.78 | 1.31 | 1.39 | 0.79 | 1.43 | 0.89 | met |
| Peak thin-device Vgs at 0 dBm drive (V) | at most 1.95 | 1.22 | 1.15 | 1.23 | 1.21 | 1.08 | 1.13 | 1.15 | 1.15 | met |
| Third harmonic at 5 dBm (dBc) | at most -30 | -59.1 | -55.5 | -54.9 | -58.6 | -60.1 | -54.9 | -66.6 | -59.6 | stretch, met |
| Output P1dB, model (dBm) | reported | 11.32 | 9.72 | 9.85 | 11.86 | 12.02 | 9.79 | 12.37 | 11.22 | stretch |

At tt the VDDPA current at 5 dBm out is 4.43 mA, against the 5.5 mA that the 28 mW line leaves beside the
driver and bias (mode sweep, 700 ohm and 3.5 mA). The mode's planted fault, the feed coil at a tenth of its
value (`tests/faults/match_5dbm_feed_decimal.patch`), is caught by gain_peak in the sparam bench. The driver's
own rows (self-bias loop, start-up) and the trim law are judged in the main mode only, because those blocks are
shared.

## Use

The first command sets up a fresh machine (pip packages, xschem's folder), netlists the schematics, draws and
extracts the core, and runs the PA at the typical corner with its results table. The second runs the unit
tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`.

```
make
make test
```

On 8 cores `make test` in a fresh clone with an empty HOME and a copy of shared/ beside it (`.ci/run`) took 18 min
11 s of wall time and 109.6 CPU minutes on 2026-12-23, the run that the figures above come from, with the five
configurations (pa, pa_5dbm, pa_core, pa_driver and pa_bias) run side by side, so the drawn blocks' DRC, LVS and
extraction fill the cores that the models' mismatch samples leave idle. Before the 5 dBm mode took its eighth
corner, ss_hot_pahigh, it took 14 min 11 s to 15 min 7 s and 88.3 to 92.3 CPU minutes, before the driver and the
bias were drawn 11 min 49 s and 73.7 CPU minutes, and before the power-down work 4 min 11 s to 4 min 51 s and 31.1
CPU minutes; the enable bench, at every corner of both modes, is most of that difference. The planted circuit
faults are caught by AC benches (odd_loop or sparam) except the power-down fault, which draws and extracts the
bias again and runs the enable bench at tt, and the layout faults are caught by LVS.
The CPU time (user and system) of each bench at tt, from `make bench-times` of the same day (one `signoff sim` a
bench, all of a mode side by side on the 8 cores, which slows each of them, each including signoff's own set-up of
about 1 s), main mode:

| Bench | CPU time at tt (s) | Runs a corner |
|---|---|---|
| enable | 140.0 | one 3.5 us transient of two copies of the PA, at reltol 1e-3 |
| large_signal | 108.7 | 32 or 33 transients: 27 for the trim reading, the pads and the model (20 of them block runs), then 5 or 6 in the package, each with 20 ns of settling |
| drive | 21.2 | one 104 ns transient |
| dac_law | 11.0 | the 32 codes in one deck |
| iq_trim | 9.0 | idle transients at 27 C and both temperature ends |
| odd_loop | 8.0 | AC injection at both planes, two codes |
| startup | 7.9 | one supply ramp |
| sparam_package | 7.3 | six S-parameter sweeps |
| sparam | 6.9 | one S-parameter sweep |
| driver_loop | 6.9 | AC injection on three copies |
| drain_load | 1.4 | one AC point sweep of pa_back, at the pads and behind the lead |

In the 5 dBm mode (`make bench-times TIME_CONFIG=signoff/pa_5dbm.toml TIME_BENCHES="drive drain_load sparam
sparam_package odd_loop large_signal iq_trim enable"`, the same day):

| Bench | CPU time at tt (s) | Runs a corner |
|---|---|---|
| enable | 150.5 | as in the main mode |
| large_signal | 124.5 | 33 to 35 transients: 27 for the trim reading, the pads and the model (20 of them block runs), then 6 to 8 in the package (35 at tt) |
| drive | 19.5 | one 104 ns transient |
| iq_trim | 7.9 | idle transients at 27 C and both temperature ends |
| odd_loop | 7.0 | AC injection at both planes, two codes |
| sparam_package | 6.7 | six S-parameter sweeps |
| sparam | 6.4 | one S-parameter sweep |
| drain_load | 1.5 | one AC point sweep of pa_back, at the pads and behind the lead |

enable and large_signal set the wall time: the two modes' fifteen corners of each share the cores, then the
mismatch samples of iq_trim and odd_loop, then the power-down fault alone. On a machine 1.5 times slower the
run would take about 27 min, over the plan's 25 min budget and under the specification's aim of 30 min, and on
one 2.5 times slower, as one review's was, about 45 min.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice,
xschem, Magic and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that every failure is on the pending list, and the macro is not released while
it is. These studies run outside CI, each with its results recorded in doc/corners.rst or the datasheet:

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | every bench at the crossings of the specification's ranges | build/crossings.log |
| `make crossings-5dbm` | the 5 dBm mode's sparam at the crossings of the two supplies | build/crossings_5dbm.log |
| `make integration` | large_signal in the integration environment at every corner and crossing | build/integration/table.rst |
| `make package-sweep` | K over the grid of supply and ground wires at every corner | build/package_sweep/table.rst |
| `make coil-study` | every bench with each coil resonating at 1.5 to 4 times the carrier, its L and Q held at 2.45 GHz | build/coil_study/table.rst |
| `make riso-spread` | odd_loop with Riso drawn at 0.8 and 1.2 times its value, at every corner | build/riso_spread/table.rst |
| `make settling` | long transients of each kind that large_signal makes, at tt and ss_cold | build/settling/table.rst |
| `make merge-check` | the AC benches on the merged and the unmerged extraction | build/merge_check/table.rst |
| `make bench-times` | each bench at one corner, timed | build/bench_times.log |
| `make mode-sweep` | transients of the whole PA over the 5 dBm match's load line and the quiescent current, pads and package | build/mode_sweep/table.rst, doc/mode_sweep.rst |

`make datasheet` redraws every figure of the datasheet: the layout plots above and the plots in `doc/plots/`
(drawn by `docgen/datasheet.py`). It runs sparam, odd_loop, iq_trim, large_signal and enable at the seven corners,
and odd_loop at tt on a copy of the project in `build/datasheet/riso_removed` with
`tests/faults/riso_removed.patch` applied, which gives the curves labelled "Riso removed". The plots of output
power, gain and drain efficiency read `model_curve.csv` and `transistor_points.csv` from each large_signal
run. The datasheet's table of electrical characteristics is written from a full run by
`python3 -m docgen.characteristics build/signoff/pa/spec/values.csv doc/datasheet.rst`.

## Blocks

| Block | Entry | Ports | Layout |
|---|---|---|---|
| pa_driver | xschem/pa_driver.sch | IN OUT DON VDDD VSS | drawn by layout/pa_driver.tcl, 1,795 um2 |
| pa_splitter | xschem/pa_splitter.sch | IN G1 G2 VSS | schematic |
| pa_cell | xschem/pa_cell.sch | G VB VCAS D VSS | drawn twice in pa_core |
| pa_core | spice/pa_core.spice | G1 G2 VB VCAS D1 D2 VSS | drawn by layout/pa_core.tcl, 17,413 um2 |
| pa_combiner | xschem/pa_combiner.sch | D1 D2 OUTC VSS | schematic |
| pa_match | xschem/pa_match.sch | IN OUT VDDPA VSS | schematic |
| pa_match_5dbm | xschem/pa_match_5dbm.sch | IN OUT VDDPA VSS | schematic |
| pa_back, one a mode | spice/pa_back.spice (pa_match), spice/pa_back_5dbm.spice (pa_match_5dbm) | D1 D2 RFOUT VDDPA VSS | |
| mode parameters | spice/mode_8dbm.spice, spice/mode_5dbm.spice (pa_iref), through each configuration's [spice] include | | |
| pa_bias | xschem/pa_bias.sch | IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN VB VCAS DON VDDD VSS | drawn by layout/pa_bias.tcl, 26,706 um2 |
| pa_frame, pa_top | spice/pa_top.spice | pa_top: RFIN RFOUT IREF TRIM4..TRIM0 EN VDDPA VDDD VSS VSSPA | |
| pa_package (bench environment) | spice/pa_package.spice | the stated package around pa_top, board side: RFIN RFOUT IREF TRIM4..TRIM0 EN VDDPA VDDD, board ground 0 | |

The extractions add this wiring capacitance (capacitance only, Magic's extraction through signoff) at the RF
and bias nodes. The estimated wire loads of the schematics before were 5 fF at the driver's gate and 10 fF at
its output, and 40 fF on IREF in the bias.

| Block | Node | Wiring capacitance (fF) | Most of it |
|---|---|---|---|
| pa_driver | OUT | 52.7 | 22.9 to VDDD and 15.9 to the foot node, between the finger stripes |
| pa_driver | GATE | 46.0 beside the DC block | 16.5 to VDDD, 12.1 to OUT, 10.3 to VSS |
| pa_driver | IN | 16.1 beside the DC block | 14.9 to VSS, the DC block's bottom plate |
| pa_driver | IN to GATE | 64.4 | across the DC block, 4 % of its 1.5 pF |
| pa_core | D1, D2 | 62.3 each | 27.9 to VCAS and 25.7 to the mid node, beside the cascode's stripes |
| pa_core | G1, G2 | 35.3 each | the gate feeds |
| pa_bias | VB | 109.7 | 53.9 to VSS |
| pa_bias | VCAS | 156.5 | 148.3 to VSS, around its MIM |
| pa_bias | IREF | 517.8 | 385.8 to VSS, the gate straps over the unit array |
| pa_bias | vddb (its supply behind RFEED) | 246.2 | 140.7 to VSS |

| Pin | Range | Notes |
|---|---|---|
| RFIN | 50 ohm source | AC-coupled inside |
| RFOUT | 50 ohm load | DC-blocked inside |
| IREF | 100 uA sunk (58.3 uA in the 5 dBm mode) | bench reference with 1 Mohm in parallel. The source's compliance must not exceed VDDD (a source powered from VDDD, as in the startup bench). Until VDDD is up the pin has no path, and a higher compliance lifts it above the thin gates' 1.95 V rating. |
| TRIM4..TRIM0 | VDDD logic levels | binary code, 16 is nominal. The stability figures are stated near the trimmed current (6 mA, or 3.5 mA in the 5 dBm mode), with K signed off at code 16 and the odd-mode loop gain at codes 16 and 31. Lower codes lie outside that sign-off, so the pins carry the picked code whenever EN is high. |
| EN | VDDD logic levels | high is on; low powers the macro down while IREF still flows |
| VDDPA | 3.0 to 3.6 V | the two cells alone, through the match's feed coil |
| VDDD | 1.62 to 1.98 V | driver, bias, trim and VCAS |
| VSS | ground | driver and splitter |
| VSSPA | ground | cells, bias, combiner and match, joined to VSS on the die by a 0.3 ohm strap |

Each drawn block is one Magic script in `layout/`, built from the kit's device generators.

- pa_core: the two cells as mirror images about the vertical axis, with Riso on the axis between the drain
  straps, dummy poly at both ends of each finger array, a ptap ring around each cell, and the MIM decoupling
  below the devices. Each of the cascode's metal-1 stripes covers only the half of its finger that holds its
  vias, so that drain and mid stripes do not run side by side.
- pa_driver: the pfet array over the nfet array on one vertical line, fed at one gate point between them,
  with Rf across the gap between the arrays so that the loop from GATE through Rf to OUT stays within about
  5 um. The foot switch lies under the nfet array in two rows, MPU sits in the pfet's well, and the 27 um DC
  block is beside the column with its bottom plate on IN. Dummy poly closes every array.
- pa_bias: the DAC's 102 unit devices (the reference diode, the fixed units, the five bits, MSINK and
  MSETSINK) in one array of 8 by 13 with a ring of dummy units. Every group is placed in mirrored pairs about
  the array's centre (common centroid), with bit 0 and MSINK beside the centre, and each unit's drain reaches
  its group's track on its own via. The DAC switches, the pfet mirror (interdigitated A B B A), the replica,
  the level shift, the power-down switches and the 75 ohm supply feed lie beside the array, and the two
  decoupling MIMs below it.

`make layout` writes `build/layout/BLOCK.gds` for the three, `make extract` extracts them through signoff and
merges each finger array into one device, and `make layout-png` redraws the pictures above.

## Trim

The tester reads the VDDPA current with no RF at code 16 and 27 C, and runs the procedure on it:

```
$ python3 -m hydracell.trim 5.77
5.7700 mA: code 18  TRIM4=1 TRIM3=0 TRIM2=0 TRIM1=1 TRIM0=0  expected 6.061 mA
```

With no argument it reads one reading a line from standard input, for a lot. The procedure takes the DAC as
built to give I(code) = I16 (23.7 + code) / 39.7 and picks the nearest code. The code is held over
temperature, and the held current drifts by up to 1.6 % from 27 C to -20 or 85 C, and the DAC departs from the
law by up to 1.0 % (the dac_law goal). The procedure therefore accepts exactly the readings that code 31 or
code 0 brings within 3.4 % of 6 mA at 27 C, 4.2066 to 10.3924 mA, so that every accepted part ends within 6 %
at every temperature. The window follows the target current, `trim_code(reading, target_ma)`. A reading that is
missing, not a number, not finite or outside the window gets a one-line error naming it, and the exit status
is 1. The dac_law bench sweeps the 32 codes at every corner and prints the largest departure from the law.
`--mode 5dbm` trims to the 5 dBm mode's 3.5 mA, with the window 2.4539 to 6.0622 mA computed for it; an
unknown mode is refused with a one-line error and status 2.

## Power-down

EN low powers the macro down between packets. Each branch from VDDD opens: the driver's foot switch (MFOOT)
opens while a pull-up (MPU) holds the inverter's gate, and through Rf its output, at VDDD; the DAC's common
line opens at MDACEN while MDACUP holds the mirror's gates at VDDD; and MTOP opens the level-shift leg of RTOP,
MSET and MSETSINK at its top. MVBOFF pulls VB to VSSPA, so the cells carry only leakage, and VCAS stays at VDDD
through RCAS, which carries no current. The reference diode is never opened, so the current driven into IREF
still flows to VSSPA. A host that stops IREF in sleep restarts from a grounded IREF line.

The driver is sequenced on VB by DON, its enable from the bias. MVBSENSE, a small copy of the cells' thin
device with its gate on VB, pulls DON's input low against a weak load once VB is within 0.1 to 0.2 V of its
value, and MHOLD then holds DON until EN falls. EN falling turns the driver off at once through MENPU, while VB
falls through MVBOFF within about 20 ns. Until DON rises, MBOOSTEN and MBOOST charge VB from VDDD, because the bias
loop alone charges the cells' 16 pF of gate decoupling at about 15 uA. The driver's output sits at VDDD while
it is off and falls to its bias on turn-on, so the step through the splitter's DC block pulls VB down for a
moment rather than up. The bias recovers a dip at the loop's full current, but it can drain an excess only
through MSINK's 2.4 uA.

EN, the sequencing and the switches are kit transistors at VDDD levels, with no standard cells, so no logic
bench or flow applies (see the top of this file). With EN high the switches cost 0.3 dB of small-signal gain
(the driver's foot switch) and every row of both modes is met.

The off-mode rows are project rows in both configurations, at every corner, from the enable bench in the same
`.ci/run` as the results above (0 dBm available at RFIN throughout, IREF sources of 100 and 58.3 uA with
1 Mohm). The supply currents leave the IREF source out.

| Row | Limit | 8 dBm mode, tt | 8 dBm mode, worst | 5 dBm mode, tt | 5 dBm mode, worst |
|---|---|---|---|---|---|
| Supply current with EN low, the larger of VDDPA and VDDD (uA) | at most 1 at tt, 10 at every corner | 0.041 | 0.419 (ff_hot, VDDD) | 0.040 | 0.419 (ff_hot, VDDD) |
| IREF current with EN low (uA) | stated | 101.1 | 101.3 (sf_hot_high) | 59.5 | 59.7 (sf_hot_high) |
| Turn-off, EN falling to each supply under 1 uA (us) | at most 1 | 0.115 | 0.118 (ss_hot) | 0.112 | 0.116 (ss_hot_pahigh) |
| Turn-on, IREF driven throughout (us) | at most 2 | 0.31 | 0.37 (ss_hot) | 0.62 | 0.75 (ss_cold_plow) |
| Turn-on, IREF started with EN (us) | at most 2 | 0.42 | 0.50 (ss_hot) | 0.76 | 0.92 (ss_hot_pahigh) |
| Cell current peak on turn-on over settled | at most 1.5 | 1.000 | 1.000 (sf_hot_high) | 1.000 | 1.001 (ff_cold) |
| Isolation with EN low (dB) | at least 30 | 81.5 | 70.6 (ss_cold_plow) | 77.7 | 67.4 (ss_cold_plow) |
| Thin-device Vgs through both EN edges (V) | at most 1.95 | 1.29 | 1.30 (ff_cold) | 1.24 | 1.26 (ff_cold) |
| Thin-device Vgd through both EN edges (V) | at most 1.95 | 1.49 | 1.73 (sf_hot_high) | 1.49 | 1.73 (sf_hot_high) |
| Cascode Vds through both EN edges (V) | at most 10.5 | 6.07 | 6.85 (ff_cold) | 6.72 | 7.66 (ff_cold) |
| Cascode Vdg through both EN edges (V) | at most 10.5 | 5.19 | 5.97 (ff_cold) | 5.86 | 6.80 (ff_cold) |

The turn-off time includes about 0.1 us of the bench's own filters. The isolation is read 1.0 to 1.1 us after
EN falls, while the cells' mid nodes still rise; the isolation falls as they settle, and the settled off state
is not measured. The planted fault `tests/faults/enable_vb_pulldown_open.patch` leaves the VB pull-down off
its net: with EN low the cells then draw 73.2 mA at tt, and off_current_typical of `signoff/pa_5dbm.toml`
catches it.

## Benches

| Bench | Form | Prints |
|---|---|---|
| drive | deck, 0 dBm available from 50 ohm | pout_dbm, peak cascode Vds and Vdg, peak thin-device Vds and Vgs |
| sparam | `.sp` deck with 50 ohm ports, post in `benches/sparam.py` | gain_db, k_min, gain_peak_excess_db |
| sparam_package | the same through a package, ports on the board; the stated package, then a chip-scale package and the window's edges in the same deck by altering the wires | gain_db, k_min, k_min_chipscale, k_min_window, k_min_window_goal |
| odd_loop | deck with antiphase AC injection at G1/G2 and D1/D2, codes 16 and 31, post in `benches/odd_loop.py` | loop_gain_max, crossings, odd_margin_deg |
| large_signal | command, `benches/large_signal.py` with the model `hydracell/model.py` | trim_code, model_p1db_dbm, model_gain_db, model_error_db, p1db_dbm, drain_eff_pct, supply_mw, hd3_dbc, output_loss_db, odd_decay, package_p1db_dbm, package_drain_eff_pct |
| iq_trim | command, `benches/iq_trim.py` around the trim procedure `hydracell/trim.py` | iq_midscale_ma, trim_code, iq_error_pct |
| dac_law | command, `benches/dac_law.py`, all 32 codes in one deck | law_departure_pct |
| startup | deck, supplies ramped in 100 ns with no RF, post in `benches/startup.py` | settle_ns |
| driver_loop | deck, double injection at the end of Rf on three copies of the PA | phase_margin_deg |
| drain_load | `.ac` deck, pa_back driven in the even mode, 1 A into each drain, at the pads and behind the RF lead, post in `benches/drain_load.py` | drain_load_ohm (abs(Z)^2 / Re Z of the arm), z_outc_re_ohm, z_outc_im_ohm, arm_loss_db, match_loss_db, network_loss_db and the same behind the lead |
| enable | deck, two copies of the PA with 0 dBm at RFIN: copy a with IREF driven throughout, EN falling at 0.2 us and rising at 1.3 us; copy b powered down with its IREF line grounded, IREF and EN rising together at 1.3 us; post in `benches/enable.py` | off_current_ua (the larger of VDDPA and VDDD with EN low, IREF left out), off_vddd_ua, off_vddpa_ua, off_iref_ua, turnoff_us, turnon_us (the later copy), turnon_driven_us, turnon_iref_us, turnon_peak_ratio, isolation_db, and the thin devices' Vgs and Vgd and the cascodes' Vds and Vdg through both edges |

large_signal trims the part with the product procedure at 27 C and takes a gain reference from a transistor
transient at -30 dBm. It then builds the envelope model from two sets of ten block transients: the driver with
the splitter into the core, whose drains sit on VDDPA (available power at RFIN to the gate voltage), and the
core with the combiner and match into 50 ohm, its gates driven from a 5 ohm source (gate voltage to output
voltage). The sweep runs on the model. Transistor transients of the whole PA follow at the model's 8 dBm drive
and 1 dB either side, which bracket 8.0 dBm for efficiency, supply power and HD3, and at the model's P1dB
drive, which gives model_error_db. P1dB on transistors is bracketed within 1 dB of drive by at most three 1 dB
steps from the model's P1dB drive. If the transistors compress 1 dB or more at the model's 8 dBm drive while
the model puts P1dB above 8 dBm, the model is not confirmed and the bench fails. Figures named `model_` come
from the model and the rest from transistors. The figures named `package_` come from transistor transients of the whole PA in the integration environment
(`Run(packaged=True)` in `benches/testbench.py`): the same deck with `pa_package` between the board and the
pins, and the cells' netlist with every coil held at its carrier L and Q and resonating at 2.5 times the carrier.
A ladder of 1 dB steps from the model's 8 dBm drive brackets 8.0 dBm for the efficiency, and a ladder from the
model's P1dB drive, moved by the shift of the compression curve that the package's runs show, brackets 1 dB of
compression against the package's own -30 dBm gain, in at most five 1 dB steps. In the 5 dBm mode the package's
1 dB point lies up to 4 dB of drive under the model's, where the package's runs at 5 dBm show too little
compression to move the start. In the 5 dBm mode every 8 dBm above is 5 dBm, and the
trim aims at the mode's 3.5 mA. Each run leaves `model_curve.csv` and `transistor_points.csv` for
the datasheet's plots.

enable measures the supply currents behind 100 nF of board decoupling and a 5 ns filter, and the output's
amplitude by mixing it with the carrier's cosine and sine through 5 ns filters, on a 1 ns grid. A cell current
or output still moving at the end of the run reads the whole 2.2 us on window as its turn-on time, and a supply
current that never falls under 1 uA with EN low reads the whole 1.1 us off window as its turn-off time, so
either fails its row.

odd_loop takes the wave loop gain against the splitter's and combiner's port impedances (150 and 450 ohm),
which are fixed in one place. Beside it, odd_margin_deg is the phase margin of Z_network / Z_core where their
magnitudes meet, which needs no reference and reads the damping of the odd mode (45 degrees is a Q of 1).

## Source tree

| Folder | Holds |
|---|---|
| `xschem/` | the leaf blocks' schematics |
| `spice/` | the levels above the leaves (pa_core, pa_top, pa_back of each mode, the package), the mode parameters, and `blocks.spice`, which gives every leaf as built to a configuration that does not list it |
| `layout/` | one Magic script a drawn block, the finger merge for simulation and the layout plot |
| `hydracell/` | the product's Python, which an integrator or a tester runs: the envelope model (`model.py`), the trim procedure (`trim.py`) and the modes (`modes.py`) |
| `benches/` | the decks, and the Python that signoff runs as a bench's command or post |
| `signoff/` | the configurations, the locked limits and the pending list |
| `studies/` | the studies that run outside CI |
| `docgen/` | the datasheet's plots (`datasheet.py`) and its table of characteristics (`characteristics.py`) |
| `doc/` | the datasheet and the design notes |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |

## Documents

- `doc/datasheet.rst`: the datasheet, with its plots in `doc/plots/`.
- `doc/design_review.rst`: the review table, with the test or run that covers each finding.
- `doc/corners.rst`: the crossings of the specification's ranges, the merged extraction against the unmerged
  one, the integration environment at every corner and crossing, the settling of the large-signal transients,
  the spread of Riso and the coil self-resonance sweep.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/attempts.rst`: the attempts made on each missed limit and design target.
- `doc/mode_sweep.rst`: the 5 dBm mode's sweep tables, written by `python3 -m studies.mode_sweep --table`.
