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

- In bias_mirror the replica and the reference group are interleaved about one centre at the block's west edge, which faces the array in the core. The sense device and its 1:30 copy are three rows of 28u/0.5u fingers with the copy's fingers at the centre, the IREF diode and its copy are one common-centroid row of 35u/2u fingers, R_rep sits between the R_ref units with a dummy unit at each end, and the cascode amplifier's 200u/10u input pair is a crossed quad of 25u/10u fingers, four to a ring, which keeps every part of its N+ diffusion within 20 um of a substrate tie.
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
| IREF | in | current | 50 uA drawn out of the pin by the host. The pin sits one HV PMOS diode and its cascode below VCC: with the code held it reads from 0.29 V (cold, VCC 1.2 V) to 0.60 V (fast, VCC 1.4 V) in the top bench of the run that Results names, and the host's sink must deliver 50 uA over that range. The held array current scales with the current that the sink delivers (twice IREF sets about 12 mA, and nothing flags it), so IREF's accuracy adds directly to the calibration error |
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

The tables below are generated by tools/readme_results.py from the sign-off run that their first line names: `make test` in a clean clone (the layout, the unit tests, the latch-up check and `signoff run` on every configuration in signoff/). The same generator writes the IREF pin's voltage range in the Ports table from that run's top bench. Each table is signoff's own table of one configuration, one row for each row of it with its worst figure and where it lies, and its status. "On the schematic" there means that some cell of the row's bench has no layout (the coils, matching networks, comparator and level shifters are not drawn); the drawn pa_array, bias_dac and bias_mirror are simulated from their extraction in every bench. The corners are typical (tt, VCC 1.3 V, VDD 1.2 V, 27 C), slow (ss, wcs, 1.2 V, 1.08 V, 85 C), fast (ff, bcs, 1.4 V, 1.32 V, -20 C) and cold (ss, wcs, 1.2 V, 1.08 V, -20 C).

<!-- results: generated by tools/readme_results.py, do not edit -->

Generated from the clean-clone `.ci/run` of commit 4428004 (`make test` and `make datasheet`, 49.6 minutes of wall time and 343 CPU minutes on 8 cores for the whole script, over the aims of 30 minutes and of 150 CPU minutes for the single-ended product). Its verdicts were SIGNOFF PASS for bias_dac and iseran_pa and SIGNOFF OPEN for bias_mirror and pa_array, whose failing items all stand in signoff/pending.

**bias_dac**

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst code step of the drawn DAC against its average step over codes 0 to 31, half cell off, output held at 0.8 V, in ten mismatch samples | at most 0.5 | 0.035982 | LSB | typical sample 7 | 0.0087563 | 0.035982 | met |
| Drawn area of the DAC, from its bounding box | at most 20000 | 17453 | um2 | the bounding box of bias_dac | 17453 | 17453 | met |

**bias_mirror**

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the loop that holds the drawn replica's collector near VCC, with a fixed 750 uA DAC current and the array's base on the feed | at least 45 | 64.294 | deg | cold | 64.294 | 72.981 | met |
| Held array current moved by the sense-to-copy and IREF mirrors of the drawn block, sigma over 30 mismatch samples | at most 0.4 | 0.51383 | % | cold, sigma of 30 samples | 0.51383 | 0.51383 | missed |
| Drawn area of the block | at most 40000 | 62119 | um2 | the bounding box of bias_mirror | 62119 | 62119 | missed |

