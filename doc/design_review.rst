Stivra design review
====================

The plan was reviewed against the specification before any circuit was drawn, by
reviewers who had no part in it and who worked concrete cases through it by hand. A
second review of the plan added two more cases (S1 and S2). Every finding below held
for the plan as it then stood. The table gives the failing case, its severity, the fix
that the design now carries, and the run or test that covers it. Where a covering row
is still pending, ``signoff/pending`` says so with its measured figure.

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
