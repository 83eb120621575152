# iseran-pa

iseran-pa is a 24 to 30 GHz power amplifier for the transmit antenna of a K-band radar chip on IHP SG13G2. A common-emitter array of 64 npn13G2 transistors runs in class AB at 6 mA quiescent current and drives a 50 ohm antenna through an output network that matches the fundamental. The network is meant to present a near-open second harmonic and a near-short third at 24 GHz (class F-inverse) and the reverse at 30 GHz (class F). That transition is still a design target: the shorts are met, the opens are not (see Results). At start-up a successive-approximation loop trims the array's bias against the host's reference current, holds the code and powers its measuring parts down.

```
 VCC 1.2-1.4 V (lead up to 1 nH)                                     VCC
   |                                                                  |
 RFIN --[pa_input]--+--[pa_array: 64 x npn13G2]--+--[pa_output: ZPL, ZSL]-- RFOUT
        Pi match,   |   common emitter           |  collector node
        Rb, DC block|                            |
                    +-- choke coil -- feed
                                        |
 IREF -->[IREF diode]-->[bias_dac]--> reference group --+-- replica of 64, sense amplifier
                        24 + 1..16 units + half unit       R_rep / R_ref --> vrep, vref
              ^                                                   |
         [level_shifter x7]                          [comparator: StrongARM + SR latch]
              ^                                                   |
              +------ sar_cal (CLK, RST_N, READY) -> code, half, PD, DONE
```

## Blocks

| Block | File | Content | Drawn |
|---|---|---|---|
| pa_input | circuit/pa_input.sp | DC block, Pi match, series rppd base resistor | no, coils |
| pa_array | circuit/pa_array.sp, layout/pa_array.tcl | 64 separate npn13G2, nx = 1 | yes |
| pa_output | circuit/pa_output.sp | parallel load to the rail, series tank, DC block and 50 ohm match | no, coils |
| coil | circuit/coil.sp | lumped coil, Q within 10% of 15 from 4 to 90 GHz (winding resistance and a five-section skin-effect ladder) | model only |
| bias_mirror | circuit/bias_mirror.sp, layout/bias_mirror.tcl | IREF diode and its copy, reference group of 8, replica of 64, sense and cascode amplifiers, R_rep and R_ref, READY, power-down | yes |
| bias_dac | circuit/bias_dac.sp, layout/bias_dac.tcl | cell line (a twin of the IREF diode stack and a 1:3 NMOS mirror) and gate-switched cells of the IREF diode's 10/2 um HV PMOS element | yes |
| level_shifter | circuit/level_shifter.sp | VDD to VCC, low while VDD is absent | no |
| comparator | circuit/comparator.sp | PMOS-input StrongARM with SR latch | no |
| sar_cal | rtl/sar_cal.sv, circuit/sar_cal.sp | calibration logic, and its d_cosim wrapper for ngspice | no |
| top | circuit/pa_rf.sp, circuit/iseran_pa.sp | RF path with the VCC pin's decoupling and damping and the estimated interconnect, iseran_pa_analog, iseran_pa | |
| model | model/, benches/model/run.py | Rapp compression on a gain that follows the DC current, PAE against frequency and bias code, and the residual bias error, fitted at each corner to its own block runs | |
| flow | flow/ | sar_cal through the stock OpenROAD flow for ihp-sg13g2, timed at the slow and fast corners with a 5% derate | routed, not placed in the core |

The drawn blocks are in doc/layout_pa_array.png, doc/layout_bias_mirror.png and doc/layout_bias_dac.png, drawn by tools/plot_layout.py from `make layout`, and layout/core.tcl places them as the core holds them (doc/layout_core.png). Every block is drawn from multi-finger PCell rows inside shared guard rings:

- In bias_mirror the replica and the reference group are interleaved about one centre at the block's west edge, which faces the array in the core. The sense device and its 1:30 copy are three rows of 28u/0.5u fingers with the copy's fingers at the centre, the IREF diode and its copy are one common-centroid row of 35u/2u fingers, and R_rep sits between the R_ref units with a dummy unit at each end.
- In bias_dac the fingers of every cell stand in common centroid about the fixed cell, with a dummy finger at each end of every row.

