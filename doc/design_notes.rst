Design notes
============

Each note records a design failure met while building the circuits, its cause and its fix.
Figures name the bench and corner that showed them (``signoff sim`` on the schematic).

Limiter
-------

Gain short of 26 dB
   The first cut gave 18.0 dB at tt and 20.3 dB at ss_hot (limiter_gain). The pairs' output
   conductance at L 0.15 cost about 20%, each coupling divider 1.1 to 1.5 dB, and poles near 2 to
   3 GHz the rest, so the (gm/ID)(swing/2) estimate of the plan is a DC figure only. Each stage
   now carries a small cross-coupled pair (0.2 mA) that cancels part of its load conductance, the
   couplings are 1 pF and stage 2 has a smaller pair. The gain was 26.2 to 32.8 dB over the
   corners of the first sign-off run, with the gain peaking 6 to 12 dB above its 1.4 GHz value
   near 100 MHz.

Tail current low
   Tail fingers of W 5 gave 8% less current than the W 10 reference diode. The fingers are W 10.

Duty-cycle error of the third stage
   With a W 40 third-stage pair the 3-sigma duty-cycle error at tt was about 8 degrees, almost all
   from stage 3 itself. Its pair was made W 80, which gave about 7 degrees (limiter_duty, 20 seeds).
   The gain margin work below returned it to W 40 at L 0.18, so that it loads stage 2 less.

Gain bench biased from an ideal reference
   limiter_gain and limiter_duty fed tail_bias from an ideal 100 uA source into a diode, so the
   tail current stayed fixed at the passives corners, where the replica servo of swing_bias moves
   it with the load resistors. Both benches now take tail_bias from swing_bias, as the
   demodulator does. On the first circuit this gave 25.7 dB at tt, 24.6 dB at ss_hot and 21.5 dB
   at ff_low_passives_hot (limiter_gain), against 26.2, 28.1 and 19.6 dB with the ideal
   reference. The swing-biased duty bench gave 11.1 degrees on the first circuit (limiter_duty,
   20 seeds at tt). The final circuit gives 6.7 degrees on it and 3.5 degrees on the old bench, so
   the 20-seed figure moves by about 3 degrees with the bias circuit alone. The cause of that
   spread was not isolated.

Gain margin at the hot corners
   The first circuit reached 21.5 to 34.7 dB over the four locked and seven crossed corners, the
   lowest at ff_high_passives_hot and ff_low_passives_hot. The boost pairs' loop gain follows
   gm/ID, so it fell from 0.66 at the cold corners to 0.46 at the hot ones. The input pairs'
   gm/gds was only 17 at L 0.15 (operating point at tt), and the boost raises the share of the
   stage load that gds takes. Stage 2 also drove the W 80 third-stage pair.

   Attempt 1 degenerated each cross pair with a poly resistor in each source (0.4 mA per pair,
   300 ohm), so that the loop gain would become a ratio of poly resistors. The extra cross
   current takes load current from the input pair at a fixed swing, and the gain fell to 18 dB at
   the worst corner. It was not taken.

   Attempt 2 changed one thing at a time on the first circuit. An 800 mV swing in stages 1 and
   2 gave 24.3 dB at the worst corner with a loop gain of 0.82 at ss_cold. L 0.18 input pairs gave
   23.7 dB with a loop gain of 0.74 at ff_cold. 2 pF couplings with a W 40 third pair gave 23.3
   dB. None was enough alone.

   Attempt 3 combined the three changes, with each cross pair resized for a loop gain of 0.66 at
   ff_cold, and gave 29.0 to 40.6 dB. Its 15 kohm bias resistors with 2 pF moved the coupling
   corners to 5.5 MHz and doubled the settling time, so the bias resistors were halved to
   7.5 kohm to keep 11 MHz. That cost 0.3 dB and is the design taken. A 900 mV swing gave 0.8 dB
   more at the worst corner but 13.6 dB of tilt and less headroom at 1.71 V, and was not taken.

   The limiter now gives 28.7 to 40.2 dB at 1.4 GHz, with the largest loop gain 0.66 (stage 2 at
   ff_cold). Its supply current stays at 3.4 mA at tt. At 20 mVpp the output reaches 229 to
   276 mV over the 20 seeds at tt, against 139 to 180 mV before. The boost tilts the response
   more than before. The gain peaks 6.1 to 12.2 dB above its 1.4 GHz value (4.1 to 11.0 dB on the
   first circuit), highest at ss_cold, where the -3 dB bandwidth is 0.46 GHz. With the ideal
   100 uA reference the same circuit would give 26.6 dB at ff_low_passives_hot.

Loop gain figure
   limiter_gain prints each boost pair's loop gain from the operating point as the cross
   device's gm over the load, input pair and cross pair conductance at its drain. The load
   conductance is taken as current over voltage, because the kit applies the poly temperature
   coefficient in the model and the instance's resistance reads the nominal value. Scaling stage
   2's cross pair of attempt 3 at tt, the response peak grew to 67 dB at a printed loop gain of
   1.04 and fell beyond 1.08, so the stage latches near a printed value of 1.05 and the figure
   errs on the safe side.

Phase detector
--------------

Taps toggled every carrier cycle
   rise_late and rise_data toggled at 1.4 GHz because the latch's regenerating pair (W 10, loop
   gain about 1.5) held only 0.2 V and sagged towards the opposing input, so each slave lost the
   race when its master opened. The regenerating pair is W 24 (loop gain about 2) and the sampling
   pairs W 16, and both taps hold a steady 0.26 V.

Clock pairs did not steer fully
   Clock pairs of W 12 at 0.6 mA left current in the tracking side on a 0.27 V clock. Clock and
   select pairs are W 20 and the buffer input pairs W 24.

Lock value lost between points
   After ``reset`` each ``tran`` starts a new plot, so the lock vector of detector_sign vanished and
   every point read the same. The lock is carried in a ``set`` variable.

