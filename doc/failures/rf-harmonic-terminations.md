# Harmonic terminations short of the target with 64 devices

Seen in the zload bench at the typical corner, first network: at 24 GHz |Z(2f0)| is 10.8 ohm against Re Z(f0) of 15.2 ohm, a ratio of 0.7 against the target of 2.5. At 30 GHz |Z(3f0)| is 1.2 times Re Z(f0).

Cause: the array's collector node carries about 190 fF and a substrate loss that reaches 83 ohm in parallel at 88 GHz. An 88 GHz maximum with that capacitance needs about 14 pH of total shunt inductance, which shorts the fundamental. In place, the array's collector-base capacitance (about 112 fF) and its transconductance add a further conductance of roughly gm Cbc / Cin, about 1/15 S, whenever the base is not held at AC ground.

Second attempt: the collector-base neutralisation coil removes that feedback at f0 only. It is far off tune at the harmonics, where the feedback stays capacitive. With the networks fitted for gain, stability and efficiency at all corners, the zload bench at typical gives ratios of 0.65 (2f0, 24 GHz) and 0.38 (3f0, 30 GHz), and at most 1.2 at any corner. The bench finds no maximum above 35 GHz, and the network model shows |Z| falling to a minimum near 64 GHz.

Third attempt, in a network model built from the array's Y-parameters at the four corners (not run as a bench). The model's script was never kept, so the figures of this paragraph are not reproduced: a series LC from the base bus to ground as a harmonic short, refitted with a heavy weight on the two ratios. The fit moved the short out to about 96 GHz and reached ratios of 1.3 and 1.0 at typical, for 1.2 dB less gain and a fundamental load of 7 to 14 ohm. With a still heavier weight the ratios reach 2.6 and 2.3 at typical only because Re Z(f0) falls to 5 to 8 ohm, while |Z(2f0)| stays near 13 ohm, and S21 at slow falls to 6.2 dB. That meets the ratio but not the intent.

The smaller array of 48 devices was set aside, since the calibration budget closes only from about 59 devices. The attempts below put the harmonic short on the base bus itself and refit the output network with the array in place. Their values come from fits to the array's collector and base impedances taken from the zload deck, outside the benches; every figure below is a bench run with those values in the netlists. The fitting scripts and the netlists of these attempts are not in the repository, so their figures are not reproduced from it; the element values are given so that each can be rebuilt.

## Base-bus short and refit

Fourth attempt: a series 3 pH strap and 2.2 pF cap_cmim from the base bus to ground (series resonance near 62 GHz, under about 1 ohm from 48 to 90 GHz), a 14 pH coil with a 10 pF DC block across it to resonate the short near 27 GHz, the Pi refitted around the bus (2.9 pF, 246 fF, 122 pH, 245 fF, base resistor 3.1 ohm), and the parallel and series loads refitted with the array's collector admittance at typical (L1 25 pH, L2 43 pH, C1 325 fF, LH 91 pH, DC block 3 pF, shunt 218 fF). The zload bench (2026-12-23) gives the two maxima and the minimum at 47.25, 84.75 and 65.75 GHz at typical and at 45, 80.75 and 62.75 GHz at slow.

| Figure | Typical | Slow | Target |
|---|---|---|---|
| ratio_2f0_24g | 2.11 | 1.56 | at least 2.5 |
| ratio_3f0_30g | 2.75 | 2.15 | at least 2.5 |
| ratio_3f0_24g | 0.55 | 0.88 | at most 0.5 |
| ratio_2f0_30g | 0.61 | 0.40 | at most 0.5 |
| Re Z(27 GHz), ohm | 12.3 | 10.5 | |
| S21 at 27 GHz, dB | 2.72 | 0.18 | at least 6 |

The terminations come close, but the sparams bench loses 7 dB of gain. With the same output network and the previous input network without the short, S21 at typical is 9.12 dB. At 27 GHz the bus with the short reads about 0.2 - j2.0 ohm, so most of the drive is spent in the 3.1 ohm base resistor in front of it. That comparison was read at typical and put most of the loss on the short; at the slow corner the split is the other way round (see Where the gain goes).

