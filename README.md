# kilhist

kilhist is a 3-bit, 200 MS/s flash quantizer in SKY130 for the column read-out of an analog
in-memory-compute accelerator. Its seven thresholds place themselves by on-line histogram
equalization: the middle threshold moves toward the median of the input, and each deeper
threshold toward the median of the partition between its parents, so that every output code
occurs about equally often whatever the shape of the column voltage distribution.

Each of the seven slices samples the column onto a 5-bit binary MIM threshold array, moves the
bottom plates to the references to subtract its programmed threshold, and decides with a
StrongARM and a NAND latch. A matched dummy array, 32 units whose bottom plates an always-on
gate holds at VCM, samples the common mode for the other comparator input through a replica of
the column buffer. A binary-search mux tree
encodes the seven decisions, and the equalization logic, clocked every fourth conversion,
writes the 35 threshold bits back.

## Block diagram

```
 VIN  VCM  VREFP  VREFN                          CLK (200 MHz)
  |    |     |      |                             |
  |    +-- 100 ohm poly --> VCMS       +----------+----------+
  |    |     |      |                  |   clock_generator   |--> TRACK TRACKB DAC CMP
  |    |     |      |                  +----------+----------+
  |    |     |      |                             +--> CLK_EQ (every fourth period)
 +------------------------------------------------+
 | slice 1..7                                     |
 |  VIN  --> sample_switch --> threshold_array (code Tk) ---+--> strongarm --> sr_latch --> Qk
 |  VCMS --> sample_switch --> dummy_array (held at VCM) ----+
 +------------------------+-----------------------+
                          | Q1..Q7
                    +-----+-----+
                    |  encoder  |  binary-search mux tree
                    +-----+-----+
                          | D2 D1 D0 --------------------------------> code
                    +-----+------+
                    | equalizer  |  SystemVerilog, clocked by CLK_EQ
                    +-----+------+
                          +--> T1..T7, 5 bits each, back to the slices
 reference_decap: 458 pF on each of VREFP, VREFN and VCM
```

One conversion takes one period of CLK. When CLK rises, TRACK falls and the switches hold the
column on the top plates. DAC then moves the bottom plates of the main array from VCM to VREFP
or VREFN by the code, and CMP fires the StrongARM once the plates have settled. Three stages
after CMP a latch in the clock generator ends the conversion: CMP and DAC fall, the plates
return to VCM, and TRACK rises about 2.2 ns after CLK (2.74 ns at ss_hot, schematic, from the
timing table of the datasheet), without waiting for CLK to fall. The track phase then lasts until the next CLK rise. The dummy side
samples VCMS, which reaches VCM through a 100 ohm poly resistor shared by the seven dummy
switches, so both switches of a slice open into the same source impedance as the column
buffer and their charge injection cancels.

## Results

The table gives every row of `signoff/kilhist.toml` at every corner, as printed by `signoff run
signoff/kilhist.toml` in the CI run of commit f2bf02a on a clean clone, whose transistor
figures are the same as those of the CI run of f2113d9. The transistor rows
come from the schematic (transistors with junction areas, and estimated wire loads outside the
slice). The entropy rows come from the model, with parameters that the same bench took from the
slice's schematic at that corner, and the agreement row compares the model with that
schematic. The slice is drawn, and its own configuration (`signoff/slice.toml`) judges it
extracted, but the quantizer's rows still simulate the slice's schematic, for the reasons at the
end of the section on the slice layout. The rows of the logic come from the RTL in Icarus and
from the routed logic on sky130hd.
`signoff/pending` lists every row that is not met or not built, with its reason.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Decision time at 5 mV, code 16 (at most 1.5 ns) | 0.35 ns | 0.47 ns | 0.50 ns | 0.27 ns |
| Thresholds monotonic over 32 codes | yes | yes | yes | yes |
| Smallest step (at least 17.5 mV) | 24.4 mV | 25.6 mV | 25.3 mV | 23.1 mV |
| Largest step (at most 32.5 mV) | 26.6 mV | 27.2 mV | 27.5 mV | 25.9 mV |
| Monotonic in 20 mismatch samples | 20 of 20 | | | |
| Offset sigma, 30 samples (at most 10 mV) | 6.16 mV | | | |
| Ramp bubbles (none) | 0 | 0 | 0 | 0 |
| Ramp missing codes (none) | 0 | 0 | 0 | 0 |
| Ramp transition error (at most 25 mV) | 6.5 mV | 8.1 mV | 17.8 mV | 18.6 mV |
| Power at 200 MS/s (at most 2.0 mW) | 1.56 mW, fails with the drawn slice | | | |
| Error budget (at most 25 mV) | 20.6 mV | 37.1 mV | 53.0 mV | 32.4 mV |
| Noise from .noise, stretch (1 mV) | 0.55 mV | 0.65 mV | 0.53 mV | 0.48 mV |
| Kickback, stretch (4 mV) | 2.69 mV | 1.37 mV | 1.45 mV | 2.92 mV |
| Closed-loop code errors (none) | 0 | 0 | 0, fails with the drawn slice | 0 |
| Equalized entropy, Gaussian (at least 2.9 bit) | 2.96 bit | | | |
| Entropy, uniform input, model (at least 2.9 bit) | 2.9997 bit | 2.9999 bit | 2.9998 bit | 2.9997 bit |
| Entropy, Gaussian input, model (at least 2.9 bit) | 2.9998 bit | 2.9999 bit | 3.0000 bit | 2.9999 bit |
| Entropy, exponential input, model (at least 2.9 bit) | 2.9997 bit | 2.9998 bit | 2.9997 bit | 2.9883 bit |
| Model against slice, 32 thresholds (at most 6 mV) | 2.97 mV | 2.34 mV | 3.91 mV | 2.66 mV |
| Logic bench failures, RTL (none) | 0 of 193,569 checks | | | |
| Unknown outputs after reset, RTL (none) | 0 | | | |
| Flow violations, routed logic (none) | 0 | | | |
| Setup slack, slow corner (at least 0) | 0.373 ns | | | |
| Hold slack, fast corner (at least 0) | 0.166 ns | | | |