Capture window under clock duty-cycle errors
   detector_window runs detector_sign's circuit with both clocks' high times 9.54 degrees long,
   then both short, the worst interpolator_duty that remains. Each data polarity then has one
   DETFF3 half whose window is shorter by the whole error. Every capture is judged for each
   polarity, and none reads the wrong sign at any corner, without mismatch or with two samples.
   The window that remains is 31 degrees (62 ps) at ss_hot, about half the hand estimate of the
   design review, because at 75 degrees from lock the data sample falls 15 degrees from a
   crossing. DETFF2 then regenerates slowly, and SQ reaches DETFF3 through its buffer 152 ps after
   the data clock, against 98 ps at 30 degrees. The data clock's buffer, which drives five pairs,
   adds 11 ps of skew (build/work/lock/detector). With the three-stage clock buffers the smaller
   margin at ss_hot is 46 degrees (91 ps of hold margin, clean-clone CI run at 0a09923). The
   worst interpolator_duty is now 17.7 degrees, above the 9.54 that the bench applies, and the
   bench has not been run at that error (signoff/pending).

Captures at phase flips
   When every capture was judged, four captures at tt read the wrong sign 0.5 to 0.65 ns after a
   phase flip. They had taken SI from the flip's own crossing, which the limiter delays by
   0.21 ns. Captures within 1 ns after each flip at the pins are left out, and every point still
   holds at least seven captures. With a 100 ps maximum step the window measured about 3 ps wider
   than with 5 ps (64.7 against 61.9 ps at ss_hot) and gave the same signs, so the bench keeps
   100 ps, which takes less than half the CPU time.

