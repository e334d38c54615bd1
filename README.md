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
| limiter | circuits/limiter.sp | 100 ohm termination, three resistively loaded CML stages (600, 600 and 300 mV), MIM coupling between stages |
| phase_detector | circuits/phase_detector.sp | DETFF1 to DETFF3 of cml_latch and cml_mux, level-shifting cml_buffer clocks, slave-latch taps, demodulating and dummy muxes |
| interpolator | circuits/interpolator.sp | degenerated buffers with sign crossbars, 16 arctangent-weighted units with their own pairs, gain and output stages |
| cml_to_cmos | circuits/cml_to_cmos.sp | complementary amplifier (NMOS pair on the tap, lvt PMOS pair behind source followers), threshold replica, two inverters |
| swing_bias | circuits/swing_bias.sp | reference diode, replica half circuit, servo amplifier driving the tail diode, start-up |
| demodulator | circuits/demodulator.sp | the top level, with estimated wire loads between blocks |
| controller | rtl/controller.sv | two synchronising flops, majority of three, step of one modulo 64, registered decode for both interpolators |

## Results

Every figure below is from the schematic, with estimated wire loads, through the sign-off
command's simulation (`signoff sim signoff/seizecarrier.toml BENCH --corner C`). The README is
updated from the whole sign-off run of CI, whose report is build/signoff/seizecarrier/report.json.

RESULTS_TABLE

Rows not yet met and parts not yet built are listed, with their reasons, in signoff/pending,
which CI prints.

## Use

`make typ` runs the whole demodulator from reset at 1.8 V and 27 C, 50 mVpp, and prints the lock
time (the first reversal of the code) and the errors against PRBS 2^7-1. `make check` is the test
command that CI runs: it builds the gm/ID tables and the controller from source, runs
`signoff run` on each configuration in signoff/, prints signoff/pending and runs the unit tests
(`python3 -m pytest tests`). `make gmid` alone writes the gm/ID tables to build/gmid.

SPEED_AND_CI

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. It runs every bench at every corner and mismatch sample and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is in signoff/pending. |
| ngspice 45 with XSPICE d_cosim | all circuit simulation; the controller runs in it on Icarus Verilog through d_cosim |
| Icarus Verilog 13, Yosys with read_slang | the controller, compiled for d_cosim and synthesised as a check |
| SKY130 PDK ($PDK_ROOT/sky130A) | device models, corners and the kit flip-flop that loads the outputs |
| Python 3.11, NumPy, pytest | gm/ID tables, measurements and their tests |

## Layout of the project

| folder | content |
|---|---|
| circuits | one block a file, hand-written SPICE subcircuits |
| benches | ngspice decks, the bench's PRBS source and its d_cosim top |
| rtl | the controller and its d_cosim wrapper |
| seizecarrier | gm/ID tables and the measurements (errors, lock, sweep, detector sign) |
| signoff | the sign-off configuration, its copy of the locked limits, and signoff/pending |
| tests | unit tests of the measurements; tests/cases holds inputs that the project writes |
| doc | design review and design notes |