Blank cells are rows that the specification judges at typical only, and the logic's rows run
once, with no transistor corner. The benches that print each figure are named in the Benches
section below. With the codes held after training, the entropy bench printed these figures,
which no row judges:

| Held codes, model | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| uniform | 2.9936 bit | 2.9921 bit | 2.9903 bit | 2.9951 bit |
| Gaussian | 2.9556 bit | 2.9859 bit | 2.9490 bit | 2.9824 bit |
| exponential | 2.9538 bit | 2.8640 bit | 2.9172 bit | 2.8504 bit |

The held exponential input gives less than 2.9 bit at ss_hot and ff_cold. The held codes are
a snapshot at the end of training and are judged over 16,384 conversions after it, so use
on-line training where the entropy matters.

The error budget is met at typical only. Its terms, in mV, come from the same budget runs:

| Corner | Kickback | Settling | Gain error | Step error | 3 x noise | Sum |
|---|---|---|---|---|---|---|
| tt | 2.7 | 3.3 | 5.6 | 7.4 | 1.7 | 20.6 |
| ss_hot | 1.4 | 9.9 | 18.4 | 5.4 | 1.9 | 37.1 |
| ss_cold | 1.4 | 11.6 | 29.4 | 8.9 | 1.6 | 53.0 |
| ff_cold | 2.9 | 3.6 | 15.9 | 8.5 | 1.4 | 32.4 |

The gain error comes from the top-plate parasitic, about 22 % of the plate, against MIM units
that move by -19.5 % and +22.6 % at the cap corners, and `doc/design_notes.md` records the
attempts on it.

Three planted faults run in the sign-off of `signoff/kilhist.toml`, and all three were caught
in that run. `fault_dummy_gate_narrow` writes the dummy array's n common-mode device at a tenth
of its width, and the decision row catches it at every corner (5 ns, a wrong decision).
`fault_strongarm_inp_quarter` writes the StrongARM's signal-side input device at a quarter of
its width, which raises every threshold of the slice by 126 to 152 mV, and the model's
exponential row catches it at every corner (1.97 to 2.34 bit; design notes, planted StrongARM
fault). The layout script draws both from the schematic, so each faulted copy's layout carries
the slip. `fault_logic_level2_sign` turns the step of T2 and T6 away from their decision, and
the logic bench counted 48,486 failures. The slice's configuration plants
`fault_layout_wrong_bit`, one matrix unit strapped to the wrong bit, which LVS catches.

## Tools you need

The sign-off command `signoff` is part of this machine's tool set and is the project's
sign-off. `signoff run signoff/kilhist.toml` runs every bench of the quantizer at every corner
and judges each figure against the specification, and `signoff run signoff/slice.toml` adds
DRC, LVS and extraction for the drawn slice. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is on the pending list. The benches also
need ngspice 45, Icarus Verilog, KLayout's Python module (`$PYTHON_EXE`) for the layout, and
Python 3 with numpy and pytest, all of which this machine provides or `make` installs. The
flow bench of the logic needs OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys, OpenROAD and
KLayout on the path, and the sky130_fd_sc_hd Liberty under `$PDK_ROOT`.

## Quick start

Two commands do all the set-up on a fresh machine. The first characterises one slice at
typical on transistors, runs the model of the bank with the equalization logic on a Gaussian
input, and prints the code histogram at the random start codes and after equalization (about
5 minutes). The second runs the tests:

```
make demo
make test
```

`make closed-loop` runs the same equalization closed around the transistors of the whole
quantizer at typical (about an hour). `make logic` runs the two benches of the equalization
logic in Icarus (about 20 seconds), and `make flow` takes the logic through the OpenROAD flow
to a routed block (about 16 minutes). `make bench BENCH=ramp CORNER=ss_hot` runs one bench at
one corner, `make layout` draws the slice, and `make signoff` runs the whole sign-off of the
quantizer. `.ci/run` builds everything, runs the tests and both sign-off configurations side by
side, and prints the pending list.

## Datasheet