Duty-cycle error as the latches take it
   limiter_duty takes the limited carrier's own zero crossings at tt, with nfet stand-ins for the
   latch data pairs. A bench that drives the phase detector itself and slides its clocks once
   across the carrier (a period longer by one part in 72), so that each data latch's decisions
   give the duty cycle that latch acts on, read 26.2, 31.9, 20.2 and 16.7 degrees at tt, ss_hot,
   ss_cold and ff_cold (3 sigma of 10 seeds, against 10). The limiter's output AC-coupled to the
   latches (2 pF, biased from the third stage's common mode through 22.5 kohm, 0.3 dB of gain)
   took them to 15.0, 17.7, 12.7 and 11.8. A fourth gain stage moved ss_hot from 17.5 to 17.1
   only, and a full-swing carrier at 800 mVpp still gives 13.9 there, because the latches' own
   decision offset grows through the hold phase (7.2 degrees a quarter into hold, 19.1 at its
   end, at ss_hot seed 4). Crossings taken against each latch's offset while tracking under-read
   it (3 mV against a threshold of up to 19 mV on a slow ramp). These runs are in
   build/work/limiter_duty. The bench is now limiter_duty itself, with ten seeds at every corner,
   and the model bench takes its duty-cycle draws from the same runs. Neither limiter change was
   taken, because neither meets the row and each moves every whole-circuit figure. The row
   stands in signoff/pending.

Data sample before the peak at ss_hot
   Without mismatch the hold runs at ss_hot sample the data 17 to 25 degrees before the carrier's
   peak (median sampling phase 73.5 and 65.4 degrees at 20 and 800 mVpp), against 86 to 96 at the
   other corners (clean-clone CI run at dd138a3). The interpolators keep 89.5 to 90.0 degrees
   between the edge and data clocks at the detector's pins, and the data clock buffer adds 5 to 6
   degrees, so the early sample is the edge clock's own lock, 22 to 30 degrees before the limited
   carrier's crossing at ss_hot (7 at tt, within 3 at the cold corners). With the sign bench's
   300 mV trapezoid clocks the detector's null lies within 3 degrees of the crossing at every
   corner, for late_full and for the rising-crossing tap alone (build/work/lock/null,
   offsets -50 to 20 degrees). With the code held open loop at ss_hot, phase 90 (build/work/lock/null/open), the late tap
   reads late in every controller cycle with the edge clock 2 degrees after the crossing, and in
   half of them only at 37 degrees before it. The interpolator's output there is 130 mV of
   differential peak at code 0 and 99 mV at code 8, against 220 and 177 at tt and 282 and 264 at
   ff_cold (build/work/lock/null/amp), because the summing node swings only 36 and 26 mV at ss_hot and the output stage is
   not yet limiting, and the detector's clock buffers pass it at a gain of about 1.2. The latches'
   clock pairs then steer only in part, and their decisions shift.

   Each interpolator now drives a clock_buffer of three stages, taken at the first attempt. Two
   gain stages (0.5 mA, 1.2 kohm loads) precede a driver with cml_buffer's shift, loads and tail.
   The first stage's input pair is that of cml_buffer, the load in the interpolator's own benches.
   The edge buffer also drives two dummy latches, so that both buffers drive six clock pairs.
   A buffer of two stages (one 1 mA gain stage, 460 to 700 ohm) gave only 250 to 260 mV at ss_hot
   with 108 mV at its input, and the third stage brings that to 288 mV (stand-alone transients
   with six latches as the load, build/work/clock/char). In the whole demodulator the latches'
   clocks swing 293 mV of differential peak at ss_hot and 298 mV at tt, and the two buffers
   differ in delay by under 1 ps (hold runs below).

   The hold runs without mismatch now sample within 80 to 100 degrees at every corner, against
   65.4 and 73.5 degrees at ss_hot before the fix. detector_sign and detector_window read no
   wrong sign at ss_hot (build/work/clock/a1_detector_sshot). The fix adds 3.2 mA, and the demod
   run at tt draws 49.0 mW against 43.4 mW before (build/work/clock/a1_demod_tt, clean-clone CI
   run at 96d154a), with no error and the data sampled at 90.4 degrees. The demod run at ss_hot
   locks 112.6 ns after reset and samples at 86.0 degrees with no error
   (build/work/clock/a1_demod_sshot).

   .. list-table::
      :header-rows: 1

      * - hold run (``signoff sim``, no mismatch)
        - median sampling phase (deg)
        - limit cycle (codes)
        - run folder
      * - ss_hot, 800 mVpp
        - 84.3
        - 7
        - build/work/clock/a1_hold_sshot_800
      * - ss_hot, 20 mVpp
        - 89.4
        - 6
        - build/work/clock/a1_hold_sshot_20
      * - tt, 800 mVpp
        - 91.1
        - 7
        - build/work/clock/a1_hold_tt_800
      * - ss_cold, 800 mVpp
        - 89.5
        - 7
        - build/work/clock/a1_hold_sscold_800
      * - ff_cold, 800 mVpp
        - 93.4
        - 7
        - build/work/clock/a1_hold_ffcold_800

Limit cycle of 13 codes at ss_hot, 20 mVpp
   The budget now takes the limit cycle from the transistor runs. In the hold run at ss_hot and
   20 mVpp the code ran from 9 codes above its start to 4 below it and back, 13 codes over about
   150 ns, against 7 or 8 codes over 74 to 91 ns in every other hold run, so the code
   left its locked mean by 7.06 codes inside the row's window (clean-clone CI run at 96d154a). At
   the largest step under mismatch that is 53.1 degrees, and the budget at ss_hot sums to 101.4
   against 90. The run counts no error, and hold_start and hold_errors are met. The cause is not
   yet found. The run shares the corner and amplitude of the latches' partly steered clocks
   (previous note). With the three-stage clock buffer the same run spans 6 codes over 69 ns and
   leaves its locked mean by 4.37 codes (build/work/clock/a1_hold_sshot_20), and in the clean-clone
   CI run at 0a09923 no acquisition or hold run at ss_hot leaves its mean by more. The limit cycle
   line at ss_hot is 33.1 degrees there. The budget at ss_hot is still overdrawn, by the duty-cycle
   lines (next note).

Duty-cycle lines after the clock buffer
   With the clock buffer of three stages in the detector, the interpolator's benches load it with
   that buffer, and interpolator_duty reads the duty cycle at its output. The gain stages' own
   offsets are then in the figure, and the added devices change the order of the mismatch draws,
   so every sample is a new draw. interpolator_duty rose to 17.7 degrees at ss_hot sample 1, 8.7
   at tt sample 1 and 10.0 at ss_cold sample 1 (clean-clone CI run at 0a09923). limiter_duty,
   which now takes the limited carrier as the latches take it, gives 3 sigma of 23.2 to 28.9
   degrees. The budget sums to 96.3 degrees at tt and 121.6 at ss_hot against 90, and both
   margins stand in signoff/pending with the two rows. The latches' and the clock buffers' input
   offsets are the next cause to remove, for example by pairs sized for matching or an offset
   trim, which would need its own loop.

Interpolator
------------

Drive moved with code
   With sine drive the INL was still 1.57 degrees because core pairs that are on and off load the
   buffer differently. The buffer loads 280 ohm at 400 uA a side, and the series pole is in front
   of the buffer.

Gate-to-drain coupling
   The core pairs' gate-to-drain capacitance delayed mid-quadrant codes. Four neutralisation
   devices connect each core gate to the opposite summing node.

Unit currents off at narrow widths
   The kit's current per width falls by up to 13% below W 5, so the end units were 5% strong. Tail
   widths are set at tt for equal current per weight, leaving up to 3% at the other corners.

Output swing at ss_hot
   The output stage reaches 248 mV of the 300 mV swing mid-quadrant at ss_hot. A wider gain stage
   and output pair raised it from 191 mV, at the cost of the ff_cold INL (2.9 to 3.3 degrees). It
   is left there, and the detector's clock buffers restore the level.

First-period phase error
   The phase taken in the first period was 1 degree off because the circuit had not settled from
   its operating point. With the larger core pairs the circuit had not settled by 1.35 ns at
   ss_hot, and a step of 8.1 degrees appeared where the measured crossing moved from the second
   period to the first. clock_180 and clock_270 start high, and the run was made 2.8 ns long with
   the crossing taken after 2.05 ns, which the next note shows was still too early.

Sweep taken before the cell had settled
   After the larger core pairs, the extracted cell's INL at ss_hot was 3.81 degrees against 1.1
   to 2.7 at the other corners, with a step of 7.4 degrees between codes 60 and 61. A copy of the
   model's drive deck run to 5.6 ns at ss_hot showed the output crossing taken after 2.05 ns still
   off its settled value by 0.8 to 4.3 degrees depending on the code (code 8 worst), 0.1 to 0.5 after
   2.76 ns and within 0.06 after 3.45 ns. The later a code's crossing falls in the window, the more
   settled it is, so the error grew along the codes and jumped where the crossing moved to the
   next period. The sweep then ran each code for 4.2 ns and took the crossing after 3.45 ns (it now
   steps the codes in one transient, see interpolator sweep in one transient): the extracted INL was
   0.95 to 1.13 degrees at the four corners and the largest step 6.16 (``signoff sim
   signoff/seizecarrier.toml interpolator_sweep --samples 0``, build/work/m_sweep2, before the
   commit that made the change). The sweep costs half as much again.

Offset of the summing node walked with code
   The demod bench counted 79 errors in ss_hot mismatch sample 1 because the offset of the
   summing node, made by the per-unit core pairs, walked with code and the gain and output
   stages lost the data clock's high phase. The kit's threshold mismatch for nfet_01v8 is
   3.36 mV um over sqrt(WL) times three factors that grow at short and narrow gates (1.4, 1.5
   and 1.9 for W 0.44 and L 0.15). For core pairs of 0.55 um per unit weight at L 0.15 this
   gives about 14 mV (one sigma) at the summing node's input, against a drive of 64 mV at ss_hot. The
   interpolator_sweep bench shows the fault on its own through the worst duty-cycle error of the
   detector clock buffer that it drives. At ss_hot with mismatch this was 113, 108 and 68 degrees
   in samples 1, 3 and 4, and in sample 2 the interpolator output stopped at codes 14 to 18.

   The core pairs are now L 0.5 and 1.44 um per unit weight (gm/ID 9 at tt), with 8.7 times the
   gate area and about a seventh of the offset. The kit's models put the other offsets at a
   similar size, so they were reduced as well. The contact head of res_high_po mismatches by 6.3% over sqrt(w) of a head of
   about 346/w ohm, so the summing load is W 4 (0.4% a resistor), the buffer loads W 6 and the
   gain and output loads W 2. The buffer input pair (W 22), the gain pair (W 31) and the output
   pair (W 20) are L 0.25 at their former gm/ID. The MIM pole capacitors were reduced for the
   added gate capacitance: the input pole from 3 x 3 to 2 x 2 um, the output pole from 8.2 to
   7.5 um square, and the summing node's own MIM was removed.

   With four mismatch samples at each corner the worst duty-cycle error is 24.5 degrees (ss_hot
   sample 4) against 39 allowed, and the demod bench counts no error in either mismatch sample
   at any of the four corners. The nominal INL at ff_cold fell from 3.30 to 1.84 degrees.

   =======  ========  ========  ========  ========
   corner   sample 1  sample 2  sample 3  sample 4
   =======  ========  ========  ========  ========
   tt       6.5       12.9      11.1      14.4
   ss_hot   9.8       20.3      18.3      24.5
   ss_cold  10.2      15.6      13.8      17.1
   ff_cold  4.6       8.5       7.1       9.1
   =======  ========  ========  ========  ========

   Mismatch still moves the phase of each code. Over the same samples the INL reaches 10.8
   degrees and the steps 1.30 to 10.41 degrees (ss_hot sample 3), against 6, 1.5 and 10 without
   mismatch. The rows are judged without mismatch, and the sampling-phase budget gives unit
   mismatch 5 degrees.

   Attempt 1 coupled the gain stage to the summing node through 234 fF with its gates biased
   from the summing node's common mode through 9 kohm (2.1 ns). The data clock's duty cycle
   stayed within 0.38 to 0.46, and the failing sample and ss_hot sample 2 counted no error (137
   and 134 bits). ff_cold sample 1 then counted 14 errors in 176 bits during acquisition, so the
   change was not taken into the design. These runs used ideal R and C so that the sample's
   mismatch draws stayed the same. A second coupling at the output stage cost 23% of the
   mid-quadrant swing.

   Attempt 2 took the new device sizes without changing the MIM capacitors. The ff_cold sweep met
   every row (INL 1.51 degrees, third harmonic 2.79%), but in ss_hot sample 1 the drive was
   53 mV and the mid-quadrant summing swing 39 mV (64 and 56 mV before), and the duty-cycle
   error was still 39 degrees. The MIM capacitors were then reduced as above.

Offsets under mismatch on the drawn cell
   With two mismatch samples at every corner the drawn cell ran backwards over some codes: at
   ss_hot sample 1 the INL was 13.7 degrees, the steps -4.3 to 15.5 degrees and the duty-cycle
   error 63.8 degrees (clean-clone CI run at bf1f6db), against 0.99, 5.38 to 6.07 and 0.95
   without mismatch. The groups were told apart on copies of that run's deck in which every
   device outside one group carries ``mult=1e12``. The kit scales only its mismatch term by
   ``mult``, so each group keeps the draw of the CI sample and the others lose theirs.

   ========================================  ======  ========  ========  ===========
   devices that keep their mismatch           INL     smallest  largest   duty error
                                              (deg)   step      step      (deg)
   ========================================  ======  ========  ========  ===========
   all (CI sample 1)                          13.67   -4.26     15.53     63.8
   none                                       0.99    5.38      6.07      0.95
   unit core pairs and neutralisation         11.45   -3.03     14.26     20.0
   unit tails, switches and select inverters  1.34    5.21      6.01      0.96
   buffers                                    1.29    5.38      6.12      13.2
   summing loads                              0.84    5.44      5.93      7.8
   gain stage                                 1.65    5.22      6.35      20.7
   output stage                               0.89    5.40      5.98      3.9
   detector clock buffer (the load)           0.99    5.38      6.06      5.3
   swing_bias                                 0.99    5.38      6.07      0.95
   ========================================  ======  ========  ========  ===========

   The core pairs make the INL and the backward steps. Each unit moves its current from its I
   pair to its Q pair, and the two pairs' offsets differ by about 13 mV (one sigma for W 1.1
   and L 0.5), so the summing node's dc level steps by about 2 mV at each code against a swing
   of 30 to 40 mV. The duty-cycle error comes from every group up to the gain stage, each dc
   level on a small swing. Copies run by ``ngspice -b`` with signoff's start-up folder,
   build/work/split.