Magic extracts each finger as a device of its own, so every finger carries its own mismatch draw in the benches.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| RFIN | in | AC coupled | 50 ohm source, 3 dBm available at the operating point |
| RFOUT | out | AC coupled | 50 ohm antenna load |
| VCC | supply | 1.2 to 1.4 V | collector, bias, DAC, amplifiers, level shifters. Specified for a supply lead of up to 1 nH; the block carries its own decoupling and damping at the pin |
| VDD | supply | 1.08 to 1.32 V | comparator and logic |
| VSS | ground | 0 V | |
| IREF | in | current | 50 uA drawn out of the pin by the host. The held array current scales with it (twice IREF sets about 12 mA, and nothing flags it), so IREF's accuracy adds directly to the calibration error |
| CLK | in | VDD logic | calibration clock, 10 to 20 MHz (20 MHz nominal). The decision wait is 14 clocks, which at 20 MHz is over twice the slowest settling at the slow corner |
| RST_N | in | VDD logic | low holds code 16; the search starts on release. RST_N must stay low until VCC and VDD are in range and IREF has settled |
| DONE | out | VDD logic | high once the code is held |

## Calibration

After RST_N rises the logic waits until READY (IREF is flowing) has been high for 8 clocks. It then makes five decisions, MSB first, each after 14 clocks of settling (700 ns, over twice the slowest settling of vrep - vref). A decision that the replica is high clears the trial bit. The half-unit cell stays off during the search, so the search ends on the highest code whose current does not exceed the target. The cell is then switched on, which puts the held bias within half an LSB of the comparator's balance point. The logic raises PD, which turns off the replica, both amplifiers and the R_rep and R_ref branches, and raises DONE.

