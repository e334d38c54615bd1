# seizecarrier

seizecarrier is a hard-decision BPSK demodulator for a SKY130 home-network modem. It locks to a
1.4 GHz carrier on in-home coax and returns 622 Mb/s data from 20 to 800 mVpp differential. A
half-rate bang-bang phase detector of the kind used in clock and data recovery takes the place of
a Costas loop's mixers and filters: it samples the limited carrier at its zero crossings and at
its peaks, where the sign of the sample is the data. Two phase interpolators, whose 16 units per
quadrant are weighted to the arctangent law and driven by slow, low-swing clocks, place the
sampling clocks in 64 steps of 5.625 degrees. Each interpolator's gain stage is AC-coupled to its
output stage, so that the offsets of its units, buffers and gain stage, which move with the code,
never reach the clock, and each clock reaches the detector's latches through a three-stage clock
buffer that swings them fully at every corner. A small SystemVerilog controller steps the code by
one on the majority of its last three early/late samples.

```
 rf_p/n --[limiter: 3 AC-coupled CML stages]--limited--+--> DETFF1 (edge clock) --SI---+
                                                       +--> DETFF2 (data clock) --SQ---+
                     SQ shifted clocks DETFF3, which samples SI --> late_full, rise_late
                     DETFF2's rising latch, retimed by a slave latch --> rise_data, demod
 clock_0/90/180/270 --[interpolator, edge]--> edge clock      (code - 16, one quadrant ahead)
                    --[interpolator, data]--> data clock      (code)
 rise_data --[cml_to_cmos]--> data            rise_late --[cml_to_cmos]--> late --> controller
 bias_current, swing_reference --[swing_bias: replica and servo]--> tail_bias, bias_n, bias_p
```

| block | file | function |
|---|---|---|
| limiter | circuits/limiter.sp | 100 ohm termination, three resistively loaded CML stages (800, 800 and 300 mV) with boost pairs, MIM coupling between stages |
| phase_detector | circuits/phase_detector.sp | DETFF1 to DETFF3 of cml_latch and cml_mux, slave-latch taps, demodulating and dummy muxes, level-shifting cml_buffer clocks for DETFF3 |
| clock_buffer | circuits/clock_buffer.sp | the detector's edge and data clock buffers: two gain stages and a level-shifting driver, so that the latches' clocks swing about 300 mV at every corner; dummy latches equal the two clocks' loads |
| interpolator | circuits/interpolator.sp, layout/interpolator.py | degenerated buffers with sign crossbars, 16 arctangent-weighted units with their own pairs sized for matching and the deselected pair parked at vdd, a gain stage coupled to the output stage (1.7 ns at ss_hot); drawn and extracted |
| cml_to_cmos | circuits/cml_to_cmos.sp | complementary amplifier (NMOS pair on the tap, lvt PMOS pair behind source followers), threshold replica, two inverters |
| swing_bias | circuits/swing_bias.sp | reference diode, replica half circuit, servo amplifier driving the tail diode, start-up |
| demodulator | circuits/demodulator.sp | the top level, with estimated wire loads between blocks |
| controller | rtl/controller.sv | two synchronising flops, majority of three, step of one modulo 64, registered decode for both interpolators |

## Results