**iseran_pa**

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PAE at 27 GHz, 3 dBm available input, after self-calibration | at least 15 | 27.282 | % | fast | 27.282 | 30.825 | met on the schematic |
| PAE at 27 GHz, 3 dBm available input, typical | at least 18 | 29.235 | % | typical | 29.235 | 29.235 | met on the schematic |
| Array quiescent current error after calibration | at most 8 | 1.4196 | % | fast | 0.83872 | 1.4196 | met on the schematic |
| Quiescent current of both rails together | at most 14 | 7.1082 | mA | typical | 7.1082 | 7.1082 | met on the schematic |
| S21 at 27 GHz | at least 6 | 7.2352 | dB | slow | 7.2352 | 10.975 | met on the schematic |
| Rollett K, least from 1 to 90 GHz | at least 1 | 1.7355 |  | fast | 1.7355 | 2.2602 | met on the schematic |
| Edwards-Sinsky mu, least from 1 to 90 GHz | at least 1 | 1.0005 |  | fast | 1.0005 | 1.0009 | met on the schematic |
| S11, worst from 24 to 30 GHz | at most -10 | -10.075 | dB | fast | -10.765 | -10.075 | met on the schematic (stretch) |
| PAE at 24 GHz, 3 dBm available input | at least 12 | 20.278 | % | typical freq=24000000000.0 | 20.278 | 20.278 | met on the schematic |
| PAE at 30 GHz, 3 dBm available input | at least 12 | 31.13 | % | typical freq=30000000000.0 | 31.13 | 31.13 | met on the schematic |
| Collector peak voltage at 3 dBm against BVCBO (3.8 V, least of the process specification) | at most 3.8 | 3.1408 | V | fast freq=24000000000.0 | 1.9571 | 3.1408 | met on the schematic |
| Peak PAE over drive at 27 GHz | at least 25 | 29.112 | % | typical | 29.112 | 29.112 | met on the schematic (stretch) |
| Array quiescent current error after calibration, mismatch at 1.2 V, 1.08 V logic, -20 C | at most 8 | 5.982 | % | cold sample 22 | 0.12911 | 5.982 | met on the schematic |
| Array quiescent current error before calibration, mismatch at 1.2 V, 1.08 V logic, -20 C | no limit | -9.2947 | % | cold, 3sigma of 30 samples | -9.2947 | 9.2412 | measured on the schematic (stretch) |
| Phase margin of the loop that holds the replica's collector near VCC | at least 45 | 65.225 | deg | cold | 65.225 | 72.351 | met on the schematic |
| Phase margin of the loop that holds the sense device's copy at the sense device's VSD | at least 45 | 52.328 | deg | fast | 52.328 | 61.412 | met on the schematic |
| Trim reach of the array current about its 6 mA target: the smaller of the reaches above and below, code 0 and code 31 with the half cell, PD high | at least 30 | 31.607 | % | fast | 31.607 | 37.136 | met on the schematic |
| Comparator input offset, sigma over mismatch | at most 3 | 1.0786 | mV | typical, sigma of 30 samples | 1.0786 | 1.0786 | met on the schematic |
| PAE at 24 GHz, 3 dBm input, model | at least 12 | 18.416 | % | fast | 18.416 | 22.472 | met on the schematic |
| PAE at 30 GHz, 3 dBm input, model | at least 12 | 18.782 | % | slow | 18.782 | 33.233 | met on the schematic |
| Output 1 dB compression point at 27 GHz, model | at least 6 | 11.341 | dBm | slow | 11.341 | 13.179 | met on the schematic |
| Model PAE against the transistors at 27 GHz and 3 dBm | at most 3 | 0.96931 | pp | fast | 0.24466 | 0.96931 | met on the schematic |
| Failures of the calibration logic's self-checking bench | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 23.551 | ns | typical | 23.551 | 23.551 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.1 | ns | typical | 0.1 | 0.1 | met |
| Violations left by the router | at most 0 | 0 |  | typical | 0 | 0 | met |
| Collector \|Z(2f0)\| over Re Z(f0) at 24 GHz, the output network's design target | at least 2.5 | 0.37906 |  | slow | 0.37906 | 0.98838 | missed on the schematic (stretch) |
| Collector \|Z(3f0)\| over Re Z(f0) at 30 GHz, the output network's design target | at least 2.5 | 0.28838 |  | fast | 0.28838 | 0.58232 | missed on the schematic (stretch) |
| Rollett K, least from 1 to 90 GHz, with a VCC lead of 1 nH and 0.1 ohm | at least 1 | 1.736 |  | fast | 1.736 | 2.261 | met on the schematic |
| Edwards-Sinsky mu, least from 1 to 90 GHz, with a VCC lead of 1 nH and 0.1 ohm | at least 1 | 1.0037 |  | fast | 1.0037 | 1.0072 | met on the schematic |
| Rollett K, least from 1 to 90 GHz, every coil at Q 10 | at least 1 | 2.2913 |  | fast | 2.2913 | 2.9843 | met on the schematic |
| Edwards-Sinsky mu, least from 1 to 90 GHz, every coil at Q 10 | at least 1 | 1.0008 |  | fast | 1.0008 | 1.0012 | met on the schematic |
| Rollett K, least from 1 to 90 GHz, every coil at Q 25 | at least 1 | 1.3232 |  | fast | 1.3232 | 1.7649 | met on the schematic |
| Edwards-Sinsky mu, least from 1 to 90 GHz, every coil at Q 25 | at least 1 | 1.0004 |  | fast | 1.0004 | 1.0006 | met on the schematic |
| Collector peak voltage at 3 dBm against the 3.5 V budget below the least BVCBO | at most 3.5 | 3.1408 | V | fast freq=24000000000.0 | 1.9571 | 3.1408 | met on the schematic |
| Collector \|Z(3f0)\| over Re Z(f0) at 24 GHz, the output network's design target | at most 0.5 | 0.18714 |  | cold | 0.16318 | 0.18714 | met on the schematic |
| Collector \|Z(2f0)\| over Re Z(f0) at 30 GHz, the output network's design target | at most 0.5 | 0.18888 |  | fast | 0.10998 | 0.18888 | met on the schematic |
| Collector V2/V1 at 24 GHz and 3 dBm, the mode transition's target | at least 0.2 | 0.1576 |  | typical freq=24000000000.0 | 0.1576 | 0.1576 | missed on the schematic (stretch) |
| Collector V3/V1 at 30 GHz and 3 dBm, the mode transition's target | at least 0.1 | 0.023376 |  | typical freq=30000000000.0 | 0.023376 | 0.023376 | missed on the schematic (stretch) |
| Collector V3/V1 at 24 GHz and 3 dBm, held low in class F-inverse | at most 0.1 | 0.014875 |  | typical freq=24000000000.0 | 0.014875 | 0.014875 | met on the schematic |
| Collector V2/V1 at 30 GHz and 3 dBm, held low in class F | at most 0.1 | 0.020551 |  | typical freq=30000000000.0 | 0.020551 | 0.020551 | met on the schematic |
| Comparator input offset, sigma over mismatch, at the slow, fast and cold corners | at most 3 | 1.1732 | mV | fast, sigma of 30 samples | 0.83544 | 1.1732 | met on the schematic |
| Array quiescent current error after calibration, worst of 30 mismatch samples at 1.2 V, 1.08 V logic, -20 C | at most 6 | 5.982 | % | cold sample 22 | 0.12911 | 5.982 | met on the schematic |
| Array quiescent current error after calibration, signed, mean of 30 mismatch samples at the cold corner | at least -1, at most 1 | 0.14387 | % | cold, mean of 30 samples | 0.14387 | 0.14387 | met on the schematic |
| Settling of vrep - vref after a code step, worst over 30 mismatch samples, against half the logic's 700 ns wait | at most 350 | 286.54 | ns | cold sample 14 | 247.61 | 286.54 | met on the schematic |
| Array quiescent current error after calibration at the ends of the CLK range | at most 8 | 1.3742 | % | slow f_clk=20000000.0 | 1.3726 | 1.3742 | met on the schematic |
| Decision wait over the settling of vrep - vref at the ends of the CLK range | at least 2 | 2.3893 |  | slow f_clk=20000000.0 | 2.3893 | 4.7695 | met on the schematic |
| Array quiescent current error after calibration with VCC first, VDD first, IREF after the reset release, or VCC last with RST_N released once VDD is up | at most 8 | 1.1442 | % | typical sequence=1 | 0.83781 | 1.1442 | met on the schematic |
| Settling of vrep - vref to 0.1 mV after a code step, comparator in place, against half the logic's 700 ns wait | at most 350 | 292.1 | ns | slow sequence=0 | 292.1 | 292.1 | met on the schematic |
| READY falls between its first rise and DONE | at most 0 | 0 |  | fast sequence=0 | 0 | 0 | met on the schematic |
| Array quiescent current error when RST_N is released while VCC still ramps, which the port table forbids | at most 8 | 0.83809 | % | cold sequence=4 | 0.83809 | 0.83809 | met on the schematic (stretch) |
| Array current peak before the first decision, VCC ramping over 4 us | at most 8 | 6.0689 | mA | cold sequence=4 | 6.0689 | 6.0689 | met on the schematic (stretch) |
| Collector peak voltage at 27 GHz and 3 dBm into a 2:1 VSWR load at eight phases, against the 3.5 V budget | at most 3.5 | 3.1534 | V | fast phase=0 | 2.882 | 3.1534 | met on the schematic |

