# Buffer-shaper results

These are the figures of the buffer-shaper as sized from `specs/buffer_shaper.spec` and written as two schematics of kit devices, `cells/buffer_shaper.spice` and `cells/shaper_bias.spice`. Neither cell is drawn yet, so every figure below comes from the schematic netlists, not from an extracted layout. The rows come from `signoff run signoff/buffer_shaper.toml` in the CI run of commit 77f3e1e (`bash .ci/run` on a clean clone, which ended SIGNOFF OPEN with every row waiting for the layout and every schematic item passing), at the three locked corners (tt, ss and ff) at −40, 27 and 85 °C. The predictions, the noise and the pulse come from `mulcas measure` in the same run, at tt, 27 °C. You can reproduce them with `make`, and read them in `build/signoff/buffer_shaper/spec/values.csv` and `build/buffer_shaper/measure.txt`.

## Design

| Device | Size |
|---|---|
| MSF | nfet_g5v0d10v5 0.42/1 um, the kit's least width (equation 6.16 gives 0.265 um) |
| MLP | nfet_g5v0d10v5 0.44/1 um |
| MK1, MK2 | nfet_g5v0d10v5 0.5/8 um |
| CHP | cap_mim_m3_1 9.85 um square, 200 fF |
| RHP | 5 units of res_xhigh_po_0p35, 130.385 um long, 4.799 MOhm |
| CLP | cap_mim_m3_1 22.21 um square, 1.000 pF |
| MR | pfet_g5v0d10v5 0.42/2 um |
| Q1, QN | pnp_05v5_W3p40L3p40, 1 and N = 8 |
| R | 2 units of res_xhigh_po_0p35, 131.565 um long, 1.940 MOhm |
| MD | K = 1000 copies of MR |
| MP4 and MQ4, MNB | 76 pfet copies of I_ref into 3 NB diodes of 0.5/8 um |
| RF, CF | 5 units of 148.49 um (5.471 MOhm) and a 30 um square MIM (1.818 pF), 16.0 kHz |

The sizing sets 722 nA a branch at tt, 27 °C, so that the hottest point of the current rows (ff, 85 °C, with the resistor drift by hand) stays under 2 uA. The mirror of 76/3 copies gives 718.1 nA, 0.5% under it, because a ratio above would pass the budget.

## Rows

The locked rows hold at tt, 27 °C:

| Row | Limit | Schematic | Margin |
|---|---|---|---|
| high-pass corner | 128 to 192 kHz | 159.88 kHz | 25% over the minimum, 17% under the maximum |
| low-pass corner | 1280 to 1920 kHz | 1593.6 kHz | 24% over the minimum, 17% under the maximum |
| current | at most 2 uA | 1.439 uA | 28% |

The project's own rows hold at every point:

| Corner | Temperature | Current (at most 2 uA) | Start-up (at most 20 us) | I_ref between the gmin values (at most 2%) |
|---|---|---|---|---|
| tt | −40 °C | 1.124 uA | 4.90 us | 0.015% |
| tt | 27 °C | 1.439 uA | 4.75 us | 0.015% |
| tt | 85 °C | 1.714 uA | 4.63 us | 0.015% |
| ss | −40 °C | 1.123 uA | 5.08 us | 0.014% |
| ss | 27 °C | 1.438 uA | 4.95 us | 0.014% |
| ss | 85 °C | 1.712 uA | 4.85 us | 0.014% |
| ff | −40 °C | 1.125 uA | 4.72 us | 0.017% |
| ff | 27 °C | 1.440 uA | 4.56 us | 0.016% |
| ff | 85 °C | 1.715 uA | 4.44 us | 0.016% |

The current rises with temperature, because the sinks follow the PTAT reference. The kit's ngspice model of res_xhigh_po holds its body's value over temperature, while its model card gives tc1 −2.47e-3/K and tc2 2.7e-6/K². With that drift taken by hand (the body at 0.8615 of its simulated value at 85 °C), the worst point, ff at 85 °C, would draw 1.991 uA, which is the hottest point that the sizing budgets (1.998 uA predicted).

## Predictions beside simulation

`mulcas measure` evaluates the equations at the committed sizes and sets each prediction beside ngspice at tt, 27 °C:

| Quantity | Predicted | Simulated | Ratio | Window |
|---|---|---|---|---|
| f_hp (6.2) | 160.0 kHz | 159.9 kHz | 1.001 | 10% |
| f_lp (6.3) | 1599 kHz | 1594 kHz | 1.004 | 10% |
| current | 1.444 uA | 1.439 uA | 1.003 | 10% |
| C_in (6.5) | 4.150 fF | 4.367 fF | 0.950 | 10% |
| A_sf (6.7) | 0.8316 | 0.8169 | 1.018 | 10% |
| R_r (6.22) | 1.000 GOhm | 0.982 GOhm | 1.018 | 10% |
| I_ref | 28.27 nA | 28.28 nA | 1.000 | 10% |
| conversion gain at the peak | 23.41 uV/e | 21.76 uV/e | 1.076 | 25% |
| ENC without RHP, thermal | 12.13 e | 12.71 e | 0.955 | 25% |