`doc/datasheet.md` gives the pins, the operating conditions, the conversion timing at every
corner, the electrical characteristics, the operation of the equalization logic and the known
limitations, with the runs that made each figure. Its plots are drawn by `make plots` from the
run folders that it names.

## Equalization logic

`rtl/equalizer.sv` updates three thresholds on each rising edge of CLK_EQ while TRAIN is high
and LOAD is low: T4 moves one code toward D2, T2 or T6 (as D2 selects) toward D1, and T1, T3,
T5 or T7 (as D2 and D1 select) toward D0. Codes saturate at 0 and 31. The word width and the
slice count are parameters.

The operation table and the ports are in the datasheet.

| Register (each threshold) | Width | Reset value |
|---|---|---|
| code Tk | 5 bits | 4k (4, 8, ..., 28) |
| running average | 5 bits and 12 fraction bits | 4k, zero fraction |
| update count | 9 bits, stops at 256 | 0 |
| gear of the next average step | 4 bits | 0 |
| pending average step | 1 bit | 0 |

One registered copy of TRAIN and a two-stage synchronizer that releases reset are shared by
all seven thresholds. Reset asserts at once, and the registers leave reset on the second
CLK_EQ edge after rst_n rises. Because at most one threshold of each tree level updates on an
edge, the average step is computed once for each level (T4, T2 or T6, and T1, T3, T5 or T7)
and written into the threshold that updated.

