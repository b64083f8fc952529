# Column amplifier results

These are the figures of the column amplifier as built from `specs/column_amp.spec`: M1 229.52/1 um in 8 fingers, RD 23 and RS 2 units of res_high_po_0p69 44.28 um long, and CL one cap_mim_m3_1 of 17.6 um by 28.02 um, in a cell 19.46 um wide. Every figure below, except those of the three attempts under Supply rejection, comes from `signoff run signoff/column_amp.toml` in the CI run of commit f3152e1 (`bash .ci/run` on a clean clone, which ended SIGNOFF PASS), on the netlist that `signoff` extracted from the layout, at the 15 locked points (five corners at −40, 27 and 85 °C). You can reproduce them with `make`, and read them in `build/signoff/column_amp/spec/table.md`.

## Binding rows

The margin is the distance from the worst figure to its limit, as a share of the limit.

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| gain | 6.5 to 9.5 V/V | 7.69 (least), 8.42 (greatest) | ss_rc_low, 85 °C and ff_rc_high, −40 °C | 18% over the minimum, 11% under the maximum |
| noise after CDS | at most 45 uV | 37.60 uV | ss_rc_low, 85 °C | 16% |
| current | at most 8 uA | 4.17 uA | ff_rc_low, 85 °C | 48% |
| settling to 1% | at most 4 us | 3.457 us | ff_rc_high, 85 °C | 14% |
| INL | at most 2% | 1.803% | ss_rc_low, −40 °C | 9.9% |
| area | at most 10000 um² | 2778 um² | | 72% |

Two rows of the project's own configuration hold the operating point:

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| input capacitance | at most 1 pF | 0.923 pF | ff_rc_low, −40 °C | 8% |
| follower drop at reset | 0.5 to 1.5 V | 0.758 V (least), 1.105 V (greatest) | ff_rc_high, 85 °C and ss_rc_low, −40 °C | 52% over the minimum, 26% under the maximum |

Noise and settling both keep more than 10% margin at every point, so the sizing was not changed. The INL margin is 9.9%, which is what the sizing aims at: it stops lowering the ratio once the worst point is under 90% of the row.

## Stretch rows

| Row | Limit | Figure | Status |
|---|---|---|---|
| width | at most 20 um | 19.46 um | met |
| mismatch, gain sigma over mean | at most 0.5% | 0.284% over 30 samples at tt | met |
| PSRR at 1 kHz | at least 30 dB | 17.91 dB (ss_rc_low, 85 °C) to 18.69 dB (ff_rc_high, −40 °C) | unmet |

The mismatch row runs the gain bench 30 times at tt with the kit's mismatch models and fixed seeds. The mean gain is 8.003. The sample farthest from it is sample 25 at 8.061 (+0.73%), and the lowest is sample 28 at 7.951 (−0.65%).

## Supply rejection

The PSRR row is out of reach for this topology. RD ties OUT to VDD, and M1's drain looks like R_out = rds (1 + gm RS) + RS, about 23 MOhm at tt, 27 °C. With Gm = gm / (1 + gm RS), the currents at OUT give a gain from IN of G = Gm (RD ∥ R_out) and a gain from VDD of R_out / (RD + R_out), which is (RD ∥ R_out) / RD. Their ratio is

    PSRR = Gm RD = G (1 + RD / R_out)

so R_out cancels at a fixed sizing, and only the gain that M1 would give into an ideal load sets the rejection. At L = 1 um the gain from VDD lies between 0.974 and 0.983 over the 15 points, and PSRR is near 20 log10(G / 0.98). The gain row caps G at 9.5, so no sizing with M1 at 1 um or longer that meets the gain row can pass 19.7 dB. Reaching the 30 dB of the stretch row inside the gain row needs RD / R_out of at least 2.3, which is an R_out under 0.43 RD, whereas M1 at 0.5 um, the shortest that the kit allows, gives 0.17 to 0.31 (attempt 3 below). The bench agrees with the hand value 20 log10(G (RD + R_out) / R_out), from M1's gm and rds at the reset point, within 0.001 dB on the schematic at tt, 27 °C and at ss_rc_high, 85 °C (tests `psrr-2.1` and `psrr-2.2`).

### Three attempts

Three attempts were sized within the topology and simulated on their schematic netlists at all 15 points. None of them is drawn, so no figure in this section comes from an extracted layout. On its schematic the committed design gives 17.91 dB (ss_rc_low, 85 °C) to 18.69 dB (ff_rc_high, −40 °C), the same as on its extracted layout to 0.01 dB, so the schematic figures compare directly with the row. Every figure below comes from `studies/psrr/run.sh` at commit 54ecdcc. It sizes the two specifications of attempt 1 and runs `signoff sim studies/psrr/study.toml BENCH --schematic -j 3` for each bench and schematic, prints every row and a table of the eight figures at the 15 points, and keeps its logs in `build/psrr/`. It takes about 3.5 minutes on 3 cores.

