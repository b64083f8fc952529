# Buffer-shaper results

These are the figures of the buffer-shaper as sized from `specs/buffer_shaper.spec`, written as two schematics of kit devices, `cells/buffer_shaper.spice` and `cells/shaper_bias.spice`, and with the block `buffer_shaper` drawn. The bias cell `shaper_bias` is not drawn yet. The rows come from `signoff run signoff/buffer_shaper.toml` in the CI run of commit 60990a0 (`bash .ci/run` on a clean clone, which ended SIGNOFF OPEN with every row waiting for the bias cell's layout), at the three locked corners (tt, ss and ff) at −40, 27 and 85 °C. `signoff` runs each bench on the extracted netlist of the block with the bias cell's schematic, and calls that item the schematic item while the bias cell has no layout. The figures of the schematic alone, the predictions, the noise and the pulse come from `mulcas measure` in the same run, at tt, 27 °C. You can reproduce them with `make`, and read them in `build/signoff/buffer_shaper/spec/values.csv`, the bench logs under `build/signoff/buffer_shaper/spec/` and `build/buffer_shaper/measure.txt`.

## Design

| Device | Size |
|---|---|
| MSF | nfet_g5v0d10v5 0.42/1 um, the kit's least width (equation 6.16 gives 0.265 um) |
| MLP | nfet_g5v0d10v5 0.49/1 um |
| MK1, MK2 | nfet_g5v0d10v5 0.5/8 um |
| CHP | cap_mim_m3_1 9.85 um square, 200 fF |
| RHP | 5 units of res_xhigh_po_0p35, 124.44 um long, 4.58 MOhm |
| CLP | cap_mim_m3_1 22.21 um square, 1.000 pF |
| MR | pfet_g5v0d10v5 0.42/2 um |
| Q1, QN | pnp_05v5_W3p40L3p40, 1 and N = 8 |
| R | 2 units of res_xhigh_po_0p35, 131.565 um long, 1.940 MOhm |
| MD | K = 1000 copies of MR |
| MP4 and MQ4, MNB | 76 pfet copies of I_ref into 3 NB diodes of 0.5/8 um |
| RF, CF | 5 units of 148.49 um (5.471 MOhm) and a 30 um square MIM (1.818 pF), 16.0 kHz |

The sizing counts what the extraction adds between each MiM's plates beside the device (10.19 fF across CHP and 46.16 fF across CLP, from the tech file's metal 4 over metal 3 coefficients), so RHP and MLP are sized for the drawn block. The sizing sets 722 nA a branch at tt, 27 °C, so that the hottest point of the current rows (ff, 85 °C, with the resistor drift by hand) stays under 2 uA. The mirror of 76/3 copies gives 718.1 nA, 0.5% under it, because a ratio above would pass the budget.

## Layout

![buffer_shaper layout, written by layout/render_shaper.py (make picture) from the GDS of the default build](buffer_shaper_layout.png)

`layout/buffer_shaper.tcl` draws the block in a cell of 130.70 um by 22.91 um (2994 um²). `signoff` gives 3027.1 um² for the GDS box, which the hvi layer widens by 0.185 um on the left and at the bottom, and the LEF's SIZE is that box, 131.070 by 23.095 um. RHP's five units and the two dummies lie along the cell, so the cell is as long as a unit and its heads. CHP (9.85 um) and CLP (22.21 um) lie over the row of nfets and the strip. IN is 2.54 um of metal 1 from MSF's gate contact straight to MR's drain stripe, away from the OUT stack and from HP, which both stay left of CLP. The block passes DRC (KLayout's deck and Magic's rules), LVS and the LEF check in the run.

## Rows

The locked rows hold at tt, 27 °C, on the extracted block with the bias cell's schematic and on the schematic alone:

| Row | Limit | Extracted block | Margin | Schematic alone | Predicted for the drawn block |
|---|---|---|---|---|---|
| high-pass corner | 128 to 192 kHz | 157.10 kHz | 23% over the minimum, 18% under the maximum | 167.7 kHz | 160.0 kHz |
| low-pass corner | 1280 to 1920 kHz | 1595.7 kHz | 25% over the minimum, 17% under the maximum | 1670 kHz | 1603 kHz |
| current | at most 2 uA | 1.439 uA | 28% | 1.439 uA | 1.444 uA |
| C_in, the project's own | at most 5.4 fF | 5.344 fF | 1.0% | 4.600 fF | 5.246 fF |

With one RHP unit shorted by a strap of metal 1 (the `rhp_unit_shorted` fault, which LVS cannot see), the extracted block gives 194.38 kHz, and `spec:highpass` fails, so the fault is caught.

