Design review
=============

The plan was reviewed before any circuit was designed, from the requirements and the plan alone,
by hand calculation and by working concrete cases through it. A second review of the plan added
three cases (R2-1 to R2-3), a review of the first circuit five more (D2-1 to D2-5), and a review
of the completed design ten more (D3-0 to D3-9). Each
finding below gives the failing case, the fix, and the run that covers it. Status is that of the
runs named in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - DR-1
     - The half-rate taps are latches. While transparent they pass the opposite crossing's sample,
       and a controller phase-locked at 1.4 GHz/8 reads that wrong half at a fixed point of every
       cycle, so the loop settles off lock.
     - serious
     - Both taps are retimed by slave latches on the opposite phase, with equal dummy slaves on
       the sister latches.
     - acquire rows, met at every corner. Every demod run reads the late tap at 16 phases over a
       carrier period after each controller edge; the readings disagreed in at most 8 of 49
       cycles, near lock, where a transparent tap would disagree in nearly every cycle.
   * - DR-2
     - A 300 mV stage reaches only 0.15 gm/ID of gain, so three stages give 15 to 20 dB and the
       latch offsets count at the input at 20 mVpp.
     - serious
     - Stages 1 and 2 swing 600 mV. Because output conductance, the coupling dividers and the poles
       still left 20 dB at ss_hot, each stage also carries a small cross-coupled pair that cancels
       part of its load conductance (loop gain 0.36 to 0.69, so no stage latches).
     - limiter_gain at every corner: 26.2 dB at tt, 28.1 dB at ss_hot, 32.8 dB at ss_cold,
       31.4 dB at ff_cold. Held by the project's own row limiter_gain (at least 26 dB).
   * - DR-3
     - The offset budget counted only the input pair. With stages 2 and 3, the loads and the
       latches, 3 sigma at 20 mVpp costs 52 degrees of duty cycle.
     - serious
     - MIM coupling and bias resistors at the input and between stages (11 MHz corner), so only
       the first stage that limits and the latches add duty-cycle error.
     - detector_sign with 20 seeds; limiter_duty with 20 seeds at every corner (rms 1.2 to 2.3
       degrees, 3 sigma about 7 degrees at tt against a 10 degree chain budget).
   * - DR-4
     - Sharp 300 mV clocks fully steer the interpolator pairs, so the arctangent law fails and
       the INL reaches 8 to 9.7 degrees at ff_cold.
     - serious
     - Degenerated input buffers with three poles at or below 2 GHz, core pairs driven at about
       100 mV, one small pair per unit scaled with its weight so that every unit's output follows
       its current.
     - interpolator_sweep at every corner, which also prints the summing node's third harmonic
       (3.0% at tt, 4.6% at ff_cold).
   * - DR-5
     - With NMOS and PMOS pairs on one input the converter cannot be biased at ss_cold.
     - serious
     - The NMOS pair takes the tap, the pfet_01v8_lvt pair takes it through NMOS source followers
       near 0.6 V, every tail keeps at least 0.33 V at ss_cold.
     - converter_pulse at every corner: 714 ps pulses pass at all four; whole-circuit rows at
       ss_cold.
   * - DR-6
     - DETFF3 clocked by unshifted SQ has no headroom under its clock pair.
     - serious
     - SQ passes through a level-shifting buffer, SI through an equal dummy buffer.
     - detector_sign, acquire at ss_cold.
   * - DR-7
     - A lock read at 120 ns lies up to 3.5 codes from the mean, an integer restart misses the
       start rows, and a limit cycle across 63 to 0 averages to about 27.
     - serious
     - The code is unwrapped by summing its steps, and the lock is its time average over the
       window that the row judges. Each acquisition or hold run starts from the lock predicted
       for its corner and amplitude (15.5 codes away for acquisition, the nearest code for hold)
       and measures the lock in the same run. Where the distance falls outside the row's range,
       a second run restarts from the lock that the first one found.
     - acquire_start and hold_start rows; unit tests of the lock estimator (one cycle across 63
       to 0) and of the restart rule.
   * - DR-8
     - Default bridge thresholds let Icarus see x and two edges a cycle.
     - moderate
     - Every bridge into d_cosim has in_low = in_high = VDD/2 and 20 ps delays. A run whose code
       holds a mid-rail level for 200 ps after reset fails.
     - demod, acquire and hold (the check and its unit test).
   * - DR-9
     - About 9 us of whole-circuit simulation against a 30-minute CI aim.
     - moderate
     - The first whole netlist's speed was measured (README). Planted circuit faults are to aim at
       block rows.
     - README, simulation speed and CI time.
   * - DR-10
     - The limit cycle was counted in nominal steps.
     - moderate
     - The budget counts four codes at the largest local step.
     - ``make budget`` at every corner: the model loop's limit cycle spans 7 codes (4 on one
       side of its mean) at the extracted sweep's largest step, against 7 codes and 80 ns in the
       demod run at tt; acquire_excursion.
   * - R2-1
     - A data output stuck at 0 or 1 seeds the PRBS register with zeros in one polarity, which
       then predicts all zeros and counts no error.
     - serious
     - The error counter skips a polarity whose seed is all zeros.
     - unit tests with constant 0 and constant 1 streams, which must fail.
   * - R2-2
     - The start-up row passes when the bias never starts, because the final swing is then 0 V
       and the settling time 0 us.
     - serious
     - bias_startup also prints the final replica swing, held by the project's own row
       bias_final_swing (270 to 330 mV).
     - bias_startup at every corner.
   * - R2-3
     - Only the interpolator core would be drawn, so extracted rows would omit the buffers and the
       output stage whose wiring sets the I and Q phases.
     - moderate
     - The whole interpolator cell, with its buffers, quadrant select, core and output stage, is
       drawn (layout/interpolator.py) and swept extracted.
     - signoff/interpolator.toml: DRC, LVS, extraction and extracted_inl at every corner. Every
       row of the demodulator runs the extracted interpolator.
   * - D2-1
     - ss_hot, mismatch sample 1, 50 mVpp: the per-unit core pairs (0.55 um per unit weight at
       L 0.15) give the summing node an offset that walks with code, -29 to -34 mV at codes 5 to
       8 against a 50 mV swing. The data clock loses its high phase and the loop turns about a
       false zero (79 errors).
     - serious
     - Core pairs at L 0.5 and 1.44 um per unit weight (8.7 times the gate area), wider loads,
       L 0.25 buffer, gain and output pairs, smaller MIM pole capacitors in place of the added
       gate capacitance.
     - interpolator_duty (own row, two mismatch samples at every corner, at most 39 degrees),
       which fails on the first circuit at ss_hot (68 to 113 degrees) and is met on the resized
       schematic (24.5), but missed on the extracted cell (63.8 at ss_hot with the settled sweep),
       out of reach after three attempts and printed as unmet: the gain stage's own offset and
       the DC-coupled stages after it take the summing swing. demod_corners_errors is met at every corner and sample with the drawn
       cell; a trial layout whose extraction drew new mismatch samples counted 40 errors at
       ss_hot, so this finding is open (design notes, wider fingers tried and dropped).
   * - D2-2
     - tt, 20 mVpp: the limiter gain is 26.2 dB against 26 dB, and lower at a crossing with low
       passives. The benches also biased the limiter from an ideal reference, which hid the
       loss at the passives corners.
     - moderate
     - Stages 1 and 2 swing 800 mV, input pairs at L 0.18, 2 pF couplings, the third pair W 40,
       boost pairs retuned to a loop gain of 0.66 at ff_cold. The limiter benches take their
       bias from swing_bias.
     - limiter_gain_margin (at least 28 dB) and limiter_boost_loop_gain (at most 0.7), own rows
       at the locked corners, and limiter_gain at the crossed corners (make crossed).
   * - D2-3
     - Every corner: the edge clock drives three clock pairs and the data clock five, and no run
       reported the skew or the data sampling phase that results.
     - moderate
     - Every demod run prints both clock buffers' delays, their skew and the data clock's phase
       after each carrier crossing at lock (median and 10 to 90% range).
     - demod at every corner and sample (README, clock timing inside the detector).
   * - D2-4
     - The tails, mirrors and the converter were tuned at the four locked corners only.
     - serious
     - Each block's shortest bench is run at seven crossings (make crossed).
     - README, crossed corners.
   * - D2-5
     - The clean-clone CI run took 47 times the CPU time of one demod run alone, too long for
       two cores.
     - serious
     - KLU and the standard trtol in the whole-circuit and detector benches, a TMAX of 100 ps
       in both, demod runs that stop at 180 ns, detector points moved by alter, and acquisition
       and hold runs that start from the predicted lock and restart only when the measured
       distance misses the row's range. Device bypass, breakpoint-free clocks and wider layout
       fingers were tried and not taken (design notes, CI time).
     - README, CI time against one demod run of the first circuit alone: not met (30.2 to 39.0 times
       in four clean-clone runs of the same work, against 18), in signoff/pending with its three attempts, because each
       whole-circuit run evaluates the extracted interpolators' 576 fingers at every step. The
       whole run stays within CI's 200 CPU minutes (139 to 180).
   * - D3-0
     - Every corner, CI's two mismatch samples of the extracted cell: the sweep that CI already
       ran printed INL up to 15.8 degrees and steps from -4.3 to 15.5 degrees at ss_hot (the phase
       ran backwards), where the interpolator rows judged only the nominal cell.
     - serious
     - The offsets were split by group (design notes, offsets under mismatch): the units' core
       pairs step the summing node's dc level at every code. The output stage is coupled to the
       gain stage (0.29 pF returned through 3 kohm, about 1.3 ns at tt), and each unit's deselected
       pair is parked at vdd. The sweep steps the codes in one transient, one controller period a
       code, so the coupling is judged at the loop's rate.
     - interpolator_min_step_mismatch, interpolator_max_step_mismatch and interpolator_inl_mismatch
       (locked rows, two samples), met at every corner (README). Ten further samples at ss_hot and
       ss_cold are recorded in the README.
   * - D3-2
     - ss_hot sample 1 of the extracted cell: 63.8 degrees of duty-cycle error at the worst code,
       which the sampling-phase budget had no line for.
     - serious
     - The same coupling removes the dc level of every stage before the output stage, so only the
       output stage's and the detector buffer's offsets remain. The budget gains a line, half the
       worst code's duty-cycle error for each of the edge and data clocks.
     - interpolator_duty (own row, two samples at every corner): 9.54 degrees at worst (ss_hot
       sample 2 of the merged-finger netlist; 14.5 on Magic's fingers), met at its former 39 degrees. Tightened to the 8.3 degrees that the budget leaves
       at ss_hot, it is missed and stands in signoff/pending. ``make budget`` prints the line from
       CI's sweeps.
   * - D3-1
     - ss_hot, CI's two mismatch samples, carrier phases other than the 90 of every CI run: 4
       errors while tracking at 270 (sample 1) and a data sample 47 degrees before the carrier's
       peak at 0 (sample 2), on the cell before D3-0's fix.
     - serious
     - The demod runs of CI spread over carrier phases, set by corner and sample (ss_hot samples at
       135 and 270 degrees, the other corners' at the ends, middle and quarters of a quadrant).
       Every demod, acquisition and hold run prints its carrier phase and its median and 10th
       percentile sampling phase. The early sample at ss_hot came from the edge clock's lock, 22
       to 30 degrees before the crossing, because the interpolator's output and the detector's
       clock buffers left the latches' clock pairs short of full swing there. Each interpolator
       now drives a clock_buffer of two gain stages and a driver, about 295 mV at the latches at
       every corner, and dummy latches give both clocks six clock pairs (design notes, data
       sample before the peak at ss_hot).
     - demod rows over nine runs at eight carrier phases, and ss_hot at 0 and 315 degrees outside CI
       (README). hold_sampling_phase (own row, 80 to 100 degrees) is met at every corner.
   * - D3-3
     - ss_hot, phase 135: the code turned three codes after reset and then walked about 20 codes;
       the demod measurement took the first turn as lock and counted 39 to 48 errors.
     - serious
     - Lock is the first turn after which the code keeps within six codes of its mean for 80 ns,
       and a later excursion beyond six codes fails the run's lock_excursion_codes. The demod run
       goes on in stretches until 48 bits follow its lock (at most 255 ns), and prints its lock
       time after reset, which two own rows hold to 150 ns.
     - Unit tests of the lock measure: a false early turn, a limit cycle across 63 to 0, a lock
       that slips and locks again, a record that never settles (the last two fail). The datasheet
       gives the acquisition time from reset, worst over carrier phase at each corner.
   * - D3-4
     - benches/model_noise.sp drove 1 V across the two sources and took its gain from them; the
       pins see half, so the noise and the model's jitter were twice too large.
     - moderate
     - The gain is taken from the pins. The model bench runs the limiter_gain deck as well and
       prints the difference of the two gains.
     - model_noise_gain (own row, at most 0.5 dB) fails on the factor of 2 (6 dB).
   * - D3-5
     - limiter_duty ran at tt only, with latch stand-ins whose gates sat on a fixed bias.
     - moderate
     - limiter_duty drives the phase detector itself and slides its clocks once across the
       carrier, so each latch's offset, kickback and regeneration enter, with ten seeds at every
       corner. The limiter's output AC-coupled to the latches and a fourth gain stage were tried
       and not taken.
     - limiter_duty (own row, every corner): missed, with the latches' own decision offset the
       larger part (design notes, duty-cycle error as the latches take it). Pending with three
       attempts.
   * - D3-6
     - CI took 268 CPU minutes on the reviewing host against the project's 200.
     - serious
     - The sweep steps its codes in one transient, the demodulator's configuration simulates the
       interpolator with its fingers merged, and the model bench takes its sweep and duty-cycle
       draws from the runs of interpolator_sweep and limiter_duty (design notes, CI time).
     - README, CI time: two interleaved pairs of clean-clone runs at the end of the work on every
       carrier phase put 0a09923 at 98.6% of bf1f6db's CPU time, against 75%. Runs are now shared
       between the model bench and the benches that it repeated, but limiter_duty as the latches
       take it and the three-stage clock buffers cost more. Pending (ci_time).
   * - D3-7
     - ss_hot, phases 0 and 180: one error each, at the last bit of a 180 ns record.
     - moderate
     - A bit counts only when the record holds the data clock's sample nearest its centre and the
       decision after it.
     - Unit test: a record cut at every 100 ps after each data edge counts no error.
   * - D3-8
     - DETFF3's capture window under the clocks' duty-cycle errors, worked by hand at 29 degrees.
     - to be shown
     - detector_window runs the detector with both clocks' high times 9.54 degrees long and short,
       and judges every capture for each data polarity.
     - detector_window (own rows, every corner): no wrong sign; the smaller margin at ss_hot is
       46 degrees (91 ps) with the three-stage clock buffers (design notes, capture window under
       clock duty-cycle errors). The bench applies 9.54 degrees, below the 17.7 that
       interpolator_duty now reads, and stands in signoff/pending for that.
   * - D3-9
     - Bias start-up was given as 0 us without its 10 us supply ramp.
     - minor
     - README and datasheet state the ramp, and that lock counts from reset released with the bias
       settled.
     - Documents only, no run.