Output stage coupled to the gain stage
   Every group that moves the crossing sits before the output stage, so the gain stage is now
   coupled to the output pair's gates through 0.29 pF, and the gates are returned through 3 kohm
   to a replica of the 300 mV CML level. A unit's dc step leaves through the return resistor and
   the gain load in series, about 1.7 ns at ss_hot. The gain stage runs at 300 uA a side, half
   again its former current, to make up the swing that the coupling and the return resistors
   take. The attempts below were each run on the extracted cell at ss_hot with CI's two samples
   of the time, and the sweep's hold is given with each.

   Attempt 1 returned the gates through 10 kohm (3.3 ns, reckoned without the gain load). Held
   for eight carrier periods a code, the sweep gave an INL of 3.8 and 4.8 degrees and a duty-cycle
   error of 7.8 and 11.8 degrees, but steps of -0.3 to 10.8 degrees: with the gate and gain load
   in the reckoning the time constant was about 4 ns, and each unit's dc step was still there
   when the code was read. Attempt 2 returned them through 6 kohm and met the rows with the same
   hold (steps 2.2 to 8.7, INL 1.8 and 2.5, duty-cycle error 4.9 and 11.5 degrees).

   Attempt 3 aimed at a four-period hold, which would halve the sweep's cost. With the deselected
   pairs parked (next note) and 3 kohm the steps were 0.80 to 10.3 degrees, because the gain
   stage's dc gain, about 1.8 times its gain at the carrier, made each unit's dc step large against
   the clock at the coupling. An 830 ohm gain load brought the dc gain down to the gain at the
   carrier and met every row at every corner in the four-period sweep, but it took a third of the
   output swing, and in the whole demodulator at ss_hot the detector's clocks swung only 86 to 91
   mV differential, the latches stopped and the late stream stayed high while the code walked 38
   codes (acquisition runs). A 0.1 pF coupling with 6 kohm, which keeps the swing, settled no
   faster, because the output gates' own capacitance then sets the time constant: its four-period
   and six-period sweeps still differed from a settled sweep by up to 0.6 degree a code. Each
   code step also gives the summing node a dc bump of about 1.5 mV for two carrier periods
   without any mismatch, while the newly selected pair's common source falls from its parked
   level, and the coupling passes it on. The design keeps the 1.5 kohm gain load at 300 uA a side
   and the hold of one controller period, at which the coupling is judged at the loop's own rate.
   The mid-quadrant swing at ss_hot on the schematic is 421 mV peak to peak differential at the
   output stage and 478 mV at the detector clock buffer, against 474 and 514 mV without the
   coupling (build/work/trial, swing runs).

   The design notes' earlier attempt, a 2.1 ns coupling at the gain stage's gates, was run again
   on the schematic at ff_cold with ideal parts (the demod bench, no mismatch and both samples).
   The code climbed from reset to 18 before it turned, 14 codes past the uncoupled lock, and was
   still near 10 when the 180 ns run ended. The 230 ns run of that attempt took the first turn of
   the code as lock, as the demod measurement does, and counted the bits of that walk.
   The same walk from the reset code to a lock 10 to 14 codes away happens without any coupling
   at ss_hot (the cell of bf1f6db gives 0 to 3 to 52 to 60 codes over 180 ns), so the errors were
   the lock measure's, not the coupling's.

