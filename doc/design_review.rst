Stivra design review
====================

The plan was reviewed against the specification before any circuit was drawn, by
reviewers who had no part in it and who worked concrete cases through it by hand. A
second review of the plan added two more cases (S1 and S2), a review of the first
whole circuit added R11 to R20, a review of the drawn core, the model and the flow added
R21 to R27, and the plan of the programmable frequency brought F1 to F11. Every finding
held for the design as it then stood. Each table gives the failing case, its severity,
the fix that the design now carries (or, where it is not mended yet, says so), and the
run or test that covers it. Where a covering row or a fix is still pending,
``signoff/pending`` says so with its measured figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The common-mode loop drives both sinks together, so one DAC unit moved from B
       to A counts once at the load. With I_u = I_ref/78 the DAC reached only
       +/-1.99 uA against a raw offset of 2.2 uA at three sigma, and a sample at
       2.5 uA kept 0.51 uA after trim.
     - Serious
     - I_u = I_ref/39, giving +/-3.97 uA in 0.256 uA steps at the load, and every
       offset budget is written in load current.
     - Rows dc_current and trim_coverage_dc; the trim-procedure test whose known
       answer is the 0.256 uA step.
   * - R2
     - The DDA sensed OUTP - OUTN instead of the mean. A body tied to VREF took the
       DDA offset over 1.2 kOhm, a body at 0 V took I_B, a missing VREF pulled the
       outputs to VSS, and the loop crossed near 130 MHz with 12 degrees of margin.
     - Serious
     - DDA pairs (OUTP, VREF) and (OUTN, VREF) summed; sinks mirror I_ref so that
       sources and sinks balance by matching and vanish without VREF; a
       tail-limited correction of +/-5 uA; the body must float or be AC-coupled.
     - Row stability_cm with the body floating and with 100 pF to ground; the off
       bench with VREF at 0 V; main's figures dc_body_vref_ua and dc_body_vss_ua.
   * - R3
     - EN low cut the analog mid-period and left up to 318 pC a burst; a short EN
       pulse powered down without resetting k or C_F; a stopped clock held the peak
       and restarted mid-period.
     - Serious
     - Power-down goes through the sequencer, which finishes the period; EN rising
       waits 32 clocks with rst high; clk_lost resets the sequencer to IDLE.
     - seqbench (EN falling at every k, pulses of half, one and three clocks, a
       clock stop); row burst_charge.
   * - R4
     - Three locked rows read figures that no planned bench printed.
     - Serious
     - The benches print unknown_outputs, route_violations and worst_slack_ns.
     - Rows sequencer_reset, sequencer_route and sequencer_slack.
   * - R5
     - A single line per segment could not open segment 8 at the falling edge
       inside step 8, so the VREF and VSS switches could overlap.
     - Moderate
     - Separate act and idle lines per segment, both low from the falling edge
       before a change.
     - seqbench checks that no segment has both lines high and that every change
       follows half a clock with both low; the fault seq_overlap.
   * - R6
     - Untrimmed amplitude spans 1.54 over the resistor and capacitor corners
       against the C_F window's 1.50, so ff landed at 51.9 uA.
     - Moderate
     - C_F0 set 2.5% above the typical need, resistors of at least 100 um2, gain
       errors under 0.5%, and the chosen codes printed.
     - Rows amplitude_trim_point and trim_coverage_trim_point at ss_cold and
       ff_hot; main's ofs_code and amp_code.
   * - R7
     - CI time was undercounted: 21 chains of about 190 us, the model bench and
       the faults were left out.
     - Moderate
     - Only nominal runs record the enable time and a whole burst; sample runs
       measure one period after the settle; main sets minutes = 40.
     - The duration of the CI run, given in the README.
   * - R8
     - The start-up figure was undefined for a 1 ms supply ramp, or negative.
     - Moderate
     - Counted from the later of the ramp's end and the pd edge to the last exit
       from a 2% band, never negative, on the bias block alone.
     - Row startup; the fault bias_startup_cut.
   * - R9
     - Driving one side against a fixed voltage adds half the common-mode loop's
       transconductance and reads about 33 kOhm.
     - Moderate
     - Each side is measured with the bench load in place and the body floating.
     - Row output_impedance.
   * - R10
     - V_CMD from a beta-multiplier current drifts by 0.13 V over temperature and
       eats the 0.21 V left for the top PMOS at ss and 1.62 V.
     - Moderate
     - V_CMD = VREF (1 + R_x/R_ref) from the core's reference branch; idle plates
       at VSS and active at VREF; amplifier output stages that reach low enough
       for M_P's gate.
     - Main rows at ss_cold; the crossing runs listed in the README.
   * - S1
     - After the last period the sequencer raised pd at once. The two filter poles
       and the hold delay the output by about 49 degrees, so about 80 pC of tail,
       always of one sign, was cut off with the driver, about 4 uA over a
       one-period burst.
     - Serious
     - After the last period the sequencer holds pd low for 32 more clocks with
       every segment idle and rst high (state DRAIN), then enters IDLE.
     - seqbench (the drain is part of its cycle model); row burst_charge on main's
       burst_average_ua.
   * - S2
     - Nothing reset the sequencer when the supply rose with CLK running: the
       clock monitor's timer is discharged by every edge, so clk_lost never rose,
       and the state could come up in RUN with pd low.
     - Serious
     - The clock monitor is also the power-on reset. Its timer starts empty, which
       reads as a lost clock, and a supply detector holds it empty until VDD has
       passed about 1.25 V, so clk_lost holds the sequencer in IDLE through a slow
       ramp as well as a fast one.
     - Rows power_on_reset (clkmon, 1 ms ramp with CLK running and EN low) and
       clock_monitor_timeout; clkmon's 1 us ramp prints t_por_us.