Figures are the worst over the corners and samples that each row runs, from the whole `signoff run` of
the clean-clone `.ci/run` at commit 0a09923 on this host (8 cores). In every row the interpolator is its
extracted layout (capacitance only, with parallel fingers merged in the demodulator's configuration); the other blocks are schematic, with estimated wire loads between
blocks, which is why the sign-off prints "on the schematic" beside each analog row. Corners are tt
(1.80 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C). The
datasheet (doc/datasheet.md) is generated from the clean-clone `.ci/run` at f9e0180, which has the
circuits and benches of 0a09923 and whose runs gave the same figures, and lists every row with the
source of its figure.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| demod_typ_errors, demod_typ_bits | 0 errors in at least 48 bits | 0 in 50 | tt, carrier phase 90 | met |
| power | at most 60 mW | 49.0 mW | tt | met |
| demod_corners_errors, demod_corners_bits | 0 errors in at least 48 bits | 0 in 49 | all 8 runs, tt sample 1 | met |
| acquire_excursion | at most 6 codes | 5.13 | tt, start above | met |
| acquire_errors, acquire_bits | 0 errors in at least 48 bits | 0 in 53 | all 8 runs | met |
| acquire_start | at least 14 codes | 14.29 | ss_hot, start below | met |
| hold_errors, hold_bits | 0 errors in at least 48 bits | 0 in 52 | all 8 runs, 20 and 800 mVpp | met |
| hold_start | at most 2 codes | 1.0 | ff_cold, 800 mVpp | met |
| interpolator_min_step | at least 1.5 deg | 5.14 | ss_cold | met, extracted |
| interpolator_max_step | at most 10 deg | 6.26 | ss_hot | met, extracted |
| interpolator_inl | at most 6 deg (stretch 3) | 1.18 | ff_cold | met, extracted, stretch met |
| interpolator_min_step_mismatch | at least 1.5 deg, 2 samples at every corner | 3.51 (4.74 at tt) | ss_hot sample 2 (tt sample 2) | met, extracted |
| interpolator_max_step_mismatch | at most 10 deg, 2 samples at every corner | 7.57 (6.71 at tt) | ss_hot sample 2 (tt sample 2) | met, extracted |
| interpolator_inl_mismatch | at most 6 deg, 2 samples at every corner | 2.67 (2.10 at tt) | ss_hot sample 2 (tt sample 2) | met, extracted |
| extracted_inl (signoff/interpolator.toml) | at most 6 deg | 1.18 | ff_cold | met, extracted |
| detector_sign, detector_sign_points | 0 wrong of 10 points | 0 of 10 | 20 seeds at tt | met |
| bias_phase_margin | at least 45 deg | 78.7 | ff_cold | met |
| bias_startup | at most 2 us | 0 at the end of a 10 us supply ramp (a faster ramp settles later) | every corner | met |
| model_inl_agreement | at most 1.5 deg | 1.05 | ss_cold | met, model against extracted |
| model_errors, model_bits (stretch) | 0 errors in at least 100,000 bits at 20 mVpp | 0 in 100,000 | every corner | met, model |
| controller_bench, controller_bench_checks | 0 failures in at least 1,000 checks | 0 in 1,222 | logic | met |
| controller_reset | no unknown output after reset | 0 | logic | met |
| controller_setup_slow, controller_hold_slow | no negative slack, 5% derate | 0.200 and 0.710 ns | ss, 1.60 V, -40 C | met, routed |
| controller_setup_fast, controller_hold_fast | no negative slack, 5% derate | 0.788 and 0.257 ns | ff, 1.95 V, -40 C | met, routed |
| controller_routing | no detailed-route violation | 0 | routed | met |
| limiter_gain, limiter_gain_margin (own rows) | at least 26 and 28 dB | 29.99 | ss_hot | met |
| limiter_boost_loop_gain (own row) | at most 0.7 | 0.662 | ff_cold | met |
| limiter_duty (own row) | at most 10 deg, 3 sigma, as the latches take it | 28.9 (23.2 at tt, 18.3 at ss_cold, 17.5 at ff_cold) | 10 seeds at ss_hot | missed, pending |
| demod_typ_lock_time, demod_lock_time (own rows) | lock at most 150 ns after reset | 118.3 ns | tt sample 2, ff_cold sample 1 | met |
| demod_typ_lock_excursion, demod_lock_excursion (own rows) | at most 6 codes from the lock after it | 4.5 | ss_cold sample 1 | met |
| hold_sampling_phase (own row) | median sampling phase 80 to 100 deg | 83.1 (84.3 at ss_hot) | ff_cold, 20 mVpp | met |
| model_noise_gain (own row) | at most 0.5 dB | 0.001 dB | ss_cold | met |
| detector_window, detector_window_points (own rows) | 0 wrong of 40 points | 0 of 40 | every corner | met |
| interpolator_duty (own row) | at most 8.3 deg, 2 samples at every corner | 17.7 (8.7 at tt, 10.0 at ss_cold) | ss_hot sample 1 | missed, pending |
| converter_pulse_high, _low (own rows) | 614 to 814 ps | 684.7 and 743.5 | ss_cold | met |
| bias_final_swing (own row) | 270 to 330 mV | 296.5 | ss_hot | met |

The three locked mismatch rows judge both samples at every corner; the figures in brackets are the worst
at tt. They are met at every corner (section below).

interpolator_duty now reads the duty cycle at the output of the three-stage clock buffer that drives
the latches, and misses the 8.3 degrees that the sampling-phase budget leaves for it at ss_hot sample 1
(17.7 degrees), tt sample 1 (8.7) and ss_cold sample 1 (10.0), so it stands in signoff/pending.
limiter_duty now takes the duty cycle as the detector's data latches act on it, ten seeds at every
corner (design review D3-5). It misses its 10 degrees at every corner, mostly from the latches' own
decision offset, and stands in signoff/pending with three attempts. Neither row is loosened.

The demodulator's configuration simulates the interpolator's extraction with its parallel fingers merged
(design notes, CI time), which gives every mismatch sample a new draw of the same statistics. The clock
buffers' devices also change the order in which mismatch is drawn, so every sample is a new draw since
the runs at c216a8a. Every demod run of CI starts from reset at a carrier phase set by its corner and
sample, and lock is measured as a receiver sees it (whole demodulator from reset, below). Every run locks
within 119 ns of reset and counts no error after its lock, and the hold runs' median data sample lies
83 to 93 degrees after the carrier's crossing at every corner (90 is the peak).

In every demod run the late tap was also read at 16 phases spread over one carrier period after each
controller clock edge (figures late_phase_disagreements and late_cycles_read). A tap that passed the
opposite crossing's sample while transparent would disagree in nearly every cycle.

The four planted faults are each caught by their row: a servo compensation capacitor drawn at a tenth of
its area (bias_phase_margin, 38.9 degrees at ff_cold), the limiter's first pair drawn a tenth as wide
(limiter_gain, 23.3 dB at ss_hot; the model's crossing jitter at tt goes from 3.45 to 6.70 degrees and its
duty-cycle error from 8.9 to 20.8), the controller's majority taken over two samples (controller_bench,
975 failures) and unit tails drawn by their place in the array (LVS of the interpolator). The jitter and
duty-cycle figures under the fault come from `signoff sim signoff/seizecarrier.toml limiter_gain model
--corner tt` on a copy of the tree of commit 60921a2 with the fault's patch applied (build/work/faultcopy).

![interpolator steps and INL at the four corners](doc/interpolator_sweep.png)

![data code from reset at tt](doc/demod_code.png)

## Model and sampling-phase budget

seizecarrier/model.py holds one function for each block. The interpolator's phase at a code is the rising
crossing of the summing node's waveform, built from each side's harmonics (when that side carries every
unit) scaled by the share of current on the side and turned by the drift of its gate drive with the gates'
load, plus the delay of the gain and output stages against the slope of that crossing. The unit currents
come from operating points, and the harmonics and delays from short transients at eight codes, of the
extracted interpolator at the same corner (benches/model_units.sp and model_drive.sp). The detector is a
bang-bang decision whose jitter is the limiter's output noise from .noise (benches/model_noise.sp), referred
to its input by the gain at the carrier and taken at the zero crossing of a 20 mVpp carrier. ngspice has
no periodic noise analysis, so this is an estimate. The duty-cycle error is 3 sigma (three times the rms)
of ten fixed-seed mismatch runs of the limiter_duty deck, which takes the duty cycle as the detector's
data latches act on it, so their decision offsets are in it. The model bench takes those runs and the
nominal sweep from the limiter_duty and interpolator_sweep benches of the same sign-off run
(seizecarrier/shared.py). The loop is the controller's exact sequence, and each bit is the data sample
nearest its centre with the bit clock at 4/9 of the carrier.