Deselected pairs' common sources floated
   Stepping the code inside one transient (interpolator sweep, below) moved the INL at ss_hot from
   0.99 to 1.49 degrees and gave up to 2.3 degrees of error a code with a four-period hold and 1.7
   with a sixteen-period hold. A unit's deselected pair had no current and its common source
   floated, recharging only through the pair's subthreshold current. After a code step it sat at
   0.90 to 1.02 V against 1.28 to 1.30 V when settled, so each code's phase depended on the codes
   before it. The per-code sweep started every code from its own operating point and never saw
   this, and the loop, which moves the code every controller cycle, sees it. Each unit now parks
   the deselected pair's common source at vdd through a small pfet, which holds the pair off.
   With parking, holds of four, eight and sixteen periods give the same INL within 0.06 degree on
   the schematic at ss_hot.

Interpolator layout
-------------------

Buffers spread over the cell height
   The first extracted sweep gave 28 degrees of INL at ss_hot. The buffers' internal nets ran
   through every row on closely spaced parallel wires, which added 20 to 30 fF to each, and the
   buffer outputs lost about 40% of their swing. The buffers were moved into consecutive rows of
   their own, and later over the two ends of the unit array.

Buffer loads too short for Magic
   At l 0.49 um Magic reported the high-resistance poly narrower than 0.35 um (P+ poly.1a),
   because it takes the resistor body as its marker less 0.08 um at each end. Every
   res_high_po needs l of at least 0.51 um. The resized buffer loads (w 6, l 3.89) pass.

Summing-net wiring
   With the core pairs at L 0.5 the extracted INL was 8.2 degrees at ss_hot with a 15 degree
   duty-cycle error of the load, because each summing net carried about 100 fF of tracks across
   a 152 um array that every unit's local wires crossed. The I and Q core rows now face one
   summing channel, with the clock and summing pairs crossed over at the centre line at a 6 um
   unit pitch. The summing nets carry 60 fF, and the extracted INL at ss_hot is 3.8 degrees
   (signoff run of signoff/interpolator.toml), against 1.1 degrees on the schematic.

Duty-cycle row missed on the drawn cell
   interpolator_duty, met on the resized schematic (worst 24.5 degrees over four samples a corner),
   was missed with the extracted cell: 69.9 degrees at ss_hot sample 1, 45.9 in sample 2 and 47.7 at
   ss_cold sample 1 (clean-clone CI run at 41fdf39). Without mismatch the extracted cell gives
   6.4 degrees at ss_hot, where the schematic gave under 0.1 at every crossed corner. The wiring,
   60 fF on each summing net and 70 fF on each core gate net, lowers the drive and the summing
   swing, so the same offset moves the crossing further.

   Where the offset arises, ss_hot sample 1 of the extracted cell, mean and peak-to-peak of each
   differential node over the last carrier period of a code (a copy of the sweep deck, every fourth
   code): the summing node carries -0.1 to -6.3 mV of mean against 60 to 82 mV peak to peak, the
   gain stage -12 to -35 mV against 149 to 200 mV, the output stage -21 to -56 mV against 210 to
   287 mV and the load -29 to -73 mV against 260 to 350 mV. At code 32, where the summing node's
   mean is 0.1 mV, the gain stage's output still carries -12 mV, about 5 mV at its input. The walking
   offset of the core pairs and the gain stage's own offset are of one size, and the DC-coupled
   gain, output and load stages add theirs, against a summing swing that the node's capacitance
   sets: at 1.4 GHz its 200 fF or so (60 fF of wiring, about 30 fF of junction that the extraction
   counts twice, the gain pair's gates and the core drains) has about 570 ohm of reactance against
   the 1 kohm load.

   The row's second attempt, after the resized core pairs, halved the summing load (l 5.55 um in a
   copy of the extracted netlist), so that the DC offset falls by half while the swing at 1.4 GHz
   falls by about a quarter: 58.5 and 24.9 degrees in samples 1 and 2 at ss_hot, still missed. With
   the junction that the extraction counts twice removed from the same netlist (and the load as
   drawn) the figures are 59.5 and 39.0 degrees, so the double count is not the cause of the miss.
   The third attempt coupled the gain stage to the summing node through 0.5 pF with its gates
   biased from the summing node's common mode through 40 kohm (20 ns), in the extracted netlist of
   a trial layout. The sweep's operating point, taken with one clock of each pair high, stores 220
   mV across the coupling, which leaves with the 20 ns time constant, so no output crossing came
   within a code's 2.8 ns. A coupling would need its capacitors charged at an operating point with
   the clocks balanced, in the sweep and in the whole-circuit decks, and the ff_cold acquisition
   that the 2.1 ns coupling of the schematic's attempt 1 upset to be run again. Neither was done;
   the row stands pending with its three attempts. These runs are copies of the ss_hot decks of
   ``signoff sim signoff/seizecarrier.toml interpolator_sweep --corner ss_hot --samples 2`` at commit
   b2545fc, run with its start-up file; that run gave 69.9 and 45.9 degrees.

Wider fingers tried and dropped
   Each finger is a device in the extracted netlist, so a trial layout drew the buffers' pairs,
   tails and crossbar, and the gain and output pairs and tails, with fingers of up to 11 um: 234
   fingers in place of 288, 11% less CPU time for the demod run at tt, DRC, LVS and extraction
   clean, and the same wiring on the summing and core gate nets within 1 fF. The extracted
   netlist's mismatch draws follow its device list, so every sample became a new draw, and the
   whole demodulator then counted 40 errors in ss_hot mismatch sample 1, with the data clock's
   sampling phase down to 36.8 degrees at the 10th percentile of the limit cycle (90 is the
   carrier's peak) and 20 to 23 ps of clock skew (``signoff sim signoff/seizecarrier.toml demod
   acquire hold`` with the trial layout, build/work/recal). The layout was not taken. The drawn
   cell's two samples pass; that a third draw of the same statistics fails shows how little margin
   the sampling phase keeps at ss_hot, where the nominal run samples 15 degrees before the peak
   (median 75.5 degrees, ``signoff sim signoff/seizecarrier.toml demod --corner ss_hot`` at
   b2545fc), and belongs with interpolator_duty and the sampling-phase budget.