C_in reads 5% high in simulation because MR's own capacitance on IN is not in the prediction yet. Over the nine points of the shaper bench the simulated C_in lies between 4.34 and 4.40 fF. The conversion gain follows C_in and A_sf. MULCAS architecture (Buffer-shaper, Layout) adds MR's drain junction, MSF's gate head and the IN route to the prediction once the layout exists.

## Noise

The thesis's noise terms (equations 6.9, 6.13, 6.14 and 6.11) take unity gains. The noise bench gives the ENC as the output noise from 1 kHz to 100 MHz over the conversion gain at the band-pass peak, so MULCAS refers each term to IN through the gains from its own node to OUT and divides by the band-pass peak, f_lp / (f_lp + f_hp) = 0.909. The reset term is equation 6.10 integrated with the reset pole.

| Component | Thesis Table 6.3 | MULCAS, unity gains | MULCAS, at the peak | ngspice, thermal | ngspice, with flicker | Thesis Table 6.4 |
|---|---|---|---|---|---|---|
| buffer (MSF) | 1.6 e | 1.62 e | 1.78 e | 2.57 e | 5.27 e | 1.7 e thermal, 1.8 e flicker |
| high-pass resistor | 3.9 e | 3.73 e | 5.11 e | (noiseless model) | | 4.0 e |
| low-pass follower (MLP) | 1.4 e | 1.33 e | 2.19 e | 2.97 e | 8.29 e | 1.5 e thermal, 2.8 e flicker |
| reset | 12.7 e (6.11) | 10.72 e (6.10), 12.67 e (6.11) | 11.80 e | 12.09 e | 12.09 e | 16.7 e |
| sinks MK1, MK2 | | | | | 1.68 e, 2.00 e | 1.7 e, 1.5 e |
| bias cell and RHP's heads | | | | | 3.09 e | |
| total | 13.5 e | 11.54 e | 13.16 e | | 16.09 e | 17.9 e |
| total without RHP | | 10.93 e | 12.13 e | 12.71 e | 16.09 e | |

The thesis's own terms are reproduced at its Table 6.2 parameters by test `shaper_model-1.1` to `shaper_model-1.3` (13.42 electrons against 13.5). At the sizes of this design the thermal terms in ngspice lie above the equations by 44% for MSF and 36% for MLP, and the reset term by 2.4%. Flicker noise of the two followers, which the equations leave out, is 32% of the output noise power, as thesis section 6.3.4 also finds for the low-pass follower. The kit's res_xhigh_po body is noiseless in ngspice, so RHP's 5.11 electrons are a hand term only, and no simulated figure contains them.

The noise bench replaces MR by a resistor of MR's own chord resistance (0.982 GOhm), because the kit's pfet at zero drain bias gives about 0.69 of the Nyquist noise. At f_hp 80 kHz (test `shaper_measure-4.1`, with a limits file whose high-pass row is moved to 80 kHz), the equations give 15.17 electrons without RHP against 15.76 in ngspice, and equation 6.11 gives 17.92 electrons for the reset alone.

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

The thesis finds 29.5 uV per electron from an AC simulation of its extracted layout, and 25 uV per electron for a pulse of 100 electrons in 0.5 us. This design gives 21.76 uV per electron at the band-pass peak, and 14.64 and 16.50 uV per electron for 100 electrons in 0.5 us and in 10 ns. The charge on C_in gives 36.7 uV per electron at 4.367 fF, and the chain to OUT keeps 0.593 of it at the peak: A_sf 0.817, C_hp's division by HP's own capacitance 0.965, MLP's gain 0.831, and the band-pass peak 0.909. The thesis's figure is 0.79 of q / C_in at its calculated 4.3 fF. Its text gives A_sf = 0.81 but neither the low-pass follower's gain nor the extracted C_in, so the gap cannot be split further from it. Both followers here have their bulk on VSS, and gmb takes 16% of each one's conductance.

The pulse response of 0.5 us overshoots the baseline by 247 uV after a 1464 uV peak, because the shaper has no pole-zero cancellation for the reset pole, as thesis section 6.3.4 notes for its own design.

## Bias cell

The bias cell, which an array shares, draws 2.47 uA at tt, 27 °C, and from 1.96 uA (ss, −40 °C) to 2.94 uA (ff, 85 °C), apart from the block's 2 uA row (`bias_ua` of the shaper bench). Most of it is the 76 copies of I_ref that set NB. The NB filter sits at 16.0 kHz, a decade under the high-pass corner. The start-up leg brings the core to 90% of its current within 4.44 us (ff, 85 °C) to 5.08 us (ss, −40 °C) of the start of a 10 us supply ramp. Without MS4 and MS5 the core stays off after the ramp, and the bias bench stops on the start-up time it cannot find (test `shaper_bench-2.4`).
