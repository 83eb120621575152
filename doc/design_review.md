# Design review

The plan was reviewed twice before and during the first circuit, each time by reading the plan and the specification side by side and working concrete cases through them. This table keeps each finding, the fix we adopted and the run that covers it. Figures are on the schematic. Each names the run that made it: `sim BENCH CORNER` is `signoff sim signoff/iseran_pa.toml BENCH --corner CORNER` on this revision, and "full run" is `signoff run signoff/iseran_pa.toml`, whose results the README lists.

## First review

| Finding | Failing case | Severity | Fix | Test or run | Result |
|---|---|---|---|---|---|
| R1 | The replica ran at a lower VCE than the array, so the array ended 3 to 4.5% above what the replica reported | serious | A sense amplifier holds the replica's collector within 0.1 V of VCC through a wide HV PMOS; a second amplifier holds its 1:30 copy at the same VSD | cal without mismatch at every corner (replica VCE, systematic error), sense at every corner | replica VCE 1.198 V at VCC 1.3 V (typical) and 1.086 V at VCC 1.2 V (cold), sim cal typical and cold; sense loop phase margin 77 to 82 deg and the cascode loop 54 to 64 deg, full run |
| R2 | The collector node holds about 190 fF of array, so there was no open at 2f0 for 24 GHz | serious | Node budget 250 fF; network derived with the array's full admittance | zload at every corner, pae at 24 and 30 GHz | harmonic targets missed at every corner after three attempts (doc/failures/rf-harmonic-terminations.md); the PAE rows are met; open for the review that decides on the 48-device array |
| R3 | The calibration budget did not close (8.6% against 8%) | serious | Replica a full copy of the array, comparator designed to 1 mV sigma, quantisation counted at the landing codes | comparator, 30 samples at every corner; cal, 30 samples at the cold corner | worst calibrated error 6.1% over 30 samples at cold, mean 1.4%; comparator offset sigma 1.05 mV at typical (both full run) |
| R4 | The DAC half-span sat on the 30% row | serious | 31 fixed units with binary cells of 1 to 16 units, cells switched at the gate | dac at every corner; a planted fixed cell of 48 units must fail it | 33.3% at every corner; the planted fault reads 24.4% (sim dac typical on the patched copy) |
| R5 | The model's fit was underdetermined | serious | Four to six drive levels at 24, 27 and 30 GHz, 27 GHz at 3 dBm held out | model bench | open: the model is not built yet |
| R6 | Calibration could run before the bias exists | serious | READY (IREF flowing) seen for 8 clocks, 8 clocks of settling a decision, level shifters low while VDD is absent | startup: VCC first, VDD first, IREF 1 us after the reset release, at typical and cold | every sequence holds code 19 (typical) and 20 (cold), errors 0.58% and 0.68%, full run |
| R7 | Collector peak at the fast corner, 24 GHz | moderate | Budget 3.4 V, base DC source under 300 ohms | pae at every corner at 24, 27 and 30 GHz | worst 3.07 V at the fast corner, 24 GHz, base DC current under drive about 0.36 mA, full run |
| R8 | Headroom at the cold corner | moderate | Comparator VSG plus tail at most 0.7 V, DAC gate switching | comparator at cold with 0.33 V inputs; dac at cold | pair VSG 0.50 V with 0.25 V left for the tail; least DAC cell VSD 0.35 V at code 31 (sim dac cold) |
| R9 | Top-bench run time | moderate | Coarse TSTEP with the truncation-error control resolving the RF, PAE read after 15 ns of drive | top at typical, compared with pae at the same code | the top bench takes about 16 CPU minutes a corner, not the planned 3, because the truncation-error control takes steps of about 0.2 ps during the drive; top and pae agree within 0.2 points of PAE at typical, code 19 (30.6% and 30.5%, full run); at the fast corner the top bench ran past the 30-minute time-out of one run, now raised to 110 minutes |

## Second review

| Case | Failing case | Severity | Fix | Test or run | Result |
|---|---|---|---|---|---|
| 1 | With the half-unit cell on during the search the held code is 0.5 to 1.5 LSB low | serious | The cell stays off during the search and is switched on with the held code, so the search finds the highest code at or under the target and the half unit centres it | logic bench (held code for targets between codes); cal | fixed; the logic bench checks every target and fails on a copy with the cell on during the search |
| 2 | READY can start the search while VCC still ramps, and a wrong code is then held | serious | RST_N must stay low until VCC and VDD are in range and IREF has settled (port table) | startup sequence 4 at cold: RST_N released during a 4 us VCC ramp | the case holds: code 30 held, 17.6% high (sim startup cold, sequence 4); kept as a printed stretch row outside the port rule |
| 3 | The triode sense PMOS and its copy need their VSD matched to about 0.5 mV sigma, which the budget did not carry | serious | The cascode amplifier's pair is 200/10 um and its output mirror sits at equal VDS; the budget gains a VSD line | sense with 30 samples at cold; cal with 30 samples at cold | copy VSD error 0.43 mV sigma; threshold spread 0.63% sigma against the 0.4% budgeted for the HV PMOS mirrors, so the random total is about 1.9% sigma (5.7% at 3 sigma) and the budget 7.7% against 8%; the cal run stays inside 8% |