C_in holds its row by 1.0%. Of its 5.344 fF, 3.9 fF are the sensor and the wiring outside the block that the specification gives, and 1.44 fF are the block's own: MSF's gate (0.250 fF through equation 6.5), MR's overlap (0.082 fF) and drain junction (0.252 fF), which the schematic holds, and MR's drain metal (0.109 fF), MSF's gate head (0.438 fF) and the IN route (0.215 fF), which only the layout holds. The prediction for the drawn block, 5.246 fF, reads 1.8% under the extraction. The schematic gives 4.600 fF against 4.483 fF of schematic parts predicted.

The conversion gain at the band-pass peak is 17.47 uV per electron on the extracted block, against 18.56 predicted for the drawn block (0.941), and 20.66 on the schematic alone against 21.67 predicted (0.953).

The project's own rows hold at every point, the current on the extracted block and the start-up and gmin rows on the bias cell's schematic:

| Corner | Temperature | Current (at most 2 uA) | First 90% crossing (at most 20 us) | I_ref between the gmin values (at most 2%) |
|---|---|---|---|---|
| tt | −40 °C | 1.124 uA | 5.04 us | 0.015% |
| tt | 27 °C | 1.439 uA | 4.89 us | 0.015% |
| tt | 85 °C | 1.714 uA | 4.77 us | 0.015% |
| ss | −40 °C | 1.123 uA | 5.24 us | 0.014% |
| ss | 27 °C | 1.438 uA | 5.12 us | 0.014% |
| ss | 85 °C | 1.713 uA | 5.01 us | 0.014% |
| ff | −40 °C | 1.125 uA | 4.84 us | 0.017% |
| ff | 27 °C | 1.440 uA | 4.68 us | 0.016% |
| ff | 85 °C | 1.716 uA | 4.56 us | 0.016% |

The current rises with temperature, because the sinks follow the PTAT reference. The kit's ngspice model of res_xhigh_po holds its body's value over temperature, while its model card gives tc1 −2.47e-3/K and tc2 2.7e-6/K². With that drift taken by hand (the body at 0.8615 of its simulated value at 85 °C), the worst point, ff at 85 °C, would draw 1.991 uA, which is the hottest point that the sizing budgets (1.998 uA predicted).

## Predictions beside simulation

`mulcas measure` evaluates the equations at the committed sizes for the schematic alone, without the parts that only the layout holds, and sets each prediction beside ngspice on the schematic at tt, 27 °C:

| Quantity | Predicted | Simulated | Ratio | Window |
|---|---|---|---|---|
| f_hp (6.2) | 167.9 kHz | 167.7 kHz | 1.001 | 10% |
| f_lp (6.3) | 1677 kHz | 1670 kHz | 1.004 | 10% |
| current | 1.444 uA | 1.439 uA | 1.003 | 10% |
| C_in (6.5) | 4.483 fF | 4.600 fF | 0.975 | 10% |
| A_sf (6.7) | 0.8316 | 0.8162 | 1.019 | 10% |
| R_r (6.22) | 1.000 GOhm | 0.982 GOhm | 1.018 | 10% |
| I_ref | 28.27 nA | 28.28 nA | 1.000 | 10% |
| conversion gain at the peak | 21.67 uV/e | 20.66 uV/e | 1.049 | 25% |
| ENC without RHP, thermal | 12.06 e | 12.63 e | 0.955 | 25% |

The conversion gain follows C_in and A_sf. It also prints the drawn block's predictions, which the rows above set beside the extraction.

## Noise

The thesis's noise terms (equations 6.9, 6.13, 6.14 and 6.11) take unity gains. The noise bench gives the ENC as the output noise from 1 kHz to 100 MHz over the conversion gain at the band-pass peak, so MULCAS refers each term to IN through the gains from its own node to OUT and divides by the band-pass peak, f_lp / (f_lp + f_hp) = 0.909. The reset term is equation 6.10 integrated with the reset pole.

| Component | Thesis Table 6.3 | MULCAS, unity gains | MULCAS, at the peak | ngspice, thermal | ngspice, with flicker | Thesis Table 6.4 |
|---|---|---|---|---|---|---|
| buffer (MSF) | 1.6 e | 1.79 e | 1.97 e | 2.74 e | 5.55 e | 1.7 e thermal, 1.8 e flicker |
| high-pass resistor | 3.9 e | 4.03 e | 5.52 e | (noiseless model) | | 4.0 e |
| low-pass follower (MLP) | 1.4 e | 1.43 e | 2.36 e | 3.14 e | 8.20 e | 1.5 e thermal, 2.8 e flicker |
| reset | 12.7 e (6.11) | 10.60 e (6.10), 12.37 e (6.11) | 11.67 e | 11.92 e | 11.92 e | 16.7 e |
| sinks MK1, MK2 | | | | | 1.79 e, 2.06 e | 1.7 e, 1.5 e |
| bias cell and RHP's heads | | | | | 3.10 e | |
| total | 13.5 e | 11.57 e | 13.27 e | | 16.04 e | 17.9 e |
| total without RHP | | 10.85 e | 12.06 e | 12.63 e | 16.04 e | |