| Design | Schematic | Sizes |
|---|---|---|
| committed | `cells/column_amp.spice` | M1 229.52/1 um, RD 23 and RS 2 units of 44.28 um |
| 1a | `studies/psrr/column_amp_ratio12.spice` | M1 229.52/1 um, RD 24 and RS 2 units of 42.44 um |
| 1b | `studies/psrr/column_amp_ratio13.spice` | M1 229.52/1 um, RD 26 and RS 2 units of 39.17 um |
| 2 | `studies/psrr/column_amp_filter.spice` | as committed, with RD split into RF (3 units, VDD to VF) and RD (20 units, VF to OUT), and CF of 10 cap_mim_m3_1 units of 17.6 um by 30 um from VF to VSS |
| 3, check | `studies/psrr/column_amp_short.spice` | M1 229.52/0.5 um, RD 23 and RS 2 units of 44.28 um |
| 3 | `studies/psrr/column_amp_short_ratio17.spice` | M1 229.52/0.5 um, RD 34 and RS 2 units of 29.95 um |

Every design keeps RD's 1018 um of poly (RF and RD together in attempt 2), because settling sets it, and CL as committed.

| Design | Worst PSRR | Where | Best PSRR | Rows missed |
|---|---|---|---|---|
| committed | 17.91 dB | ss_rc_low, 85 °C | 18.69 dB | none |
| 1a | 18.17 dB | ss_rc_low, 85 °C | 18.97 dB | none |
| 1b | 18.66 dB | ss_rc_low, 85 °C | 19.50 dB | INL |
| 2 | 17.91 dB | ss_rc_low, 85 °C | 18.69 dB | settling |
| 3, check | 17.89 dB | ss_rc_low, 85 °C | 18.74 dB | gain |
| 3 | 20.24 dB | ss_rc_low, 85 °C | 21.31 dB | none |

The binding rows at their worst points follow. Gain and follower drop give the least and the greatest figure.

| Design | Gain (6.5 to 9.5 V/V) | Noise (45 uV) | Current (8 uA) | Settling (4 us) | INL (2%) | Input capacitance (1 pF) | Follower drop (0.5 to 1.5 V) |
|---|---|---|---|---|---|---|---|
| committed | 7.695 to 8.419 | 39.19 | 4.170 | 3.252 | 1.802 | 0.795 | 0.758 to 1.105 |
| 1a | 7.926 to 8.693 | 38.52 | 4.181 | 3.254 | 1.912 | 0.818 | 0.757 to 1.104 |
| 1b | 8.371 to 9.224 | 37.32 | 4.202 | 3.255 | 2.134, fails | 0.863 | 0.755 to 1.103 |
| 2 | 7.695 to 8.419 | 37.98 | 4.170 | 4.443, fails | 1.802 | 0.795 | 0.758 to 1.105 |
| 3, check | 6.208, fails, to 7.191 | 43.94 | 4.418 | 2.634 | 0.945 | 0.669 | 0.739 to 1.095 |
| 3 | 7.628 to 9.128 | 39.02 | 4.503 | 2.536 | 1.550 | 0.828 | 0.728 to 1.088 |

### Attempt 1, gain at the top of its row

The specifications `studies/psrr/column_amp_gain8p5.spec` and `column_amp_gain9.spec` are copies of the column amplifier's with the gain key at 8.5 and 9. Neither sizes. The sizing stops in its first round with "RD units per row = 13 units is outside its bound (1 to 12 units)" at 8.5, and with 14 units at 9. The 20 um cell holds 15 resistor columns, three of which are kept for RS and the end dummies, and the array places one RS unit in every row, so RD/RS cannot pass 12 with any number of rows. The stop names a bound of the array rather than a row of the limits.

Both variants therefore change the committed schematic directly. Design 1a takes RD/RS to 12, the largest ratio that the array holds. Design 1b takes it to 13, which puts the greatest gain at 9.22, 3% under the top of the row, and cannot be drawn in the 20 um cell. PSRR follows G as the analysis predicts, rising by 0.26 dB and 0.75 dB at the worst point. The INL rises with G², to 1.912% in design 1a, a margin of 4.4% against the 10% that the sizing keeps, and to 2.134% at ss_rc_low, −40 °C in design 1b, which fails the row there and at ss_rc_high, −40 °C. The input capacitance rises with 1 + G. On the committed design, extraction adds 0.128 pF to it (0.923 pF in the sign-off run above against 0.795 pF on the schematic), which would bring design 1b close to its 1 pF row.

### Attempt 2, an RC filter on RD's supply

