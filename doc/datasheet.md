# kilhist datasheet

kilhist is a 3-bit, 200 MS/s flash quantizer for the column read-out of an analog
in-memory-compute accelerator, in SKY130 with 1.8 V devices. Seven comparator slices decide
the column voltage against seven programmable thresholds, and an equalization logic moves the
thresholds on line so that the eight output codes occur about equally often, whatever the shape
of the column voltage distribution. You drive it with a column buffer, two references, a
common mode and a clock, and you read a 3-bit code every period.

Each slice samples the column onto a 5-bit binary array of MIM units, then moves the bottom
plates to the references to subtract its threshold, and decides with a StrongARM sense
amplifier and a NAND latch. A matched dummy array samples the common mode for the other
comparator input. A binary-search mux tree encodes the seven decisions. Every fourth
conversion the logic takes the code and moves one threshold at each level of the tree by one
step toward its decision.

Figures in this datasheet come from the benches of `signoff/kilhist.toml`. Each table names
its run and whether the figure comes from the schematic (transistors with junction areas and
estimated wire loads), the extracted slice, the model of the bank or the RTL.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | in | column voltage, VCM - 0.4 V to VCM + 0.4 V |
| VCM | in | common mode, 0.9 V |
| VREFP, VREFN | in | references, VCM +- 537 mV for the drawn slice, VCM +- 479 mV for the slice's schematic |
| CLK | in | 200 MHz clock, a conversion starts on each rising edge |
| T1_0 .. T7_4 | in | threshold codes of slices 1 to 7, bit 4 the most significant |
| D2 D1 D0 | out | output code, D2 the most significant |
| CLK_EQ | out | clock of the equalization logic, once every four conversions |
| VDD, VSS | supply | 1.71 V to 1.89 V |

The equalization logic (`rtl/equalizer.sv`, module `equalizer`) is placed beside the quantizer
and clocked by CLK_EQ. Its inputs must meet the timing below, relative to the rising edge of
CLK_EQ at the block.

| Input | Valid after the edge, at most | Held after the edge, at least |
|---|---|---|
| code | 18.0 ns | 0.3 ns |
| train, load, load_index, load_code | 10.0 ns | 0.3 ns |
| rst_n | asynchronous | |

rst_n asserts the reset at once. Its release passes a two-stage synchronizer, so the logic
leaves reset on the second CLK_EQ edge after rst_n rises. The thresholds settle within 4 ns of
each edge at the slow corner, which leaves 16 ns of the period to the route, the buffers and
the slices' code latches.

| Port | Direction | Function |
|---|---|---|
| clk | in | CLK_EQ |
| rst_n | in | asynchronous reset, active low |
| train | in | on-line equalization while high |
| load | in | writes load_code into threshold load_index |
| load_index[2:0] | in | threshold 1 to 7 |
| load_code[4:0] | in | code to write |
| code[2:0] | in | D2 D1 D0 |
| thresholds[34:0] | out | T1 to T7, slice k on bits 5k-1 to 5k-5 |

## Operating conditions

| Parameter | Value |
|---|---|
| supply VDD | 1.71 V to 1.89 V |
| temperature | -20 C to 85 C |
| VCM | 0.9 V |
| VREFP - VCM, VCM - VREFN | 537 mV for the drawn slice (design notes, codes search on the extracted slice recorded by commit 7f94805), 479 mV for the slice's schematic |
| input range | VCM +- 0.4 V |
| VIN source | column buffer of 100 ohm or less |
| references and VCM sources | 10 ohm and 1 nH each, decoupled on chip by 458 pF on each node |
| CLK | 0 to VDD, 100 ps edges, 50 ohm source |

The threshold of slice k is 25 mV x (Tk - 16) about VCM, so codes 0 to 31 reach -400 mV to
+375 mV, and Qk is 1 when VIN lies above it. The reference span cancels the attenuation of the
top-plate parasitic and centres the gain between the MIM corners. With 479 mV the drawn slice,
whose top plates carry more parasitic, fails the ramp row and the exponential entropy row.

## Conversion timing

Every phase follows the rising edge of CLK. The sample is taken when TRACK falls, and VIN may
change from the falling edge of CLK (2.5 ns after the rising edge) until the next rising edge.
At ss_hot and ss_cold a full-scale step at that time is not settled within the error budget's
settling figure, so the previous sample still moves the threshold of the next decision. An input
step earlier in the period has not been characterised.

The times below are in ns after CLK crosses half the supply at the pin, from the decision
bench (slice schematic with the whole clock generator) in the CI run of commit f2bf02a.