`make model` runs the `model` bench at every corner: the block runs, the model, and the 64-code sweep of
the extracted interpolator that the model is held to. In the clean-clone CI run at 0a09923 its INL
agreed with the extracted sweep within 0.88, 1.00, 1.05 and 0.97 degrees at tt, ss_hot, ss_cold and
ff_cold, and it counted no error over 100,000 bits at 20 mVpp at any corner. The drive runs start from
balanced clocks, as the sweep does, so that the coupling starts empty. Its limit cycle spans 7 codes over
80 ns at every corner, and the hold runs of the same CI run at tt span 6 codes over 69 ns (20 mVpp) and
7 codes over 80 ns (800 mVpp).

`make budget` prints the sampling-phase budget of each corner from the folder of the last whole sign-off
run: INL and half the largest step, the worst of the corner's extracted sweeps with and without mismatch,
the limit cycle (below), the timing quantization of the 4/9
ratio, 7 sigma of the estimated noise, the limiter's 3-sigma duty-cycle error, the interpolator's
duty-cycle error (half the worst code's for each of the edge and data clocks, so the worst code's whole
figure) and the worst edge-to-data clock skew of the demod runs. The limit cycle is the largest
excursion of the code from its locked mean over the corner's acquisition and hold runs, at that largest
step. From the clean-clone CI run at 0a09923 the sums are 96.3, 121.6, 89.0 and 76.5 degrees at tt,
ss_hot, ss_cold and ff_cold of the 90 that a hard decision can lose, so the budget is overdrawn by 6.3
degrees at tt and 31.6 at ss_hot. The limiter's duty-cycle error as the latches take it is the largest
line (32.4 degrees at tt and 39.6 at ss_hot, three times the rms of ten draws), and the interpolator's
comes next at ss_hot (17.7). With the latches' clocks at full swing the limit cycle at ss_hot fell from
7.06 to 4.37 codes (33.1 degrees) and the edge-to-data skew to at most 17 ps under mismatch. Both margins
stand in signoff/pending with limiter_duty and interpolator_duty, the rows whose items break them.
`make datasheet` writes doc/datasheet.md and its plots from the same folder.

## Controller

rtl/controller.sv is checked in Icarus by two testbenches. benches/controller_bench.sv reads 1,222 cycles
of stimulus and expected outputs that seizecarrier/vectors.py writes from the model's controller (resets,
preset loads, wraps across 63 and 0 in both directions, all eight majority patterns, two closed-loop runs
of the model and a random stretch) and compares the code, signs and units every cycle. benches/controller_reset.sv
starts every register unknown, applies reset for four cycles and counts the output bits still unknown after
it. flow/controller.sh runs the controller through the kit's stock OpenROAD flow on sky130hd at 175 MHz,
with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty files and a 5% derate. The kit has
no ss file between 1.60 and 1.76 V, so the slow corner lies below the specification's 1.71 V, and at 1.60 V
the cold file is the slower one. Both corners are timed on one nominal extraction of the routing.
seizecarrier/flow.py runs the script and reads the routed design's slack at each corner, with only that
corner's Liberty loaded, and the router's violation count.

| figure | value |
|---|---|
| cells (no fill or tap) | 311 |
| core | 68.1 x 68.0 um (4,629 um2) |
| setup slack, slow and fast | 0.200 and 0.788 ns |
| hold slack, slow and fast | 0.710 and 0.257 ns |
| detailed-route violations | 0 |

The worst setup path at the slow corner is the 1 ns bound on late into the first synchronising flop.

![routed controller](doc/controller_layout.png)

## Interpolator layout

![interpolator layout](doc/interpolator_layout.png)

layout/interpolator.py draws the whole cell in gdstk (`make layout` writes build/layout/interpolator.gds,
which is never committed). The 16 units stand in one row in the order 8, 6, 10, 4, 12, 2, 14, 0, 15, 1,
13, 3, 11, 5, 9, 7, so that units of equal weight sit at mirrored places, with a shorted dummy unit and
the neutralisation devices at each end. The I core row is drawn upside down under the Q row, so both
face one summing channel, and the clock and summing pairs cross over at the centre line. The I and Q
buffers are mirrored over the two ends of the array, each in its own guard ring. The summing loads are
split in A B B A order, and the gain and output stages are mirrored about the centre, with the two
MIM couplings at the ends of the stage row and their bottom plates on the gain nodes. Each unit's two
park pfets stand beside its inverter pfet. Every port is labelled on met3. The buffer, gain and output
loads are single devices in mirrored places, not interdigitated.

| figure | value |
|---|---|
| area | 17,064 um2 (123.8 x 137.7 um) |
| devices matched by LVS | 259, and 27 ports |
| wiring capacitance (extraction, capacitance only) | 1,320 fF |
| devices in the extracted netlist | 340 transistor fingers (318 without shorted dummies) and 29 resistors and capacitors, against 207 transistors in the schematic |
| transistors in the merged netlist that the demodulator's configuration simulates | 207 |