RF takes 3 of RD's 23 units, so RF and RD together keep the reset point, and the current and the follower drop of the simulation equal the committed design's at every point. CF is 10 MIM units of 17.6 um by 30 um, 10.70 pF at tt. Stacked above the present cell at a pitch of about 31 um, they bring it to about 19.46 um by 453 um, or 8800 um², under the 10000 um² area row. That is a hand estimate, because no layout was drawn.

The hand calculation was made before the simulation. At tt, 27 °C, RF is 64.1 kOhm, so the filter's pole lies at 1 / (2 pi RF CF) = 232 kHz, far above the 1 kHz ripple. The filter then passes the ripple almost whole, and attenuates it by 10 log10(1 + (1 kHz / 232 kHz)²) = 0.00008 dB. Even all of RD as RF (492 kOhm) moves the pole only to 30 kHz, for 0.005 dB. The worst point needs 12.1 dB more to reach 30 dB, which takes a pole at 257 Hz, or RF CF = 620 us. With this CF, RF would be 58 MOhm and drop 185 V at 3.2 uA. With this RF, CF would be 9.7 nF, about 4.8 mm² of MIM.

The simulation agrees. PSRR equals the committed design's within 0.001 dB at every point, as printed to five digits, and the gain and the INL are unchanged. Settling fails at the six RC-high points, with 4.443 us at ff_rc_high, 85 °C, because CF holds VF while OUT steps, and RF's share of the step arrives with the slower time constant of VF. A smaller RF or CF would hold the settling row, but at 1 kHz the attenuation falls with the square of RF CF.

### Attempt 3, M1 at L = 0.5 um with the gain at the top of its row

Two candidates were analysed first. A larger RD/RS with a wider M1 raises Gm RD, but G rises with it, so the ceiling stays 9.5 × 1.02, or 19.7 dB. The wider M1 that would hold the INL of attempt 1 would also add to an input capacitance that is already 0.863 pF on the schematic at RD/RS = 13. A shorter M1 leaves PSRR unchanged at a fixed sizing, because R_out cancels. It lowers R_out, however, so G falls below Gm RD and the gain row allows a larger Gm RD. It also doubles W/L at the same width, which lowers V_GS and raises the drop across RD through the reset loop, and so lowers the INL. The shorter M1 is therefore the lever that helps most, with RD/RS raised to put G back at the top of its row.

MULCAS fits nfet_g5v0d10v5 from 1 um to 4 um only, so the check design measures R_out at 0.5 um with the committed ratio. Its worst PSRR moved by 0.015 dB, as the analysis predicts, while the gain from VDD fell to between 0.763 and 0.858 and G to between 6.21 and 7.19, below the gain row. RD / R_out is therefore 0.17 to 0.31, and the gain row allows Gm RD up to 9.5 × (1.17 to 1.31). Design 3 raises RD/RS to 17, which puts the greatest gain at 9.13, 3.9% under the top of the row.

Design 3 gives 20.24 dB (ss_rc_low, 85 °C) to 21.31 dB (ff_rc_high, −40 °C), 2.33 dB above the committed design and 9.76 dB short of the row. It meets every binding row on the schematic, with its smallest margins on the greatest gain (3.9%) and the noise (13%, at ff_rc_low, 85 °C), and the mismatch run gives 0.167% at tt. Three things stand before it could replace the committed design:

- L = 0.5 um is under the 1 um that the sizing keeps for matching and flicker noise (MULCAS architecture, Column amplifier, Sizing procedure), so MULCAS cannot size it.
- RD/RS = 17 is beyond the 12 that the array holds. It needs rows without an RS unit, which the layout generator does not draw.
- Its figures are from the schematic. If extraction adds to its input capacitance what it adds to the committed design's, the figure would be near 0.96 pF, a 4% margin.

### Design kept

The committed design stays. No attempt reaches 30 dB, and the best, design 3, is 9.8 dB short of it. Design 3 is not taken, because its M1 is shorter than the 1 um that the sizing keeps for matching and flicker noise and its ratio is beyond what the array draws, for 2.3 dB that still leave the row unmet. Design 1a meets every row on the schematic, but it gains 0.26 dB for an INL margin of 4.4%, under the 10% that the sizing keeps for extraction, so it is not taken either.

The CDS pair recovers most of the rejection for slow supply ripple. A ripple at 1 kHz changes little between the two samples 4 us apart, so it reaches the CDS output scaled by |2 sin(pi f T_cds)| = 0.025, while the signal passes whole. In the sign-off run above, the bench's `psrr_cds_db` is 49.9 dB (ss_rc_low, 85 °C) to 50.7 dB (ff_rc_high, −40 °C). The row stays in `signoff/pending` as unmet with its best figure and the three attempts.