Coupling and parking drawn
   The two MIM couplings sit beside the gain and output pairs in the stage row, mirrored about
   the centre line, with their met3 bottom plates on the gain nodes, so the plate's 2 fF more to
   substrate is on the low-impedance side (the schematic lists the coupled node first for that
   reason, because Netgen keeps the MIM's pins in order). The coupled, gain and output pairs each
   share one lane above the stage row, and each coupled net carries about 20 fF of wiring. The
   park pfets stand beside each unit's inverter pfet in its n-well, and add about 5 fF to each
   common-source net. The cell grew from 16,077 to 17,054 um2.

Implant spacing and dummy ties
   Neighbouring core devices left nsdm gaps of 0.37 um, which the implant rules refuse, so the
   implant is filled along each row. The dummies of the row drawn upside down lost their source
   tie to the tap strip and are tied on their gate side.

Junctions of the summing nodes counted twice
   Magic gives the whole diffusion area of each summing net to one finger of a neutralisation
   device (as 23.55 um2, ps 176 um), on top of each core device's own drain area, because those
   devices have source and drain on one net. The extracted summing nodes therefore carry their
   junction capacitance about twice, and the extracted figures err on the slow side.

CML-to-CMOS converter
---------------------

Pulses distorted at tt
   With 200 uA tails and regular-threshold inverters the 714 ps pulses came out 529 and 898 ps,
   because the amplifier swung only 0.15 V about the inverter's threshold. The tails carry 400 uA.

No pulses at ss_cold and ff_cold
   The PMOS tail, with 0.35 to 0.45 V across it against 1.3 V on its reference, gave 15 to 20%
   less current than the NMOS tail, and the difference pulled the idle output 0.25 V off the
   threshold. The PMOS tail is W 92 and the threshold replica four times the first inverter.

Slow falling edge at ss_cold
   A regular-threshold first inverter at 1.71 V and -40 C sits near weak inversion, so its falling
   edge took 500 ps. The first inverter and its replica are lvt.

Pulse widths at ss_hot
   100 uA followers slewed the lvt PMOS gates for about 300 ps. The followers carry 200 uA.

Swing bias
----------

Servo amplifier in triode
   The first servo had an NMOS pair at the 1.5 V swing reference driving tail_bias (0.8 V)
   directly, so its output device had 0.1 V across it and the loop gain was 4.6 dB (bias_loop,
   tt, replica swing 142 mV). The amplifier now drives a PMOS source that feeds a diode at the tail
   density, whose gate is tail_bias.

pfet_01v8 too weak
   pfet_01v8 carries 1.2 uA/um at 1.08 V of gate drive at L 0.5 (threshold near 1 V), so the
   first PMOS source gave 21 uA. The bias PMOS devices are pfet_01v8_lvt.

Model
-----

Gate drive alone missed the extracted INL
   The model first summed the I and Q gate drives' fundamental and third harmonic, weighted by the
   unit currents of the operating points. It gave an INL of 2.6 to 3.0 degrees against the
   extracted sweep's 0.95 to 1.13, and agreed within 2.7 to 2.8 degrees (model_inl_agreement allows
   1.5). The short transients showed why: the third harmonic is 4.4% at the core gates but 2.1% at
   the summing node, because the core pairs' compression and the node's pole take part of it, and
   the gain and output stages cross later on the slower mid-quadrant waveform (65.4 degrees after
   the summing node at code 0, 67.9 at code 11, tt). The second attempt took each side's harmonics
   at the summing node from the drive runs where that side carries every unit, scaled by its share
   of current and turned by the drift of its gate drive with the gates' load: 1.48, 1.51, 1.80
   and 1.31 degrees at tt, ss_hot, ss_cold and ff_cold. The third adds the delay of the gain and
   output stages against the slope of the summing node's crossing, fitted over the eight drive
   runs: 0.86, 0.79, 0.64 and 1.07 degrees, which the model keeps (``signoff sim
   signoff/seizecarrier.toml model``, build/work/model/all3). Against the unsettled sweep
   (previous note) the same model agreed within 4.1 degrees at ss_hot.

   Tried and dropped: a leakage of each drive into the summing node that does not scale with the
   code (fitted at 3% of a side's response) agreed within 2.0 to 3.3 degrees, and a gain-stage
   offset with a clock feedthrough after the summing node, fitted to the eight drive runs, held
   those codes within 0.4 degrees but not the codes between them.

Noise referred to the sources
   benches/model_noise.sp drove 1 V across the two 50 ohm sources and took its gain from them,
   but the pins see half of it, so the gain was half the pin gain (22.4 against limiter_gain's
   33.15 dB, that is 45.5, at tt) and the input noise and the model's jitter were twice too large.
   The gain is now taken from the pins. The model bench runs the limiter_gain deck as well and
   prints the difference of the two gains, which the project's row model_noise_gain holds within
   0.5 dB, so the factor of 2 (6 dB) cannot come back unseen.

Limit cycle read through the overshoot
   The demod run's limit cycle at tt, read between the first and last reversal after lock, came
   out at 10 codes and 97 ns against the model's 7 codes and 80 ns, because the half cycle after the
   first reversal still carries the acquisition's overshoot (5 codes up, then 5 down). It is read
   from the second reversal on: 7 codes and 80 ns (the demod run of build/work/recal_old at tt).
   No row judges it, so a run too short for two reversals after the overshoot prints no figure and
   says why.

Controller and benches
----------------------

Interpolator sweep in one transient
   The sweep ran each of the 64 codes as its own transient from its own operating point, which
   hid two faults of the cell (deselected pairs floating, and with a coupling any charge that the
   operating point leaves on it), and cost about 230 CPU s a run. It now steps the codes inside
   one transient, each held for one controller period (eight carrier periods) and read in its
   last period. The clocks are held at their common mode until the middle of their first high
   phase, so that the coupling starts empty and the first cycles put no charge on it. The
   operating point is taken at code 16, where every unit is on the other side, and code 0 is set
   before the clocks start: a start at code 32 with the jump to code 0 made while the clocks ran
   left code 0 2.5 to 3.6 degrees off at ss_hot, with no error fading as the preamble grew from 8
   to 24 periods, because a half-cycle jump of the side that carries the current kicks the
   coupling far harder than any step of the loop. A 20 ps TMAX in place of 10 ps moved the
   smallest step by 0.1 degree, and was not taken.

Comparisons read as redirects
   ``<`` and ``>`` in ngspice ``let`` and ``if`` lines were taken as file redirects. The benches
   use ``lt`` and ``gt``.

Measure lines read as figures
   Every ``name = value`` line of a run is read as a figure, so the ``meas`` and ``fourier``
   output of interpolator_sweep is sent to measures.log and only the figures are echoed.

Phase taken against the wrong clock edge
   A phase near 0 or 360 degrees was measured against the wrong clock crossing, because the
   first point after the search start was already past zero. The search starts 20 ps earlier and
   the phase wraps modulo 360.

d_cosim hung
   A d_cosim output vector wider than 32 bits hung ngspice at the first change of the outputs.
   The wrapper has three output vectors of 6, 18 and 18 bits.

Second Icarus instance refused
   libvvp runs one simulation in a process, so a second d_cosim instance for the bench's PRBS
   source failed with "This VVP simulation has already run". The controller and the PRBS source
   share one bench-level top.

Analysis run twice
   In batch mode a ``.tran`` line runs before the ``.control`` section, so the co-simulation ran
   once before its model was compiled and could not run again. The transient is started from the
   ``.control`` section, with its stop time passed by ``.csparam``.

Limit cycle of 12 codes
   The first whole-circuit run at tt locked and received 173 bits without error, but its limit
   cycle spanned 12 codes (57 to 4) over 24 controller cycles. The majority was taken over three
   samples behind the synchroniser, which added a cycle of delay to the two synchronising flops.
   The majority now takes the synchroniser's output and the two samples before it, and the limit
   cycle at tt spans 8 codes (9 to 17) over 15 controller cycles.

Lock moved with amplitude
   At tt the first circuit locked near code 16 at 20 mVpp, 12.5 at 50 mVpp and 8 at 800 mVpp
   (hold and demod runs), because the limiter's delay falls as its input grows. A hold run that
   started from the 50 mVpp lock began 3.5 to 4.5 codes off, outside the two codes of its row.
   The acquisition and hold runs now start from a lock predicted for each corner and amplitude.

Start between two locks
   The half-rate detector locks to either crossing, so codes 32 apart are both locks. After reset
   the controller steps up for about three cycles before its first late sample arrives, so a run
   started 14.5 codes above the tt lock passed 16 codes and settled at the other lock (46.1
   against 14.1). The rows take the distance from the start to the lock that the run reaches.

Lock read over one window
   The mean code over the 85 ns window that acquire_excursion judges differed from the
   whole-cycle mean by up to 1.6 codes (13.0 to 14.1 against 12.5 at tt), enough to push a start
   under 14 codes. The lock of an acquisition or hold run is the whole-cycle mean after pull-in.
   Even so, two runs at ss_hot found locks 1.3 codes apart, and a restart placed 14.25 codes from
   the first run's lock started 13.74 codes from its own (clean-clone CI run at a1d6be1). A
   restart is placed 15.75 codes from the first run's lock.

Setup missed at the slow corner
   The first routed controllers missed setup at the slow corner (ss, 1.60 V, -40 C) by 1.96, then
   0.46, 0.30 and 0.22 ns, on the code's step of one modulo 64. The stock flow maps the adder to the
   kit's full adders (0.85 ns on that path), maps with the typical Liberty file, and reads the SDC's
   period in nanoseconds as picoseconds for ABC. The flow now maps with the slow file and no adder
   mapping, gives ABC the period in picoseconds, and uses ABC's area script, which left about 0.4 ns
   more slack at the slow corner than its speed script: 0.200 ns of setup slack at slow, with the
   clock, the derate and the port budgets as they were. At 1.60 V the -40 C file is slower than the
   100 C one (setup slack -1.96 against -0.52 ns on one routed layout), so the slow corner is cold.

Copied decks ran with other figures
   A run folder's deck, run again by hand for the speed trials, gave other figures and times than
   the same deck under signoff (limiter delay 206.0 against 210.3 ps in detector_sign at tt sample
   1, and about a third faster analysis in the demod run), because signoff's start-up file sets
   ngbehavior=hsa and other options. Every figure kept from a copied deck was taken with
   SPICE_USERINIT_DIR pointing at that run's start-up folder.

Clock phase lost in a behavioural source
   The trial breakpoint-free clocks put the shift of each trapezoid in braces inside the B-source
   expression, as in {ramp / 2 + period / 4}; ngspice evaluated that shift to a different value,
   the clocks came half a period late, and the lock moved by about 7 codes. The shift as a .param,
   named in the expression, gives the pulse source's waveform within 13 mV at the rounded corners.
   The trial was not taken (CI time).

Lock taken at the code's first turn
   After reset the controller's history holds zeros, so the code steps up for three cycles
   whatever the carrier phase, and the demod measurement took that first turn as lock. In the
   merged-finger draw of ss_hot sample 1 the code then walked 17 codes down to a second turn at
   138 ns, five of the first eleven bits were read wrong on the way, and the PRBS checker, which
   seeds itself from the first seven bits, counted 40 errors (clean-clone CI run at dd138a3). Lock
   is now the first turn after which the code keeps within six codes of its mean for a whole limit
   cycle (80 ns), the acquisition row's own test, and a later excursion beyond six codes fails the
   run's lock_excursion_codes rather than moving the lock. The demod bench became a command bench
   (seizecarrier.lockrun demod) that runs ngspice in pipe mode: the transient halts at 130 ns and
   every 10 ns after, until 48 bits follow the lock, and at the latest at 255 ns, a lock 150 ns
   after reset (the project's lock-time rows) and a whole limit cycle.

Dither near the unstable point taken as lock
   At tt mismatch sample 2, carrier phase 157.5 degrees, the reset code lies 12 codes from the
   lock, near the detector's unstable point. After the three steps up the code dithered between
   codes 1 and 3 until 58 ns and then walked down, and the slow walk stayed within six codes of
   its mean for the 80 ns after the first turn, so the band test took that turn as lock. The code
   then left it by 8.5 codes at 127 ns, and 28 of 58 bits after it were wrong (build/work/lock/phases_tt2). The run fails demod_lock_excursion and demod_corners_errors, and both stand
   in signoff/pending.

Acquisition from the wrong side
   At ss_hot mismatch sample 1, carrier phase 315 degrees (outside CI), the code went up to code 7
   after reset, away from its lock, and then walked 25 codes down at one code a controller period
   to its first lasting turn 181 ns after reset, past the 150 ns of the lock-time rows. A start on
   the wrong side of the unstable point costs up to about 180 ns at that rate.

Last bit read past the record
   A bit was counted whenever its read time fell inside the record, but the data clock's sample
   nearest its centre could lie past the end, and the sample before it was read. A synthetic
   record cut every 100 ps after each data edge counted one error in some cuts. A bit now counts
   only when the record holds that sample and the decision after it.

CI time
   The clean-clone CI run of the first circuit took 47 times the CPU time of one demod run. KLU
   gave the demod run the same figures in 74% of the time on this host (not the 40% measured on
   another), and the standard trtol (option xtrtol=7) 3% more. detector_sign stepped at 1 ps
   because its tran had no TMAX; a TMAX of 20 ps with KLU took a fifth of the time and moved no
   late_full level by more than 2 mV. The demod runs stopped at 230 ns and the hold runs 145 ns
   after release. Drawing the interpolator undid much of this, because the extracted cell holds 288
   transistor fingers against 174 devices in the schematic, and 1027 wiring capacitors, so every
   whole-circuit run takes about twice as long with the extracted interpolators (README).

   Where the time goes, one demod run at tt with the extracted interpolators and signoff's start-up
   file: 73% of the analysis is device evaluation at about 3.2 Newton iterations a step, and the
   steps are set by the breakpoints of the four clock pulses, 16 a carrier period, with a TMAX of
   20 ps adding two fifths more. A TMAX of 100 ps cut the iterations over the first 60 ns from
   18,323 to 13,560 (97 to 74 CPU s), and a run to 180 ns gave the lock time, lock code and errors
   of the 20 ps run to 230 ns (46.9 ns, 63.36, none) and 42.456 against 42.477 mW. The demod run
   stops at 180 ns: the latest lock at any corner and sample comes 58.3 ns into the run, which
   leaves 75 bits. detector_sign moved its clocks by alterparam and reset, whose parse took 1.2 s a
   point and dropped the KLU and xtrtol options, so the ten points ran on the default solver; the
   clocks now move by alter, with a TMAX of 100 ps: 28.9 against 19.1 CPU s a sample at tt, every
   late_full level within 0.4 mV but the 75 degree point's (190.4 against 207.3 mV, the same sign).
   A demod run at tt now takes 209 CPU s alone against 272 before, and the first circuit's deck 276
   (README).

   Tried and not taken: ngspice's device bypass gave the same figures at tt in two thirds of the
   time, but at ff_cold it read 92.6 mW against 52.6 and counted 37 errors. Clocks written as
   behavioural sources, the same trapezoids with corners rounded over about 8 ps and no
   breakpoints, took a third fewer iterations at tt and none fewer at ff_cold, and moved the
   limiter delay by 4 ps; the architecture names trapezoids, and the gain did not reach ff_cold.
   Wider fingers in the interpolator's layout saved 11% at tt but gave new mismatch draws, one of
   which failed (interpolator layout, above).

   The whole-circuit benches (demod, acquire and hold, 25 runs and one restart) took 6,034 CPU s in
   one ``signoff sim`` at b2545fc on 8 cores, 22 times the first circuit's demod run, before
   detector_sign (80 samples), the 16 interpolator sweeps and the rest. The aim of 18 times is out
   of reach without fewer device evaluations in each whole-circuit run, and stands in
   signoff/pending: the clean-clone CI run at 5393c26 took 7,594 CPU s and 18 minutes on 8 cores,
   27.5 times the reference run. With the model bench and the longer interpolator sweeps, the
   clean-clone run at 60921a2 took 8,327 CPU s and 19.9 minutes, 30.2 times, and three later ones
   with the same simulations 8,446 to 10,776 CPU s (30.6 to 39.0 times, up to 180 CPU minutes), with
   nothing else running on the host.

   The coupled and parked interpolator made CI dearer. Its extracted netlist holds 369 fingers
   against 288, and each whole-circuit run evaluates two of them. The sweep holds every code for a
   controller period, because the coupling keeps about 3% of each code step's kick after that time
   and a four-period hold read up to 1 degree off a settled sweep. The clean-clone run at 58be161
   took 18,203 CPU s and 44.5 minutes on 8 cores (README, CI time), past the project's 200 CPU
   minutes.

   The demodulator's configuration now simulates Magic's extraction with the parallel fingers of
   each transistor merged into one device of m fingers (seizecarrier.fingers, run by ``make
   layout``). The 318 transistor fingers become 207 devices, one for each transistor of the
   schematic, 24 shorted dummies are dropped, and every wiring capacitor is kept. signoff matches
   this netlist against the schematic and against the capacitance of its own extraction. The kit
   divides a transistor's mismatch by sqrt(mult), so mult carries the finger count and each merged
   device keeps the mismatch of its fingers taken together. The draws are therefore new, with the
   same statistics. Run side by side on one host (build/work/merge), the demod run at tt gave the
   same figures (one sampling-phase percentile 68.2 against 68.1 degrees) in 272 CPU s against 364,
   and the nominal sweep at ss_cold moved its steps, INL and duty-cycle error by at most 0.05
   degree and took 252 CPU s against 400. The interpolator's own configuration still simulates Magic's netlist finger by
   finger, so extracted_inl stays on signoff's extraction. The clean-clone CI run at dd138a3 took
   13,792 CPU s, and bf1f6db's right after it 16,353, so 84.3% (README, CI time).

   The model bench repeated the nominal sweep that interpolator_sweep makes at each corner, and
   its ten limiter draws are limiter_duty's own seeds. Runs are now shared inside one sign-off run
   (seizecarrier.shared): a run is keyed by the text that ngspice reads, with the header and the
   cells written out, and the first bench to take a key's lock simulates while the other copies
   its folder. interpolator_sweep and limiter_duty became command benches with the model's cells,
   so the keys agree. At tt the two benches took 446 CPU s together, where the sweep alone had
   taken about 264 s and the model about 460 (build/work/speed/shared_tt, clean-clone CI run at
   c216a8a), and every figure was the same.

   Tried and not taken: a TMAX of 20 ps in the sweep took two thirds of the time at ss_cold but
   moved the nominal duty-cycle error from 0.48 to 0.73 degree, and 30 ps moved the smallest step
   from 5.14 to 4.69 (build/work/speed/ss_cold). A bit clock written as a sine, which sets no
   breakpoints, took 12% less time in the hold run at tt, but the adc bridge then sees its
   threshold only at the next time point, up to 100 ps late, so the data stream moved and the run
   counted an error that the pulse does not (258 against 295 CPU s, beside
   build/work/speed/hold_base; the trial's own folder was not kept).