`make pi-layout` draws the cell and runs `signoff run signoff/interpolator.toml`: DRC in the kit's
KLayout deck and in Magic, LVS, extraction and the 64-code sweep of the extracted netlist at every corner,
and the planted layout fault (tests/faults/unit_tail_by_position.patch), which LVS must catch. Magic gives
the whole diffusion of each summing net to one finger of a neutralisation device, whose source and drain
are both on that net, so the extracted summing nodes carry their junction capacitance about twice and the
extracted figures err on the slow side.

## Interpolator under mismatch

Offsets are untrimmed, so every CI run sweeps the extracted interpolator with two fixed-seed mismatch
samples at every corner as well as without mismatch, and holds the INL and steps of both to the
specification's limits and the worst-code duty-cycle error of the clock buffer that it drives to the
project's row. Copies of CI's sweep at ss_hot sample 1 of the former cell, each with the mismatch of one
group of devices alone, put the INL and the backward steps on the units' core pairs, whose offsets moved
the summing node's dc level at every code, and the duty-cycle error on every stage before the output
stage (design notes, offsets under mismatch). The gain stage is therefore coupled to the output stage,
and each unit parks its deselected pair at vdd.

The sweep (benches/interpolator_sweep.sp) steps the 64 codes inside one transient, each held for one
controller period (5.71 ns, eight carrier periods) and read in its last carrier period, so that the
coupling is judged at the rate at which the loop steps the code. It starts from an operating point at
code 16, with balanced clocks, and sets code 0 before the clocks start.

| corner and sample | INL (deg) | smallest step (deg) | largest step (deg) | duty-cycle error, worst code (deg) | third harmonic, summing node (%) |
|---|---|---|---|---|---|
| tt | 1.04 | 5.24 | 6.07 | 0.3 | 1.75 |
| tt sample 1 | 1.74 | 4.74 | 6.46 | 8.7 | 1.75 |
| tt sample 2 | 2.10 | 4.74 | 6.71 | 3.1 | 1.73 |
| ss_hot | 0.99 | 5.19 | 6.26 | 0.6 | 1.56 |
| ss_hot sample 1 | 2.50 | 3.58 | 7.04 | 17.7 | 1.56 |
| ss_hot sample 2 | 2.67 | 3.51 | 7.57 | 7.5 | 1.55 |
| ss_cold | 0.88 | 5.14 | 6.12 | 0.5 | 1.56 |
| ss_cold sample 1 | 1.94 | 3.93 | 6.68 | 10.0 | 1.57 |
| ss_cold sample 2 | 2.52 | 3.98 | 7.12 | 4.4 | 1.56 |
| ff_cold | 1.18 | 5.16 | 6.07 | 0.8 | 1.99 |
| ff_cold sample 1 | 1.45 | 5.04 | 6.15 | 7.1 | 2.00 |
| ff_cold sample 2 | 2.27 | 4.91 | 6.44 | 3.2 | 1.98 |

These are CI's own sweeps, from the clean-clone CI run at 0a09923, on the merged-finger netlist, with the
three-stage clock buffer as the load, so the duty-cycle error holds that buffer's own offsets too. With
the former single-stage buffer as the load (clean-clone CI run at dd138a3, other draws) the worst
duty-cycle error was 9.5 degrees (ss_hot sample 2), and the INL and steps were within 0.2 degree of
those above. On Magic's netlist finger by finger (`signoff sim signoff/seizecarrier.toml interpolator_sweep` at commit
dc81941, build/work/sw_all4, other draws of the same statistics) the worst figures over every corner and
sample were an INL of 2.22 degrees, steps of 2.89 to 7.80 degrees and a duty-cycle error of 14.5 degrees
(ss_hot sample 1). Before the change, CI's sweeps of the drawn cell at bf1f6db gave at ss_hot
an INL of 13.7 and 15.8 degrees, steps from -4.3 to 15.5 degrees and duty-cycle errors of 63.8 and 41.0
degrees.

The sweep was checked against a settled one: each code run as its own 8 ns transient from balanced
clocks and read in its last period (within 0.04 degree of a 16 ns run at ss_hot). Without mismatch its
INL and steps differ from the stepped sweep's as below, because each code step gives the coupling a dc
kick of which about 3% is left a controller period later (design notes, output stage coupled to the
gain stage). That is more than the 0.1 degree that the stepped sweep was to keep to the former sweep.

| corner | INL (deg), settled / stepped | smallest step (deg) | largest step (deg) | phase difference, mean removed (deg) |
|---|---|---|---|---|
| tt | 1.10 / 1.17 | 5.26 / 5.24 | 6.08 / 6.14 | -0.13 to 0.16 |
| ss_hot | 0.92 / 1.06 | 5.36 / 5.19 | 6.12 / 6.27 | -0.25 to 0.38 |
| ss_cold | 0.90 / 0.97 | 5.32 / 5.09 | 5.99 / 6.12 | -0.25 to 0.31 |
| ff_cold | 1.26 / 1.27 | 5.16 / 5.14 | 6.09 / 6.10 | -0.07 to 0.14 |

The settled sweeps are a copy of the former deck with the balanced clocks and 8 ns runs (build/work/trial,
percode runs at dc81941), with the single-stage buffer as the load; they are not part of CI. The stepped sweep keeps within 0.1 degree of them at tt
and ff_cold, and differs by up to 0.23 degree (smallest step, ss_cold) at the slow corners, where the
coupling is slowest.

### Beyond CI's draws

Ten further draws at ss_hot and at ss_cold (`signoff sim signoff/seizecarrier.toml interpolator_sweep
--corner ss_hot,ss_cold --samples 10 --seed 7` at dc81941, build/work/yield_sweep), extracted:

