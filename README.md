# seizecarrier

seizecarrier is a hard-decision BPSK demodulator for a SKY130 home-network modem. It locks to a
1.4 GHz carrier on in-home coax and returns 622 Mb/s data from 20 to 800 mVpp differential. A
half-rate bang-bang phase detector of the kind used in clock and data recovery takes the place of
a Costas loop's mixers and filters: it samples the limited carrier at its zero crossings and at
its peaks, where the sign of the sample is the data. Two phase interpolators, whose 16 units per
quadrant are weighted to the arctangent law and driven by slow, low-swing clocks, place the
sampling clocks in 64 steps of 5.625 degrees. A small SystemVerilog controller steps the code by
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
| phase_detector | circuits/phase_detector.sp | DETFF1 to DETFF3 of cml_latch and cml_mux, level-shifting cml_buffer clocks, slave-latch taps, demodulating and dummy muxes |
| interpolator | circuits/interpolator.sp, layout/interpolator.py | degenerated buffers with sign crossbars, 16 arctangent-weighted units with their own pairs sized for matching, gain and output stages; drawn and extracted |
| cml_to_cmos | circuits/cml_to_cmos.sp | complementary amplifier (NMOS pair on the tap, lvt PMOS pair behind source followers), threshold replica, two inverters |
| swing_bias | circuits/swing_bias.sp | reference diode, replica half circuit, servo amplifier driving the tail diode, start-up |
| demodulator | circuits/demodulator.sp | the top level, with estimated wire loads between blocks |
| controller | rtl/controller.sv | two synchronising flops, majority of three, step of one modulo 64, registered decode for both interpolators |

## Results

Figures are the worst over the corners and samples that each row runs, from the whole `signoff run` of
the clean-clone `.ci/run` at commit 5393c26 on this host (8 cores). In every row the interpolator is its
extracted layout (capacitance only); the other blocks are schematic, with estimated wire loads between
blocks, which is why the sign-off prints "on the schematic" beside each row. Corners are tt (1.80 V, 27 C),
ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C).

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| demod_typ_errors, demod_typ_bits | 0 errors in at least 48 bits | 0 in 82 | tt | met |
| power | at most 60 mW | 42.5 mW | tt | met |
| demod_corners_errors, demod_corners_bits | 0 errors in at least 48 bits | 0 in 75 | ff_cold sample 1 (0 errors in all 8 runs) | met |
| acquire_excursion | at most 6 codes | 5.85 | ss_hot, start above | met |
| acquire_errors, acquire_bits | 0 errors in at least 48 bits | 0 in 53 | all 8 runs | met |
| acquire_start | at least 14 codes | 14.15 | ss_hot, start above | met |
| hold_errors, hold_bits | 0 errors in at least 48 bits | 0 in 52 | all 8 runs, 20 and 800 mVpp | met |
| hold_start | at most 2 codes | 1.25 | tt, 20 mVpp | met |
| interpolator_min_step | at least 1.5 deg | 5.08 | ss_hot | met, extracted |
| interpolator_max_step | at most 10 deg | 7.40 | ss_hot | met, extracted |
| interpolator_inl | at most 6 deg (stretch 3) | 3.81 | ss_hot | met, extracted, stretch missed at ss_hot |
| extracted_inl (signoff/interpolator.toml) | at most 6 deg | 3.81 | ss_hot | met, extracted |
| detector_sign, detector_sign_points | 0 wrong of 10 points | 0 of 10 | 20 seeds at tt | met |
| bias_phase_margin | at least 45 deg | 78.7 | ff_cold | met |
| bias_startup | at most 2 us | 0 | every corner | met |
| limiter_gain, limiter_gain_margin (own rows) | at least 26 and 28 dB | 29.99 | ss_hot | met |
| limiter_boost_loop_gain (own row) | at most 0.7 | 0.662 | ff_cold | met |
| limiter_duty (own row) | at most 10 deg, 3 sigma | 6.66 | 20 seeds at tt | met |
| interpolator_duty (own row) | at most 39 deg | 69.9 | ss_hot sample 1 | missed, pending (schematic: 24.5) |
| converter_pulse_high, _low (own rows) | 614 to 814 ps | 684.7 and 743.5 | ss_cold | met |
| bias_final_swing (own row) | 270 to 330 mV | 296.5 | ss_hot | met |

The model and controller rows are not built yet and stand in signoff/pending. interpolator_duty, met on
the schematic interpolator, is missed on the extracted one under mismatch (tt 35.1 and 25.3, ss_hot 69.9
and 45.9, ss_cold 47.7 and 38.9, ff_cold 17.9 and 15.1 degrees), because the drawn cell's wiring takes
swing from its summing node. Under mismatch the schematic interpolator's INL also reached 10.8 degrees
and its steps 1.30 to 10.41 degrees (ss_hot, one of four samples); the locked interpolator rows carry no
samples.