These are the schematic's figures. The noise bench does not run in `signoff` while no row uses it, so no extracted noise is given here. For the drawn block, whose C_in is 5.246 fF, the equations give 14.05 electrons with RHP and 12.57 without it at the peak.

The thesis's own terms are reproduced at its Table 6.2 parameters by test `shaper_model-1.1` to `shaper_model-1.3` (13.42 electrons against 13.5). At the sizes of this design the thermal terms in ngspice lie above the equations by 39% for MSF and 33% for MLP, and the reset term by 2.2%. Flicker noise of the two followers, which the equations leave out, is 32% of the output noise power, as thesis section 6.3.4 also finds for the low-pass follower. The kit's res_xhigh_po body is noiseless in ngspice, so RHP's 5.52 electrons are a hand term only, and no simulated figure contains them.

The noise bench replaces MR by a resistor of MR's own chord resistance (0.982 GOhm), because the kit's pfet at zero drain bias gives about 0.69 of the Nyquist noise. At f_hp 80 kHz (test `shaper_measure-4.1`, with a limits file whose high-pass row is moved to 80 kHz), the equations give 15.18 electrons without RHP against 15.71 in ngspice on the schematic, whose high-pass corner reads 83.8 kHz, and equation 6.11 gives 17.92 electrons for the reset alone.

## Reset resistance over temperature

The tracking bias holds R_r = rho K U_T / I_ref. The bias bench takes it as MR's chord over a tenth of U_T either side of IN's level.

| Corner | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| tt, simulated | 1.084 GOhm | 0.982 GOhm | 0.926 GOhm |
| ss, simulated | 1.083 GOhm | 0.985 GOhm | 0.933 GOhm |
| ff, simulated | 1.084 GOhm | 0.980 GOhm | 0.923 GOhm |
| tt, with the resistor drift by hand | 1.270 GOhm | 0.977 GOhm | 0.798 GOhm |

R_r falls 15% from −40 to 85 °C in ngspice, because rho, the ratio that MD's own drain bias adds, falls from 1.19 to 1.01: MD's drain sits at its V_SG, 0.78 V at −40 °C and 0.46 V at 85 °C at tt, and lifts its current over that of MR at zero drain bias by more at the cold end. I_ref itself follows the pnp pair: the voltage across R stays within 0.3% of the pair's delta V_BE at every point (`core_pct`). The drift of res_xhigh_po, which the kit's model lacks, moves I_ref against R_r by the factors 1.1719 at −40 °C and 0.8615 at 85 °C, taken by hand in the last line. I_ref is 22.04 nA at −40 °C, 28.28 nA at 27 °C and 33.69 nA at 85 °C at tt.

## Conversion gain

The thesis finds 29.5 uV per electron from an AC simulation of its extracted layout, and 25 uV per electron for a pulse of 100 electrons in 0.5 us. This design gives 17.47 uV per electron at the band-pass peak on the extracted block, and on the schematic alone 20.66 uV per electron at the peak and 14.01 and 15.82 uV per electron for 100 electrons in 0.5 us and in 10 ns. The charge on C_in gives 34.83 uV per electron at the schematic's 4.600 fF and 29.98 at the extracted 5.344 fF, and the chain to OUT keeps 0.593 and 0.583 of it at the peak: A_sf 0.816, C_hp's division by HP's own capacitance 0.966 (predicted), MLP's gain 0.830 (predicted), and the band-pass peak 0.909. The thesis's figure is 0.79 of q / C_in at its calculated 4.3 fF. Its text gives A_sf = 0.81 but neither the low-pass follower's gain nor the extracted C_in, so the gap cannot be split further from it. Both followers here have their bulk on VSS, and gmb takes 16% of each one's conductance.

On the schematic, the pulse response of 0.5 us overshoots the baseline by 227 uV after a 1401 uV peak, because the shaper has no pole-zero cancellation for the reset pole, as thesis section 6.3.4 notes for its own design.

## Bias cell

The bias cell, which an array shares, draws 2.47 uA at tt, 27 °C, and from 1.96 uA (ss, −40 °C) to 2.94 uA (ff, 85 °C), apart from the block's 2 uA row (`bias_ua` of the shaper bench). Most of it is the 76 copies of I_ref that set NB. The NB filter sits at 16.0 kHz, a decade under the high-pass corner. The start-up leg first brings the core to 90% of its current within 4.56 us (ff, 85 °C) to 5.24 us (ss, −40 °C) of the start of a 10 us supply ramp. The core then overshoots to more than twice its settled current and settles later, so this first crossing is not a settling time. Without MS4 and MS5 the core stays off after the ramp, and the bias bench stops because it finds no crossing of 90% (test `shaper_bench-2.4`).