**pa_array**

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Collector capacitance of the drawn array with its combs, at 6 mA with the base at AC ground, at 27 GHz. The collector node budget is 250 fF including the bus | at most 250 | 253.93 | fF | slow | 209.46 | 253.93 | missed |

<!-- results: end -->

Rows that are not met are listed in signoff/pending with their reasons; stretch rows are printed and gate nothing. In this run every one of the 30 calibration samples at cold ran to its end; the worst of them meets the specification's 8% row (calibrated_iq_mismatch) and, with little to spare, the project's 6% row (calibrated_iq_worst_cold).

- The calibration is judged over 30 mismatch samples at the cold corner (rows calibrated_iq_mismatch, calibrated_iq_worst_cold and calibrated_iq_mean_cold, with the spread before trim beside them), and `make cal-mc CORNER=slow` records the same at the slow corner in build/records (not yet recorded on this commit, signoff/pending).
- The least mu is read over the whole sweep from 1 to 90 GHz, as the row asks. Its least value lies at the sweep's ends, where the DC blocks make both ports nearly all-reflecting and mu tends to 1 whatever the stage does. The sparams bench therefore also prints mu_interior_min, the least of the minima inside the sweep, with its frequency (mu_interior_ghz), which is the stage's real margin.
- The load-mismatch row (collector_peak_mismatch) drives 3 dBm at 27 GHz into a 2:1 VSWR load at eight phases at the fast corner. `make rating` searches the largest input at which every phase keeps the peak under the least BVCBO of 3.8 V. Its only run so far was on the schematic (`RATING_FLAGS=--schematic bash benches/rating.sh`), on an uncommitted tree between commits 00d8c02 and bb724e3, and rated the input at 7.0 dBm (worst peak 3.77 V at phase 315); it has not been run on the drawn core (signoff/pending).
- The output network's harmonic terminations are a design target that the circuit does not meet. The shorts hold (rows harmonic_short_24g and harmonic_short_30g), the opens and the collector's V2/V1 at 24 GHz and V3/V1 at 30 GHz miss their stretch rows, and the stage runs close to class AB with its harmonics held low. The recorded attempts are in the failure note on the harmonic terminations.
- A thermal gradient that leaves the array warmer than the replica passes into the held current at 3.3% a kelvin at the cold corner (doc/records/gradient.md).

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It runs every bench at the locked corners (typical, slow, fast and cold), holds each figure to the specification and prints its verdict on its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

