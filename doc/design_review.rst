Design review
=============

The plan was reviewed three times: before the first circuit, on the first circuit as it ran at every corner, and on the revised plan. The built specification was reviewed once more, at commit 7063dc8. This table keeps each finding with its failing case, the fix we adopted and the run that covers it, with its result.

Each result names its run. ``sim BENCH CORNER`` is ``signoff sim signoff/iseran_pa.toml BENCH --corner CORNER``. In the rows R1 to R27, "full run" is the clean-clone ``.ci/run`` of commit b358355; in the rows from R28 on, it is the run that the README's results tables name. The full run simulates the drawn pa_array, bias_dac and bias_mirror from their extraction and every other block from its schematic.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - The replica ran at a lower VCE than the array, so the array ended 3 to 4.5% above what the replica reported (cold corner)
     - serious
     - A sense amplifier holds the replica's collector within 0.1 V of VCC through a wide HV PMOS, and a cascode amplifier holds its 1:30 copy at the same VSD
     - cal without mismatch at every corner (replica VCE, systematic error), sense at every corner
     - replica VCE 1.21 V at VCC 1.3 V (typical) and 1.10 V at VCC 1.2 V (slow and cold), about 0.1 V below VCC as the array; systematic error 0.39 to 0.91%; sense and cascode loop margins 61.4 to 72.4 deg and 50.5 to 58.4 deg (full run)
   * - R2
     - The collector node holds about 190 fF of array, so there was no open at 2f0 for 24 GHz
     - serious
     - Node budget 250 fF, network derived with the array's full admittance at each corner
     - zload at every corner, pae at 24 and 30 GHz, collector capacitance of the drawn array
     - the output network misses the harmonic target at every corner after six recorded attempts (see R10); the drawn array's collector reads 209.5 to 253.9 fF against the 250 fF budget, over it at slow and cold (pa_array configuration, full run); both stand in signoff/pending
   * - R3
     - The calibration budget did not close (8.6% against 8%)
     - serious
     - Replica a full copy of the array, comparator designed to 1 mV sigma, quantisation counted at the landing codes, systematic terms added linearly
     - comparator with 30 samples at every corner, cal with 30 samples at cold, cal-mc with 30 samples at slow
     - worst calibrated error 7.65% (sample 3) over 30 samples at cold; comparator offset 1.08 mV sigma at typical (full run) and 1.04, 1.17 and 0.84 mV at slow, fast and cold (full run); worst calibrated error 7.44% over 30 samples at slow (make cal-mc CORNER=slow TEMP=85 on commit e22bc65)
   * - R4
     - The DAC half-span sat on the 30% row
     - serious
     - Binary cells of 1 to 16 units switched at the gate, fixed cell sized for margin (revised by R13 and R23)
     - dac at every corner, planted fixed-cell fault
     - superseded by R13 and R23; the planted fault, a fixed cell gated from the IREF line, fails dac_span at every corner, -1.65% at slow (full run)
   * - R5
     - The model's fit was underdetermined by one drive level
     - serious
     - Four to six drive levels at 24, 27 and 30 GHz, with the 27 GHz, 3 dBm point held out
     - model bench
     - the fit takes four levels at each of 24, 27 and 30 GHz and never the 27 GHz, 3 dBm point; the model's PAE there lies 0.27 to 0.97 points from the transistors over the corners, and its OP1dB at 27 GHz is 12.31 dBm against 12.08 dBm from psweep at typical (full run)
   * - R6
     - Calibration could run before the bias exists
     - serious
     - READY seen for 8 clocks before the search, a settling wait before each decision, level shifters low while VDD is absent
     - startup with VCC first, VDD first and IREF late, at typical and cold
     - every start-up sequence holds its code, worst error 0.86% at cold (startup at typical and cold, full run)
   * - R7
     - Collector peak at the fast corner, 24 GHz, near BVCBO
     - moderate
     - Peak budget (3.5 V after R24), base DC source under 300 ohms
     - pae at every corner at 24, 27 and 30 GHz with the base's DC current
     - worst collector peak 3.14 V at fast, 24 GHz, against the 3.5 V budget; base DC current under drive at most 283 uA (cold, 24 GHz) (full run)
   * - R8
     - Headroom at the cold corner for the comparator inputs and the DAC cells
     - moderate
     - Comparator VSG plus tail at most 0.7 V, DAC cells switched at the gate
     - comparator and dac at cold
     - least DAC cell VSD at code 31 0.35 V at cold (dac, full run); the comparator pair runs at 0.48 V of VSG at typical and its offset is judged with 0.3 V inputs at every corner (full run)
   * - R9
     - Top-bench run time with a fine TSTEP
     - moderate
     - Coarse TSTEP with the truncation-error control resolving the RF, PAE checked against the pae bench
     - top at typical against pae at the same code
     - superseded by R19 and R25

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R10
     - The collector never sees the class F-inverse to class F terminations (one maximum at 27 GHz, V2/V1 0.139 at 24 GHz)
     - serious
     - Harmonic short on the base bus, parallel and series loads refitted with the array in place
     - zload extrema and ratios at every corner, pae V2/V1 and V3/V1 at 24 and 30 GHz
     - not met after six recorded attempts; the kept network gives \|Z(2f0)\|/Re Z(f0) of 0.38 to 0.99 at 24 GHz and \|Z(3f0)\|/Re Z(f0) of 0.29 to 0.58 at 30 GHz, with the shorts at 0.11 to 0.19; V2/V1 at 24 GHz 0.158 and V3/V1 at 30 GHz 0.023 at typical (full run); listed in signoff/pending
   * - R11
     - Stability rested on the coil model's loss below the band (Q 1.1 at 1 GHz)
     - serious
     - Coil model with Q near 15 from a few GHz to 90 GHz from a series resistor and a skin-effect branch, damping in real resistors
     - sparams at every corner, and with every coil's Q at 10 and at 25
     - K at least 1.734 and mu at least 1.0005 at every corner; with every coil at Q 10 and at Q 25 K and mu stay above 1 (full run)
   * - R12
     - No bench gave VCC a source impedance, and 1 nH made mu fall to 0.87
     - serious
     - Decoupling and damping at the block's VCC pin, port table states up to 1 nH
     - sparams with a 1 nH, 0.1 ohm VCC lead at every corner (k_min_lead, mu_min_lead)
     - with the 1 nH, 0.1 ohm lead K at least 1.734 and mu at least 1.0035 at every corner (full run)
   * - R13
     - The DAC row measured the DAC's own unit ratio, not the array current's reach about 6 mA
     - serious
     - One mirror element for the IREF diode and the cells, reach of the array current as the row's figure
     - dac at every corner, cal with 30 samples at cold, cal-mc at slow
     - reach of the array current about 6 mA at least 32.7% (slow) at every corner; worst calibrated error over 30 samples 7.65% (sample 3) at cold (full run) and 7.44% at slow (make cal-mc on commit e22bc65)
   * - R14
     - READY read high while VCC was absent, and a wrong code was held
     - serious
     - READY stage that reads low without VCC
     - startup sequence 5 (VDD first, RST_N with VDD) at typical and cold
     - sequence 5 holds its code at typical and cold, worst error 0.86% (cold) (full run)
   * - R15
     - READY lost during the search was ignored
     - moderate
     - READY low for 8 clocks before DONE returns the logic to its wait with code 16
     - logic bench case with READY dropping mid-search
     - the logic bench drops READY for 1.5 us mid-search and sees the search restart and end on the right code; a 7-clock dip does not restart it (full run, 0 failures)
   * - R16
     - The cascode loop had no row
     - moderate
     - Locked row, phase margin at least 45 deg at every corner
     - sense at every corner
     - cascode loop margin at least 50.5 deg (fast) at every corner (full run)
   * - R17
     - Settling was judged on vrep alone with a light comparator load
     - moderate
     - vrep - vref judged at each decision instant with the comparator in place, wait at least twice the slow settling
     - cal at slow
     - settling 312 ns at slow against the 700 ns wait, error left at each decision under 0.01 mV (full run)
   * - R18
     - Measurement code without a use or a test
     - moderate
     - Unused functions removed, worst-of figures tested with unequal values in both orders
     - unit tests
     - unused functions removed; the worst-of picks in the post scripts (settling, peaks) have known-answer cases in both orders (unit tests). The OP1dB interpolation and the loops' phase margin now sit in benches/include, each with a known-answer deck (tests/test_deck_picks.py: a two-pole loop of 65.66 deg, and OP1dB between levels, before the first level and at the first of two crossings); sense, psweep and the mirror's loop bench print the same figures as before at typical. The decks' K and mu are computed again from the Touchstone file by make datasheet and agree within 1e-4, and the formulas there have known-answer tests
   * - R19
     - A whole signoff run took over an hour on 8 cores
     - moderate
     - RF transients carry a 3 ns drive, calibration transients coarsened, every run timed
     - full run time
     - the full run took 15 minutes of wall time and 82 CPU minutes on 8 cores (clean-clone .ci/run of commit bff82ae, the whole of make test)
   * - R20
     - The least mu was read at the sweep's edge
     - moderate
     - The locked row keeps the whole sweep, the bench also prints the in-band least mu and the source-side mu
     - sparams at every corner
     - mu in band at least 1.022, source-side mu at least 1.010 at every corner (full run)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R21
     - A smaller array cannot meet the calibration row
     - serious
     - The array stays at 64 instances
     - cal with 30 samples at cold
     - the array stays at 64; calibrated error over 30 samples at cold 7.65% (sample 3) (full run)
   * - R22
     - A harmonic short behind the base resistor, sized at 6 mA, does not free the collector
     - serious
     - The short sits on the base bus and is sized for the gm under drive
     - pae V2/V1 and V3/V1, S21 at slow
     - not met: every short on the base bus that freed the collector cost S21 its row at slow (sixth attempt: 5.53 dB at slow against 6 dB); listed in signoff/pending
   * - R23
     - One mirror element leaves the DAC's reach at 28% with a 31-unit fixed cell
     - serious
     - Fixed cell of about 25 units set from the reach at every corner
     - dac at every corner
     - fixed cell of 23 units of 4 elements; reach at least 32.7% (slow) (full run)
   * - R24
     - A real class F-inverse passes 3.8 V at fast, 24 GHz
     - serious
     - Collector peak budget 3.5 V, V2/V1 at most 0.25 at fast
     - pae at fast, 24 GHz
     - worst peak 3.14 V at fast, 24 GHz, with V2/V1 0.234 there (full run)
   * - R25
     - CPU time of the top, model and calibration runs
     - moderate
     - Every run timed and kept well under its limit, a drive of a few ns
     - full run time
     - each RF run carries a 3 ns drive. Over its last ns PAE reads 30.93% at 30 GHz and 20.31% at 24 GHz against 30.85% and 20.11% after a 20 ns drive (clean-clone run of e22bc65 against sim pae typical with t_drive=20n on the same circuit), 0.08 and 0.20 points apart, above the 0.05 points the plan assumed, because the array still heats at 3 ns; the error is small against the PAE rows' margins. The full run's CPU time is under R19
   * - R26
     - READY near the ramp, and an unfiltered restart
     - moderate
     - Restart filtered like the start, port rule kept
     - cal at fast logging READY, logic bench
     - READY shows no drop during the search at fast (full run); the restart needs 8 clocks of READY low (logic bench)
   * - R27
     - Array current overshoot on a slow VCC ramp (12.2 mA at typical)
     - moderate
     - Cause found and bounded
     - startup with a 20 us VCC ramp printing the array's peak current
     - cause found (the IREF diode and its cascode need about 1 V of VCC, below which the cells turned fully on); the array's peak before the first decision is 6.05 mA with a 4 us ramp at cold (full run)