| corner and sample | INL (deg) | smallest step (deg) | largest step (deg) | duty-cycle error, worst code (deg) |
|---|---|---|---|---|
| ss_cold sample 70001 | 1.26 | 4.38 | 7.86 | 10.5 |
| ss_cold sample 70002 | 1.67 | 3.63 | 7.06 | 2.2 |
| ss_cold sample 70003 | 1.75 | 4.64 | 7.10 | 3.0 |
| ss_cold sample 70004 | 1.55 | 4.38 | 7.31 | 2.5 |
| ss_cold sample 70005 | 2.16 | 3.42 | 6.66 | 2.4 |
| ss_cold sample 70006 | 1.75 | 4.59 | 8.28 | 8.7 |
| ss_cold sample 70007 | 2.77 | 4.43 | 6.89 | 8.4 |
| ss_cold sample 70008 | 1.37 | 4.63 | 7.05 | 3.2 |
| ss_cold sample 70009 | 1.36 | 4.38 | 6.50 | 8.5 |
| ss_cold sample 70010 | 2.11 | 3.83 | 6.90 | 4.0 |
| ss_hot sample 70001 | 1.41 | 4.18 | 8.20 | 20.4 |
| ss_hot sample 70002 | 1.97 | 3.33 | 7.36 | 3.2 |
| ss_hot sample 70003 | 2.27 | 4.08 | 7.20 | 2.8 |
| ss_hot sample 70004 | 1.50 | 4.03 | 7.86 | 2.4 |
| ss_hot sample 70005 | 2.23 | 2.89 | 6.81 | 3.3 |
| ss_hot sample 70006 | 2.03 | 4.43 | 8.73 | 16.5 |
| ss_hot sample 70007 | 3.09 | 4.20 | 7.17 | 14.6 |
| ss_hot sample 70008 | 1.52 | 4.33 | 7.26 | 5.7 |
| ss_hot sample 70009 | 1.24 | 4.23 | 6.65 | 17.9 |
| ss_hot sample 70010 | 2.19 | 3.48 | 7.31 | 6.1 |

Every draw keeps the phase monotonic with steps of 2.89 to 8.73 degrees and an INL of at most 3.09
degrees, inside the specification's limits. The duty-cycle error is 2.2 to 20.4 degrees, above the 8.3
degrees that the budget now leaves in seven of the 20 draws (up to 20.4 at ss_hot), so the output stage's
and the detector buffer's own offsets, which the coupling does not remove, are the next cause to remove.

Six further draws of the whole demodulator at ss_hot, carrier phase 90, from reset (`signoff sim
signoff/seizecarrier.toml demod --corner ss_hot --samples 6 --seed 7` at dc81941, build/work/yield_demod):

| corner and sample | lock code (first turn) | bits | errors | skew (ps) | sampling phase, median (deg) | 10th to 90th percentile (deg) |
|---|---|---|---|---|---|---|
| ss_hot (no mismatch) | 60.50 | 89 | 0 | 12.4 | 66.6 | 44.9 to 106.1 |
| ss_hot sample 70001 | 60.50 | 89 | 0 | -4.2 | 60.6 | 31.1 to 107.6 |
| ss_hot sample 70002 | 60.50 | 89 | 42 | 36.4 | 56.2 | 21.5 to 109.2 |
| ss_hot sample 70003 | 61.50 | 86 | 0 | 20.4 | 69.8 | 52.4 to 115.5 |
| ss_hot sample 70004 | 61.50 | 86 | 0 | -9.0 | 77.7 | 47.7 to 120.0 |
| ss_hot sample 70005 | 60.50 | 89 | 0 | -9.8 | 55.5 | 28.8 to 105.6 |
| ss_hot sample 70006 | 60.50 | 89 | 0 | 1.9 | 72.8 | 47.1 to 107.1 |

One draw of six counts 42 errors. In every run the code turns three codes after reset and then walks
about 14 codes to its lock, and the measurement counts bits from that first turn. In the failing draw the
walk went four codes further (to code 48) and the data clock buffer was 36.4 ps slower than the edge
buffer, so the data sample came within 21.5 degrees of a zero crossing during the walk. Lock is now
measured as a receiver sees it (whole demodulator from reset, below), and the three-stage clock buffers
now put the data sample within 10 degrees of the peak at ss_hot (design review D3-1). These draws were
not run again with the new buffers.

## Whole demodulator from reset at every carrier phase

