# kilhist

kilhist is a 3-bit, 200 MS/s flash quantizer in SKY130 for the column read-out of an analog
in-memory-compute accelerator. Its seven thresholds place themselves by on-line histogram
equalization: the middle threshold moves toward the median of the input, and each deeper
threshold toward the median of the partition between its parents, so that every output code
occurs about equally often whatever the shape of the column voltage distribution.

Each of the seven slices samples the column onto a 5-bit binary MIM threshold array, moves the
bottom plates to the references to subtract its programmed threshold, and decides with a
StrongARM and a NAND latch. A binary-search mux tree encodes the seven decisions, and the
equalization logic, clocked every fourth conversion, writes the 35 threshold bits back.

## Block diagram

```
 VIN  VCM  VREFP  VREFN                          CLK (200 MHz)
  |    |     |      |                             |
  |    |     |      |                  +----------+----------+
  |    |     |      |                  |   clock_generator   |--> TRACK TRACKB DAC CMP
  |    |     |      |                  +----------+----------+
  |    |     |      |                             +--> CLK_EQ (every fourth period)
 +------------------------------------------------+
 | slice 1..7                                     |
 |  sample_switch --> threshold_array (code Tk) --+--> strongarm --> sr_latch --> Qk
 |  sample_switch --> threshold_array (code 16) --+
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

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire
loads), from the run named beside it. Nothing is drawn yet, so no figure comes from an
extracted layout, and the model of the bank is not built yet. `signoff/pending` lists every
row that is not met or not built, with its reason.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|
| Decision time at 5 mV, code 16 (at most 1.5 ns) | 0.42 ns | 0.50 ns | 0.51 ns | wrong decision | decision |
| Thresholds monotonic over 32 codes | yes | yes | yes | yes | codes |
| Smallest step (at least 17.5 mV) | 23.8 mV | 25.0 mV | 25.0 mV | 22.5 mV | codes |
| Largest step (at most 32.5 mV) | 26.3 mV | 26.9 mV | 27.5 mV | 25.0 mV | codes |
| Monotonic in 20 mismatch samples | 20 of 20 | | | | codes, samples |
| Offset sigma, 30 samples (at most 10 mV) | 10.9 mV | | | | offset, samples |
| Ramp bubbles (none) | 0 | 18 | 5 | 1 | ramp |
| Ramp missing codes (none) | 0 | 0 | 0 | 0 | ramp |
| Ramp transition error (at most 25 mV) | 9.3 mV | 13.7 mV | 15.4 mV | 20.3 mV | ramp |
| Power at 200 MS/s (at most 2.0 mW) | 2.008 mW | | | | power |
| Error budget (at most 25 mV) | 17.9 mV | 89.0 mV | not measured | 29.6 mV | budget |
| Noise from .noise, stretch (1 mV) | 0.55 mV | 0.66 mV | not measured | 0.49 mV | budget |
| Kickback, stretch (4 mV) | 1.68 mV | 1.92 mV | not measured | 2.33 mV | budget |
| Closed-loop code errors (none) | 0 | 1 | 1 | 0 | loop |
| Equalized entropy, Gaussian (at least 2.9 bit) | 2.958 bit | | | | equalize |

Each figure was printed by `signoff sim signoff/kilhist.toml BENCH --corner CORNER` on the
schematic. Blank cells are rows that the specification judges at typical only. The decision
and codes rows, the power and the budget at typical come from runs with the clock generator
that ends each conversion once the decision is latched and with the time-step ceilings and
searches of the Benches section. The other cells are from the circuits and benches before
those changes, and their benches still have to be rerun. At typical the error budget is
1.7 mV of kickback, 5.2 mV of settling, 5.0 mV of end-code gain error, 4.3 mV of step error and
three times 0.55 mV of noise. At typical every row is met except the offset sigma and the
power, which counts absorbed power as zero (see Benches). At ff_cold the slice holds Q high
in every conversion of the decision bench, so that row is missed there. The other slow and
fast corners are not met yet, and `doc/design_notes.md` says what was tried. The
equalize bench moved the code histogram of a Gaussian input (sigma 132 mV) from 18 22 26 28
47 32 65 18 over its first 256 conversions to 57 74 88 66 46 62 40 79 over its last 512.

## Tools you need

The sign-off command `signoff` is part of this machine's tool set and is the project's
sign-off: `signoff run signoff/kilhist.toml` runs every bench at every corner and judges each
figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list. The benches also need
ngspice 45, Icarus Verilog and Python 3
with numpy and pytest, all of which this machine provides or `make` installs.

## Quick start

Two commands do all the set-up on a fresh machine. The first runs the closed loop at typical
and prints the code histogram before and after equalization, and the second runs the tests:

```
make demo
make test
```

`make bench BENCH=ramp CORNER=ss_hot` runs one bench at one corner, and `make signoff` runs the
whole sign-off.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | in | column voltage, about VCM +- 0.4 V, through the column buffer |
| VCM | in | common mode, 0.9 V |
| VREFP, VREFN | in | references, VCM +- 479 mV (schematic) |
| CLK | in | 200 MHz clock, low for tracking, high for conversion |
| T1_0 .. T7_4 | in | threshold codes, bit 4 the most significant |
| D2 D1 D0 | out | output code |
| CLK_EQ | out | clock of the equalization logic, every fourth conversion |
| VDD, VSS | supply | 1.71 to 1.89 V |

The threshold of slice k relative to VCM is 25 mV x (Tk - 16), and Qk is 1 when VIN lies above
it. Uniform codes (4, 8, ..., 28) place the thresholds at -300 mV to +300 mV.

## Timing

The clock generator derives every phase from the rising edge of CLK and ends each
conversion once the decision is latched: DAC and CMP fall and TRACK rises without waiting
for CLK to fall. The times below are from the decision bench (schematic, slice with the
whole clock generator), in ns after CLK crosses half the supply at the pin, on the
conversion at 10 ns, where CLK_EQ also rises. Each was printed by
`signoff sim signoff/kilhist.toml decision --corner CORNER`.

| Event | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| TRACK falls, the code latches close (`track_fall_ns`) | 0.22 | 0.28 | 0.25 | 0.16 |
| DAC rises, the bottom plates leave VCM (`dac_rise_ns`) | 0.41 | 0.50 | 0.49 | 0.31 |
| CLK_EQ rises, every fourth period (`clk_eq_rise_ns`) | 0.51 | 0.64 | 0.64 | 0.39 |
| CMP rises (`cmp_rise_ns`) | 1.40 | 1.79 | 1.77 | 1.06 |
| Q valid (`q_valid_ns`) | 1.71 | 2.20 | 2.22 | wrong decision |
| TRACK rises, the code latches open (`track_rise_ns`) | 2.20 | 2.78 | 2.75 | 1.67 |

Q valid is printed only when the conversion decides right. At ff_cold, Q stays high in every
conversion of the bench, so neither Q valid nor the decision time is measured there.

The equalizer samples the code of the previous conversion, which the SR latches hold until the
current decision. A new code waits in the closed code latches and takes effect from the next
conversion.

## Equalization logic

`rtl/equalizer.sv` updates three thresholds on each rising edge of CLK_EQ while TRAIN is high:
T4 moves toward D2, T2 or T6 (as D2 selects) toward D1, and T1, T3, T5 or T7 (as D2 and D1
select) toward D0. Codes saturate at 0 and 31. Reset loads the uniform codes, and LOAD writes
LOAD_CODE into threshold LOAD_INDEX. The word width and the slice count are parameters.

The hold of codes at their running averages when TRAIN falls is not built yet. When it is,
LOAD must write LOAD_CODE into the code and into its average with a zero fraction, and a hold
must change codes only on the falling edge of TRAIN and never the code being loaded in that
cycle. Otherwise a loaded code returns toward the uniform codes when TRAIN falls.

## Benches

Wall times are from single runs at tt while other benches shared the 8 cores. The whole of
`.ci/run` took 47 and 49 minutes in two runs on 8 cores, 44 and 48 of them in `signoff run`, which starts the equalize
bench after the others. The ramp, loop and equalize times were taken with a 500 ps ceiling, and
the equalize time also with a looser truncation tolerance. With the 100 ps ceiling and the
default tolerance, the equalize bench should take about 45 minutes, an estimate from the rate
of the power bench, so its time-out is 90 minutes.

| Bench | What it runs | Wall time at tt |
|---|---|---|
| decision | three conversions at code 16, 5 mV below, above and below the threshold, and the phase times | 19 s |
| codes | 32 codes by bisection, 6 steps in a 40 mV window, 193 conversions | 4.7 min |
| offset | code 16 by bisection, 8 steps in a 160 mV window, 30 samples | 20 s for one |
| ramp | -350 mV to +350 mV in 2 mV steps, uniform codes, 351 conversions | 17.5 min |
| power | 64 conversions of a seeded Gaussian input, uniform codes | 6.0 min |
| budget | kickback, track and DAC settling, 32-code bisection, .noise | 6.4 min |
| loop | 128 conversions of a seeded Gaussian input, logic acting, capture flops | 8 min |
| equalize | 768 conversions of a seeded Gaussian input from uniform codes | 29.3 min |

Each bench drives the IP through the source impedances of the specification: 100 ohm on VIN,
10 ohm and 1 nH on each reference and on VCM, 50 ohm and 100 ps edges on CLK. Slice benches
run one slice with the whole clock generator, one seventh of the decoupling, the phase loads of
the six other slices and an encoder input on Q. Seeded inputs are in `tests/cases/`, written by
`scripts/make_cases.py`.

The closed-loop benches (loop and equalize) stop after every CLK rise that CLK_EQ follows,
replay the captured codes through the equalizer RTL in Icarus, and move the threshold sources
before their `sky130_fd_sc_hd__buf_2` drivers, as the routed logic would after its
clock-to-output time. The loop bench captures D with `sky130_fd_sc_hd__dfxtp_1` flops on
CLK_EQ. ngspice's d_cosim was tried first and is not used, for the reasons in
`doc/design_notes.md`.

The threshold searches (codes, offset and the bisection of the budget bench) run one
conversion for each step and read the decision during the track phase that follows. The codes
search takes 6 steps in a 40 mV window about each programmed threshold, a resolution of
0.625 mV against the 17.5 mV and 32.5 mV step limits. The offset search takes 8 steps in a
160 mV window, the same resolution against the 10 mV limit on sigma, and the window holds the
spread of the 30 samples. A search whose decisions all fall on one side has not bracketed its
threshold, so its window moves by its own width toward that side and the search starts again,
at most three times. A code that is still not bracketed is written as `code below|above
volts`, and the post fails on it. The post also refuses a bracket that ends at a window edge
or lies off the grid of its search.

Every transient states its time-step ceiling, 10 ps in the decision bench and 100 ps in the
bisection and the quantizer benches. The budget decks run with 10 ps and 20 ps
steps, which ngspice takes as their ceilings. A coarse step acts as a comparator offset in
this design, so a ceiling holds only if a rerun with a quarter of it moves no threshold by
more than 0.5 mV and changes no count, at ss_hot. To check one, run the bench and then

```
python3 scripts/step_check.py build/signoff/kilhist.sim.codes/spec/codes/ss_hot
```

which copies the run's deck with every ceiling divided by four into a new folder (the run
folder with `_quarter` appended, or `--out`), runs it and the same post, and prints both sets
of figures with the largest threshold move and any changed count. For the budget command it
reruns the decks that the budget wrote. It exits with 0 when the ceiling holds, 1 when it does
not, and 2 when a file is missing, a run fails or a figure does not parse. Note that a move of
one grid step (0.625 mV) already exceeds 0.5 mV, so the check passes only when every bracket
stays where it was.

The 10 ps ceiling of the decision bench holds at ss_hot: a 2.5 ps rerun moved the decision
time from 0.503 ns to 0.507 ns and each phase time by under 3 ps. The 100 ps ceiling of the
bisection does not hold at ss_hot. Against a 25 ps run, codes 18 and 19 moved by 1.9 mV in
opposite directions and the smallest step fell from 25.0 mV to 23.1 mV, and a further rerun of
that 25 ps run at 6.25 ps again moved code 8 by 1.9 mV and six codes by 1.25 mV. The moves do
not shrink with the step, so the scatter of about 2 mV that is left is not set by the ceiling
alone, and its cause is not found yet. The bisection keeps 100 ps, because 25 ps was no
better. All of these are codes runs on the schematic.

The power bench averages the current of each bench source over 64 conversions and prints the
power that each delivers (`supply_mw`, `vrefp_mw`, `vrefn_mw`, `common_mode_mw`). VREFN and
VCM absorb power on average, because the charge that the arrays take from the supply and
VREFP returns through them. A source that absorbs power is counted as zero in `power_mw`,
with no credit, because the external source that sinks that current burns the power, and the
energy was already counted where it left VDD or VREFP. At tt (schematic, `signoff sim
signoff/kilhist.toml power --corner tt`) the supply delivers 1.600 mW and VREFP 0.408 mW,
VREFN absorbs 0.086 mW and VCM 0.098 mW, so `power_mw` is 2.008 mW, where a sum with signs
would give 1.823 mW.

## Slice layout

The comparator slice is drawn by `layout/slice.py`, a KLayout Python script that draws every
device and wire itself, and `make layout` writes `build/layout/slice.gds` with it. Device sizes
come from the table at the top of the script, which mirrors the schematics. When a width in
the schematic changes, change the same entry in the table and rebuild: rows, fingers and
channels grow by themselves. The StrongARM input width takes `make layout INPUT_PAIR_W=6`
(or `SLICE_INPUT_PAIR_W` in the environment).

![Slice layout](doc/slice_layout.png)

Both threshold arrays share one 8 x 8 common-centroid matrix of MIM units in alternate
columns, inside a ring of dummy units whose plates are tied to VSS. The array devices lie in
two rows below the matrix, the main array's on the left and the dummy array's in mirror order
on the right, wired through one channel between the rows. The channel's lanes are listed in
the script in a fixed order, and the main array's bit-4 plates run between VCM and the dummy
array's bit-4 plates, because at mid-scale they move against every other group. The top
plates leave the matrix on metal 4 over a shield tied to VSS.

The front end sits above the dummy array's devices, at the right of the picture: the two
sample switches as mirror images, then the StrongARM, then the rest of the SR latch. The
StrongARM is drawn by hand about its own axis, 5.6 um wide. Its input pair is a cross quad
(XM1 bottom left and top right), every strip shares its diffusion, and OUTP and OUTN run
straight up their own columns. The latch input inverters sit on both outer sides of the
StrongARM, so the comparator outputs never leave it. The top plates come in on metal 4.

| Command | What it does |
|---|---|
| `make layout` | draws the slice |
| `make picture` | redraws `doc/slice_layout.png` with KLayout's LayoutView |
| `signoff extract signoff/slice.toml slice` | matches the layout against the schematic and writes `build/extracted/slice.spice` in seconds |
| `signoff run signoff/slice.toml` | DRC in both decks, LVS, extraction, the decision row at every corner and the planted layout fault |

The figures below come from `signoff run signoff/slice.toml` (size, area, DRC, LVS, decision
times) and `signoff extract signoff/slice.toml slice` (wiring), both on the extracted layout
of this version. The slice measures 216.6 um x 64.6 um (13,998 um2). It is
clean in the KLayout deck and in Magic's full rules, and LVS matches it with the schematic.

| Extracted net | Wiring (fF) |
|---|---|
| TOPP | 55.0 |
| TOPN | 49.7 |
| OUTP, OUTN | 2.7, 2.7 |
| XP, XN (StrongARM) | 3.5, 3.5 |
| whole slice | 1,098 |

| Corner | Decision time (ns) |
|---|---|
| tt | 0.68 |
| ss_hot | 0.91 |
| ss_cold | no decision (5) |
| ff_cold | 0.52 |

At ss_cold the main array's plates have not settled when CMP rises. In the decision deck of
`signoff sim signoff/slice.toml decision --corner ss_cold`, rerun with the top plates
probed, they are 3.6 mV apart the wrong way with 5 mV of overdrive, where the same deck with
`--schematic` has 4.1 mV the right way. The extracted bottom-plate wiring (17 to 73 fF a
group) and the 35 fF on PR slow the groups that go up to VREFP. `signoff/pending` keeps this
open.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit for each block |
| `rtl/` | the equalization logic |
| `benches/` | ngspice decks, and `benches/lib/` for their fixtures and the replay program |
| `kilhist/` | measurements and the budget bench (Python) |
| `tests/` | pytest tests, seeded input cases and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `layout/` | the slice layout script and its picture script |
| `doc/` | design notes and the design review table |