| Event | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| TRACK falls, the sample is taken and the code latches close | 0.22 | 0.28 | 0.26 | 0.16 |
| DAC rises, the bottom plates leave VCM | 0.39 | 0.48 | 0.46 | 0.29 |
| CLK_EQ rises, every fourth period | 0.49 | 0.62 | 0.60 | 0.37 |
| CMP rises, the StrongARM fires | 1.38 | 1.77 | 1.73 | 1.04 |
| Q valid, 5 mV past the threshold | 1.72 | 2.19 | 2.18 | 1.30 |
| TRACK rises, the code latches open | 2.16 | 2.74 | 2.70 | 1.64 |

The code D of a conversion is valid two mux levels after Q and stays until the next decision.
CLK_EQ rises before CMP, so the logic takes the code of the previous conversion. A new
threshold code waits in the slice's closed code latches and takes effect from the next
conversion.

| Corner | Process | VDD | Temperature | Resistors and MIM |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_hot | slow | 1.71 V | 85 C | high |
| ss_cold | slow | 1.71 V | -20 C | high |
| ff_cold | fast | 1.89 V | -20 C | low |

## Electrical characteristics

Schematic of the whole quantizer or of one slice, CI run of commit f2bf02a. The entropy rows
come from the model of the bank with parameters that the same bench took from the slice's
schematic at each corner.

| Parameter | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| decision time at 5 mV past code 16 | at most 1.5 ns | 0.35 ns | 0.47 ns | 0.50 ns | 0.27 ns |
| threshold step, smallest | at least 17.5 mV | 24.4 mV | 25.6 mV | 25.3 mV | 23.1 mV |
| threshold step, largest | at most 32.5 mV | 26.6 mV | 27.2 mV | 27.5 mV | 25.9 mV |
| thresholds monotonic over 32 codes | yes | yes | yes | yes | yes |
| offset sigma, 30 mismatch samples | at most 10 mV | 6.16 mV | | | |
| ramp, bubbles and missing codes | none | none | none | none | none |
| ramp, transition error with uniform codes | at most 25 mV | 6.5 mV | 8.1 mV | 17.8 mV | 18.6 mV |
| power at 200 MS/s, logic excluded | at most 2.0 mW | 1.56 mW, fails with the drawn slice | | | |
| input-referred noise, estimate from .noise | 1 mV (stretch) | 0.55 mV | 0.65 mV | 0.53 mV | 0.48 mV |
| kickback | 4 mV (stretch) | 2.69 mV | 1.37 mV | 1.45 mV | 2.92 mV |
| error budget | at most 25 mV | 20.6 mV | 37.1 mV | 53.0 mV | 32.4 mV |
| entropy, uniform input, model | at least 2.9 bit | 2.9997 | 2.9999 | 2.9998 | 2.9997 |
| entropy, Gaussian input, model | at least 2.9 bit | 2.9998 | 2.9999 | 3.0000 | 2.9999 |
| entropy, exponential input, model | at least 2.9 bit | 2.9997 | 2.9998 | 2.9997 | 2.9883 |
| model against slice, 32 thresholds | at most 6 mV | 2.97 mV | 2.34 mV | 3.91 mV | 2.66 mV |
| closed-loop code errors, 128 conversions | none | none | none | none, fails with the drawn slice | none |
| entropy closed around the transistors, Gaussian input | at least 2.9 bit | 2.96 bit | | | |

The error budget misses its limit at ss_hot, ss_cold and ff_cold. Its terms, in mV:

| Corner | Kickback | Settling | Gain error | Step error | 3 x noise | Sum |
|---|---|---|---|---|---|---|
| tt | 2.7 | 3.3 | 5.6 | 7.4 | 1.7 | 20.6 |
| ss_hot | 1.4 | 9.9 | 18.4 | 5.4 | 1.9 | 37.1 |
| ss_cold | 1.4 | 11.6 | 29.4 | 8.9 | 1.6 | 53.0 |
| ff_cold | 2.9 | 3.6 | 15.9 | 8.5 | 1.4 | 32.4 |

The gain error is the end-code error at codes 0 and 31 after the offset at code 16 is removed.
It comes from the top-plate parasitic, about 22 % of the plate, which the MIM corners do not
scale. You can read it as a gain error of the threshold scale, which the equalization
absorbs, because the thresholds are placed by the histogram and not by their codes. Settling
holds the track settling of a full-scale step in the bank and the DAC settling with the
reference droop.

