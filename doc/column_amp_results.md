# Column amplifier results

These are the figures of the column amplifier as built from `specs/column_amp.spec`: M1 229.52/1 um in 8 fingers, RD 23 and RS 2 units of res_high_po_0p69 44.28 um long, and CL one cap_mim_m3_1 of 17.6 um by 28.02 um, in a cell 19.46 um wide. Every figure below comes from `signoff run signoff/column_amp.toml` in the CI run of commit f3152e1 (`bash .ci/run` on a clean clone, which ended SIGNOFF PASS), on the netlist that `signoff` extracted from the layout, at the 15 locked points (five corners at −40, 27 and 85 °C). You can reproduce them with `make` and then `signoff run signoff/column_amp.toml`, and read them in `build/signoff/column_amp/spec/table.md`.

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

The PSRR row is out of reach for this topology. RD ties OUT to VDD, and M1's drain looks like rds (1 + gm RS) + RS, about 23 MOhm at tt, 27 °C, so the gain from VDD to OUT is R_out / (RD + R_out), between 0.974 and 0.983 over the 15 points. PSRR is therefore near 20 log10(G / 0.98). The gain row caps G at 9.5, so no sizing that meets the gain row can pass 19.7 dB, against the 30 dB of the stretch row. The bench agrees with that hand value within 0.001 dB on the schematic at tt, 27 °C and at ss_rc_high, 85 °C (tests `psrr-2.1` and `psrr-2.2`).

The CDS pair recovers most of it for slow supply ripple. A ripple at 1 kHz changes little between the two samples 4 us apart, so it reaches the CDS output scaled by |2 sin(pi f T_cds)| = 0.025, while the signal passes whole. The bench's `psrr_cds_db` is 49.9 dB (ss_rc_low, 85 °C) to 50.7 dB (ff_rc_high, −40 °C). The row stays in `signoff/pending` as unmet with its best figure.