In every demod run the late tap was also read at 16 phases spread over one carrier period after each
controller clock edge (figures late_phase_disagreements and late_cycles_read). A tap that passed the
opposite crossing's sample while transparent would disagree in nearly every cycle.

![interpolator steps and INL at the four corners](doc/interpolator_sweep.png)

![data code from reset at tt](doc/demod_code.png)

## Interpolator layout

![interpolator layout](doc/interpolator_layout.png)

layout/interpolator.py draws the whole cell in gdstk (`make layout` writes build/layout/interpolator.gds,
which is never committed). The 16 units stand in one row in the order 8, 6, 10, 4, 12, 2, 14, 0, 15, 1,
13, 3, 11, 5, 9, 7, so that units of equal weight sit at mirrored places, with a shorted dummy unit and
the neutralisation devices at each end. The I core row is drawn upside down under the Q row, so both
face one summing channel, and the clock and summing pairs cross over at the centre line. The I and Q
buffers are mirrored over the two ends of the array, each in its own guard ring. The summing loads are
split in A B B A order, and the gain and output stages are mirrored about the centre. Every port is
labelled on met3. The buffer, gain and output loads are single devices in mirrored places, not
interdigitated.

| figure | value |
|---|---|
| area | 16,077 um2 (123.8 x 129.8 um) |
| devices matched by LVS | 194, and 27 ports |
| wiring capacitance (extraction, capacitance only) | 1,078 fF |
| transistor fingers in the extracted netlist | 288, against 174 transistors in the schematic |

`make pi-layout` draws the cell and runs `signoff run signoff/interpolator.toml`: DRC in the kit's
KLayout deck and in Magic, LVS, extraction and the 64-code sweep of the extracted netlist at every corner,
and the planted layout fault (tests/faults/unit_tail_by_position.patch), which LVS must catch. Magic gives
the whole diffusion of each summing net to one finger of a neutralisation device, whose source and drain
are both on that net, so the extracted summing nodes carry their junction capacitance about twice and the
extracted figures err on the slow side.

## Clock timing inside the detector