Review of the first whole circuit
---------------------------------

The first whole circuit was read as netlists and benches, run again in CI, and run at the
specification's crossings. Findings R11 to R20 hold for that circuit. Figures below name
the run that made them; the README's results table gives the sign-off figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The amplitude trim ran out of range at the passive crossings: fast transistors
       with the passives high needed code -0.71 and slow transistors with them low
       needed 15.86. The passives span about 1.54, and generator gain errors of 1.1 to
       1.8% that moved with code and corner added to it.
     - Serious
     - Generator OTA with twice the pair current and lpf1 input resistors of 1 MOhm
       (gain error 0.1 to 0.2% against an ideal amplifier); lpf op-amps with more
       loop gain at 50 kHz (0.11 to 0.12%); lpf resistors 1 um wide, which spread
       less over the resistor corners; C_F0 centred at 203.75 units; the trim
       procedure reads the amplitude back at the chosen code and steps once, and
       takes an end code that lands within 2%. Still unmet at two crossings: fast transistors with the passives high need code -0.76 (the procedure refuses the part, code 0 reads about 48.7 uA) and slow transistors with them low need 15.66 (code 15 gives 50.85 uA). The passives alone span about 1.56 against the window's 1.542, and the specification fixes four pins over +/-20%.
     - Rows amplitude_code_crossings and amplitude_trim_point_crossings of the crossing configuration, listed in ``signoff/pending`` as out of reach after three recorded attempts (doc/notes/amp-trim-span.md, doc/crossings.md); rows amplitude_trim_point and trim_coverage_trim_point at the locked corners; the trim-procedure tests of the read-back.
   * - R12
     - The driver and common-mode loops were judged only at rest, while each output
       device swings from 30 to 130 uA.
     - Serious
     - The stability bench adds copies of the core with +50 and -50 uA of DC load
       current at OFS 0 and 31 and prints the worst under pm_driver_deg and
       pm_cm_deg. On the drawn core the swing cases first gave 36 deg for the
       common-mode loop at ss_cold; a MIM capacitor of about 0.65 pF on each output
       now sets its crossover below the driver loops'.
     - Rows stability_driver and stability_cm on the extracted core (at least 60.8
       and 65.9 deg, ``signoff sim ... stability``, 2026-12-23).
   * - R13
     - The start-up bench measured against each case's own final value, so a bias
       resting at a false point (0.32 uA) would pass.
     - Serious
     - The bench prints the settled bias current of every case.
     - Row bias_current (5 to 20 uA); the fault bias_startup_cut.
   * - R14
     - The output impedance was read at one operating point at an untrimmed code, and
       its definition (half the differential impedance) was not stated.
     - Serious
     - zout adds +50 and -50 uA of DC load current at OFS 0 and 31 on each side and
       prints the worst, with 200 fF for the route to the macro edge; zout_cm_mohm is
       printed without a row; the README states the definition.
     - Rows output_impedance and core_output_impedance on the extracted core.
   * - R15
     - A period test that a falling-edge counter passed, the DC sign tested one way,
       and the enable time, settled start and burst charge computed in the bench with
       no test.
     - Serious
     - The arithmetic is in ``python/stivra/measure.py`` with known-answer tests that
       fail for a swapped edge, a swapped sign and a factor of 2.
     - ``tests/test_measure.py`` (pytest in CI).
   * - R16
     - The enable time took its final value from the record's last window, and trim
       readings could start before the amplitude had settled.
     - Moderate
     - The final value comes from a window 150 us after EN, and the next window must
       agree within 0.5%; every reading must agree with the period before it (0.5%,
       0.05 uA) and start after the measured enable time. The first reading moved
       from 45 to 55 us.
     - Row enable_time; the main bench fails a run that does not settle.
   * - R17
     - The common-mode loop's range came from the beta multiplier (about +/-3.6 uA at
       ss_cold) and the sinks were not built from units of their reference.
     - Moderate
     - DDA tails from an 8-unit mirror on PG (range +/-7.3 to +/-8.8 uA over the
       corners); sink reference of 156 PMOS units into 40 NMOS sink units, sinks of 78
       of the same units; main prints cm_mean_mv.
     - Row cm_correction_range (cmloop: range less twice the use, at every corner and
       sample); ``make core-offset``.
   * - R18
     - At ss_cold the output device's gate must reach about 0.12 V at the current
       peak, and OFS 31 adds 4 uA.
     - Moderate
     - SFDR is shown at ss_cold and slow-hot with OFS 0 and 31.
       The gate of the output device reaches 0.12 V at ss_cold with 130 uA and the
       loop keeps control (zout's swing case); no change was needed.
     - Row sfdr_ofs_ends of the crossing configuration (ss_cold and slow-hot, OFS 0 and 31, at least 50 dB).
   * - R19
     - The offset ran off the DAC at under 3 sigma: unused seeds at ss_cold needed OFS
       codes from 10 to 25.
     - Serious
     - A per-device sensitivity showed the driver amplifiers' fold sources, input
       pairs and mirrors, the sinks and the top sources leading. They got area and
       lower gm/ID (core alone: 0.72 to 0.26 uA sigma at tt), and the generator's and
       filters' input pairs got area too.
     - ``make core-offset`` (doc/core-offset.md) and ``make offset-sweep``
       (doc/offset-sweep.md, 50 samples at tt and ss_cold): 0.50 and 0.49 uA sigma, needed codes 10.0 to 20.0, so the DAC covers 7.9 and 8.1 sigma.
   * - R20
     - The MIM bottom plates in lpf and core were not modelled, and the lpf margin was
       50.3 deg at ff_hot.
     - Moderate
     - The lpf carries an estimated bottom-plate load (2.1% of each MIM plus 5 fF);
       its common-mode pair got source resistors. The core's MIM bottom plates sit on
       VSS or VDD and the drawn core is extracted.
     - Row stability_lpf (at least 63.1 deg); stability_driver and stability_cm on
       the extracted core.

Review of the drawn core, the model and the flow
------------------------------------------------

The tree with the drawn core was read and run as it stood before the changes behind R21 to
R27. Each row below names the fix that the design now carries and the row, test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - A body tied to a fixed voltage takes DC far above the limit: in the main bench
       at tt, 106.9 uA tied to VSS and 2.42 uA tied to VREF, against 0.5 uA. Series
       capacitors as the only coupling leave the trimmed differential DC no path, and
       the outputs drift to a rail.
     - Serious
     - The datasheet gives an application circuit for a body that may be tied: two
       220 nF in series with each electrode and 470 kOhm from each output to VREF. The
       main bench runs it with the body tied to VSS at every corner and to VREF and VDD
       at tt, each burst followed by a 260 ms run in which the capacitors give back
       their charge. At each enable the common-mode loop's imbalance (about 2.4 uA at
       tt) charges the capacitors for some milliseconds, about 0.25 nC in the bench's
       burst, and that charge returns after power-down, so the net DC is the
       capacitors' leakage. Wired straight, a body tied to VSS or VDD now trips an
       output guard: a window comparator on OUTP and OUTN (trip points near 0.18 and
       0.82 of VDD) whose fault line the sequencer samples at every period end in RUN;
       three in a row power the macro down until EN falls. A body tied straight to
       VREF keeps the outputs in range and is not caught; the application circuit is
       what bounds it.
     - Rows body_tied_dc (net current over a burst and its return), body_tied_amplitude
       and body_tied_sfdr; guard_power_down (main bench, tt); guard_trips_tied,
       guard_quiet_floating, guard_window_margin and guard_tied_margin (guard bench,
       every corner); the sequencer testbench's fault cases (rows sequencer_bench and
       sequencer_gate_bench); ``make guard-tied``.
   * - R22
     - The model is compared with the transistors only at AMP 7 and OFS 15, while the
       trim picks AMP 0 at ss_cold; at AMP 0 and OFS 0 the model reads 57.7 dB where
       the transistors read at least 61.2 dB.
     - Serious
     - The model bench trims the model at 27 C and 1.8 V with C_F, the filters and the
       driver measured there, and runs the model rows and its transistor run at those
       codes; a part run at 10 kHz is trimmed at 10 kHz. The model chose the
       transistor trim's codes at all three corners. At ss_cold the bench also reads
       AMP 0 and OFS 0 on both, and it prints the transistors' THD over harmonics 2 to
       33 beside the model's; the main bench prints its own.
     - Rows model_agreement, model_sfdr_50k, sfdr_10k and thd_50k at the trimmed
       codes; figures sfdr_delta_end_db, thd_2_33_transistor_pct and main's
       thd_2_33_pct; tests/test_model.py checks the model's trim on a known answer.
   * - R23
     - The disabled-current bench reads the load's RC tail at 70 and 82 us, so an
       outward leak of up to about 11 nA could pass.
     - Moderate
     - The bench averages each output over eight clocks from 95 us with VREF present
       and from 107.5 us with VREF at 0 V, long after the tail, and prints i_off_na
       only where PD stays above 90% of VDD over both windows. It now reads +0.95 nA
       out of OUTP at ff_hot, as the operating point does.
     - Row disabled_current; a run with EN held high left the row without a figure.
   * - R24
     - zout, cmloop, the model's core deck and the stability decks feed an ideal 10 uA
       bias at every corner, where the bias block gives 6.99 uA at ss_cold and 14.39 uA
       at ff_hot.
     - Moderate
     - stivra_bias in zout, cmloop, clkmon, the three stability decks and the model's
       core deck, with the other blocks' input diodes on its other outputs. zout_min at
       ss_cold reads 1.25 MOhm and the driver margin at ff_hot 59.8 deg, as the review
       expected. The design testbenches, which are not sign-off, still use an ideal
       bias.
     - Rows output_impedance, cm_correction_range, the four stability rows,
       clock_monitor_timeout, power_on_reset and model_agreement.
   * - R25
     - Fast transistors at 85 C and 1.62 V are in neither the crossing configuration
       nor the crossing record, and parts of that record are stale.
     - Moderate
     - Corner fast_hot_low_supply (ff, 1.62 V, 85 C, passives low) in the crossing
       configuration with the row output_impedance_crossings; every block bench run
       again on the extracted core at all eight crossings and the record corrected.
     - Row output_impedance_crossings; ``make crossings`` (block benches, 2026-12-24),
       recorded in doc/crossings.md.
   * - R26
     - The main, model and stability benches each ran ngspice their own way, and only
       the main bench failed on a singular matrix. A run that dropped a netlist line
       or failed a measurement could pass in the others.
     - Moderate
     - One runner in the package (``python/stivra/ngspice.py``) checks every run of
       every command bench for each kind of error that ngspice reports, and its pipe
       mode runs the main bench's paused transients through the same check.
     - ``tests/test_ngspice.py`` feeds it a singular matrix, a time step too small, a
       failed measurement, a missing and a stale table, syntax errors, a failed
       operating point, a missing vector and a paused run that fails.
   * - R27
     - CI took 54 minutes on 8 cores and about 330 core-minutes, so a two-core
       machine would need near three hours against CI's two.
     - Moderate
     - The main bench trims in one paused run (the read-back follows the readings,
       with the AMP code stepped where the staircase holds no charge), takes its
       final reading 100 us after EN, and reads a tt sample's corner in the trim
       run. Whole-circuit transients use KLU and a 15 ns step, and step coarse
       (xtrtol 3, chgtol 1e-13) but for half a period before and over each window
       that gives SFDR (``make solver-study``). The model bench runs its
       transistors beside its block runs, and the three configurations run side
       by side.
     - The clean-clone CI run in the README, with its wall time, core-minutes and
       the figures before and after; ``tests/test_ngspice.py`` checks that step
       control set while a run is paused holds once it resumes.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - In the whole macro the reference branch had 30 deg and the driver common
       mode 41 deg at tt; the core-alone deck hid both.
     - Serious
     - 3.6 pF on PG; a 430 kHz RC on each filter op-amp's VCM.
     - stability_driver, whole-macro deck.
   * - R29
     - The datasheet gave the DAC's 0.256 uA step and +/-3.97 uA range for every
       part; they hold at tt only.
     - Lesser
     - The Pins text gives 0.228 uA at ss_cold and 0.301 uA at ff_hot.
     - Main bench trim readings.