Cases found while building the calibration
------------------------------------------

Three cases were found while the first circuit was built, outside the reviews. They carry numbers of their own.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 18 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - C1
     - With the half-unit cell on during the search the held code is 0.5 to 1.5 LSB low
     - serious
     - The cell stays off during the search and is switched on with the held code
     - logic bench, held code for targets between codes
     - the logic bench checks every target between codes, 0 failures (full run)
   * - C2
     - READY can start the search while VCC still ramps, and a wrong code is then held
     - serious
     - RST_N stays low until VCC and VDD are in range and IREF has settled (port table)
     - startup sequence 4 at cold, RST_N released during a 4 us VCC ramp
     - code 16 held, 0.86% (startup cold, sequence 4) (full run), kept as a printed stretch row outside the port rule
   * - C3
     - The triode sense PMOS and its copy need their VSD matched to about 0.5 mV, which the budget did not carry
     - serious
     - The cascode amplifier holds the copy at the sense device's VSD
     - sense at every corner
     - copy VSD error under 0.1 mV at every corner (full run); the mirrors' spread (0.63% sigma in the first circuit against the 0.4% budget) stays open in signoff/pending

Review of the built specification
---------------------------------

Four reviewers read the circuit, benches, layout, model and documents at commit 7063dc8 and ran benches on copies. The results below come from the full run unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R28
     - The single-ended stage cannot hold the transition and the S21 row together (sixth attempt rebuilt: 5.44 dB at slow, opens 1.4 to 1.7)
     - serious
     - A seventh attempt from the review's levers (damper shorted, 1.1 ohm base resistor, output refitted for gain at slow), kept only with every binding row, S21 at least 6.3 dB at slow and PAE at 24 GHz held; the failure note's blame corrected
     - sparams at every corner with the lead and Q 25, zload extrema, pae V2/V1 and V3/V1 at 24 and 30 GHz
     - seventh attempt recorded (failure note on the harmonic terminations): on the schematic S21 8.05 dB at slow, shorts held, V2/V1 0.298 at 24 GHz and V3/V1 0.105 at 30 GHz at typical, but the opens 0.73 to 1.83; not yet run on the drawn core, so not in the circuit (signoff/pending, seventh_attempt)
   * - R29
     - Under VSWR 2:1 at fast the collector peak reaches 3.28 V at 3 dBm and 3.83 V at 7 dBm, while the peak row sees only 50 ohms
     - serious
     - A load-mismatch bench at eight phases of VSWR 2:1, 27 GHz, 3 dBm, fast, with a project row at 3.5 V, and a recorded rating of the largest input that keeps the peak under 3.8 V
     - mismatch at fast, eight phases (row mismatch_peak); ``make rating``
     - row collector_peak_mismatch met at every phase in the full run; the rating search on the schematic rated 7.0 dBm (README); not rerun on the drawn core (signoff/pending, rating_drawn)
   * - R30
     - The large-signal deck stops with "timestep too small" in deep saturation, so the mismatch case cannot be shown
     - serious
     - The mismatch deck carries its own convergence settings, shown on the failing case; a stopped run gives no figure and fails its row
     - mismatch at fast, every phase
     - every phase of the mismatch bench ran to its end in the full run, with a lumped 2:1 load (failure note on the mismatch line's convergence)
   * - R31
     - The least mu is read at the sweep's edges behind the DC blocks
     - moderate
     - The sparams deck also prints the least of the interior minima of mu with its frequency (benches/include/interior_min.sp, with a known-answer deck); the README explains the edges
     - sparams at every corner, tests/test_deck_picks.py
     - mu_interior_min printed at every corner in the full run; the known-answer deck passes
   * - R32
     - The calibration adds a +2% mean error (cold, 30 samples), and 14 of 30 samples end further from 6 mA than at code 16
     - serious
     - The terms were separated by runs (bias-calibration-centring note): the power-down shift is the systematic term, and the cal deck's reltol of 1e-3 made wrong decisions at slow. The deck runs at 1e-4 and R_rep is lengthened to centre the trim; project rows hold the worst of 30 at cold to 6% and their mean to 1%
     - cal with 30 samples at cold (rows calibrated_iq_worst_cold and calibrated_iq_mean_cold), ``make cal-mc CORNER=slow``
     - all 30 samples at cold ran in the full run, carried through by the cal deck's 2 ns step limit: mean after trim +0.14%, sigma 2.11%, worst 5.98% (sample 22) against the 6% project row, met
   * - R33
     - Settling of vrep - vref passes 350 ns in 11 of 30 samples at cold, against the 700 ns wait
     - moderate
     - The cal bench prints the worst settling over its samples and holds every sample to half the wait
     - cal with 30 samples at cold (row settling_mismatch_cold), startup at slow (row decision_settling)
     - slowest settling over the 30 samples at cold 287 ns (sample 14) against 350 ns (full run); decision_settling at slow met
   * - R34
     - The integrators' targets take no core count, delete earlier records, ignore parameters silently and run for minutes on bad input
     - serious
     - tools/integrator.py behind the make targets: JOBS honoured by every bench, the model bench too; records named by their parameters, a failed run kept beside the good one; every input checked before any simulation with a one-line error; ``make pae`` prints an eight-level table and judges no row
     - tests/test_integrator.py (each refusal, record keeping, the drive table)
     - tests/test_integrator.py passes (21 cases); the make targets refuse each bad input in one line before drawing or simulating
   * - R35
     - The datasheet lacks area, ratings, supply currents, calibration timing, harmonics, load mismatch and the other corners' curves
     - moderate
     - The ports table and datasheet state the CLK range and IREF's weight in the calibration; the rest is taken up with the datasheet's rewrite
     - none yet
     - open: listed in signoff/pending (datasheet_contents)
   * - R36
     - bias_mirror is drawn over 0.746 mm2 and bias_dac over 0.065 mm2
     - serious
     - Both redrawn as compact blocks of multi-finger rows with the same matching; area rows in their configurations
     - signoff run of bias_mirror and bias_dac (rows block_area and dac_area)
     - bias_dac 17,453 um2, row dac_area met; bias_mirror 62,119 um2 against 40,000 um2, row block_area unmet (signoff/pending); both DRC and LVS clean (full run)
   * - R37
     - Figures copied by hand have drifted between the datasheet, pending and the review table
     - moderate
     - The README's results tables are generated from one named run by tools/readme_results.py; pending and notes name rows and runs
     - tests/test_readme_results.py
     - the README's tables are generated; the datasheet's prose and the model's comparator figures are taken up with the datasheet's rewrite (signoff/pending, datasheet_contents)
   * - R38
     - tools/datasheet.py re-implements what it should read
     - moderate
     - Taken up with the datasheet's rewrite
     - none yet
     - open: listed in signoff/pending (datasheet_contents)
   * - R39
     - The design's budgets are not in the project
     - moderate
     - Taken up with doc/design.md
     - none yet
     - open: listed in signoff/pending (design_note)
   * - R40
     - Smaller defects: the review table renders with errors and names an unrecorded review, and others
     - minor
     - The table renders cleanly, its opening names recorded reviews only, and the build-time cases stand apart; the code-search rule, model/rapp.py, the records' tree, plot_top.py's target and the pa_array comment are taken up later
     - tests/test_docs.py renders this file with docutils
     - rendering clean (tests/test_docs.py); the other defects listed in signoff/pending (smaller_defects)
   * - R47
     - The merged extraction gave one m=N instance for separately drawn devices, so the mismatch runs carried one length draw for all
     - serious
     - The merge is removed; the models configuration simulates signoff's own extraction, in which Magic writes every finger as its own instance
     - every bench on the drawn core; mirror spread bench
     - the mirrors' fingers keep their own draws in every bench of the full run (tools/merge_fingers.py, tests/test_merge_fingers.py); the DAC's and the amplifiers' fingers merge for run time (signoff/pending, mismatch_instances)
   * - R48
     - The HV PMOS mirrors read 0.57% sigma against their 0.4% budget
     - serious
     - Sense device and copy in one finger array with the copy's fingers at its centre, the IREF diode and copy in one common-centroid row; a bench for the mirrors' spread
     - mirror bench with 30 samples at cold (row mirror_spread)
     - mirror spread 0.514% sigma over 30 samples at cold against 0.4% (row mirror_spread, full run), unmet and in signoff/pending
   * - R49
     - The IREF diode and its copy sit in different blocks, and the replica is away from the array
     - serious
     - The diode moves into bias_mirror beside its copy, in one common-centroid row; the core floorplan (layout/core.tcl) places the mirror's replica edge against the array; a gradient case run once
     - layout/core.tcl; the gradient record in doc/records
     - the diode and copy share one row in bias_mirror; the floorplan places the replica edge against the array; the gradient case moves the held current 3.3% a kelvin at cold (doc/records/gradient.md)
   * - R50
     - The clock's range is not stated; at 40 MHz the wait is 350 ns against 306 ns of settling
     - moderate
     - CLK 10 to 20 MHz in the ports table and datasheet; the cal bench runs both ends at slow
     - cal at slow, f_clk 10e6 and 20e6 (rows clock_range_error and clock_range_wait)
     - rows clock_range_error and clock_range_wait met at slow at both ends in the full run
   * - R51
     - A claimed 29 uA held-state VDD current is an operating-point artefact; IREF's accuracy is not stated
     - minor
     - The model takes VDD's idle power from its drive transients, not from operating points; the ports table and datasheet state that the held current scales with IREF
     - tests/test_model.py (IdleLogic)
     - the model's VDD power is the median of its drive runs' transient currents (tests/test_model.py); the ports table states IREF's weight
   * - R52
     - The IREF pin's voltage was unstated; a sink lacking compliance there moves the held current
     - moderate
     - The ports tables give the pin's voltage range, code held
     - top at every corner (iref_pin_v)
     - range in the ports tables (full run)
   * - R53
     - Each side of the mirror's 200u/10u input pair as four 50 um fingers in one ring leaves the middle of its N+ diffusion about 21 um from a substrate tie, over the 20 um of LU.b; the kit's deck, which the sign-off command runs, marks only diffusion that no grown tie reaches
     - serious
     - Each side drawn as two four-finger 25 um halves in their own rings, crossed about the pair's centre; layout/latchup.drc checks LU.b as the rule table words it
     - ``make latchup`` on each drawn block and the core, in ``make test``; tests/test_latchup.py with the planted patch tests/cases/latchup_wide_pair.patch
     - no marker on pa_array, bias_dac, bias_mirror or the core (full run); the planted patch gives the two markers in tests/test_latchup.py
