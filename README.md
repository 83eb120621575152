# iseran-pa

iseran-pa is a 24 to 30 GHz power amplifier for the transmit antenna of a K-band radar chip on IHP SG13G2. A common-emitter array of 64 npn13G2 transistors runs in class AB at 6 mA quiescent current. Its output network presents a near-open second harmonic and a near-short third at 24 GHz (class F-inverse) and the reverse at 30 GHz (class F) while it matches the fundamental to 50 ohms. At start-up a successive-approximation loop trims the array's bias against the host's reference current, holds the code and powers its measuring parts down.

```
 VCC 1.2-1.4 V                                                       VCC
   |                                                                  |
 RFIN --[pa_input]--+--[pa_array: 64 x npn13G2]--+--[pa_output: ZPL, ZSL]-- RFOUT
        Pi match,   |   common emitter           |  collector node
        Rb, DC block|                            |
                    +-- choke coil -- feed
                                        |
 IREF -->[bias_dac]--> reference group --+-- replica of 64, sense amplifier
          31 + 1..16 units + half unit       R_rep / R_ref --> vrep, vref
              ^                                                   |
         [level_shifter x7]                          [comparator: StrongARM + SR latch]
              ^                                                   |
              +------ sar_cal (CLK, RST_N, READY) -> code, half, PD, DONE
```

## Blocks

| Block | File | Content |
|---|---|---|
| pa_input | circuit/pa_input.sp | DC block, Pi match, series rppd base resistor |
| pa_array | circuit/pa_array.sp | 64 separate npn13G2, nx = 1 |
| pa_output | circuit/pa_output.sp | parallel load to the VCC rail, series harmonic tank and 50 ohm match, damped rail decoupling |
| coil | circuit/coil.sp | lumped coil, Q = 15 at 27 GHz |
| bias_mirror | circuit/bias_mirror.sp | reference group of 8, replica of 64, sense and cascode amplifiers, R_rep and R_ref, READY, power-down |
| bias_dac | circuit/bias_dac.sp | IREF diode and gate-switched HV PMOS current DAC |
| level_shifter | circuit/level_shifter.sp | VDD to VCC, low while VDD is absent |
| comparator | circuit/comparator.sp | PMOS-input StrongARM with SR latch |
| sar_cal | rtl/sar_cal.sv, circuit/sar_cal.sp | calibration logic, and its d_cosim wrapper for ngspice |
| top | circuit/iseran_pa.sp | pa_rf (RF path with the estimated interconnect), iseran_pa_analog, iseran_pa |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| RFIN | in | AC coupled | 50 ohm source, 3 dBm available at the operating point |
| RFOUT | out | AC coupled | 50 ohm antenna load |
| VCC | supply | 1.2 to 1.4 V | collector, bias, DAC, amplifiers, level shifters |
| VDD | supply | 1.08 to 1.32 V | comparator and logic |
| VSS | ground | 0 V | |
| IREF | in | current | 50 uA drawn out of the pin by the host |
| CLK | in | VDD logic | 20 MHz calibration clock |
| RST_N | in | VDD logic | low holds code 16; the search starts on release. RST_N must stay low until VCC and VDD are in range and IREF has settled |
| DONE | out | VDD logic | high once the code is held |

## Calibration

After RST_N rises the logic waits until READY (IREF is flowing) has been high for 8 clocks. It then makes five decisions, MSB first, each after 8 clocks of settling: a decision that the replica is high clears the trial bit. The half-unit cell stays off during the search, so the search ends on the highest code whose current does not exceed the target; the cell is then switched on, which puts the held bias within half an LSB of 6 mA. The logic raises PD, which turns off the replica, both amplifiers and the R_rep and R_ref branches, and raises DONE.

## Results

Every figure below is on the schematic (the core is not drawn yet) and comes from `signoff run signoff/iseran_pa.toml` on commit 6a6324c, whose verdict was SIGNOFF FAIL: the top bench at the fast corner and the drive sweep ran past the 30-minute time-out of one run, which is now 110 minutes for those two benches, and the remaining failures are the rows listed in signoff/pending. The corners are typical (tt, VCC 1.3 V, VDD 1.2 V, 27 C), slow (ss, wcs, 1.2 V, 1.08 V, 85 C), fast (ff, bcs, 1.4 V, 1.32 V, -20 C) and cold (ss, wcs, 1.2 V, 1.08 V, -20 C).