A receiver sees any carrier phase against its clocks, so every demod run of CI starts from reset at a
carrier phase set by its corner and mismatch sample (seizecarrier/lockrun.py), chosen so that the locks
fall at the ends, the middle and the quarters of a quadrant: 90 degrees without mismatch at every corner,
22.5 and 157.5 at tt, 135 and 270 at ss_hot, 0 and 225 at ss_cold, 337.5 and 202.5 at ff_cold. Lock is
the first turn of the code after which it keeps within six codes of its mean for 80 ns, and a run goes
on until 48 bits follow its lock. Every run also prints the detector's clock timing: the delay of the
two clock buffers from their pins to the clock pairs, their skew (data minus edge), and the phase of the
data clock after each crossing of the limited carrier from lock to the end of the run (90 degrees is the
carrier's peak).

| run | carrier phase (deg) | lock after reset (ns) | lock code | excursion after lock (codes) | errors after lock | run length (ns) | sampling phase, median (10th percentile) (deg) | skew (ps) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 90 | 89.8 | 58.36 | 4.36 | 0 in 50 | 190 | 90.4 (70.5) | -0.5 | 49.0 |
| tt sample 1 | 22.5 | 49.8 | 5.50 | 3.50 | 0 in 49 | 150 | 85.9 (69.1) | 2.0 | 48.3 |
| tt sample 2 | 157.5 | 118.3 | 13.50 | 3.50 | 0 in 50 | 220 | 84.8 (65.2) | 6.7 | 49.8 |
| ss_hot sample 1 | 135 | 84.0 | 13.50 | 3.50 | 0 in 53 | 190 | 88.0 (68.1) | 3.7 | 39.9 |
| ss_hot sample 2 | 270 | 112.6 | 53.21 | 3.21 | 0 in 54 | 220 | 84.7 (71.6) | 17.3 | 41.0 |
| ss_cold sample 1 | 0 | 61.2 | 7.50 | 4.50 | 0 in 55 | 170 | 93.3 (74.8) | 1.7 | 40.9 |
| ss_cold sample 2 | 225 | 15.5 | 0.50 | 4.50 | 0 in 58 | 130 | 97.7 (77.0) | 6.0 | 42.3 |
| ff_cold sample 1 | 337.5 | 118.3 | 52.50 | 3.50 | 0 in 50 | 220 | 92.2 (76.1) | 1.0 | 59.8 |
| ff_cold sample 2 | 202.5 | 95.5 | 12.64 | 4.36 | 0 in 52 | 200 | 91.1 (73.3) | 3.3 | 61.8 |

These are CI's own runs, from the clean-clone CI run at 0a09923. Every run locks within 119 ns of reset,
keeps within 4.5 codes of its lock and counts no error after it, and its median data sample lies 85 to 98
degrees after the carrier's crossing. With the three-stage clock buffers the locks moved 4 to 7 codes, so
the runs start from other places against their locks than at c216a8a. tt sample 2 at 157.5 degrees, which
dithered near the detector's unstable point there and counted 28 errors, now walks straight to its lock.
The power row is held at tt (49.0 mW); the ff_cold runs draw up to 61.8 mW.

The phases of the design review's table that had failed, run once outside CI at ss_hot with CI's two
draws and without mismatch (`signoff sim signoff/seizecarrier.toml demod --corner ss_hot --samples 2 --at
carrier_phase=0,315` at 397f9cd, which has the circuit of 0a09923, build/work/lock/phases15):

| run | lock after reset (ns) | lock code | excursion after lock (codes) | errors after lock | sampling phase, median (10th percentile) (deg) | skew (ps) |
|---|---|---|---|---|---|---|
| ss_hot, phase 0 | 49.8 | 5.50 | 3.50 | 0 in 49 | 88.6 (72.5) | -1.1 |
| ss_hot, phase 0, sample 1 | 49.8 | 4.64 | 4.36 | 0 in 49 | 82.1 (63.0) | 5.2 |
| ss_hot, phase 0, sample 2 | 38.3 | 3.64 | 3.36 | 0 in 50 | 75.6 (64.1) | 16.4 |
| ss_hot, phase 315 | 101.2 | 15.36 | 3.36 | 0 in 55 | 97.7 (80.9) | -0.7 |
| ss_hot, phase 315, sample 1 | 101.2 | 13.64 | 4.36 | 0 in 55 | 88.7 (70.6) | 3.8 |
| ss_hot, phase 315, sample 2 | 112.6 | 15.64 | 4.64 | 0 in 54 | 94.4 (79.7) | 14.2 |

Every run locks within 113 ns of reset and counts no error after its lock. Sample 1 at 315 degrees,
which had gone the wrong way after reset and locked only 181 ns after it with the single-stage buffers
(build/work/lock/phases_extra), now starts on the lock's side of the unstable point. A start on the wrong
side still costs up to about 180 ns at one code a controller period, and no faster first acquisition is
built into the controller.

## Crossed corners

`make crossed` runs each block's shortest bench at seven crossings of the specification's ranges beyond
the four locked corners, through signoff/crossed/crossed.toml, which adds those corners to
signoff/seizecarrier.toml and which CI does not run: ss with low passives at 1.71 V and -40 C, ff with
high passives and ff with low passives at 1.71 V and 85 C, and sf and fs at 1.71 V, -40 C and 85 C.
detector_sign and limiter_duty take two mismatch samples there. Every row held at every crossing.

| bench | row | worst at the crossings | where | status |
|---|---|---|---|---|
| limiter_gain | limiter_gain_margin (at least 28 dB) | 28.67 dB | ff_high_passives_hot | met |
| limiter_gain | limiter_boost_loop_gain (at most 0.7) | 0.621 | fs_cold | met |
| limiter_duty | limiter_duty (at most 10 deg, 3 sigma) | 4.31 deg of 2 samples | ff_high_passives_hot | met |
| converter_pulse | converter_pulse_high, _low (614 to 814 ps) | 763.2 and 665.0 ps | ff_high_passives_hot | met |
| bias_loop | bias_phase_margin (at least 45 deg) | 77.4 deg | sf_cold | met |
| bias_startup | bias_startup (at most 2 us), bias_final_swing (270 to 330 mV) | 0 us at the end of a 10 us supply ramp (a faster ramp settles later), 292.2 mV | fs_hot | met |
| detector_sign | detector_sign, detector_sign_points | 0 wrong of 10, 2 samples | every crossing | met |
| interpolator_sweep | min step, max step, INL (schematic) | 5.01, 6.61 and 1.78 deg | ss_low_passives_cold | met |

The runs were made with the commands of `make crossed` on this host: converter_pulse, bias_loop and
bias_startup at commit 196e3c3, the others at a102112, with the interpolator still schematic
(build/crossed/static, blocks and mismatch). The extracted interpolator was not swept at the crossings.
They were not run again after limiter_duty began to take the duty cycle as the latches act on it and
after the clock buffers became three stages, so the limiter_duty and detector_sign lines describe the
former bench and detector.

## Use

`make typ` runs the whole demodulator from reset at 1.8 V and 27 C, 50 mVpp, carrier phase 90 degrees, and
prints the lock time after reset (the first turn of the code after which it keeps within six codes of its
mean for 80 ns) and the errors against PRBS 2^7-1 over the bits after lock. `make corners`, `make crossed` and
`make pi-layout` are described above, `make model`, `make budget` and `make datasheet` under the model.
`make controller` runs the controller's testbench and reset test, and `make flow` the OpenROAD flow, which
also redraws doc/controller_layout.png. `make check` is the test command that CI runs: it builds the gm/ID
tables, the controller and the interpolator's layout from source, runs `signoff run` on each configuration
in signoff/, prints signoff/pending and runs the unit tests (`python3 -m pytest tests`). `make gmid` alone
writes the gm/ID tables to build/gmid.

The plots are generated by `python3 -m seizecarrier.plots --runs DIR` and `make datasheet` from the run
folders of a sign-off run; those in doc/ come from the clean-clone CI run at dd138a3, except
doc/interpolator_layout.png (layout/render.py) and doc/controller_layout.png (`make flow`).

## Simulation speed and CI time

The whole demodulator holds 596 transistors on the schematic. With both interpolators extracted finger by
finger it holds 818 transistor fingers (318 for each interpolator against its schematic's 207, with the
shorted dummies dropped) and 2,196 wiring capacitors, and with the fingers merged (design notes, CI time) it
holds the schematic's 596 transistors and the same capacitors. About three quarters of a whole-circuit
run's analysis is device evaluation, and its steps are set by the breakpoints of the four clock pulses.
The figures below are CPU seconds (user plus
system) on this host, each run alone unless said otherwise, through `signoff sim`, which also extracts
the interpolator (about 10 s).

| run | CPU s |
|---|---|
| demod at tt, the first circuit's deck (commit a0598bb: SPARSE, trtol 1, 320 ns, schematic interpolators): the reference run | 276 |
| demod at tt, the deck before this work (KLU, xtrtol 7, TMAX 20 ps, 230 ns), extracted interpolators, beside five short runs | 272 |
| demod at tt, today's deck (TMAX 100 ps, 180 ns), extracted interpolators | 209 |
| demod at tt, 180 ns, the coupled and parked interpolator, Magic's fingers then merged fingers, run side by side (build/work/merge) | 364, 272 |
| interpolator_sweep at ss_cold, stepped in one transient, Magic's fingers then merged fingers, side by side (build/work/merge) | 400, 252 |
| detector_sign, one sample at tt: TMAX 20 ps with alterparam, then TMAX 100 ps with alter | 28.9, 19.1 |
| interpolator_sweep at ss_hot, extracted, its deck alone, each code its own transient run to 2.8 ns (an earlier deck; codes later ran to 4.2 ns, and are now stepped in one transient) | 63 |
| demod, acquire and hold at every corner and sample, 26 runs on 8 cores (`make corners` section) | 6,034 |

Two interleaved pairs of clean-clone `.ci/run`s were made back to back on this host at the end of the
work on every carrier phase, with nothing else running: bf1f6db (beside a copy of ../shared that holds
its own limits), 0a09923, bf1f6db, 0a09923. Each began in a fresh clone with an empty HOME.

| run | wall (min) | CPU s (user plus system) | CPU minutes |
|---|---|---|---|
| bf1f6db, first | 38.7 | 16,438 | 274 |
| 0a09923, first | 40.8 | 16,566 | 276 |
| bf1f6db, second | 48.4 | 19,578 | 326 |
| 0a09923, second | 46.9 | 18,943 | 316 |

0a09923 took 98.6% of bf1f6db's CPU time on the means of the two pairs, against the 75% that design
review D3-6 asks for, and about 296 CPU minutes against the project's 200, so on 2 cores it would
take about 148 minutes, past CI's 120. Both runs of 0a09923 exited 0 with SIGNOFF PASS for the
interpolator, SIGNOFF OPEN for the demodulator and 203 unit tests passed. The two runs of bf1f6db
differ by 19%, which is why the means of pairs are compared. No demod run alone was made beside these
runs; against the last one (207 CPU s at 608cfe9, build/work/demod_alone14, on the former clock buffers)
the mean of 0a09923's two runs is 86 times. Since c216a8a (14,858 CPU s)
the run has gained limiter_duty as the latches take it (40 runs of the phase detector with the limiter,
where 20 runs of the limiter alone had taken about 220 CPU s), the three-stage clock buffers and dummy
latches in every whole-circuit run and as the interpolator's load in all 20 sweeps, and it has lost the
model bench's own sweep and duty-cycle draws, which it now takes from the other benches' runs, and every
restart of an acquisition or hold run. The aim stays in signoff/pending (ci_time).

The clean-clone `.ci/run` at 7d9c4c6 (empty HOME, a copy of ../shared beside it), with the circuits and
benches of 0a09923, took 14.8 minutes of wall time and 6,031 CPU s (101 CPU minutes) on another host of
this kind (8 cores), and exited 0 with the same sign-off results and 203 unit tests passed. One demod run
at tt alone, made right after it on that host with nothing else running (`signoff sim
signoff/seizecarrier.toml demod --corner tt --samples 0 -j 1`, build/work/demod_alone of that clone), took
118 CPU s and 118 s of wall time, so the CI run is 51 times that demod run. The clean-clone run at
f9e0180 on the same host, shortly before, took 6,698 CPU s. bf1f6db was not run on that host, so these
runs are not compared with the runs above.

The clean-clone `.ci/run` at dd138a3 (empty HOME, ../shared beside it), with the merged fingers, took 34.9
minutes of wall time on 8 cores and 13,792 CPU seconds (230 CPU minutes, user plus system), and ended
SIGNOFF PASS for the interpolator and SIGNOFF OPEN for the demodulator with every failure in
signoff/pending, and 172 unit tests passed. The clean-clone run of bf1f6db, made right after it on the same
host beside a copy of ../shared that holds bf1f6db's own limits, took 38.2 minutes and 16,353 CPU seconds
(273 CPU minutes), so the new run took 84.3% of its CPU time. Both are past the project's 200 CPU minutes,
and on 2 cores dd138a3's run would take about 115 minutes. Runs of the same work have varied by a third
on this host, so one back-to-back pair gives the sign of the difference, not its size to within a few
percent.

The clean-clone run at 96d154a, with the demod runs from reset at their carrier phases and until 48
bits follow each lock (130 to 240 ns against a fixed 180), detector_window at every corner and the
model's limiter_gain runs, took 43.8 minutes and 15,006 CPU seconds (250 CPU minutes) and ended as
dd138a3's did, with 197 unit tests passed. A helper's limiter_duty runs shared the host during it, so it
is no back-to-back figure. The interleaved pairs of clean-clone runs against bf1f6db that the next aim,
75% of bf1f6db's CPU time, needs were not run. One demod run at tt alone on the same host, at 608cfe9
(`signoff sim signoff/seizecarrier.toml demod --corner tt --samples 0 -j 1`, build/work/demod_alone14,
with the extraction), took 207 CPU seconds and 208 seconds of wall time; it now ends at 130 ns, where the
former deck ran to 180. The clean-clone `.ci/run` at c216a8a (empty HOME, a copy of ../shared beside
it), made right after it with nothing else running, took 36.7 minutes of wall time on 8 cores and 14,858
CPU seconds (248 CPU minutes, user plus system), 71.8 times that demod run. It exited 0 with every
row's figure as at 96d154a, SIGNOFF PASS for the interpolator, SIGNOFF OPEN for the demodulator and 197
unit tests passed. On 2 cores it would take about 124 minutes, past CI's 120.

The clean-clone run at 58be161, before the fingers were merged, took 44.5 minutes and 18,203 CPU seconds
(303 CPU minutes), and bf1f6db's right after it 39.9 minutes and 16,932 CPU seconds. The coupled and
parked interpolator holds 340 transistor fingers against 288, and each sweep holds every code for a
controller period. One demod run at tt alone, at c7722ce (`signoff sim signoff/seizecarrier.toml demod
--corner tt --samples 0 -j 1`, build/work/demod_alone, with the extraction), took 341 CPU seconds on
Magic's netlist. Earlier runs on this host are below.

`.ci/run` on a clean clone at 60921a2 (empty HOME, ../shared beside it) took 19.9 minutes of wall time on
8 cores and 8,327 CPU seconds (139 CPU minutes, user plus system), 30.2 times the reference run above; it
ended SIGNOFF PASS for the interpolator and SIGNOFF OPEN for the demodulator, every failure in
signoff/pending, and 158 unit tests passed. Three more clean-clone runs of the same simulations, at df7d0f4 (datasheet and documents added),
1346857 (records only) and 46a67be (measurement code shared with the sweep and lock modules, same figures),
took 22.0, 20.0 and 24.7 minutes and 9,455, 8,446 and 10,776 CPU seconds (158, 141 and 180 CPU minutes,
34.3, 30.6 and 39.0 times), each with the same verdicts and 162 or 163 unit tests passed. Nothing else ran
on the host during them, so runs of the same work vary by about a third here, and the slowest came within
20 CPU minutes of CI's 200. The model bench (four corners, each with its own sweep and ten mismatch runs
of the limiter) and the longer interpolator sweeps added about 730 CPU seconds to the run before, at
5393c26 (7,594 CPU s, 27.5 times). On 2 cores the same work would take about 70 to 95 minutes, estimated
from the CPU time, within CI's two hours. The aim of at most 18 times is
not met and stands in signoff/pending; the attempts are in the design notes (CI time). The clean-clone run
before the earlier speed work, at 41fdf39, took 47.6 minutes and 19,488 CPU seconds on a host whose runs
were slower than today's (the demod run at tt, the deck before that work, took 613 CPU s there against 272
here), 35 times the reference run measured there.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. It runs every bench at every corner and mismatch sample and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is in signoff/pending. |
| ngspice 45 with XSPICE d_cosim | all circuit simulation; the controller runs in it on Icarus Verilog through d_cosim |
| Icarus Verilog 13, Yosys with read_slang | the controller, compiled for d_cosim and synthesised as a check; its testbench and reset test |
| OpenROAD flow scripts ($FLOW_HOME, platform sky130hd) | the controller's place and route and its slack at the slow and fast corners |
| SKY130 PDK ($PDK_ROOT/sky130A) | device models, corners, layer map and rules, and the kit flip-flop that loads the outputs |
| gdstk | draws the interpolator's layout |
| Magic, Netgen, KLayout | DRC, LVS and extraction, run by signoff; KLayout also renders the layout picture (layout/render.py) |
| Python 3.11, NumPy, pytest, Matplotlib | gm/ID tables, measurements and their tests, plots |

## Layout of the project

| folder | content |
|---|---|
| circuits | one block a file, hand-written SPICE subcircuits |
| benches | ngspice decks, the bench's PRBS source and its d_cosim top |
| rtl | the controller and its d_cosim wrapper |
| flow | the controller's flow script, its settings, constraints and report script |
| layout | the interpolator's layout script and its picture renderer |
| seizecarrier | gm/ID tables, the measurements (errors, lock, sweep, detector sign), the model, the budget, the controller's vectors and flow figures, and the datasheet generator |
| signoff | the sign-off configurations, their copies of the locked limits, signoff/pending, and signoff/crossed (the crossed corners, not run by CI) |
| tests | unit tests of the measurements; tests/cases holds inputs that the project writes, tests/faults the planted faults |
| doc | datasheet (generated), design review, design notes and the plots |