Fifth attempt: a smaller short (5 pH and 1.3 pF), a 24 pH return coil and a 1.6 ohm base resistor, with the same output network. The zload bench gives ratios of 2.14 (2f0, 24 GHz) and 2.23 (3f0, 30 GHz) at typical, and the sparams bench S21 of 5.52 dB at typical and 2.30 dB at slow, with S11 at -8.5 dB since the Pi was not refitted.

Sixth attempt: the input network refitted for the power that reaches the array rather than the bus, with a penalty on the bus impedance from 48 to 90 GHz. The short became 10.5 pH and 479 fF (series resonance near 71 GHz), the return coil 57 pH, the base resistor 2.2 ohm and the Pi 912 fF, 133 fF, 183 pH and 12 fF, with the fourth attempt's output network. The fit holds the bus under 1 ohm only from about 63 to 80 GHz and near 2.8 ohm at 48 GHz. The zload and sparams benches (2026-12-23) give:

| Figure | Typical | Slow | Target |
|---|---|---|---|
| ratio_2f0_24g | 1.81 | 1.57 | at least 2.5 |
| ratio_3f0_30g | 2.03 | 1.63 | at least 2.5 |
| ratio_3f0_24g | 0.59 | 0.95 | at most 0.5 |
| ratio_2f0_30g | 0.67 | 0.43 | at most 0.5 |
| Maxima and minimum, GHz | 48.5, 83.25, 65.75 | 46, 79.5, 62.75 | near 50, 88, 66 |
| S21 at 27 GHz, dB | 8.59 | 5.53 | at least 6 |
| S11 from 24 to 30 GHz, dB | -11.7 | -10.2 | at most -10 |

K and mu stay above 1 at both corners, with the VCC lead and with every coil at Q 25. S21 at slow misses its row by 0.5 dB.

## Where the gain goes

A rebuild of the sixth attempt from its element values in design review R28 gives S21 of 5.44 dB at slow, against the 5.53 dB above. With the 4 ohm neutralisation damper (xrneutral) shorted and the base resistor at 1.1 ohm, S21 reads 6.03 dB at slow and 9.15 dB at typical, and K stays at least 1.116 and mu at least 1.0036 at fast with every coil at Q 25. The opens stay at 1.40 and 1.42 at slow and 1.70 and 1.69 at typical.

The earlier paragraphs blamed the base short for the lost gain. With today's input network at slow, the refitted output network alone costs 1.22 dB, because Re Z(27 GHz) at the collector falls from 18.75 to 9.43 ohm, and the base short alone costs 0.36 dB. The budget at slow and 27 GHz with today's circuit:

| Part | S21 share, dB | Lever |
|---|---|---|
| Input side | -3.16 | Pi coil +0.76 if lossless, base resistor +0.95, choke and 30 ohm -0.30 if opened |
| Array | +12.78 | |
| Output side | -2.12 | L2 +1.35, neutralisation branch +1.39, LH +0.27 |

L2 is the largest loss on the output side, because its tank resonates at 32.9 GHz and carries 3.1 times the current of a plain coil at f0. A seventh attempt therefore refits the output network for gain at slow first, with the damper shorted and the base resistor near 1.1 ohm, and puts the base short back only as far as the gain allows. These figures come from R28 and were not rerun for this note.

## Seventh attempt

We rebuilt the sixth attempt with R28's two input levers and refitted its output network for gain at slow. The neutralisation coil now meets its DC block directly, without the 4 ohm damper, and the base resistor is 1.1 ohm (rppd, w 183 um). The harmonic short, the return coil and the Pi keep the sixth attempt's values. Because the sixth attempt's netlist was not kept, its return coil was rebuilt as the 57 pH coil in series with a 10 pF cap_cmim from the base bus to ground.

