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
| Decision time at 5 mV, code 16 (at most 1.5 ns) | 0.36 ns | 0.47 ns | wrong decision | 0.28 ns | decision |
| Thresholds monotonic over 32 codes | yes | yes | yes | yes | codes |
| Smallest step (at least 17.5 mV) | 21.7 mV | 1.1 mV | 20.3 mV | 22.0 mV | codes |
| Largest step (at most 32.5 mV) | 27.7 mV | 48.3 mV | 37.3 mV | 26.1 mV | codes |
| Monotonic in 20 mismatch samples | 20 of 20 | | | | codes, samples |
| Offset sigma, 30 samples (at most 10 mV) | 10.9 mV | | | | offset, samples |
| Ramp bubbles (none) | 0 | 18 | 5 | 1 | ramp |
| Ramp missing codes (none) | 0 | 0 | 0 | 0 | ramp |
| Ramp transition error (at most 25 mV) | 9.3 mV | 13.7 mV | 15.4 mV | 20.3 mV | ramp |
| Power at 200 MS/s (at most 2.0 mW) | 1.49 mW | | | | power |
| Error budget (at most 25 mV) | 15.6 mV | 89.0 mV | not measured | 29.6 mV | budget |
| Noise from .noise, stretch (1 mV) | 0.56 mV | 0.66 mV | not measured | 0.49 mV | budget |
| Kickback, stretch (4 mV) | 1.78 mV | 1.92 mV | not measured | 2.33 mV | budget |
| Closed-loop code errors (none) | 0 | 1 | 1 | 0 | loop |
| Equalized entropy, Gaussian (at least 2.9 bit) | 2.958 bit | | | | equalize |

Each figure was printed by `signoff sim signoff/kilhist.toml BENCH --corner CORNER` on the
schematic, with the circuits of this release. Blank cells are rows that the specification
judges at typical only. At typical the error budget is 1.8 mV of kickback, 3.6 mV of
settling, 3.9 mV of end-code gain error, 4.7 mV of step error and three times 0.56 mV of
noise. The first cut works at typical, where every row is met except the offset sigma. The
slow and fast corners are not met yet, and `doc/design_notes.md` says what was tried. The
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
| VREFP, VREFN | in | references, VCM +- 453 mV at the typical corner (schematic) |
| CLK | in | 200 MHz clock, low for tracking, high for conversion |
| T1_0 .. T7_4 | in | threshold codes, bit 4 the most significant |
| D2 D1 D0 | out | output code |
| CLK_EQ | out | clock of the equalization logic, every fourth conversion |
| VDD, VSS | supply | 1.71 to 1.89 V |

The threshold of slice k relative to VCM is 25 mV x (Tk - 16), and Qk is 1 when VIN lies above
it. Uniform codes (4, 8, ..., 28) place the thresholds at -300 mV to +300 mV.

## Timing

The clock generator derives every phase from the rising and falling edges of CLK. The times
below are from a transient of the whole quantizer at typical (schematic), measured after CLK
crosses half the supply at the pin. That transient was a copy of the power deck with edge
measures added, run by hand and not kept as a bench, and Q valid is CMP plus the decision
time of the decision bench.

| Time | Event |
|---|---|
| 0.17 ns after CLK rises | TRACK falls, the code latches close |
| 0.25 ns | DAC rises, the bottom plates leave VCM |
| 0.35 ns | CLK_EQ rises, every fourth period |
| 1.22 ns | CMP rises |
| about 1.6 ns | Q valid |
| 2.5 ns | CLK falls, then CMP (0.24 ns later) and DAC (0.26 ns later) fall |
| 3.0 ns | TRACK rises, 0.24 ns after DAC has fallen, and the code latches open |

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
bench after the others.

| Bench | What it runs | Wall time at tt |
|---|---|---|
| decision | three conversions at code 16, 5 mV below, above and below the threshold | 25 s |
| codes | 32 codes by bisection, 8 steps in a 40 mV window, 257 conversions | 5.6 min |
| offset | code 16 by bisection, 10 steps in a 160 mV window, 30 samples | 1.6 min for 30 |
| ramp | -350 mV to +350 mV in 2 mV steps, uniform codes, 351 conversions | 17.5 min |
| power | 64 conversions of a seeded Gaussian input, uniform codes | 4.6 min |
| budget | kickback, track and DAC settling, 32-code bisection, .noise | 6.2 min |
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