Every demod run prints the delay of the detector's two clock buffers from their pins to the clock pairs,
their skew (data minus edge), and the phase of the data clock after each crossing of the limited carrier
from lock to the end of the run (90 degrees is the carrier's peak). The edge clock drives three clock
pairs and the data clock five. Figures from the demod runs of `make corners` (below), extracted
interpolators.

| corner and sample | edge buffer (ps) | data buffer (ps) | skew (ps) | sampling phase, median (deg) | 10th to 90th percentile (deg) |
|---|---|---|---|---|---|
| tt (no mismatch) | 35.5 | 46.3 | 10.9 | 89.6 | 73.2 to 114.5 |
| tt sample 1 | 29.7 | 43.4 | 13.7 | 100.5 | 74.3 to 117.5 |
| tt sample 2 | 30.9 | 43.0 | 12.1 | 97.6 | 79.2 to 118.1 |
| ss_hot sample 1 | 28.6 | 45.7 | 17.0 | 94.4 | 48.6 to 130.2 |
| ss_hot sample 2 | 32.4 | 45.9 | 13.5 | 94.5 | 65.3 to 119.7 |
| ss_cold sample 1 | 33.6 | 48.0 | 14.4 | 96.1 | 72.0 to 128.9 |
| ss_cold sample 2 | 34.4 | 46.9 | 12.5 | 94.2 | 66.6 to 117.5 |
| ff_cold sample 1 | 24.9 | 35.5 | 10.5 | 96.7 | 80.1 to 115.8 |
| ff_cold sample 2 | 25.5 | 34.9 | 9.4 | 95.5 | 78.7 to 114.1 |

The data buffer is 9.4 to 17.0 ps (4.7 to 8.6 degrees of the carrier) slower than the edge buffer. Over
the limit cycle the data clock samples up to 41 degrees from the peak (10th and 90th percentiles of the
sampling instants, ss_hot sample 1), and its median lies within 11 degrees of the peak in every run.

## Whole demodulator at every corner

`make corners` runs the demod bench at every corner with its fixed-seed mismatch samples, as the sign-off
run does, and prints lock time, errors and bits for each run.

| corner and sample | lock time (ns) | lock code | bits | errors | power (mW) |
|---|---|---|---|---|---|
| tt (no mismatch) | 46.9 | 63.36 | 82 | 0 | 42.5 |
| tt sample 1 | 46.9 | 63.36 | 82 | 0 | 41.9 |
| tt sample 2 | 46.9 | 0.07 | 82 | 0 | 43.1 |
| ss_hot sample 1 | 46.9 | 62.50 | 82 | 0 | 34.5 |
| ss_hot sample 2 | 41.2 | 62.93 | 86 | 0 | 35.4 |
| ss_cold sample 1 | 46.9 | 62.64 | 82 | 0 | 35.3 |
| ss_cold sample 2 | 41.2 | 62.93 | 86 | 0 | 36.5 |
| ff_cold sample 1 | 58.3 | 4.00 | 75 | 0 | 51.8 |
| ff_cold sample 2 | 58.3 | 4.00 | 75 | 0 | 53.5 |

Run: `signoff sim signoff/seizecarrier.toml demod acquire hold` at commit b2545fc on this host
(build/work/recal_old), whose demod runs are those of `make corners`, extracted interpolators. The
demod runs stop at 180 ns, so they count fewer bits than the 230 ns runs before them; the latest lock is
58.3 ns after the start, 38.3 ns after reset. The 26 whole-circuit runs (9 demod, 8 acquisition and 8
hold, and one acquisition restart) took 6,034 CPU seconds and 15 minutes on 8 cores.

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
| bias_startup | bias_startup (at most 2 us), bias_final_swing (270 to 330 mV) | 0 us, 292.2 mV | fs_hot | met |
| detector_sign | detector_sign, detector_sign_points | 0 wrong of 10, 2 samples | every crossing | met |
| interpolator_sweep | min step, max step, INL (schematic) | 5.01, 6.61 and 1.78 deg | ss_low_passives_cold | met |

The runs were made with the commands of `make crossed` on this host: converter_pulse, bias_loop and
bias_startup at commit 196e3c3, the others at a102112, with the interpolator still schematic
(build/crossed/static, blocks and mismatch). The extracted interpolator was not swept at the crossings.

## Use

`make typ` runs the whole demodulator from reset at 1.8 V and 27 C, 50 mVpp, and prints the lock time (the
first reversal of the code) and the errors against PRBS 2^7-1. `make corners`, `make crossed` and
`make pi-layout` are described above. `make check` is the test command that CI runs: it builds the gm/ID
tables, the controller and the interpolator's layout from source, runs `signoff run` on each configuration
in signoff/, prints signoff/pending and runs the unit tests (`python3 -m pytest tests`). `make gmid` alone
writes the gm/ID tables to build/gmid.

The plots are generated by `python3 -m seizecarrier.plots --runs DIR` from the run folders of a sign-off
run; those in doc/ come from the clean-clone CI run at 5393c26.

## Simulation speed and CI time

The whole demodulator holds 530 transistors on the schematic. With both interpolators extracted it holds
758 transistor fingers (288 for each interpolator against 174 transistors in its schematic) and 2,054
wiring capacitors. About three quarters of a whole-circuit run's analysis is device evaluation, and its
steps are set by the breakpoints of the four clock pulses. The figures below are CPU seconds (user plus
system) on this host, each run alone unless said otherwise, through `signoff sim`, which also extracts
the interpolator (about 10 s).

| run | CPU s |
|---|---|
| demod at tt, the first circuit's deck (commit a0598bb: SPARSE, trtol 1, 320 ns, schematic interpolators): the reference run | 276 |
| demod at tt, the deck before this work (KLU, xtrtol 7, TMAX 20 ps, 230 ns), extracted interpolators, beside five short runs | 272 |
| demod at tt, today's deck (TMAX 100 ps, 180 ns), extracted interpolators | 209 |
| detector_sign, one sample at tt: TMAX 20 ps with alterparam, then TMAX 100 ps with alter | 28.9, 19.1 |
| interpolator_sweep at ss_hot, extracted, its deck alone | 63 |
| demod, acquire and hold at every corner and sample, 26 runs on 8 cores (`make corners` section) | 6,034 |

`.ci/run` on a clean clone at 5393c26 (empty HOME, ../shared beside it) took 18.2 minutes of wall time on
8 cores and 7,594 CPU seconds (127 CPU minutes, user plus system), 27.5 times the reference run above; it
ended SIGNOFF PASS for the interpolator and SIGNOFF OPEN for the demodulator, every failure in
signoff/pending, and 94 unit tests passed. On 2 cores the same work takes about an hour. The aim of at
most 18 times is not met and stands in signoff/pending; the attempts are in the design notes (CI time).
The clean-clone run before this work, at 41fdf39, took 47.6 minutes and 19,488 CPU seconds on a host
whose runs were slower than today's (the demod run at tt, the deck before this work, took 613 CPU s there
against 272 here), 35 times the reference run measured there.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. It runs every bench at every corner and mismatch sample and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is in signoff/pending. |
| ngspice 45 with XSPICE d_cosim | all circuit simulation; the controller runs in it on Icarus Verilog through d_cosim |
| Icarus Verilog 13, Yosys with read_slang | the controller, compiled for d_cosim and synthesised as a check |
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
| layout | the interpolator's layout script and its picture renderer |
| seizecarrier | gm/ID tables and the measurements (errors, lock, sweep, detector sign) |
| signoff | the sign-off configurations, their copies of the locked limits, signoff/pending, and signoff/crossed (the crossed corners, not run by CI) |
| tests | unit tests of the measurements; tests/cases holds inputs that the project writes, tests/faults the planted faults |
| doc | design review and design notes |