With only the two input levers, the zload and sparams benches give S21 of 6.32 dB at slow, against 6.03 dB in R28, so this rebuild differs from the review's in some element. The opens read 2.01 and 2.36 at typical. The shorts fail, though. The 3f0 short at 24 GHz reads 0.51 at typical, 0.78 at slow and 0.79 at cold, and the 2f0 short at 30 GHz reads 0.72 at typical and 1.01 at fast. These two rows are binding. Most of the spread between corners comes from cap_cmim at plus or minus 10% in the output network, which moves the minimum from 63.5 GHz at slow to 70.25 GHz at fast.

For the refit we took the collector impedance of everything except the output network from the zload deck at each corner, with the output network replaced by a 1 uH DC feed. A script combined it with the coil model and with cap_cmim at 1.1, 1.0 and 0.9 times nominal (slow and cold, typical, fast). With the sixth attempt's output network, the script matches the bench within 0.03 in every ratio under 1.1, within 7% in the larger ones and within 0.25 GHz in every extremum. The fit held both shorts at 0.42 or less at every corner, kept the extrema in their windows, capped Re Z(27 GHz) at 18 ohm and raised the power into the load at slow. Like the earlier fitting scripts, it is not in the repository.

| Element | Sixth attempt | Seventh attempt |
|---|---|---|
| xrneutral | 4 ohm | removed |
| xrb | 2.2 ohm | 1.1 ohm |
| L1 | 25 pH | 19 pH |
| L2 | 43 pH | 53 pH |
| C1 | 325 fF | 344 fF (w 15.1 um) |
| LH | 91 pH | 104 pH |
| CH | 8 fF | 8 fF |
| DC block at the output | 3 pF | 1.74 pF (w 34.0 um) |
| Output shunt | 218 fF | 123 fF (w 9.0 um) |

We ran the benches on schematics in a copy of the tree with these files, using the following commands:

- `signoff sim signoff/iseran_pa.toml zload --corner typical,slow,fast,cold --schematic -j 2`
- `signoff sim signoff/iseran_pa.toml sparams --corner typical,slow,fast,cold --schematic -j 2`
- `signoff sim signoff/iseran_pa.toml pae --corner typical --at freq=24e9,27e9,30e9 --schematic -j 2`
- `signoff sim signoff/iseran_pa.toml pae --corner fast --at freq=24e9 --schematic -j 1`, and then with `--at freq=27e9,30e9`
- `signoff sim signoff/iseran_pa.toml mismatch --corner fast --at phase=0,45,90,135,180,225,270,315 --schematic -j 2`

All runs were made on 2026-12-23. For comparison, today's circuit gives a PAE of 18.93% at 24 GHz at typical in the same pae run on its schematic.

| Figure | Typical | Slow | Fast | Cold | Row |
|---|---|---|---|---|---|
| ratio_2f0_24g | 1.03 | 0.73 | 1.36 | 0.74 | at least 2.5 (stretch) |
| ratio_3f0_30g | 1.83 | 1.32 | 1.79 | 1.37 | at least 2.5 (stretch) |
| ratio_3f0_24g | 0.34 | 0.43 | 0.25 | 0.44 | at most 0.5 |
| ratio_2f0_30g | 0.29 | 0.19 | 0.40 | 0.20 | at most 0.5 |
| Maxima and minimum, GHz | 47.25, 88, 66 | 45, 84, 63 | 50, 92.25, 69.75 | 45.5, 84, 63 | near 50, 88, 66 |
| Re Z(27 GHz), ohm | 18.0 | 16.7 | 17.0 | 16.1 | |
| S21 at 27 GHz, dB | 10.92 | 8.05 | 12.57 | 10.19 | at least 6 |
| S11 from 24 to 30 GHz, dB | -9.73 | -8.85 | -7.96 | -8.80 | at most -10 (stretch) |
| K, least | 1.656 | 1.955 | 1.437 | 1.786 | at least 1 |
| mu, least | 1.0035 | 1.0042 | 1.0028 | 1.0040 | at least 1 |
| K and mu with the VCC lead | 1.659, 1.0172 | 1.960, 1.0128 | 1.440, 1.0212 | 1.791, 1.0126 | at least 1 |
| K and mu, coils at Q 10 | 2.378, 1.0050 | 2.811, 1.0059 | 2.055, 1.0041 | 2.521, 1.0058 | at least 1 |
| K and mu, coils at Q 25 | 1.194, 1.0023 | 1.406, 1.0028 | 1.040, 1.0018 | 1.311, 1.0026 | at least 1 |