Review of the programmable-frequency plan
-----------------------------------------

The plan of the later work, a programmable output frequency from 5 to 100 kHz with a
clock-tracking filter corner, was worked through the ends of its clock range, its tuning
range and its mode changes, which gave F1 to F5, and a second review of the two work items
that build the mode added F6 to F11 and three lesser points. Each fix below is in the plan;
none of the mode is built, and it stands in ``signoff/pending`` under the key
``frequency_mode``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - F1
     - At a 160 kHz clock the clock monitor's timer settles near 0.50 to 0.60 VDD,
       below its trigger, so the macro never leaves reset; today's monitor works only
       above about 250 to 385 kHz.
     - Serious
     - A monitor that restarts its timer fully at every edge, slowest from power-on
       and after every clk_lost, tuned only when the generator starts; clkmon adds
       power-up and the timeout at 160 kHz.
     - Not built.
   * - F2
     - The filter resistors' own capacitance makes a tuned R C depend on the rate: the
       pole lands at 0.93 to 1.17 of its target, the amplitude 1.6 to 3.4% off.
     - Serious
     - A replica that is a whole section judged by its response to the clock, with R2
       and C2 both switched.
     - Not built.
   * - F3
     - A 4% pole budget moves the amplitude by 1.1%, so a part that lands on the next
       code at the next enable leaves the trim-point window.
     - Serious
     - A 1% pole budget on a logarithmic code of about 9 bits, the code kept unless the
       replica moves by more than a step, and the code printed over repeated enables.
     - Not built.
   * - F4
     - A stale code survives a rate change or an EN raised during the drain.
     - Serious
     - A restart from the drain passes through the search, the replica is checked once
       a period, and a lasting difference drains and searches again; seqbench adds rate
       steps both ways.
     - Not built.
   * - F5
     - A stopped clock at 160 kHz with a timeout that follows the code leaves up to
       3.7 nC, against 0.69 nC today.
     - Moderate
     - A tuned timeout of two to four times the longest normal gap, and a row on the
       charge left by a clock stopped at each quarter of a period.
     - Not built.
   * - F6
     - Nine decisions of half a period each take 90 us at 1.6 MHz, so the first enable
       after power-on would take about 135 us against the 100 us limit.
     - Serious
     - Each decision samples the replica's step response a fixed number of rising
       edges after the step, at most 4 clocks a decision and 40 a search, with the
       enable time read from a power-on start.
     - Not built.
   * - F7
     - Switching R2 alone moves each section's gain R2/R1 with the code, by 0.5 to 10
       times over the rate range.
     - Serious
     - R1 switched with R2 from the same unit segments, and a row on each section's DC
       gain at both ends of the code.
     - Not built.
   * - F8
     - A replica within 20 uA cannot settle; the filter op-amp it copies draws about
       83 uA at tt.
     - Serious
     - The replica budgeted at its real current, at most 100 uA at tt, with the supply
       row still met.
     - Not built.
   * - F9
     - A clock stopped at a peak at 1.6 MHz holds 50 uA for up to 8 us, more than a
       half period's charge plus 10%.
     - Serious
     - The stopped-clock row bounds a half period's charge plus 50 uA for the longest
       allowed timeout at that rate.
     - Not built.
   * - F10
     - A step from 1.6 MHz to 160 kHz while enabled trips the clock monitor mid-period
       and skips the drain.
     - Serious
     - A step that the tuned timeout passes retunes through the drain; a larger one
       passes through clk_lost and a fresh start, run on the monitor's transistors.
     - Not built.
   * - F11
     - The mode's runs do not fit 165 core-minutes: a 5 kHz whole-circuit run alone is
       about 8 core-minutes.
     - Serious
     - The 5 kHz run's step scales with the clock period, the 100 kHz record follows
       the 50 kHz windows in the same run, and CI is timed against the machine's speed.
     - Not built.
   * - Lesser
     - A 9-bit code steps 0.69%, too coarse for 1% with the hysteresis; the summing
       nodes float for 15 steps (94 us) at 160 kHz; the model's rows at other rates
       repeat stretch rows.
     - Lesser
     - A code of about 10 bits (0.35% a step); the hold sized for 94 us at 85 C; the
       model's SFDR and THD rows at other rates are stretch rows.
     - Not built.