On the edge after the n-th update of a threshold since reset or since its last LOAD, the
average moves by (new code - average) x 2^-g with g = floor(log2 n), limited to 8, so the
weight is 1 on the first update, 1/2 on the next two, 1/4 on the four after them, and 1/256
from the 256th. The shift is rounded: (difference + 2^(g-1)) >>> g for g above 0. An update
at a saturated code still counts and still moves the average. The average trails its code by
one edge because the code input arrives 2 ns before the edge (the flow's input delay), which
leaves time for the one-code step of the threshold but not for the average's adders.

The clock edge that first sees TRAIN low after it was high (the registered copy high, TRAIN
low) loads every code with its average rounded to the nearest code, except a code that LOAD
writes on the same edge. A hold on the edge right after an update rounds the average from
before that update. LOAD writes LOAD_CODE into the code and into its average with a zero
fraction, restarts its update count and drops a pending average step, so a code loaded while
TRAIN is high stays when TRAIN falls.

### Logic benches

Two benches run the RTL in Icarus, through `python3 -m kilhist.logic logic` and `python3 -m
kilhist.logic reset`. `make logic` runs both through `signoff sim`. Each works in
`$SIGNOFF_DIR`, or in `build/logic` when you run it by hand, and fails with a message on
stderr when Icarus fails to compile or run or its last count line is missing or garbled.

The logic bench (`benches/lib/logic_tb.sv`) closes the loop through the model of the bank,
with the parameters of `tests/cases/logic_model.txt` (ideal 25 mV steps, offsets of -2.6 to
+2.1 mV, 1 mV rms noise) and seed 5. The testbench holds its own reference of the logic,
written from the rules above with integer codes and averages, which steps on every CLK_EQ edge. Every
code and every running average is compared with it 1 ns after each edge and 0.1 ns after each
assertion of reset. The reference is never set back to the RTL's state, so a wrong step keeps
counting until a LOAD or a reset clears it. The first 40 misses are printed with their time
and phase.

| Phase | Input | CLK_EQ cycles | What it drives |
|---|---|---|---|
| reset | Gaussian, TRAIN low | 11 | reset asserted at 1 ns, 8 idle cycles after release |
| uniform, gaussian, exponential, bimodal | the entropy bench's three shapes, then two 40 mV Gaussians at +-200 mV | 1500 each | training from the uniform codes onward |
| saturation at 0 and at 31 | -1 V, then +1 V | 200 each | T1, T2 and T4 held at 0, then T4, T6 and T7 held at 31 |
| loads while training, loads while idle | Gaussian, uniform | 2000, 300 | a LOAD in 15 % and 30 % of cycles, random index 0 to 7 and code (index 0 writes nothing and stops training) |
| train toggled | exponential | 3000 | TRAIN inverted in 20 % of cycles, a LOAD in 5 % |
| resets | Gaussian | 681 | 12 resets asserted between clock edges while training, each held for 1 to 3 cycles |
| sequence a | Gaussian, 50 mV rms, median at slice 4's threshold at code 16 | 262 | T4 loaded with 5, 256 updates, then TRAIN dropped |
| sequence b | Gaussian | 415 | for each threshold, a LOAD with TRAIN high and TRAIN dropped on the next edge, then a LOAD on the edge that drops TRAIN |

In sequence (a) the held T4 must lie within one code of the centre of its dither, which is
taken as the mean of T4 after updates 129 to 256. In sequence (b) the loaded code must stay
for 4 cycles after TRAIN falls. Both are counted as checks beside the comparisons. The bench
prints `failures`, the misses, and `checks`, the comparisons made, so that a bench that checks
nothing shows it.

The reset bench (`benches/lib/reset_tb.sv`) leaves every input of the equalizer, the clock
among them, at x until reset is asserted. The clock then starts and the other inputs are
driven to 0, and reset is released between clock edges. The bench counts the x or z bits of
the thresholds after each of the next 12 cycles (4 idle, 4 training on known codes and 4
after TRAIN falls, so that the hold shows any unknown average) and prints their sum as
`unknown_outputs`, a bit unknown in 3 cycles counting 3 times.

The figures below come from the RTL in Icarus in the CI run of commit f2bf02a.

| Figure | Value |
|---|---|
| logic.failures | 0 |
| logic.checks | 193,569 |
| reset.unknown_outputs | 0 of 420 sampled bits |
| Sequence (a), held T4 | 16 |
| Sequence (a), T4 after updates 129 to 256 | 12 to 18, mean 15.41 |
| Sequence (a), running average of T4 at the hold | 15.79 |
| Sequence (b) | all 14 loaded codes stayed |
| Updates held at a saturated code | 570 at 0 and 558 at 31 |

The planted fault `fault_logic_level2_sign` inverts the direction of T2 and T6, so that both
step away from their decision. In the same CI run the logic bench printed 48,486 failures on
the patched copy.

### Flow

`python3 -m kilhist.flow` takes `rtl/equalizer.sv` through the stock OpenROAD-flow-scripts
flow in `$FLOW_HOME` for sky130hd, from synthesis in Yosys (slang frontend) to the routed and
filled block and its final report. `make flow` runs it through `signoff sim`. The flow works in
`$SIGNOFF_DIR/orfs`, or in `build/flow/orfs` when you run the module by hand, and that folder
is emptied first. Nothing that the flow writes belongs in the repository. Its settings are
`flow/config.mk` and `flow/constraint.sdc`, and `flow/corner_slack.tcl` writes the two slack
reports at the end of the flow. The flow uses 2 cores, a core utilization of 30 % and seed 1
for the detailed router.

Both Liberty corners are loaded in one session, so placement, the clock tree and routing
repair setup and hold against both, each with 0.1 ns of margin.

| Constraint | Value |
|---|---|
| CLK_EQ (port clk) | 20 ns period |
| code, input delay | 18.0 ns max, 0.3 ns min |
| train, load, load_index, load_code, input delay | 10.0 ns max, 0.3 ns min |
| rst_n | false path |
| thresholds, output delay | 16.0 ns |
| Input drive | sky130_fd_sc_hd__buf_2 |
| Derate, cells and wires | 0.95 early, 1.05 late |
| Slow corner | ss, 100 C, 1.60 V |
| Fast corner | ff, -40 C, 1.95 V |

TRAIN, LOAD and the load word come from registers of the host on CLK_EQ and change seldom, so
they are given half the period. rst_n asserts at once and is released through the equalizer's
own two-stage synchronizer, so no path from it is timed. The synchronizer's output is timed as
the reset of every other register.

The bench prints three figures. It fails with a message on stderr when the flow fails, when
the SDC that the flow wrote has lost either derate, or when a log, a report or a count is
missing or cannot be read.

| Figure | What it counts |
|---|---|
| violations | DRC violations after the detailed router's last iteration, plus the nets that fail the antenna check after routing |
| setup_slack_ns | worst setup or recovery slack at the slow corner, derated, on the extracted routed block |
| hold_slack_ns | worst hold or removal slack at the fast corner, derated, on the same block |

The figures below come from the routed logic (sky130hd, slow and fast Liberty) in the CI run
of commit f2bf02a. A run of `python3 -m kilhist.flow` at commit 84495b2, with the same RTL and
flow settings, gave the same three figures.

| Figure | Value |
|---|---|
| flow.violations | 0 |
| flow.setup_slack_ns | 0.3732 ns |
| flow.hold_slack_ns | 0.1662 ns |
| cells, without fill | 3,709 (run of 84495b2) |
| cell area, die area | 25,764 um2, 77,201 um2 (run of 84495b2) |

The worst setup path runs from code[2] into T4, and the worst hold path from the reset
synchronizer into the update counter of T1. The run of 84495b2 took 16 minutes on 2 cores and
27.9 CPU-minutes, most of them in detailed routing, and the CI run 15.7 minutes. The design
notes (late code input and the running average) give the runs before it, which missed setup
at the slow corner.

## Model of the bank

`model/quantizer_model.sv` is a real-number SystemVerilog model of the seven slices and the
encoder. It carries the runs that are too long for transistors, and its parameters come from
the transistor slice at the same corner. Slice k at code c, with bits b0 to b4, has the
threshold

```
x = b0 w0 + b1 w1 + b2 w2 + b3 w3 + b4 w4 - w4
t = offset + gain x + cubic x^3
```

in volts about VCM. The DAC word x is taken about code 16, where it is zero, because the
channel of the sample switch's p dummy makes the top plate's charge nonlinear in the
threshold, and weights taken low in the range would not hold at the top. On each rising edge
of CLK every slice compares the input plus a Gaussian noise draw of its own with its
threshold, and the code of the mux tree appears one decision delay after the edge. The word
width and the slice count are parameters, and an input beyond the range saturates the code.

The model reads its parameters from a text file named by `+parameters=FILE`, with the lines
`bits 5`, `slices 7` and one line for each slice:

| Field | Unit |
|---|---|
| `slice k` | slice number, 1 to 7 in order |
| offset | V |
| w0 to w4 | V |
| gain | |
| cubic | 1/V^2 |
| noise | V rms |
| delay | s |

A missing, short or garbled file stops the model with a line that starts
`quantizer_model: error:`.

### Characterisation

The entropy and agreement benches first characterise one slice at their corner, through the
slice netlist that the other slice benches simulate, with the decks of the slice fixture.

| Parameter | Taken from |
|---|---|
| w0 to w3 | mean of the steps t(16 + 2^i) - t(16) and t(15) - t(15 - 2^i) |
| w4 | t(16) - t(15) + w0 + w1 + w2 + w3 |
| offset, gain, cubic | least-squares fit of t at codes 0, 8, 15, 16, 24 and 31 |
| noise | the budget bench's sampled noise of both plates and the StrongARM's input-referred noise, from .noise |
| delay | CMP rise plus the slower decision, 5 mV either side of the threshold found at code 16, from the decision deck |

The 13 codes (0, 7, 8, 11, 13, 14, 15, 16, 17, 18, 20, 24 and 31) are bisected over +-650 mV in
13 steps (0.16 mV), one conversion a step, with a warm-up conversion at each code's first
input. A code whose decisions all fall on one side leaves its threshold outside the window,
and the bench fails. The window is wider than the input range so that a slice with a large
offset, such as the planted StrongARM fault, is still characterised.

### Entropy and agreement

The entropy bench gives the seven model slices the characterised slice plus an offset each,
drawn with a fixed seed at the specification's 10 mV sigma. It loads random start codes into
`rtl/equalizer.sv`, raises TRAIN, and runs the model and the logic in Icarus for 65,536
conversions of adaptation and 65,536 judged, with training on throughout. The three inputs are
uniform over +-0.4 V, a zero-mean Gaussian with sigma 132 mV, and an exponential with mean
160 mV starting at -0.4 V. It prints `uniform_bits`, `gaussian_bits` and `exponential_bits`,
the entropy of each judged histogram, and logs each histogram at the start codes and after
equalization. It then drops TRAIN, so that the codes are held at their running averages, and
prints the entropy of 16,384 more conversions for each shape (`uniform_held_bits`,
`gaussian_held_bits`, `exponential_held_bits`), which no row judges.

The agreement bench predicts all 32 thresholds with the model
(`benches/lib/model_thresholds_tb.sv`), then bisects each on the slice in a +-20 mV window
about its prediction, in 7 steps (0.3125 mV), again with a warm-up conversion at each code's
first input. It prints `max_error_mv`, the largest
difference over the 32 codes, where a code not bracketed in its window counts as 20 mV, and
`codes_used`, the 13 codes of the characterisation. The other 19 codes were never fitted.

## Benches

| Bench | What it runs | Corners, samples |
|---|---|---|
| decision | three conversions at code 16, 5 mV below, above and below the threshold, and the phase times | 4 corners |
| codes | 32 codes by bisection, code 0 in 7 steps in a 40 mV window, each later code first in 5 steps in a 10 mV window after the threshold below it | 4 corners, 20 mismatch samples at tt |
| offset | code 16 by bisection, 9 steps in a 160 mV window | 30 mismatch samples at tt |
| ramp | -350 mV to +350 mV in 2 mV steps, uniform codes, 351 conversions | 4 corners |
| power | 64 conversions of a seeded Gaussian input, uniform codes | tt |
| budget | kickback, track and DAC settling, 32-code bisection, .noise | 4 corners |
| loop | 128 conversions of a seeded Gaussian input, logic acting, capture flops | 4 corners |
| equalize | 768 conversions of a seeded Gaussian input from uniform codes | tt |
| entropy | characterisation of 13 codes, .noise and a decision run, then the model with the equalizer for three input shapes | 4 corners |
| agreement | the same characterisation, then all 32 codes bisected about the model's prediction | 4 corners |
| logic | the equalizer RTL around the model, compared with a reference on every CLK_EQ edge, in Icarus | none |
| reset | the equalizer RTL from unknown inputs through reset, in Icarus | none |
| flow | the equalizer RTL through OpenROAD-flow-scripts to a routed sky130hd block, timed with slow and fast Liberty | none |

Each bench drives the IP through the source impedances of the specification: 100 ohm on VIN,
10 ohm and 1 nH on each reference and on VCM, 50 ohm and 100 ps edges on CLK. Slice benches
run one slice with the whole clock generator, one seventh of the decoupling and an encoder
input on Q. VIN and VCMS also carry the input and dummy switches and plates of the six other
slices, behind the same 100 ohm column buffer and its replica, and the phases carry estimates
of the rest of their loads. Seeded inputs are in `tests/cases/`, written by
`scripts/make_cases.py`.

### CPU time

The CI run of commit 284c252 in a fresh clone (HOME from mktemp, nothing else on the machine)
finished in 24 minutes 10 seconds on 8 cores and used 146 CPU-minutes of user time (from
`time` around the whole `.ci/run`), exit 0, within the 75 minutes and 420 CPU-minutes that CI
must keep to. The least and greatest figure of every row equal those of the results above,
from the run of f2bf02a, whose decks are the same. That run and the run of b8d4700 took
78 minutes 20 seconds and 438 CPU-minutes, and 70 minutes 49 seconds and 451 CPU-minutes, on a
machine about three times slower (the equalize bench took 62.6 minutes there against 18.0
here), so `signoff/pending` keeps the bound open (`ci_time`).

The wall minutes of each run are read from the first and last file that its run folder holds,
and the start from the first file of any run. The ramp, loop and equalize runs, nine in all,
start together on the 8 cores, so a run's wall time is longer than its CPU time. signoff starts
a configuration's runs in the order of its locked rows, and the planted faults run after the
last bench (20 to 24 minutes after the first run began).

| Bench | Runs | Wall minutes in the CI run of 284c252, all runs | Longest run | Start after the run began |
|---|---|---|---|---|
| ramp | 4 | 31.5 | 8.8 | 0 |
| codes | 24 | 29.7 | 1.3 | 8 |
| equalize | 1 | 18.0 | 18.0 | 0 |
| loop | 4 | 16.4 | 4.7 | 0 |
| agreement | 4 | 13.7 | 3.6 | 4 |
| entropy | 4 | 9.1 | 2.3 | 13 |
| flow | 1 | 6.5 | 6.5 | 13 |
| budget | 4 | 5.8 | 1.6 | 9 |
| offset | 30 | 2.8 | 0.1 | 14 |
| power | 1 | 1.1 | 1.1 | 14 |
| decision | 4 | 0.3 | 0.1 | 16 |
| logic, reset | 2 | 0.1 | 0.1 | 16 |
| all benches | 83 | 135 | | |

The flow uses 2 cores. On a machine with 2 cores the 146 CPU-minutes of this run would need
about 75 minutes, and the 451 of the slower machine about 225, over CI's 120.

### Closed loop

The closed-loop benches (loop and equalize) stop after every CLK rise that CLK_EQ follows,
replay the captured codes through the equalizer RTL in Icarus, and move the threshold sources
before their `sky130_fd_sc_hd__buf_2` drivers, as the routed logic would after its
clock-to-output time. The loop bench captures D with `sky130_fd_sc_hd__dfxtp_1` flops on
CLK_EQ. ngspice's d_cosim was tried first and is not used, for the reasons in
`doc/design_notes.md`.

The bench removes the replay's rawfile before each call, and the replay writes the number of
codes that it replayed beside the threshold bits. If that number is not the count of codes
captured so far, or no rawfile loads, the deck prints `replay failed at edge N` and quits
with exit code 1, so the run gives no figure. With training on, every update moves T4 by
exactly one code, so the loop post also checks T4 at each conversion where an update takes
effect (conversion 6 and every fourth after it). Each such edge where T4 did not move by one
code, and each move of T4 between edges, counts as a code error, and the post prints the
number of edges checked (`edges`).

### Threshold searches and the time step

The threshold searches (codes, offset and the bisection of the budget bench) run one
conversion for each step and read the decision during the track phase that follows. The codes
search (and the budget's bisection) takes 7 steps in a 40 mV window about the programmed
threshold of code 0, a resolution of 0.3125 mV against the 17.5 mV and 32.5 mV step limits.
Each later code is searched first in a 10 mV window of 5 steps on the same grid, which follows
the threshold just found: its low edge lies 20 mV above the low end of the previous code's
bracket, so it is centred within half a grid step of 25 mV above the previous threshold. A
following window that does not bracket its threshold is dropped with its decisions, and the
code is searched again in the 40 mV window about its programmed threshold, as code 0 is. The
offset search takes 9 steps in a 160 mV window, the same resolution against the 10 mV limit
on sigma. A search reports a bracket of its grid, so a figure moves by whole grid steps, and
the resolution lies below the 0.5 mV of the step criterion below, which a move of one step
may then meet. A 40 mV or 160 mV window whose decisions all fall on one side has not
bracketed its threshold, so it moves by its own width toward that side and the search starts
again, at most three times. A code that is still not bracketed is written as
`code below|above volts`, and the post fails on it. The post also refuses a bracket that ends
at a window edge, lies off the grid of its search or lies in no window that the search could
have used.

`kilhist.search` builds a listed search for the fixture: each code of a list is searched
once in a window of a given width and step count about a centre of its own, with no shift,
and a code that it does not bracket is reported apart instead of failing the run.

Every transient states its time-step ceiling: 10 ps in the decision bench, 50 ps in the
quantizer benches and 25 ps in the bisection. The budget decks run with 10 ps and 20 ps
steps, which ngspice takes as their ceilings. Every bench runs with `reltol=1e-4 trtol=70`
(`[spice] options` of both configurations): the floating top plates drift by a few
millivolts over a conversion at the default reltol of 1e-3, and trtol=70 keeps the
truncation-error test at the default's 7 x 1e-3, which saves half the time points. A coarse
step acts as a comparator offset in this design, so a ceiling holds only if a rerun with a quarter of it moves no threshold by more
than 0.5 mV and changes no count, at ss_hot. To check one, run the bench and then

```
python3 scripts/step_check.py build/signoff/kilhist.sim.codes/spec/codes/ss_hot
```

which copies the run's deck with every ceiling divided by four into a new folder (the run
folder with `_quarter` appended, or `--out`), runs it and the same post, and prints both sets
of figures with the largest threshold move and any changed count. For the budget command it
reruns the decks that the budget wrote, and for the entropy and agreement benches it runs the
bench again with each of its decks quartered, the bisection script that they include as well.
Every figure has a tolerance, given in the table below, and a figure that the table does not
cover stops the check before the rerun with `no tolerance for figure NAME`. It exits with 0
when the ceiling holds, 1 when it does not, and 2 when a file is missing, a run fails, a
figure does not parse or has no tolerance. A move of one grid step (0.3125 mV) stays within
0.5 mV.

| Figures | Largest move |
|---|---|
| thresholds, transitions, and figures in mV that hold one threshold (`offset_mv`, `transition_error_mv`, the budget's `kickback_mv`, `settling_mv`, `noise_mv`) | 0.5 mV |
| differences of two thresholds (`step_min_mv`, `step_max_mv`, `gain_error_mv`, `step_error_mv`, `max_error_mv`) | 1.0 mV |
| the budget's `total_mv` | 4.5 mV, the sum of its terms' moves with noise counted three times |
| times (`time_ns` and the phase times in ns, the decision bench's meas lines in seconds) | 0.01 ns |
| power in mW and source currents | 1 % of the run's value |
| entropy in bits | 0.01 bit |
| Q at the decision bench's checks | 10 mV |
| counts (`bubbles`, `missing_codes`, `monotonic`, `code_errors`, `checked`, `edges`, `threshold_errors`, `codes_used`) | none |

The reruns below were judged before every figure had a tolerance, when only thresholds,
counts, bits and `max_error_mv` had one. All are on the schematic, at
ss_hot unless another corner is named, each on the commit that recorded it (from 753ad57
to 0094906, `git log -- README.md`), with the circuits of f2113d9.

- The decision bench's 10 ps holds, on the schematic and on the extracted slice of
  `signoff/slice.toml`, and so do the budget's decks and its bisection (at most 0.313 mV).
- The model benches hold: the entropy bench moved no figure, and the agreement bench, with a
  warm-up conversion at each code's first input, moved its 45 thresholds by at most 0.462 mV.
  Without the warm-up, code 29 of the agreement search moved by 0.99 mV.
- The threshold searches at 25 ps hold: the codes search with its following windows moved 11
  of 32 thresholds by one grid step and none by more, and the 30 offset samples at tt moved by
  one grid step at most (sigma 6.156 and 6.147 mV).
- The quantizer benches' 50 ps: the loop and the power bench (at tt) held. The ramp kept every
  count and its transition error (8.09 and 8.08 mV) but moved one transition by one 2 mV step
  of the ramp, which the 0.5 mV criterion does not allow, because the ramp's transitions lie on
  its input steps. The equalize bench at 12.5 ps (tt, 127 minutes) gave 2.9668 bit
  against 2.9636, with 4 of its 192 captured codes changed and its histogram after adaptation
  moved by up to 5 conversions in a code.

The design notes (Newton tolerance, search ceiling and search resolution) give every figure,
and the ramp and the equalize bench stand in `signoff/pending` (`step_convergence`).

`crossed/kilhist_crossed.toml` runs the shortest bench of each block (decision for the slice,
loop and power for the quantizer) at three crossings of the specification's ranges that the
locked corners leave out, with rows of its own at the specification's limits:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ff_low_hot` | ff | 1.71 V | 85 C | typical |
| `ss_passives_low` | ss | 1.71 V | 85 C | low |
| `ff_passives_high` | ff | 1.89 V | -20 C | high |

It reuses the benches, cells and solver settings of `signoff/kilhist.toml`. The locked limits
file cannot be included, because its corners would be added to the crossings, so each row
repeats the limit of the locked row of the same name, and a test compares the two. The power
row is a stretch row there, because the specification gives power at 1.8 V and 27 C only.
`make crossed-corners` runs it with `signoff sim` (about 13 CPU-minutes a corner), and CI
does not run it.

### Power

The power bench averages the current of each bench source over 64 conversions and prints the
power that each delivers (`supply_mw`, `vrefp_mw`, `vrefn_mw`, `common_mode_mw`). VREFN and
VCM absorb power on average, because the charge that the arrays take from the supply and
VREFP returns through them. A source that absorbs power is counted as zero in `power_mw`,
with no credit, because the external source that sinks that current burns the power, and the
energy was already counted where it left VDD or VREFP. At tt (schematic, CI run of f2113d9) the
supply delivers 1.362 mW and VREFP 0.203 mW, VREFN absorbs 0.040 mW and VCM 0.048 mW, so
`power_mw` is 1.565 mW, where a sum with signs would give 1.477 mW.

## Slice layout

The comparator slice is drawn by `layout/slice.py`, a KLayout Python script that draws every
device and wire itself, and `make layout` writes `build/layout/slice.gds` with it. The
floorplan is written out in the script: the matrix pattern, the order in which the device
groups stand in their rows, the lanes of each channel, the top-plate buses and the whole
StrongARM. Each pin takes the nearest free vertical slot to its lane, and each pin's net comes
from the flattened schematic, and so does each device's width and length. When a width in the
schematic changes, rebuild: rows, fingers and channels grow by themselves. The script has no
size options of its own, so every size, including the StrongARM's input widths, is changed
in the schematics under `circuits/`. The two input devices may differ in width, in which case the quad's gates
and drains move 60 nm out from TAIL. A row or a StrongARM that grows more than 13 um from its
rail's tap gets a second tap beside its devices, to keep within the 15 um of LU.2 and LU.3.

![Slice layout](doc/slice_layout.png)

Both threshold arrays share one 8 x 8 common-centroid matrix of MIM units in alternate
columns, inside a ring of dummy units whose plates are tied to VSS. The bottom plates leave
the matrix downwards and the top plates upwards, so the two never run side by side outside
it.

Below the matrix, each group's driver and return switches stand together in an n row and a
p row, directly under the matrix, with the dummy array's one common-mode gate to their right.
Each bottom-plate net comes down its columns to a lane of its own under the matrix, and then down
through one reserved slot of the n row to its group. The main array's reference switches and
DAC inverters stand among its groups, and its code buffers and code latches lie to the left,
where the supplies and the sampling phases rise to the front end.

Above the matrix, the two top-plate buses feed the front end. The StrongARM sits on the
matrix's centre line with TOPP entering from the left and TOPN from the right, and the two
sample switches stand on either side of it as mirror images. The rest of the SR latch sits
above the StrongARM, set side left and reset side right. The StrongARM is drawn by hand about
its own axis, 5.6 um wide. Its input pair is a cross quad (XM1 bottom left and top right),
every strip shares its diffusion, and OUTP and OUTN run straight up their own columns. The
latch input inverters sit on both outer sides of the StrongARM, so the comparator outputs never
leave it.

| Command | What it does |
|---|---|
| `make layout` | draws the slice |
| `make picture` | redraws `doc/slice_layout.png` with KLayout's LayoutView |
| `signoff extract signoff/slice.toml slice` | matches the layout against the schematic and writes `build/extracted/slice.spice` in seconds |
| `signoff run signoff/slice.toml` | DRC in both decks, LVS, extraction, the decision row at every corner and the planted layout fault |

The figures below come from the extracted layout of commit f2113d9: the wiring from the netlist
that `signoff extract signoff/slice.toml slice` writes, which `signoff run` simulates, and the
decision times from `signoff run signoff/slice.toml` in the CI run. The slice measures
102.2 um x 84.3 um (8,620 um2). It is clean in the KLayout deck and in Magic's full rules, and
LVS matches it with the schematic. The design notes (Slice layout) compare these figures with
the earlier floorplan.

| Extracted net | Wiring (fF) |
|---|---|
| TOPP, TOPN | 43.0, 42.7 |
| main array bottom plates, bits 4 to 0 and termination | 42.6, 37.3, 21.9, 18.0, 11.8, 9.9 |
| dummy array bottom plates | 56.8 |
| PR, NR (main array) | 28.7, 14.9 |
| OUTP, OUTN | 2.6, 2.6 |
| XP, XN (StrongARM) | 3.4, 3.4 |
| whole slice | 622 |

| Corner | Decision time (ns) |
|---|---|
| tt | 0.69 |
| ss_hot | 0.92 |
| ss_cold | 0.97 |
| ff_cold | 0.54 |

At ss_cold the slice decides with little margin: when CMP rises, the main array's plates are
still settling, and the top plates reach the right order only while the StrongARM regenerates.

The quantizer's rows in `signoff/kilhist.toml` still simulate the slice's schematic, and the
slice has no layout key there yet. With the key (hand runs on the extracted slice, recorded by
commit f8a9b28), an 85 ns run of the quantizer at tt took twice as long (each extracted slice holds 164 transistor fingers where the schematic has 98
devices) and the codes search 2.6 times as long, which CI cannot absorb. The extracted top
plates also carry about 37 fF more than the schematic's estimate, so the drawn slice takes
references of VCM +- 537 mV (design notes, codes search on the extracted slice recorded by
commit 7f94805), and with the schematic's 479 mV it fails the ramp row and the exponential
entropy row. `signoff/pending` keeps this open (`slice_layout_key`), and the design notes give the figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit for each block |
| `rtl/` | the equalization logic |
| `flow/` | the OpenROAD flow settings and constraints of the equalization logic |
| `model/` | the real-number model of the bank |
| `benches/` | ngspice decks, and `benches/lib/` for their fixtures, the replay program and the testbenches of the model and the logic |
| `kilhist/` | measurements, the budget bench, the model benches and the logic benches (Python) |
| `tests/` | pytest tests, seeded input cases and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `layout/` | the slice layout script and its picture script |
| `scripts/` | stimulus cases, the quarter-step check and the datasheet plots |
| `crossed/` | the crossed-corner configuration |
| `doc/` | datasheet, design notes and the design review table |
