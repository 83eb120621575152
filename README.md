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

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It runs every bench at the locked corners (typical, slow, fast and cold), holds each figure to the specification and prints its verdict on its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Use

Run the main job, a drive sweep at 27 GHz on the default kit:

    make pae FREQ=27e9 VCC=1.3

Pass the tests (the build, the unit tests of the measurements and `signoff run` on every configuration):

    make test

Other targets: `make sparams CORNER=slow` (S-parameters, K and mu, and a Touchstone file), `make cal-mc VCC=1.2 TEMP=-20` (calibration over 30 fixed-seed mismatch samples) and `make logic` (the logic's self-checking bench). `make model-check` and `make datasheet` are not built yet and are listed in signoff/pending.