The slice thresholds at each corner, as found by the codes bench, against their programmed
values:

![Slice thresholds](thresholds.png)

The drawn slice is judged on its own in `signoff/slice.toml`. Extracted, it decides in
0.69 ns at tt, 0.92 ns at ss_hot, 0.97 ns at ss_cold and 0.54 ns at ff_cold (CI run of
f2bf02a). The quantizer's rows above still simulate the slice's schematic.

## Equalization

| train | load | Operation |
|---|---|---|
| 1 | 0 | on-line equalization |
| 0 | 0 | codes held at their running averages |
| x | 1 | load_code written into threshold load_index |

While train is high, each rising edge of CLK_EQ moves three thresholds by one code. T4 moves up
when D2 is 1 and down when it is 0. T2 or T6, as D2 selects, moves toward D1. T1, T3, T5 or T7,
as D2 and D1 select, moves toward D0. Codes saturate at 0 and 31. A threshold therefore dithers
by a code or two about the median of its partition, and the histogram is flat over any window
in which training runs.

Beside each code the logic keeps a running average with 12 fraction bits, which the update
never reads. Its weight is 1 on the first update after reset or after a LOAD of that threshold,
halves each time the number of updates doubles, and stays at 1/256 from the 256th update on.
The average follows its code one CLK_EQ edge after each update. When train falls, the next
CLK_EQ edge loads every code with its rounded average, so the held codes sit at the centre of
the dither. LOAD writes the code and its average, restarts its
weight, and takes priority over the hold in the same cycle. Reset loads the uniform codes 4, 8,
12, 16, 20, 24 and 28.

You can leave training on, which is the normal operation and gives the entropy rows above. To
freeze the thresholds, drop train once they have converged and hold it low. The average of a
deep threshold, which updates on about one CLK_EQ edge in four, forgets its path from the
start codes over a few hundred of its own updates, so allow some thousands of CLK_EQ edges
after convergence. The entropy bench drops train after 131,072 conversions (32,768 CLK_EQ
edges, 655 us). Held codes give less entropy than training on, because a snapshot of the
codes is not balanced over the following inputs. The entropy bench in the CI run of commit
f2bf02a judged 16,384 conversions with the codes held after its 65,536 judged with training
on (model, at each corner's slice parameters):

| Input, codes held | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| uniform | 2.9936 bit | 2.9921 bit | 2.9903 bit | 2.9951 bit |
| Gaussian | 2.9556 bit | 2.9859 bit | 2.9490 bit | 2.9824 bit |
| exponential | 2.9538 bit | 2.8640 bit | 2.9172 bit | 2.8504 bit |

The held exponential input falls below 2.9 bit at ss_hot and ff_cold, so keep training on
where the entropy matters.

![Code histograms](histograms.png)

The logic is checked in Icarus by a self-checking testbench around the model, which compares
every code and every running average with a reference on each CLK_EQ edge, and by a reset test
that starts with every input unknown (RTL, CI run of commit f2bf02a):

| Check | Result |
|---|---|
| comparisons of the self-checking testbench | 193,569, no failure |
| LOAD T4 = 5, 256 updates, TRAIN dropped | T4 held at 16, its dither 12 to 18 with mean 15.41 |
| LOAD with TRAIN high, then TRAIN dropped | all 14 loaded codes kept |
| threshold bits unknown after reset | none of 420 sampled |

The logic goes through the stock OpenROAD flow on sky130hd with slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty and a 5 % derate on cells and wires, constrained as in the
input timing table above and an output delay of 16 ns on the thresholds. In the CI run of
commit f2bf02a the routed block has no routing or antenna violation, 0.373 ns of setup slack at
the slow corner and 0.166 ns of hold slack at the fast corner. A run at commit 84495b2 with the
same RTL gave the same figures and 3,709 cells in 25,764 um2 on a die of 77,201 um2.

## Known limitations

- The error budget misses its 25 mV limit at ss_hot, ss_cold and ff_cold (above).
- The quantizer's rows, the offset and the model agreement are judged on the slice's schematic.
  The drawn slice is judged extracted for its decision time only.
- The power row fails with the drawn slice, whose wiring on the phase, bottom-plate and PR nets
  switches every conversion.
- The crossings of the supply, temperature and passive ranges outside the four corners have not
  been run.
- An input step before the falling edge of CLK has not been characterised.

`signoff/pending` lists every open item with its reason. The plots are drawn by
`scripts/datasheet_plots.py` (`make plots`) from the runs that they name.