The kit's deck, which the sign-off command runs for DRC, marks a device under rule LU.b only where no substrate tie comes within 20 um of any of its N+ diffusion, and an analog cell takes no deck of the project's own. So `make latchup`, part of `make test`, runs layout/latchup.drc on each drawn block and on the core: it marks each part of the N+ diffusion outside NWell that lies over 20 um from a substrate tie, as the kit's rule table words LU.b, and fails on any marker.

## Use

The flow needs ngspice 45 with its XSPICE d_cosim code model and Icarus Verilog's ivlng and libvvp, Icarus Verilog 13, Magic, Netgen and KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow), Python 3 with NumPy and matplotlib, the IHP SG13G2 kit under PDK_ROOT, GNU make and `signoff`. `.ci/run` installs the Debian and Python packages, runs `make test` and then `make datasheet`.

Run the main job, a drive sweep at 27 GHz on the default kit:

    make pae FREQ=27e9 VCC=1.3

It prints Pin, Pout, gain and PAE at eight drive levels from -3 to 7.5 dBm and the OP1dB, and judges no row.

Pass the tests (the layout, the unit tests, the latch-up check and `signoff run` on every configuration):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core into build/layout |
| `make latchup` | the latch-up check of each drawn block and the core, with its markers in build/latchup |
| `make sparams CORNER=slow` | S-parameters, K and mu from 1 to 90 GHz, and a Touchstone file |
| `make pae` | the drive sweep at FREQ (24e9 to 30e9, default 27e9) |
| `make cal-mc` | calibration over 30 fixed-seed mismatch samples (SAMPLES, SEED), at the cold corner unless CORNER says otherwise, with a table of each sample's error and the worst, mean and sigma |
| `make model-check CORNER=fast` | the model bench at one corner, with the model's and the transistors' PAE at 27 GHz and 3 dBm side by side |
| `make model-sweep`, `make model-mismatch` | the model's records in doc/records: Pout, gain and PAE over drive from 24 to 30 GHz in 0.5 GHz steps, and the held current over 10,000 mismatch draws (CORNER, DRAWS and SEED may be given) |
| `make datasheet` | doc/datasheet.md and its curves from the sign-off run in build/signoff, running what that run lacks |
| `make logic` | the logic's self-checking bench in Icarus |
| `make flow` | sar_cal through the OpenROAD flow, timed at the slow and fast corners |

Every target takes JOBS, the number of cores its simulations may use (default 2). The runs take the corner's own supplies and temperature unless VCC, VDD or TEMP is given, and these must lie in the specification's ranges. Each target checks its parameters before it draws or simulates anything and stops with a one-line error on a value that is not a number, lies outside its range, names no corner, or that the target does not take (for example FREQ for `make sparams`, whose sweep is fixed), and on a PDK_ROOT without the kit. Records go to build/records under a name made of the target and its parameters, so `make pae FREQ=24e9` leaves the 27 GHz record in place. A run that fails is kept as NAME.failed beside the earlier record, which stays as it was.