| Row | Limit | typical | slow | fast | cold | Bench |
|---|---|---|---|---|---|---|
| PAE at 27 GHz, 3 dBm, after self-calibration | at least 15% (18% typical) | 30.6% | 30.2% | 28.5% (1) | 32.7% | top |
| Calibrated array current error | at most 8% | 0.58% | 0.40% | 0.02% (1) | 0.68% | top |
| Quiescent current, both rails, after DONE | at most 14 mA | 6.88 mA | | | | top |
| S21 at 27 GHz | at least 6 dB | 10.64 dB | 8.37 dB | 11.94 dB | 10.25 dB | sparams |
| K, least from 1 to 90 GHz | above 1 | 1.53 | 1.94 | 1.25 | 1.53 | sparams |
| mu, least from 1 to 90 GHz | above 1 | 1.003 | 1.004 | 1.003 | 1.004 | sparams |
| S11, worst from 24 to 30 GHz (stretch) | below -10 dB | -10.4 dB | -9.9 dB | -10.5 dB | -10.4 dB | sparams |
| PAE at 24 GHz, 3 dBm | at least 12% at typical | 20.9% | 21.5% | 19.9% | 23.1% | pae |
| PAE at 30 GHz, 3 dBm | at least 12% at typical | 34.4% | 21.7% | 34.8% | 28.3% | pae |
| Collector peak, worst of 24, 27, 30 GHz | at most 3.8 V | 2.65 V | 2.30 V | 3.07 V | 2.41 V | pae |
| Peak PAE at 27 GHz (stretch) | at least 25% | 30.7% (OP1dB 11.7 dBm), from `signoff sim ... psweep --corner typical`; timed out in the full run | | | | psweep |
| Calibrated error, 30 mismatch samples | at most 8% in every sample | | | | worst 6.10%, mean 1.42% | cal |
| Error before calibration, 30 samples (printed) | | | | | mean -9.2%, sigma 2.6%, mean less 3 sigma -17.2% | cal |
| Sense loop phase margin | at least 45 deg | 81.5 deg | 81.2 deg | 81.8 deg | 77.3 deg | sense |
| DAC half-span | at least 30% | 33.3% | 33.3% | 33.3% | 33.3% | dac |
| Comparator offset, sigma of 30 samples | at most 3 mV | 1.05 mV | | | | comparator |
| Calibration after VCC first, VDD first, late IREF | at most 8% | 0.58% | | | 0.68% | startup |
| Logic bench failures and unknown outputs | 0 | 0 and 0 | | | | logic |

(1) The top bench at the fast corner timed out in the full run; this figure is from `signoff sim signoff/iseran_pa.toml top --corner fast` on the same circuits, which took 36 CPU minutes.

The top bench's PAE at 27 GHz (30.6% at typical, code 19) agrees with the pae bench at the same code (30.5%) within 0.2 points, so the coarse time step of the long run does not bias it. Its waveforms at typical are in doc/top_typical.png, drawn by tools/plot_top.py from the run folder.

What is not met or not built is listed in signoff/pending: the model, the logic's flow, the drawn core with its extracted rows, and the planted faults that need those parts. The harmonic terminations of the output network miss their design target (|Z(2f0)| and |Z(3f0)| at least 2.5 times Re Z(f0)) at every corner; the stage still meets every PAE row, and the fallback to a 48-device array waits for a review. A `signoff run` takes about an hour on 8 cores, most of it in the top, pae, psweep and cal benches.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It runs every bench at the locked corners (typical, slow, fast and cold), holds each figure to the specification and prints its verdict on its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Use

The flow needs ngspice 45 with its XSPICE d_cosim code model and Icarus Verilog's ivlng and libvvp, Icarus Verilog 13, Python 3 with NumPy, the IHP SG13G2 kit under PDK_ROOT, GNU make and `signoff`. `.ci/run` installs the Debian and Python packages.

Run the main job, a drive sweep at 27 GHz on the default kit:

    make pae FREQ=27e9 VCC=1.3

Pass the tests (the build, the unit tests of the measurements and `signoff run` on every configuration):

    make test

Other targets: `make sparams CORNER=slow` (S-parameters, K and mu, and a Touchstone file), `make cal-mc VCC=1.2 TEMP=-20` (calibration over 30 fixed-seed mismatch samples) and `make logic` (the logic's self-checking bench). `make model-check` and `make datasheet` are not built yet and are listed in signoff/pending.