Turning the replica off takes its base current off the reference node, so the array current rises a little after DONE, most where beta is lowest (slow corner). R_rep is drawn 0.6% longer than an R_ref unit, so the comparator balances 0.6% below 6 mA, which cancels the mean of that rise over the corners (see the failure note on the calibration's centring).

READY reads low while VCC is absent, whatever VDD does. If READY stays low for 8 clocks before DONE, the logic returns to its wait with code 16 and starts again once READY is back, so a short dip of vref at a code step does not restart the search.

## Model

The model in model/ holds the stage as a Rapp curve whose linear gain, G0 (1 + dI/Iq)^x, starts at the AC run's S21 and rises with the DC current, because the array's current grows under drive as its junctions rectify (see the failure note on the model's gain expansion). The saturation, smoothness, expansion and DC growth are fitted at each corner to four drive levels at each of 24, 27 and 30 GHz, which the model bench runs on the extracted core. The 27 GHz, 3 dBm point is kept out of the fit and compared with a transistor run of the pae deck, which `make model-check CORNER=slow` prints for any corner. Between the fitted frequencies the large-signal parameters are interpolated and the small-signal gain is that of the AC run.

The residual bias error takes the held current at every code from the same runs, and draws the comparator offset and the untrimmed replica-to-array mismatch. It leaves out the HV PMOS mirrors and R_rep against R_ref, so it reads below the calibration bench (signoff/pending). The records of `make model-sweep` and `make model-mismatch` are in doc/records.

## Results

Unless a paragraph says otherwise, every figure below comes from the clean-clone `.ci/run` of commit b358355 (`make test`: the layout, the unit tests and `signoff run` on every configuration in signoff/, then `make datasheet`). It took 24 minutes of wall time on 8 cores and 157 CPU minutes (user), against the aims of 30 minutes and 200 CPU minutes. Its verdicts were SIGNOFF PASS for bias_dac, bias_mirror and iseran_pa, and SIGNOFF OPEN for pa_array, whose open item is listed in signoff/pending. doc/datasheet.md, generated from the same run, holds every row with its source and run.

The benches simulate the drawn pa_array, bias_dac and bias_mirror from their extraction (capacitance only, with the DAC's and the mirror's parallel elements merged by tools/merge_parallel.py) and every other block from its schematic, since the coils, matching networks, comparator and level shifters are not drawn. Those rows are marked "extracted core" here; signoff prints them as "on the schematic", because not every cell they hold has a layout. The corners are typical (tt, VCC 1.3 V, VDD 1.2 V, 27 C), slow (ss, wcs, 1.2 V, 1.08 V, 85 C), fast (ff, bcs, 1.4 V, 1.32 V, -20 C) and cold (ss, wcs, 1.2 V, 1.08 V, -20 C).

| Row | Limit | typical | slow | fast | cold | Netlist |
|---|---|---|---|---|---|---|
| PAE at 27 GHz, 3 dBm, after self-calibration (top) | at least 15% (18% typical) | 29.2% | 28.1% | 27.2% | 30.7% | extracted core |
| Calibrated array current error (top) | at most 8% | 0.36% | 0.96% | 0.28% | 0.86% | extracted core |
| Quiescent current, both rails, after DONE (top) | at most 14 mA | 7.16 mA |  |  |  | extracted core |
| S21 at 27 GHz | at least 6 dB | 9.46 dB | 7.31 dB | 10.92 dB | 9.07 dB | extracted core |
| K, least from 1 to 90 GHz | above 1 | 1.960 | 2.257 | 1.734 | 2.119 | extracted core |
| mu, least from 1 to 90 GHz | above 1 | 1.0007 | 1.0009 | 1.0005 | 1.0009 | extracted core |
| K and mu with a 1 nH, 0.1 ohm VCC lead (project) | above 1 | 1.960 and 1.0050 | 2.258 and 1.0067 | 1.734 and 1.0035 | 2.120 and 1.0050 | extracted core |
| K and mu with every coil at Q 10 (project) | above 1 | 2.586 and 1.0010 | 2.978 and 1.0012 | 2.291 and 1.0008 | 2.755 and 1.0012 | extracted core |
| K and mu with every coil at Q 25 (project) | above 1 | 1.528 and 1.0005 | 1.764 and 1.0006 | 1.330 and 1.0004 | 1.681 and 1.0006 | extracted core |
| S11, worst from 24 to 30 GHz (stretch) | below -10 dB | -10.73 dB | -10.50 dB | -10.10 dB | -10.11 dB | extracted core |
| PAE at 24 GHz, 3 dBm (pae) | at least 12% at typical | 20.2% |  |  |  | extracted core |
| PAE at 30 GHz, 3 dBm (pae) | at least 12% at typical | 31.0% |  |  |  | extracted core |
| Collector peak, worst of 24, 27 and 30 GHz | at most 3.8 V (budget 3.5 V) | 2.70 V | 2.34 V | 3.14 V | 2.46 V | extracted core |
| Peak PAE at 27 GHz (stretch) | at least 25% | 29.0% |  |  |  | extracted core |
| Calibrated error, worst of 30 mismatch samples | at most 8% |  |  |  | 7.65% | extracted core |
| Error before calibration, 3 sigma about the mean of 30 samples (printed) |  |  |  |  | -10.3 to 8.9% | extracted core |
| Sense loop phase margin | at least 45 deg | 71.3 deg | 70.7 deg | 72.4 deg | 61.4 deg | extracted core |
| Cascode loop phase margin | at least 45 deg | 55.0 deg | 58.4 deg | 50.5 deg | 53.0 deg | extracted core |
| Reach of the array current about 6 mA (dac) | at least 30% | 36.2% | 32.7% | 33.3% | 37.1% | extracted core |
| Comparator offset, sigma of 30 samples | at most 3 mV | 1.08 mV |  |  |  | schematic |
| Comparator offset at the other corners, sigma of 30 samples (project) | at most 3 mV |  | 1.04 mV | 1.17 mV | 0.84 mV | schematic |
| Calibration after VCC first, VDD first, late IREF, VDD first with RST_N (worst) | at most 8% | 0.36% |  |  | 0.86% | extracted core |
| Settling of vrep - vref after a code step (project) | at most 350 ns |  | 312 ns |  |  | extracted core |
| READY drops during the search (project) | 0 |  |  | 0 |  | extracted core |
| RST_N released during a 4 us VCC ramp (stretch) | at most 8% |  |  |  | 0.86% | extracted core |
| Array peak before the first decision, 4 us ramp (stretch) | at most 8 mA |  |  |  | 6.05 mA | extracted core |
| Collector V3/V1 at 24 GHz and V2/V1 at 30 GHz (project) | at most 0.1 | 0.015 and 0.021 |  |  |  | extracted core |
| Harmonic shorts, \|Z(3f0)\| at 24 GHz and \|Z(2f0)\| at 30 GHz over Re Z(f0) (project) | at most 0.5 | 0.17 and 0.15 | 0.18 and 0.11 | 0.16 and 0.19 | 0.19 and 0.12 | extracted core |
| Harmonic opens, \|Z(2f0)\| at 24 GHz and \|Z(3f0)\| at 30 GHz over Re Z(f0) (stretch, unmet) | at least 2.5 | 0.60 and 0.41 | 0.38 and 0.58 | 0.99 and 0.29 | 0.39 and 0.56 | extracted core |
| Collector V2/V1 at 24 GHz and V3/V1 at 30 GHz (stretch, unmet) | at least 0.2 and 0.1 | 0.158 and 0.023 |  |  |  | extracted core |
| Model PAE at 24 GHz, 3 dBm | at least 12% | 20.2% | 21.0% | 18.4% | 22.4% | model on the extracted core |
| Model PAE at 30 GHz, 3 dBm | at least 12% | 30.4% | 18.7% | 33.1% | 24.1% | model on the extracted core |
| Model OP1dB at 27 GHz | at least 6 dBm | 12.31 dBm | 11.33 dBm | 13.18 dBm | 11.57 dBm | model on the extracted core |
| Model PAE against the transistors at 27 GHz, 3 dBm | at most 3 pp | 0.86 pp | 0.47 pp | 0.97 pp | 0.27 pp | model and extracted core |
| Logic bench failures and unknown outputs | 0 | 0 and 0 |  |  |  | RTL |
| Routed logic, worst setup and hold slack at the slow and fast corners, 5% derate | at least 0 ns | 23.55 ns and 0.100 ns |  |  |  | routed netlist |
| Routed logic, violations left by the router | 0 | 0 |  |  |  | routed layout |

The drawn blocks' own configurations:

| Block | Row | Limit | typical | slow | fast | cold | DRC and LVS |
|---|---|---|---|---|---|---|---|
| pa_array | collector capacitance at 6 mA, 27 GHz | at most 250 fF | 230.9 fF | 253.9 fF | 209.5 fF | 251.5 fF | clean |
| bias_dac | worst code step, 10 mismatch samples | at most 0.5 LSB | 0.028 LSB | | | | clean |
| bias_mirror | sense loop phase margin | at least 45 deg | 70.6 deg | 68.6 deg | 72.8 deg | 60.5 deg | clean |

The four planted faults are caught: a DAC fixed cell gated from the wrong line (dac_span falls to -1.65% at slow), an output DC block sized a tenth of its width (the model's PAE at 24 GHz falls to 1.72% at fast), a base comb that ignores the mirrored rows of the drawn array (LVS), and the trial bit cleared on the wrong comparator polarity in sar_cal (6467 failures in the logic bench).

The calibration record at the slow corner, `make cal-mc CORNER=slow TEMP=85` on commit e22bc65 outside CI, gives a worst calibrated error of 7.44% (sample 3) over 30 mismatch samples, in 13 CPU minutes. At the cold corner the worst of the 30 samples in CI is 7.65%, inside the 8% row by 0.35 points; the mirrors' spread stays above its budget (signoff/pending).

The shortest benches were also run once outside CI at the crossings of the ranges (`signoff sim benches/crossings.toml sparams zload dac sense --corner fast_hot_low,ff_wcs_passives,ss_bcs_passives` on commit e22bc65). S21 (at least 7.61 dB), K (at least 1.77), mu (at least 1.0006), the DAC's reach (at least 34.4%) and both loop margins (at least 53.9 deg) hold there. The slow and cold crossing is the cold corner of every CI run. S11 misses its -10 dB stretch row, at -8.41 dB with ss devices and bcs passives and -9.60 dB with ff devices at 85 C and low supplies; this is listed in signoff/pending.

The output network's harmonic terminations are a design target that the circuit does not meet yet. The shorts (the third harmonic at 24 GHz and the second at 30 GHz) sit at 0.11 to 0.19 times Re Z(f0), but the opens reach only 0.29 to 0.99 times Re Z(f0) against 2.5, and the collector waveform reads V2/V1 of 0.158 at 24 GHz and V3/V1 of 0.023 at 30 GHz, typical. Six recorded attempts are in the failure note on the harmonic terminations, in doc/failures. Every attempt that freed the collector cost S21 its row at the slow corner. The stage therefore runs close to class AB, with its harmonics held low, and meets every PAE row.

The top bench's waveforms at typical are in doc/top_typical.png, drawn by tools/plot_top.py from the run of e22bc65. PAE over the last ns of the 3 ns drive reads 30.93% at 30 GHz against 30.85% after a 20 ns drive, and 20.31% at 24 GHz against 20.11% (`signoff sim signoff/iseran_pa.toml pae --corner typical --at freq=24e9,30e9 --at t_drive=20n` on the same circuit), because the array is still heating at 3 ns where it draws the most current.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It runs every bench at the locked corners (typical, slow, fast and cold), holds each figure to the specification and prints its verdict on its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Use

The flow needs ngspice 45 with its XSPICE d_cosim code model and Icarus Verilog's ivlng and libvvp, Icarus Verilog 13, Magic, Netgen and KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow), Python 3 with NumPy and matplotlib, the IHP SG13G2 kit under PDK_ROOT, GNU make and `signoff`. `.ci/run` installs the Debian and Python packages, runs `make test` and then `make datasheet`.

Run the main job, a drive sweep at 27 GHz on the default kit:

    make pae FREQ=27e9 VCC=1.3

It prints Pin, Pout, gain and PAE at eight drive levels from -3 to 7.5 dBm and the OP1dB, and judges no row.

Pass the tests (the layout, the unit tests and `signoff run` on every configuration):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core into build/layout |
| `make sparams CORNER=slow` | S-parameters, K and mu from 1 to 90 GHz, and a Touchstone file |
| `make pae` | the drive sweep at FREQ (24e9 to 30e9, default 27e9) |
| `make cal-mc` | calibration over 30 fixed-seed mismatch samples (SAMPLES, SEED), at the cold corner unless CORNER says otherwise, with a table of each sample's error and the worst, mean and sigma |
| `make model-check CORNER=fast` | the model bench at one corner, with the model's and the transistors' PAE at 27 GHz and 3 dBm side by side |
| `make model-sweep`, `make model-mismatch` | the model's records in doc/records: Pout, gain and PAE over drive from 24 to 30 GHz in 0.5 GHz steps, and the held current over 10,000 mismatch draws (CORNER, DRAWS and SEED may be given) |
| `make datasheet` | doc/datasheet.md and its curves from the sign-off run in build/signoff, running what that run lacks |
| `make logic` | the logic's self-checking bench in Icarus |
| `make flow` | sar_cal through the OpenROAD flow, timed at the slow and fast corners |

Every target takes JOBS, the number of cores its simulations may use (default 2). The runs take the corner's own supplies and temperature unless VCC, VDD or TEMP is given, and these must lie in the specification's ranges. Each target checks its parameters before it draws or simulates anything and stops with a one-line error on a value that is not a number, lies outside its range, names no corner, or that the target does not take (for example FREQ for `make sparams`, whose sweep is fixed), and on a PDK_ROOT without the kit. Records go to build/records under a name made of the target and its parameters, so `make pae FREQ=24e9` leaves the 27 GHz record in place. A run that fails is kept as NAME.failed beside the earlier record, which stays as it was.