| pae at 3 dBm | 24 GHz | 27 GHz | 30 GHz | Row |
|---|---|---|---|---|
| PAE at typical, % | 28.03 | 38.74 | 38.23 | at least 12 at 24 and 30 GHz |
| V2/V1 at typical | 0.298 | 0.138 | 0.062 | at least 0.2 at 24 GHz (stretch), at most 0.1 at 30 GHz |
| V3/V1 at typical | 0.026 | 0.129 | 0.105 | at most 0.1 at 24 GHz, at least 0.1 at 30 GHz (stretch) |
| Collector peak at typical, V | 2.71 | 2.72 | 2.30 | at most 3.5 |
| Collector peak at fast, V | 3.15 | 3.13 | 2.87 | at most 3.5 |

The rule for keeping an attempt is met on every row that we ran. S21 at slow is 8.05 dB against the 6.3 dB asked, both shorts hold at every corner, K and mu stay above 1 with the lead and at Q 10 and Q 25, PAE at 24 GHz rises from 18.93% to 28.03%, and the collector peak at fast stays under 3.5 V. Into the 2:1 VSWR load at fast, the mismatch bench reads a collector peak of 2.87 to 3.20 V over its eight phases, and every phase converges. The least mu is thin (1.0018 at fast with the coils at Q 25), as it is on today's circuit. S11 misses its stretch row at every corner. The Pi was not refitted after the base resistor and the damper changed.

The transition itself is not reached in the impedances. The opens fall to 0.73 to 1.83, since Re Z(27 GHz) rose from 10 to 12 ohm to 16 to 18 ohm while |Z| at 48 and 90 GHz did not rise with it. The pae bench still meets both mode targets at typical (V2/V1 0.298 at 24 GHz and V3/V1 0.105 at 30 GHz), so the two benches disagree on this network, and we did not find out why.

We did not run the drawn and extracted core, the top bench (PAE after calibration at every corner), the psweep bench, or pae at slow and cold. For that reason the attempt was not taken into circuit/, and the circuit files in the repository are unchanged.

## State

Not met. The kept circuit carries neither the short nor the refitted output network, because both cost the S21 row at the slow corner. Its zload bench (2026-12-23) finds no pair of maxima above 35 GHz at any corner, and gives these ratios:

| Figure | Typical | Slow | Fast | Cold |
|---|---|---|---|---|
| ratio_2f0_24g | 0.68 | 0.41 | 1.13 | 0.42 |
| ratio_3f0_30g | 0.38 | 0.54 | 0.27 | 0.52 |
| ratio_3f0_24g | 0.19 | 0.20 | 0.18 | 0.20 |
| ratio_2f0_30g | 0.14 | 0.11 | 0.18 | 0.12 |

The pae bench (same date) gives V2/V1 of 0.167 and V3/V1 of 0.015 at 24 GHz, and V2/V1 of 0.017 and V3/V1 of 0.033 at 30 GHz, at typical. The best terminations reached are those of the fourth attempt, 2.11 and 2.75 at typical, at 7 dB of gain.

The open question is how to hold the bus low at the harmonics while it stays a few ohms resistive at the fundamental, and how to refit the output for the opens without losing the 1.22 dB that today's refit costs at slow. With Q 15 coils the coil that resonates the short's capacitance at f0 dissipates a share of the drive that grows with that capacitance. At the slow corner the stage has about 1.3 dB of S21 to give (7.31 dB against the 6 dB row).
