# Design notes

Each note is a failure met while the design was brought up, with its cause and the fix that
is now in the design. Figures are from the schematic, from `signoff sim signoff/kilhist.toml
BENCH --corner CORNER` or from a copy of that bench's deck run by hand in its run folder, as
each note says. The notes of the first release come first. Where a later note replaces the
fix of an earlier one, the earlier note says so.

## Comparator hysteresis from the SR latch

At code 16 the slice decided low with the input 5 mV above the threshold and high 5 mV
below it, and decided right only from about 20 mV (slice probe with ideal phases). The
StrongARM outputs drove the NAND latch directly, and the gate capacitance that each output
saw depended on the state that the latch held from the previous decision, which unbalanced
the regeneration. Each latch input now goes through two small inverters, so both comparator
outputs always see the same load. The slice then decided right at 2 mV of overdrive.

## Bottom plates too slow for CMP at 0.6 ns

With CMP 0.35 ns after DAC, the differential top-plate voltage at codes 0 and 31 was still
33 to 38 mV from its final value when the comparator fired. The p switches to VREFP have
their source at VREFP and their well at VDD, and a 6 um p device measured 1.25 kohm at
1.3 V of gate drive, about twice the hand estimate. The group drivers were widened to
1.2 um of p and 0.25 um of n for each unit, and the clock generator delays CMP by four
long-channel stages, so it now rises about 0.94 ns after DAC (CMP 1.17 ns after CLK in the
decision bench). The decision time is measured from CMP and is unaffected. The timing table
of the plan gives 0.6 ns for CMP; this design uses the later edge.

## Bottom plates not back at VCM before the next sample

The codes bench found every threshold 20 to 25 mV off in the direction of the previous
conversion's code. The common-mode switches were transmission gates of standard devices,
which measured 19 kohm-um (n) and 44 kohm-um (p) at 0.9 V, so the plates were still 40 to
70 mV from VCM when TRACK fell, and that error was sampled with the input. The common-mode
switches are now low-threshold n devices (4.6 kohm-um at 0.9 V), 0.5 um for each unit, which
return the plates in the 0.25 ns between DAC falling and TRACK rising.

## Sample switch and the top-plate parasitic

The same gap near mid-supply left the sample switch of standard devices at about 7 kohm at
0.9 V, a time constant of 1.9 ns against a track phase of 2.1 ns. It is now a transmission
gate of low-threshold devices (n 4 um, p 8 um at 0.35 um length) with half-size dummies.
The cost is top-plate parasitic: the threshold step fell from 25 mV to 23.0 mV at
vr = 426.7 mV, which puts the parasitic at about 16 % of the plate, over the 7 % that the
unit size was chosen for. The references are set to vr = 464 mV to bring the step back to
25 mV at typical. The gain then moves by about 3.5 % over the MIM corners, about 14 mV at
the end codes, which is over the 7 mV budget line for gain error. The p dummy, whose
channel is on during the conversion, is the largest single part of the parasitic.

## Dummy array code latches

The dummy array first took its tied code 16 through the same pass gates as the main array.
That gave -1.33 mV of systematic offset at code 16 (offset bench without mismatch), and
+0.08 mV with the code tied straight to the rails, because with CMP after full settling the
only effect left of the pass gates was their own charge. The dummy array's code is tied.

## Dummy array switching (first release)

The dummy array is now held at VCM, as the note on power below says.

The dummy array switches its bottom plates in the net-zero pattern of code 16, 16 units to
each reference, rather than holding them at VCM. Both top plates then see the same switch
feedthrough when DAC moves, and the dummy plate settles back to VCM well before CMP. It
doubles the reference charge of a slice, which the power bench includes.

## Offset search saturated

The first offset run used the 40 mV window of the code search, and one of the 30 mismatch
samples sat at its +20 mV edge, so its offset was known only to lie beyond it. The offset
bench now searches a window of +-80 mV in 8 steps, and every search shifts a window that does
not bracket its threshold.

## Closed loop through d_cosim

The first closed-loop benches ran the equalizer RTL inside ngspice through d_cosim and Icarus,
with capture flops, 100 ps bridges and buffers. Two things failed. The XSPICE hybrids change the
step control even with constant inputs: the same 45 ns of the quantizer took 1,851 accepted time
points with the harness and 815 without it, so a 768-conversion run would have taken close to
two hours. And the loop bench at tt stopped with "time reversal in Icarus Shim VPI" errors,
because ngspice rejected time points after the co-simulation had already advanced past them.

Both closed-loop benches now stop after every CLK rise that CLK_EQ follows, replay the captured
codes through the same equalizer RTL in Icarus (`benches/lib/equalizer_replay.sv`), and move the
threshold sources before their buffers, as the routed logic would after its clock-to-output time.
The loop bench keeps real `dfxtp_1` capture flops on CLK_EQ and reads them 1.5 ns after the CLK
rise, which checks the capture timing at every corner. The equalize bench reads D at 1.0 ns,
before the current decision. It first ran with `trtol=40`, which moved a slice threshold by 3 to
6 mV in bisection tests, and now keeps the default tolerance with a 100 ps step ceiling, as the
other quantizer benches do, because a coarse step acts as a comparator offset.

## Solver

KLU with device bypass took 38 % off the slice bench and about a third off the quantizer,
and moved a bisected threshold by under 0.2 mV, so `[spice] options` sets both. A looser
relative tolerance (reltol = 2e-3) moved the same threshold by 20 mV and was not used.

## Power

The power bench gave 2.37 mW against the 2.0 mW row. With separate supplies in a copy of the
deck, the clock generator drew 1.13 mW and the DAC inverters of the 14 arrays 0.84 mW, most of it
the gate charge of the 60 um shared VREFP switches. The shared switches are now 20 um (p) and
6 um (n) with their inverters halved, which also settled the code 0 plates better (1.8 mV against
2.4 mV of DAC error in the budget bench), because the smaller gate kicks VREFP less.
The clock generator's drivers were sized for 0.25 to 0.45 pF and a 0.1 pF wire on every phase, and they now drive the real loads
with a 35 fF wire estimate (about 250 um of metal). The bench now gives 1.49 mW.

## Slow corner, cold (first release)

This note is kept for its three attempts. The cause was found later, in the notes on code
storage and on the return to VCM below.

At ss_cold (1.71 V, -20 C) the slice decided wrong 5 mV past code 16, and its threshold at code
16 lay beyond -80 mV (offset bench without mismatch). Three attempts, each with the decision
bench at ss_cold:

1. Rail clamps on PR and NR (low-threshold n devices, on while DAC is low). The shared rails
   floated in the track phase and held the VREFP plates 0.3 to 0.5 V above VCM through the group
   drivers. The threshold at code 16 came back to -2.4 mV, but the decision at -5 mV stayed wrong.
2. The PR clamp as a low-threshold p device, because an n device at VCM hardly conducts at
   ss_cold. The threshold at code 16 moved to -1.0 mV, and the decision stayed wrong: at the end
   of the track phase both top plates were still 6 to 8 mV below their sources.
3. The p side of the sample switch in its own well tied to its input, to remove its body effect.
   Nothing changed, because the top plates lag the bottom plates: the VREFP groups were still
   13 mV above VCM 0.25 ns before TRACK fell, and after DAC rose the differential top-plate
   voltage still moved by 6 mV after CMP. This change was taken back out.

The remaining cause is the drive of the common-mode switches and of the p group drivers at
mid-supply and 1.71 V, which needs more width (and power) or a longer track phase. The rows
that it fails stand in `signoff/pending`.

## Offset sigma (first release)

The offset bench now gives 7.4 mV, as the note on the time step below says.

The offset bench gives 10.9 mV of sigma over its 30 samples at tt (range -17.7 to +40.1 mV),
against the 10 mV row. The StrongARM input pair is 4 um x 0.2 um, which was kept small
because its gate adds to the top-plate parasitic. A larger pair, with the references trimmed
again for the larger parasitic, or a preamplifier is the next step. The row stands in
`signoff/pending`.

## Threshold scatter at the corners (first release)

The cause was the step ceiling of the benches, in the note on the time step below.

At ss_hot, ss_cold and ff_cold the bisected thresholds do not follow a smooth line: at ss_hot
the steps run from 1.1 to 48.3 mV, and the ramp shows 18, 5 and 1 bubbles at the three
corners. At tt the steps run from 21.7 to 27.7 mV with no bubble. The budget bench at ss_hot
puts 60 mV into track settling, which points at the same slow return of the plates to VCM as
the cold corner, but the cause at ff_cold is not found yet. The rows stand in
`signoff/pending`.

## Time step

The StrongARM's regeneration is not held by ngspice's truncation-error control, so a coarse
step ceiling acts as a comparator offset that depends on the code and on the conversions
before. At ss_hot the first release's 200 ps ceiling moved bisected thresholds by up to
12.5 mV, and its 500 ps quantizer decks gave a ramp bubble every fourth conversion. Every
transient deck now states its ceiling (10 ps in the decision bench, 10 and 20 ps in the budget's decks,
50 ps in the quantizer decks, 100 ps in the threshold searches), and the quarter-step reruns
are in the note on step convergence below. The first release's threshold scatter (steps of 1.1 to
48.3 mV at ss_hot) is gone: the codes bench at 100 ps gives steps of 25.2 to 27.2 mV at
ss_hot (schematic, `signoff sim ... codes --corner ss_hot --samples 0`), and the offset sigma
fell from 10.9 mV to 7.4 mV over the same 30 samples (offset bench, schematic), because the
coarse step had added its own scatter to every sample. The searches now run at 25 ps (see
the note on Newton tolerance, search ceiling and search resolution).

## Code storage

At ss_cold the slice decided wrong 5 mV past code 16. The code latches stored the code on the
group-driver gates, and the bottom-plate swing pulled a stored 0 up to +0.23 V and a stored 1
down to 1.60 V through the drivers' gate-drain capacitance, so the main array's drivers lost
drive that the dummy array's tied gates kept. Each array now has two static inverters for each
bit between the code input and its group driver, the dummy's from tied inputs, and the code
latch stores on the first of them, which the plates cannot reach. The decision bench then
gave 0.50 ns at ss_cold (schematic).

## Return to VCM

The n-only return switches have 0.81 V of gate drive from VCM at ss_cold, with their body at
VSS, and the plates that sat at VREFP were still tens of mV above VCM when TRACK fell. The
return switches are now low-threshold transmission gates (0.75 um of n and 0.5 um of p for
each unit, twice that for the one-unit groups). With half that p width the settling deck at
ss_cold still showed the 16-unit group 28 mV above VCM 0.2 ns before TRACK fell, after a
conversion at code 0 (hand run of the budget's settling deck with the plates saved).

## Track phase and the bank

Seven plates share the 100 ohm column buffer, and each slice bench now loads VIN with the six
other input switches and plates (and VCMS with the six other dummy switches). With that load
the budget's settling deck gave 14.6 mV of track error at tt, 81.7 mV at ss_cold and 65.1 mV
at ss_hot, because the track phase was only 1.85 ns long at ss_cold (TRACK rose 0.9 ns after
CLK fell). The clock generator now ends the conversion once the decision is latched: three
stages after CMP set a latch that lowers CMP and DAC, TRACK rises once DAC has fallen, and the
latch clears when CLK falls. TRACK now rises 2.2 ns after CLK at tt and 2.75 ns at ss, and
CMP falls 0.3 ns after Q is valid at 5 mV of overdrive at ss. The inputs of the benches step
as CLK falls, after every decision is latched, so the step sees the whole track phase.

## Charge injection into the column

With the bank load, the decision bench failed at ff_cold: the top plates came apart by 7.6 mV
when TRACK fell (2.9 mV without the load), so the slice decided high 5 mV below code 16. The
seven input switches dump their channel charge into VIN as they open, while the dummy switch
opened into VCM and its decoupling. Switches sized for equal n and p channel charge (n 12 um,
p 8 um, both 0.35 um long) cut the step to 0.6 mV at ff_cold but added 20 fF of parasitic to
each plate. The dummy side now samples VCMS, which reaches VCM through a 100 ohm poly resistor
(a replica of the column buffer) shared by the seven dummy switches, so both switches open
into the same source. The top-plate difference at CMP then lies within 2.0 mV of its value
before TRACK fell at every corner (hand run of the decision deck at code 16, with the dummy
array held as the note on power with the wider switches says), and the decision bench passes at all four corners
(schematic).

## Power with the wider switches

The power bench gave 1.89 mW at tt with the wider switches and return gates, 1.63 mW of it
from the supply (schematic). A run with the supply split by block put 0.44 mW in the 14 arrays
and 0.12 mW in the comparators and latches, and about 1.07 mW in the clock generator and
encoder. The dummy arrays now hold their plates at VCM (DAC input tied low), which halves the
reference charge and removes the dummy's drivers from DAC, and the rail clamps are 2 um. The
bench then gave 1.42 mW net and 1.50 mW with absorbed power counted as zero (schematic).
Holding the dummy gave no offset at code 16: the decision bench still passes at all four
corners, within 40 ps of the same time for both polarities.

## Dummy array without drivers

The held dummy array kept a full copy of the main array's code buffers, group drivers,
shared switches and clamps, 51 devices a slice with their inputs tied. None of them moves,
yet they took more than half of the simulator's load time: a 60 ns run of the quantizer at
tt spent 32.3 s loading the matrix with them and 13.4 s without them, for the same number
of iterations (ngspice `rusage`). The dummy array is now its 32 units with one always-on
low-threshold transmission gate from the bottom plates to VCM, as wide as the main array's
common-mode switches together (n 25.5 um, p 17 um). With the bottom plates strapped to VCM
directly, TOPN sat 2.2 mV higher when CMP rose, and the decision bench decided low at 5 mV
overdrive at tt. With the gate, TOPN lies within
0.2 mV of its value with the full dummy at CMP, and the decision bench passes at every corner
(0.34, 0.46, 0.48 and 0.27 ns at tt, ss_hot, ss_cold and ff_cold, schematic,
`signoff sim signoff/kilhist.toml decision`, before the bench moved to reltol=1e-4). The codes search at tt now takes 2.0 minutes in
place of 4.3.

## Step convergence

A ceiling holds only if a rerun with a quarter of it moves no threshold by more than 0.5 mV
and no count, at ss_hot. `scripts/step_check.py` makes that rerun from a finished run folder.

| Bench | Ceiling, rerun | Result at ss_hot (schematic) |
|---|---|---|
| decision | 10 ps, 2.5 ps | holds: time_ns 0.503 ns and 0.507 ns, every phase time within 3 ps |
| codes (bisection) | 100 ps, 25 ps | does not hold: codes 18 and 19 moved by 1.9 mV, step_min 25.0 and 23.1 mV |
| codes (bisection) | 25 ps, 6.25 ps | does not hold: code 8 moved by 1.9 mV, six codes by 1.25 mV |
| codes (bisection) | 100 ps, device bypass off | does not hold: codes 14 and 18 moved by 1.9 mV |
| codes, dummy without drivers | 100 ps, 25 ps | does not hold: code 8 moved by 1.875 mV, codes 1 to 10 all 0.6 to 1.9 mV higher at 25 ps |
| codes, dummy without drivers, reltol=1e-4 | 100 ps, 25 ps | 28 of 32 codes unmoved, codes 3, 9, 14 and 28 by one step (0.625 mV) |
| budget | decks at 10 and 20 ps | bisection thresholds unmoved at tt, settling_mv 5.19 and 3.87 mV |
| budget kickback deck at tt | 10 ps, 2.5 ps | at reltol=1e-3 the top plates lay +1.99 and +7.26 mV apart at CMP for +5 mV; at reltol=1e-4, +4.98 and +4.81 mV |
| ramp deck, 85 ns with a DC input at tt | 100 ps, 20 ps | does not hold: slice 2 decided wrong in 4 of 15 conversions at 100 ps and in none at 20 ps |
| the same probe, dummy without drivers | 100 ps, 50 ps, 20 ps | 4 of 16 conversions wrong at 100 ps, none at 50 ps or 20 ps |
| decision, dummy without drivers, reltol=1e-4 | 10 ps, 2.5 ps | holds: time_ns 0.465 and 0.467 ns, every phase time within 5 ps |
| offset, sample 1 at tt | 100 ps, 25 ps | does not hold: 12.81 and 7.19 mV; with reltol=1e-4, 6.56 mV at both |
| budget at ss_hot, reltol=1e-4 in its transient decks | 10 and 20 ps, 2.5 and 5 ps; bisection 100 ps, 25 ps | holds: no threshold moved, total_mv 37.65 and 37.48 mV, settling_mv 9.92 and 9.66 mV |
| power at tt (the bench runs at tt only) | 50 ps, 12.5 ps | holds: power_mw 1.565 and 1.563 mW, every source within 0.003 mW |
| loop at ss_hot | 50 ps, 12.5 ps | holds: no code error of 71 checked at both |
| equalize | 50 ps | not rerun: at 12.5 ps its 768 conversions would take about three and a half hours |
| ramp | 50 ps, 12.5 ps | counts hold (no bubble, no missing code at both); the largest transition move is one ramp step, 2.0 mV at transition 7 (308.1 to 310.1 mV); transition_error_mv 8.07 and 10.13 mV; the rerun took 50 minutes |

The bisection moves did not shrink with the step or without device bypass, and the first
explanation was numerical noise at the last steps of each search. They come instead from the
solver's tolerance, as the note below shows: at reltol=1e-3 the floating top plates carry a
few millivolts of error that depends on the time points taken. The searches keep 100 ps and
reltol=1e-3 for their run time, and stand in `signoff/pending`. The offset search suffers most:
one sample moved by 5.6 mV at a quarter of the step. Run whole at reltol=1e-4 (a copy with the
option in the bisection deck, `signoff sim signoff/kilhist.toml offset`, schematic), its 30
samples give a sigma of 6.13 mV against 6.69 mV at 1e-3, and the run takes about 24
CPU-minutes against 5, so the offset bench is the first to move to 1e-4.

The quantizer decks run at 50 ps. The ramp's counts hold at a quarter of it, but a ramp
transition can move by one 2 mV step of the ramp, which the 0.5 mV criterion does not allow,
so the ramp stands in `signoff/pending` with the searches. The power and loop reruns are in the
table. The equalize deck was not rerun at 12.5 ps, because the rerun would take about three and
a half hours, so no figure of its own was checked at a quarter of its step. The reruns with
the present tolerance and search settings are in the note on Newton tolerance, search ceiling
and search resolution.

## Six slices as one instance

To shorten the slice benches, the fixture's six other input switches and plates were written
as one `sample_switch` instance with `m=6` and one plate of 192 units, which is exact while
they switch together (checked on an RC subcircuit, where `m=6` and six copies gave the same
waveform). In the fixture ngspice then stopped with "unknown subckt" for the slice's own
`threshold_array`, although nothing but the fixture had changed. The cause was not looked
into, and the fixture keeps its six instances.

## Solver tolerance and the floating top plates

The top plates float from the sampling edge until the plates return to VCM, so every error
that ngspice accepts at one time point stays in their charge for the rest of the conversion.
With the default reltol of 1e-3, a time point may stand with node errors near 1 mV at the
plates' 0.9 V, and these add up over the DAC phase. In the budget's kickback deck at tt (code
16, inputs -5, +5 and -5 mV) the top-plate difference at CMP in the +5 mV conversion was
+1.99 mV with a 10 ps step and +7.26 mV with 2.5 ps, so the slice decided low at 10 ps. With
reltol=1e-4 the same deck gave +4.98 mV and +4.81 mV, and the slice decided right at both.
The codes search at ss_hot agreed the same way: with reltol=1e-3 its 25 ps rerun moved
thresholds by up to 1.9 mV (codes 1 to 10 all higher), and with reltol=1e-4 the rerun left 28
of the 32 thresholds where they were and moved four by one search step (0.625 mV). The decision
bench and the budget's transient decks, which judge decisions at 5 mV of overdrive, now run with
reltol=1e-4, which cost little there (a decision run takes about 20 s). The threshold searches,
the offset search and the quantizer decks keep 1e-3, because reltol=1e-4 took the codes search
from 2.4 to 6.3 minutes at ss_hot, and CI has no room for that on 24 searches. Their margins
are wide against errors of 2 mV (steps within 22.5 to 28.1 mV against 17.5 and 32.5 mV), and
the shortfall stands in `signoff/pending` (`step_convergence`). The note on Newton
tolerance, search ceiling and search resolution replaces this fix: every bench now runs at
reltol=1e-4 with trtol=70.

## Crossed corners

The note on the crossed-corner configuration replaces the script of this note.

Beside the four locked corners, the shortest bench of each block ran once at three crossings
of the specification's ranges, through `scripts/crossed_corners.py` on runs at tt of the
present circuits: the decision bench for the slice, and the power and loop benches for the
quantizer (schematic, decision at reltol=1e-4, quantizer decks at 50 ps). Rerun from the CI
run of the version with reltol=1e-4 and trtol=70 in every bench (the loop's post run by hand
on the rerun folders), every figure of the table came out the same to the digits shown.

| Crossing | Decision time | CMP rise | Q valid | TRACK rise | Power | Closed-loop code errors |
|---|---|---|---|---|---|---|
| ff, 1.71 V, 85 C, passives typical | 0.301 ns | 1.42 ns | 1.71 ns | 2.19 ns | 1.57 mW | 0 of 66 checked |
| ss, 1.71 V, 85 C, passives low | 0.471 ns | 1.77 ns | 2.19 ns | 2.74 ns | 1.44 mW | 0 of 63 checked |
| ff, 1.89 V, -20 C, passives high | 0.266 ns | 1.04 ns | 1.31 ns | 1.64 ns | 1.71 mW | 0 of 66 checked |

The slice decided right in every conversion at every crossing. An earlier run of the loop
bench at ff, 1.71 V and 85 C, with the dummy array's drivers and a 100 ps ceiling, put five
conversions of 68 checked 25 to 37 mV on the wrong side of their thresholds. The same crossing
gives none with the present circuits at 50 ps. Those errors look like the time-step artifact
of the note on ramp bubbles, but this run changed the dummy array as well, so it does not
separate the two.

## Error budget at the slow corners

The error budget (at most 25 mV) is missed at ss_hot and ss_cold. Each attempt below ran the
budget command, or its settling deck, on the schematic by hand.

1. End the conversion once the decision is latched, and step the input as CLK falls, with the
   first release's switch (n 4 um, p 8 um). Track settling fell from 81.7 to 31.3 mV at
   ss_cold and from 65.1 to 26.5 mV at ss_hot.
2. Widen the sample switch to n 6 um and p 14 um. Track settling fell to 14.6 mV at ss_cold and
   11.7 mV at ss_hot, but the gain error rose to 23 mV at ss_hot, and the totals were 46.8 mV
   and 54.4 mV.
3. Size the switch for equal n and p channel charge (n 12 um, p 8 um, both 0.35 um long, and
   n 18 um with p 12 um). Track settling was 34.1 and 29.3 mV, and 23.0 and 19.5 mV, at ss_cold
   and ss_hot, and the extra 20 fF on each plate put the end codes outside their search windows.
4. Keep the n 6 um and p 14 um switch, hold the dummy array at VCM and widen the return gates
   to 0.75 um (n) and 0.5 um (p) for each unit. Track settling fell to 11.5 mV at ss_cold and
   9.6 mV at ss_hot, and the total at ss_hot was 37.5 mV (1.5 mV kickback, 10.4 mV settling,
   18.4 mV gain error, 5.4 mV step error, 3 x 0.6 mV noise).

The two largest terms trade against each other. The top-plate parasitic is about 22 % of the
plate (from the gain at tt before the references were trimmed), and the MIM corners move the
unit by -19.5 % and +22.6 % (area and width terms of the kit's model at 1.8 um), so the end
codes move by 14 to 17 mV whatever the references. Settling a full-scale step to 5 mV through
the shared 100 ohm in the 2.5 ns track phase at ss needs about 1 kohm of switch, whose
parasitic raises the gain term again. A bootstrapped switch, or sampling onto the bottom
plates, would break the trade, and the specification rules out both. The row stands in
`signoff/pending` with these attempts and its best figures. With the dummy array's one gate and
the budget's decks at reltol=1e-4 the sums are 21.3, 37.7, 53.8 and 32.4 mV at tt, ss_hot,
ss_cold and ff_cold (`signoff run signoff/kilhist.toml` in the CI run that commit f8a9b28
recorded, schematic), within 2 mV of the figures above.

## Planted faults

The plan's circuit fault for the decision row tied the dummy array to code 15. The dummy
array is held at VCM and, since the note on the dummy array above, has no code input at all,
so that fault cannot be planted.

The first stand-in was the slip that the replica prevents, the dummy switch fed from VCM
directly. It patched the schematic alone, and drawn into the layout it would leave the slice's
VCMS port without a device and split VCM between the array channel and the front end, so it
is no longer used. The planted fault is now a decimal slip in the dummy array's n
common-mode device, 2.55 um in place of 25.5 um (`tests/faults/dummy_gate_narrow.patch`). The
layout script reads its device sizes from the schematic, so the rebuilt layout carries the
slip too, and LVS matches the faulted copy (`make layout` and `signoff run signoff/slice.toml`
on a patched clone). On the schematic the patched copy misses the decision row at every
corner: the slice decides wrong 5 mV past code 16 at tt, ss_hot, ss_cold and ff_cold
(`signoff sim signoff/kilhist.toml decision`, and `fault_dummy_gate_narrow` in the sign-off of
`signoff/kilhist.toml`). On the extracted slice the same slip only slows the decision, to
0.76, 0.97, 0.99 and 0.61 ns at the four corners against 0.69, 0.92, 0.97 and 0.54 ns
(`signoff run signoff/slice.toml` on the patched clone), so `signoff/slice.toml` does not
plant it. The extracted dummy bottom plates carry 57 fF of wiring that the schematic lacks,
which changes how the sampling kick divides between the plates.

## Slice layout

The first drawing of the slice was DRC clean and matched by netgen, but it did not decide at
any corner after extraction. Its StrongARM outputs carried about 11 fF and its internal nodes
about 8 fF of wiring, and TRACKB coupled 0.3 fF more into TOPP than into TOPN. The StrongARM is
now drawn by hand about its axis, with the input pair as a cross quad and the latch input
inverters beside it, which brought OUTP and OUTN to 2.7 fF and XP and XN to 3.5 fF.

That drawing still gave no decision at ss_cold, because of its floorplan. The array drivers
stood in long rows far left and right of the matrix, and the front end sat at the end of a
long channel. The groups that go to VREFP had not settled when CMP rose, with the top plates
3.6 mV apart the wrong way against 5 mV of overdrive.

In the present floorplan the bottom plates leave the matrix downwards and the top plates
upwards. Each group's driver and return switches stand together directly under the matrix,
so a bottom-plate net runs down its columns, along one lane under the matrix and through one
reserved slot of the n row to its group. The main array's reference switches and DAC
inverters stand among its groups. The StrongARM sits on the centre line above the matrix, with
TOPP entering from the left and TOPN from the right, and the sample switches stand on either
side as mirror images. Three further changes came out of the extracted runs:

- The DAC-phase nets mattered too. In the first draft of this floorplan DACB fell 115 ps and
  DAC2 230 ps later than in the schematic, which delayed XMRP and XMRN, and the DAC lane
  beside DACB doubled part of its load. Every lane that moves when DAC rises now lies between
  lanes that stand still or move its own way, and lanes of the code side share tracks with
  the groups' lanes, which took the array channel from 29 to 18 tracks.
- TOPP saw about 3 fF more VSS than TOPN, because the main array's outer columns face the
  dummy ring. A VSS strap on metal 4 between columns 4 and 5 gives the dummy array's inner
  columns the same, and TOPP's bus lies below TOPN's. Mirrored devices in the switch and latch
  rows are now drawn as true mirror images, not only wired as such.
- The unit tabs moved from below each unit to its side, which allows a row pitch of 3.4 um
  instead of 3.8 um. In the inner main columns the top bit-4 unit joins the outer column's
  bit-4 wire, so bit 4 no longer runs up past the tabs of the groups that move against it.

The figures below are extracted wiring from `signoff run signoff/slice.toml` as commit eed4430 recorded them,
against `signoff extract signoff/slice.toml slice` on the earlier floorplan. The slice is DRC
clean in both decks, LVS matches it, and LVS catches the planted layout fault. For each main
array group, the MIM fringe to TOPP and the metal inside the group's own driver and switches
(from a single-device extraction of the script's device template) are part of the total.

| Net | Earlier (fF) | Now (fF) | MIM fringe (fF) | Device metal (fF) |
|---|---|---|---|---|
| TOPP, TOPN | 55.0, 49.7 | 43.0, 43.1 | | |
| TOPP to TOPN | 9.3 | 6.3 | | |
| bit 4 bottom plate | 75.8 | 43.9 | 6.6 | 10.5 |
| bit 3 bottom plate | 57.3 | 37.9 | 3.5 | 6.8 |
| bit 2 bottom plate | 40.1 | 22.8 | 1.8 | 3.9 |
| bit 1 bottom plate | 32.1 | 18.9 | 0.9 | 3.0 |
| bit 0 bottom plate | 17.1 | 12.4 | 0.4 | 2.6 |
| termination unit | 21.1 | 10.8 | 0.4 | 2.1 |
| PR, NR | 34.8, 21.3 | 28.9, 14.9 | | |
| DACB, DAC2 | 34.8, 5.7 | 28.0, 4.9 | | |

TRACK, TRACKB, DAC and CMP couple into the two top plates within 0.05 fF of each other. The
decision times are 0.69 ns at tt, 0.91 ns at ss_hot, 0.96 ns at ss_cold and 0.54 ns at
ff_cold (`signoff run signoff/slice.toml`, extracted).

The margin at ss_cold is thin. In a copy of that run's ss_cold deck with the top plates
probed, they are still 0.95 mV apart the wrong way when CMP rises in the conversion with
+5 mV (3.4 mV the right way once settled), where the schematic has 2.7 mV the right way. The
slice decides right because the plates keep settling while the StrongARM regenerates. In the
same deck on an intermediate version of this floorplan, halving the wiring of the groups that
go to VREFP moved the top plates by 2.7 mV at CMP, halving DACB and DAC2 by 0.9 mV, and halving
PR by 0.35 mV. Most of what remains on those groups is the column wires in the matrix and
their lane under it, so a further gain needs a denser matrix rather than another placement.

Once the dummy array lost its drivers, its 32 units share one bottom-plate wire down to a
single transmission gate right of the main array's groups. The slice shrank from 165.5 um x
87.3 um to 102.2 um x 84.3 um (8,620 um2), and the top plates carry 43.0 and 42.7 fF
(`signoff extract signoff/slice.toml slice`, extracted). With the decision bench at
reltol=1e-4 the extracted slice decides in 0.69 ns at tt, 0.92 ns at ss_hot, 0.97 ns at ss_cold
and 0.54 ns at ff_cold (`signoff run signoff/slice.toml` in the CI run that commit f8a9b28
recorded, and again in the CI run of f2113d9).

## Extracted slice in the quantizer benches

With the slice's layout key in `signoff/kilhist.toml`, every slice bench and quantizer bench
simulates the extracted slice. Tried once on this layout, at tt:

- The decision bench gave 0.69 ns, as in the slice's own configuration.
- The codes search gave steps of 20.9 to 25.0 mV, 22.3 mV on average, because the top plates
  carry about 37 fF more than the schematic's estimate. The references would have to be set
  about 12 % wider (vr near 0.537 V in place of 0.479 V) to restore 25 mV steps.
- The codes search took 5.3 minutes in place of 2.0. An 85 ns run of the quantizer with seven
  extracted slices took 79.7 s of analysis against 37.9 s, with the same number of time points
  (2,059 and 2,100) and 6,950 equations against about 4,600. Each extracted slice holds 164
  transistor fingers where the schematic has 98 devices, and the matrix load time per
  iteration doubles.

At that rate the ramp would take about 36 minutes a corner and the equalize bench about
80 minutes, so CI would pass its 120-minute limit. A copy of the extracted slice with each
device's parallel fingers written as one instance with `m` (98 instances, every capacitor
kept) ran the same 85 ns probe in 54.2 s against 84.3 s for the plain extraction, both at the
same time on a loaded machine, with the same 2,059 time points and the same decisions. Writing the fingers as one device with `nf` in place of `m` stopped
ngspice before the run, because it chose the model bin by the total width (a bin whose mobility
goes negative), so `m` it is. That
copy would enter sign-off as the project's own extraction (`extracted` in the cell's entry),
and still leaves the quantizer about 1.4 times as slow as on the schematic.

The references for that view were tried in a copy with the layout key and vr = 0.537 V
(codes search, `--samples 0`, extracted). The average step is 25.1 mV at tt, 26.3 mV at
ss_hot, 26.5 mV at ss_cold and 23.7 mV at ff_cold. At codes 4 and 28, the outer thresholds of
the uniform codes, the thresholds lie 2.2 and -0.9 mV from their programmed values at tt,
-14.1 and +11.6 mV at ss_hot, -20.9 and +12.2 mV at ss_cold, and +20.9 and -15.9 mV at ff_cold,
so a ramp on the extracted slice would keep only a few millivolts of its 25 mV limit at the
cold corners. The quantizer's rows therefore stay on the
slice's schematic, and the layout key stands in `signoff/pending` (`slice_layout_key`).

Runs of the whole quantizer with all seven slices extracted, which are not recorded in the
project, failed four ways. At 479 mV the ramp and the exponential entropy rows failed, because
the extracted top plates shrink the threshold scale, and 537 mV is the fix. The power row
failed at tt, because the phase, bottom-plate and PR wiring of every slice switches each
conversion. The closed-loop row failed once at ss_cold, and at ss_hot and ss_cold a full-scale
step at the CLK fall moves the threshold of the next decision by more than the budget's
settling figure, because the plate settling that the budget measures is not the threshold's.
The power, settling and closed-loop failures have no fix yet and stay with the layout key.

## Input read in the quantizer posts

The first ramp of the whole quantizer at tt put every transition 14 to 21 mV above its
threshold, where the codes bench put the slice within 5 mV, and the ramps at ss_hot and ss_cold
stopped in the post with a threshold code read between two values. The posts read the input
and the threshold bits 0.1 ns before TRACK fell. With seven slices of the wider switches, the
sampling phases kick VIN, VCMS and the code bits by about 30 mV from 0.15 ns before TRACK
crosses half the supply (a 60 ns run of the quantizer at tt with a DC input 8 mV above VCM
read 24.8 mV on VIN and 16.9 mV on VCMS there, and 7.5 mV and 0 mV 0.2 ns earlier). The posts
now read both 0.4 ns before TRACK falls, ahead of the CLK edge at every corner. Run again on
the same waveforms, the ramp transitions lie within 12.5 mV at tt, 8.1 mV at ss_hot, 17.8 mV at
ss_cold and 18.6 mV at ff_cold of their thresholds, and the loop bench finds no code error at
any corner, where the early read had found two at ss_hot and one at ss_cold.

## Ramp bubbles every fourth conversion

With the read fixed, the ramp at tt still shows 7 bubbles and at ff_cold 1. Near T2 the code
falls back on every fourth conversion (conversions 81, 85 and 89 read code 1 between
conversions that read code 2), which is the period of CLK_EQ. In those conversions slice 2
came out low for inputs up to 27 mV above its threshold. An 85 ns run of the quantizer at tt
with the input 15 mV above T2 (a copy of the ramp deck with a DC source, slice 2 probed) showed
it plainly: in each conversion where CLK_EQ rose, CMP rose 27 ps later than in the others
(1.360 ns against 1.334 ns after CLK) and the StrongARM decided low with +8.1 mV between its
inputs, while it decided high with +8.2 to +8.8 mV in every other conversion. With the CLK_EQ
gate tied off, no conversion decided wrong, and with it fed from a buffer of its own the wrong
decisions stayed. The same run with a 20 ps ceiling in place of 100 ps moved CMP by no more
than 5 ps between conversions and decided high in every conversion. The fast CLK_EQ edge
changes the step sequence of the simulator before CMP, and at 100 ps the StrongARM's
regeneration then lands differently: the bubbles are the time-step offset of the first release
again, in the quantizer decks. Their ceiling must come down (about 20 ps, which doubled the run
time of that probe), and the ramp, loop, power and equalize benches must be rerun with it and
with a quarter-step check. Because CI has no room for twice the run time, the fine step may
have to be confined to the comparator's evaluation in each period, for example by breakpoints
at the CMP edges, and that must be shown to converge in the same way.

Breakpoints did not pay. A comb of bench-only breakpoints every 40 ps from 0.9 to 2.4 ns after
each CLK rise removed the wrong decisions from the probe, but ngspice cuts its step to a tenth
after every breakpoint, and the probe ran 1.37 times as long as with 100 ps, against 1.43 times
with a plain 20 ps ceiling. With the dummy array's drivers gone (see the note on the dummy
array), the same probe decided wrong in 4 of 16 conversions at 100 ps and in none at 50 ps or
20 ps, and 50 ps took 6% longer than 100 ps. The quantizer decks now run at 50 ps. The ramp
then shows no bubble and no missing code at any corner, with transitions within 6.5 mV at tt,
8.1 mV at ss_hot, 17.8 mV at ss_cold and 16.6 mV at ff_cold of their thresholds (schematic,
`signoff sim signoff/kilhist.toml ramp`), in about 17 minutes a corner.

## Newton tolerance, search ceiling and search resolution

Three changes replace the fixes of the notes on step convergence and on the solver tolerance
above, whose reruns stand in their table.

Newton tolerance. ngspice's reltol sets two things: how closely each time point's Newton
solution must settle, which is what lets the floating top plates drift, and, multiplied by
trtol, how large a truncation error a step may leave. reltol=1e-4 alone also made the
truncation test ten times stricter, which doubled the time points and took the codes search
from 2.4 to 6.3 minutes. With reltol=1e-4 and trtol=70 the truncation test is the default's
(70 x 1e-4 = 7 x 1e-3), while every Newton solution is ten times closer. `[spice] options` of
both configurations now sets this for every bench, and the decision bench and the budget's
decks no longer set reltol of their own. The runs below were made by hand on copies of the
decks in their run folders, with signoff's `.spiceinit`, schematic.

| Run | reltol 1e-3, trtol 7 | reltol 1e-4, trtol 7 | reltol 1e-4, trtol 70 |
|---|---|---|---|
| budget kickback deck at tt, top-plate difference at CMP for +5 mV, 10 ps | +2.38 mV | +5.16 mV | +5.12 mV |
| the same at 2.5 ps | +7.20 mV | +4.88 mV | +4.88 mV |
| power deck at tt cut to 60 ns, CPU time | 41.3 s | 93.1 s | 43.2 s |

Search ceiling. With the Newton error gone, the offset search still moved by 5.6 mV between
100 ps and 25 ps (sample 2 at tt, 9.69 and 15.31 mV). Probed with the top-plate difference at
CMP, the input reached the comparator within 0.6 mV at both steps; the StrongARM's decision
point itself had moved, by about 6 mV, because its evaluation was integrated in 100 ps steps.
Bisections of four offset samples at tt with 12 steps (0.04 mV) gave, in mV and CPU seconds:

| Sample | 100 ps | 50 ps | 25 ps | 12.5 ps | 6.25 ps | trtol=20 at 100 ps | trtol=7 at 100 ps |
|---|---|---|---|---|---|---|---|
| 1 | 7.99 | 6.07 | 6.23 | 6.46 | 6.31 | 6.39 | 6.31 |
| 2 | 9.98 | 14.71 | 15.02 | 15.18 | 15.10 | 14.98 | 15.02 |
| 5 | 1.58 | 0.49 | 0.57 | 0.68 | 0.64 | 0.57 | 0.57 |
| 8 | 1.07 | 2.40 | 2.64 | 2.83 | 2.75 | 2.68 | 2.64 |
| CPU s, sample 1 | 11.2 | 10.7 | 19.6 | 30.8 | 60.0 | 17.6 | 28.0 |

At 100 ps the decision point lay up to 5.1 mV from the 6.25 ps result, at 50 ps within 0.4 mV
but up to 0.47 mV from its own quarter step, and at 25 ps within 0.12 mV of 6.25 ps. A tighter
truncation test (trtol=20 at 100 ps) came as close at the same cost as 25 ps, and
chgtol=1e-15 at 100 ps (same samples) left 0.35 mV at about 20 s, so the bisection deck now
runs with a 25 ps ceiling.

Search resolution. A bisection reports a bracket of its grid, so a threshold that moves by a
hundredth of a millivolt across a grid line moves its figure by a whole grid step, and a step of
0.625 mV fails the 0.5 mV criterion by itself. The codes search (and the budget's bisection)
now takes 7 steps in its 40 mV window and the offset search 9 steps in its 160 mV window, both
0.3125 mV, so a rerun may move a figure by one grid step and no more.

Cost, from `time` around single `signoff sim` runs: the codes search took 5.8 CPU-minutes at
tt and 5.7 at ss_hot, against 2.0 and 2.4; the 30 offset samples took 9.3 CPU-minutes against
5.2. The 30 offset samples gave a sigma of 6.16 mV (schematic, `signoff sim
signoff/kilhist.toml offset`).

Quarter-step reruns with these settings, from `scripts/step_check.py` on `signoff sim` runs
(schematic, at ss_hot unless another corner is named):

| Bench | Ceiling, rerun | Result |
|---|---|---|
| decision | 10 ps, 2.5 ps | holds: time_ns 0.4653 and 0.4668 ns, every phase time within 4 ps |
| decision on the extracted slice (`signoff/slice.toml`, run folder of the CI run that commit 27bfa04 recorded) | 10 ps, 2.5 ps | holds: time_ns 0.9232 and 0.9225 ns, every phase time within 2 ps; `scripts/step_check.py` first stopped on the quoted `.include` lines of that deck, and now reads them |
| codes | 25 ps, 6.25 ps | holds: 12 of 32 thresholds moved by one grid step (0.3125 mV) and none by more; step_min_mv 25.0 at both, step_max_mv 27.187 and 27.188 |
| offset, 30 samples at tt | 25 ps, 6.25 ps | holds: 16 samples unmoved and 14 moved up by one grid step; sigma 6.156 and 6.147 mV |
| budget | decks at 10 and 20 ps, a quarter of each; bisection at 25 ps in both runs (see the quarter-step reruns of the model benches) | holds: no bisected threshold moved, total_mv 37.12 and 36.91, settling_mv 9.94 and 9.63 |
| power at tt | 50 ps, 12.5 ps | holds: power_mw 1.5649 and 1.5627 |
| loop | 50 ps, 12.5 ps | holds: no code error of 71 checked at both |
| ramp | 50 ps, 12.5 ps | counts hold (no bubble, no missing code at both) and transition_error_mv 8.09 and 8.08; transition 3 moved by one 2 mV step of the ramp (-101.8 to -99.8 mV), which the 0.5 mV criterion does not allow; the rerun took 49 minutes |
| equalize at tt | 50 ps, 12.5 ps | entropy_bits 2.9636 and 2.9668; 4 of the 192 codes that the logic captured differ, the first at its 104th edge, so the later adaptation took another path and the histogram after it differs by up to 5 conversions in a code (76 62 87 69 38 63 50 67 against 74 67 85 68 38 62 51 67); the rerun took 127 minutes with CI on the machine |

The ramp's transitions lie on its 2 mV input steps, so a transition that moves at all moves by
more than 0.5 mV. The equalize bench's captured codes are decisions of the
whole bank on a Gaussian input, and once one of them differs, the closed loop moves its
thresholds along another path, so every later code may differ too. Which conversion first
went the other way, and by how much its input cleared the threshold, was not traced. The
bench's figure moved by 0.003 bit. The ramp and the equalize bench stay in `signoff/pending` (`step_convergence`) with these
figures.

## Following search windows

The codes search spent 7 conversions on every code, although each threshold lies within a
few millivolts of 25 mV above the one below it. Code 0 is still searched in 7 steps in a 40 mV
window about its programmed threshold. Every later code is searched first in 5 steps in a
10 mV window on the same 0.3125 mV grid, from 20 mV above the low end of the previous code's
bracket, so a code costs 5 conversions instead of 7. A following window that does not bracket
its threshold is dropped with its decisions, and the code is searched again as before, in the
40 mV window about its programmed threshold with up to three shifts. Every threshold that the
earlier search could find is still found, and a step outside about 20 to 30 mV costs 5
conversions more than before. The budget's bisection uses the same search, and the offset
search keeps its 160 mV window.

The table compares single runs of `signoff sim signoff/kilhist.toml codes --corner C -j 1
--samples 0` (schematic) of the version that commit 72f2c28 recorded and of the version before it, the two of each corner
run side by side. CPU time is the user time that `time` measured, with other simulations on
the machine. No following window fell back at either corner.

| Figure | tt, before | tt, following | ss_hot, before | ss_hot, following |
|---|---|---|---|---|
| Conversions judged | 224 | 162 | 224 | 162 |
| CPU seconds | 276 | 187 | 278 | 212 |
| step_min_mv | 24.375 | 24.375 | 25.000 | 25.625 |
| step_max_mv | 26.562 | 26.562 | 27.187 | 27.188 |
| Thresholds moved | | 7 of 32 by one grid step | | code 14 by two grid steps |

Code 14 at ss_hot moved from -49.84 to -50.47 mV. Both searches try the first input of a
code about 25 mV above the last input of the code before. The earlier search tried -50.0 mV
first, its programmed threshold, and decided low, while the following search tried it third,
after -51.25 and -48.75 mV, and decided high. Conversions at code 14 and -50.0 mV, run by hand
from the run's deck at ss_hot, put the top-plate difference at CMP at 0.59 mV after a
conversion of code 13 at -76.25 mV and 0.62 mV after one of code 14 at that input, both
decided low, and at 1.06 mV after code 13 at -50.0 mV and 1.07 to 1.15 mV after conversions of
code 14 near -50 mV, all decided high. The decision therefore depends on the input of the
conversion before (the track settling of the error budget) and not on its code. A first input
that lands within about half a millivolt of the threshold can go either way, as code 14's
did in the earlier search, and the following search's bracket agrees with the decision
after a repeated input.

The quarter-step rerun of the following search at ss_hot (`python3 scripts/step_check.py
build/signoff/kilhist.sim.codes/spec/codes/ss_hot`, 6.25 ps against 25 ps, 584 CPU seconds)
holds. It moved 11 of 32 thresholds by one grid step (10 up, 1 down) and none by more, with
the largest move 0.313 mV at code 0 (-417.656 to -417.969 mV). step_min_mv went from 25.625
to 25.313 and step_max_mv from 27.188 to 27.500, and no count changed. The budget with the
following search (`signoff sim signoff/kilhist.toml budget --corner tt`) gave a gain error of
5.625 mV, a step error of 7.390 mV and a total of 20.619 mV, and at ss_hot 18.438, 5.414 and
37.118 mV. Its quarter-step rerun at ss_hot moved no bisected threshold, and total_mv went to
36.906 mV.

## Model of the bank

The model takes each slice's threshold as the offset plus the DAC word through a gain and a
cubic term, with the word summed from bit weights taken about code 16 (README, Model of the
bank). Hand runs of the two model benches at the four corners (`signoff sim
signoff/kilhist.toml entropy|agreement --corner C`, schematic, characterisation over +-450 mV
in 12 steps, before the window was widened for the planted fault below) characterised the
slice as follows.

| Corner | t(0) | t(16) | t(31) | Offset | Gain | Cubic | Noise | Code valid after CLK |
|---|---|---|---|---|---|---|---|---|
| tt | -403.75 mV | 1.87 mV | 375.18 mV | 1.01 mV | 0.9920 | 0.158 /V2 | 0.551 mV | 1.727 ns |
| ss_hot | -417.59 mV | 0.77 mV | 386.17 mV | -0.42 mV | 0.9927 | 0.112 /V2 | 0.650 mV | 2.236 ns |
| ss_cold | -429.67 mV | 0.11 mV | 387.05 mV | -3.82 mV | 0.9918 | 0.126 /V2 | 0.532 mV | 2.225 ns |
| ff_cold | -386.39 mV | 1.43 mV | 360.46 mV | 1.57 mV | 0.9912 | 0.203 /V2 | 0.476 mV | 1.313 ns |

The same runs gave these figures.

| Corner | uniform_bits | gaussian_bits | exponential_bits | max_error_mv |
|---|---|---|---|---|
| tt | 2.9997 | 3.0000 | 2.9998 | 2.66 |
| ss_hot | 2.9997 | 2.9999 | 2.9996 | 2.34 |
| ss_cold | 2.9997 | 2.9999 | 2.9997 | 3.91 |
| ff_cold | 2.9998 | 3.0000 | 2.9880 | 2.66 |

The fitted offset differs from t(16) by up to 3.9 mV at ss_cold, because the transfer is not
odd about code 16: the p dummy's channel forms only in the upper part of the signal range, so
the plate's nonlinearity has an even part that a cubic term cannot take. The least-squares fit
then spreads that part over the six codes, and the largest model error at ss_cold (3.9 mV)
lies at codes 15 to 19. A quadratic term beside the cubic would cut the fit's residual at the
13 characterised codes from 4.2 to 1.2 mV at ss_cold (computed from the thresholds above, not
simulated), and stays a way to gain margin on the 6 mV row.

The exponential input loses 0.012 bit at ff_cold, where t(0) lies at -386 mV: the 1/8
quantile of that input is at -379 mV, so slice 1, with +2.35 mV of drawn offset, can reach
it only at its lowest codes and saturates part of the time.

Each model run in Icarus (65,536 conversions of adaptation and 65,536 judged) took 28 to
33 CPU-seconds. A whole entropy bench took 5.1 to 5.4 CPU-minutes and an agreement bench 7.5
to 8.7 CPU-minutes, of which the two bisections take about 95 %.

## Planted StrongARM fault

The plan's circuit fault for the model was the dummy-side StrongARM input (XM2, gate INN) at
four times its width, expected to raise every threshold by 60 mV or more. On this StrongARM
it raises them by only 14 to 23 mV (schematic, codes 16 and 0 bisected in a 320 mV window at
0.3125 mV, patched copy against the good tree): +18.4 and +19.4 mV at tt, +21.6 and +23.1 mV
at ss_hot, +14.4 and +15.0 mV at ss_cold, +15.3 and +16.9 mV at ff_cold. The wider device
carries four times the current into XN, but its drain junction and gate-drain overlap add
nearly as much capacitance to XN, so the two nodes still fall at similar rates. The entropy
bench on the patched copy at tt gave 2.9998, 3.0000 and 2.9832 bit, so the exponential row
does not catch it, and it is not planted (`signoff/pending`, fault_strongarm_inn_4x).

The planted fault is the same kind of slip on the other input: the signal-side device (XM1,
gate INP) written at 1 um in place of 4 um, with its junction areas scaled
(`tests/faults/strongarm_inp_quarter.patch`). XP then loses three quarters of its current
but only part of its capacitance, because the cross-coupled pair and the precharge device
stay. The layout script draws the narrower device from the schematic (its quad crossings
were moved apart for it, and the good slice's extraction is unchanged), and the patched copy
is DRC and LVS clean (`signoff run signoff/slice.toml --only drc,lvs` on a patched copy).
The entropy bench on the patched copy (`signoff sim` at each corner, schematic) characterised
offsets of 143.6, 152.2, 126.1 and 127.9 mV at tt, ss_hot, ss_cold and ff_cold, and gave:

| Corner | t(0) | t(31) | uniform_bits | gaussian_bits | exponential_bits |
|---|---|---|---|---|---|
| tt | -258.6 mV | 520.3 mV | 2.9541 | 2.9999 | 1.9751 |
| ss_hot | -262.4 mV | 538.2 mV | 2.9575 | 2.9999 | 2.0078 |
| ss_cold | -298.4 mV | 519.2 mV | 2.9877 | 2.9999 | 2.3428 |
| ff_cold | -258.1 mV | 489.8 mV | 2.9537 | 2.9999 | 1.9712 |

The exponential row is missed at every corner, because T1 to T4 can no longer reach the
input's lower quantiles.

A slice with an offset large enough to fail the exponential row at ss_cold, where t(0) lies
near -430 mV, puts t(31) beyond +450 mV at the slow corners. XM1 at half its width (its junction areas left at
the 4 um values, codes 15, 16, 30 and 31 bisected at 0.3125 mV) gave t(31) at 461 mV at ss_hot and 455 mV at ss_cold, and moved code 16 by only 66 mV at ss_cold,
too little to fail the row there (a numpy run of the sign update with these offsets put the
exponential entropy at 2.9 bit near 43 mV above tt's t(0)). The characterisation window is
therefore +-650 mV in 13 steps (0.16 mV), which holds the planted fault's slice at every
corner with at least 110 mV to spare, and a bracket at its edge still fails the bench.

## Quarter-step reruns of the model benches

The entropy and agreement benches characterise the slice with a listed bisection at 25 ps,
run the budget's two noise decks and the decision deck at 10 ps, and the agreement bench then
searches all 32 codes about the model's thresholds, again at 25 ps. `scripts/step_check.py`
reruns such a run folder by running the bench again in its own process, with every deck that
the bench writes given a quarter of its ceiling. It compares the printed figures and the
thresholds of both searches, labelled `characterisation code N` and `agreement code N`. A
figure in bits may move by 0.01 bit and max_error_mv by 1 mV, twice the threshold limit,
because it is the difference of two thresholds. The note on quarter-step tolerances gives
every figure a limit.

Until the model benches were added, the script quartered only the transients written in a
deck itself. The budget and the model include the bisection's control script, so the budget
rerun in the table above ran its bisection at 25 ps both times, and its unmoved thresholds do
not check that ceiling. The codes search runs the same script, and its rerun did check it, because signoff
reads a deck's includes into run.sp.

The runs below are on the schematic at ss_hot: `signoff sim signoff/kilhist.toml entropy
--corner ss_hot` and the same for agreement, then `python3 scripts/step_check.py` on each run
folder. The searches ran at 6.25 ps and the decision deck at 2.5 ps in the reruns.

| Bench | Figures, as run and at a quarter step | Thresholds | Result |
|---|---|---|---|
| entropy | uniform_bits 2.9997 and 2.9997, gaussian_bits 2.9999 and 2.9999, exponential_bits 2.9997 and 2.9997 | 8 of 13 characterisation thresholds moved by one or two grid steps (0.159 mV), the largest by 0.317 mV at code 7 (-230.658 to -230.340 mV) | holds |
| agreement | max_error_mv 2.0314 and 2.3439, codes_used 13 and 13 | characterisation as in the entropy bench; all 32 agreement thresholds moved, because each window is centred on the model's threshold, by at most 0.46 mV except code 29 | does not hold: code 29 moved by 0.992 mV (334.414 to 335.406 mV) |

In the rerun, the bracket of code 29 starts exactly at its window centre (335.25 mV). The
first decision of that code, 0.8 mV above the threshold of the first run, came out low, so the
search never went below the centre. A search of codes 28 and 29 alone, about the rerun's model
thresholds, put code 29 at 334.47 mV at both 25 ps and 6.25 ps, and at 334.47 and 334.78 mV
with the window of code 29 centred 5 mV lower. The move therefore comes from the conversions
that precede code 29 in the whole search together with the step. Because the first decision of
each code lies within a few millivolts of its threshold, a first decision that turns over
moves the bracket to the other side of the centre. What in the earlier conversions turned that
decision was not traced. Until it is, the agreement bench's ceiling is not shown to hold, and
its max_error_mv (2.03 mV against 6 mV) should be read as uncertain by about 1 mV.

The entropy bench took 5.4 CPU-minutes and its rerun 11.6, the agreement bench 6.8 and its
rerun 22.9, from `time` with two runs side by side. The characterisation took 204 and 228 s at
25 ps and 540 and 553 s at 6.25 ps, and the agreement search 200 s and 811 s. The rerun allows
each deck four times the budget's time-out of 900 s.

The agreement search's first input of each code is the model's threshold, within a few
millivolts of the slice's, and it follows the last input of the code below, about 25 mV away.
The track settling of that step (the settling term of the error budget) moves the sampled
difference by about half a millivolt, which is enough to turn a first decision so close to the
threshold. The listed search now runs a warm-up conversion at each later code's first input
before it judges that input, as the first code already had (13 and 31 more conversions in the
characterisation and the agreement search). With it, the agreement bench at ss_hot
(`signoff sim`, schematic) gave max_error_mv 2.3436, and its quarter-step rerun 2.0314: the 45
thresholds of both searches moved by at most 0.462 mV (agreement code 31, 386.008 to
386.470 mV), no count changed, and the ceiling holds. The entropy bench shares the
characterisation deck that this rerun covers. Its own rerun above was made before the warm-up.

With the bisection quartered as well, the budget's quarter-step rerun at ss_hot (`signoff sim
signoff/kilhist.toml budget --corner ss_hot`, then `scripts/step_check.py`, schematic) moved the
32 bisected thresholds by at most 0.313 mV (code 0, -417.656 to -417.969 mV), and no count
changed, so its ceilings hold. gain_error_mv went from 18.438 to 18.750, step_error_mv from
5.414 to 5.867 and total_mv from 37.118 to 37.672 mV, each within its limit of the check.

## Unknown test in the logic bench

The first run of the logic bench counted a miss on every comparison, although each printed
code equalled its expected value. The comparison tested the field with `$isunknown` on an
indexed part-select, `thresholds[k*BITS-1 -: BITS]` with k a loop variable, and Icarus 13
returns 1 for that expression whatever the bits hold. The same call on a plain variable is
right. The testbench now copies each field into a variable before it tests it, and the
reset bench compares each bit with 0 and 1. With the fix the bench printed no failure on the
RTL (commit 834c771), and it printed 48,810 on the copy with the planted level-2 sign fault.

## Late code input and the running average

The first flow run of the equalizer with its running average (commit 3c0c537, slow and fast
Liberty, 5 % derate) ended 13.9 ns short of setup at the slow corner and took 35 minutes on 2
cores, most of it in timing repair and routing. The code input arrives 18 ns into the 20 ns
CLK_EQ period, and each average's subtraction, rounded shift and addition hung on it through
the new code. Four changes, each run through the flow, closed the timing:

- The average follows its code on the next edge, from the threshold register. A hold in the
  edge right after an update rounds the average from before that update, which moves it by
  at most one update's weight. The logic bench's reference follows the same rule.
- The threshold takes one of its two neighbours, formed from its own register, with the code
  as the last select. Written as a multiplexer of plus and minus, synthesis shared one adder
  behind a multiplexer of +1 and -1, which put the code in front of the carry chain and left
  the slow corner 0.215 ns short after repair (flow run of commit b70f437). The select is now
  written as and-or terms.
- The reset is released through a two-stage synchronizer. Timed as an input, rst_n failed
  removal at the fast corner on all 225 registers, and the repair of it ran for minutes.
- With the code path short, the average's own path from the update counter through the gear,
  the subtraction, the rounding addition and the final addition took more than the period at
  the slow corner (ripple adders of about 0.9 ns a bit), 0.053 ns short after repair in a run
  with the and-or select alone. The gear of the next step is now a
  register, and the step is written as average - floor(average 2^-gear) - [remainder above
  half] + code 2^(12 - gear), which equals the rounded step because the code has no fraction
  bits, so its terms sum in one carry-save adder.

The control inputs (TRAIN, LOAD and the load word) are constrained to half the period, as
registers of the host on CLK_EQ, and the datasheet states it. With these changes the flow met
setup by 0.349 ns (commit 8bced5d) but took 43.5 CPU-minutes, 33 of them in detailed routing.
Because at most one threshold of a tree level updates on an edge, the average step is now
computed once for each level and shared. That took the block from 3,905 to 2,651 cells in
synthesis and the flow run to 27.9 CPU-minutes, with setup met by 0.373 ns and hold by
0.166 ns (commit 84495b2).

## Closed loop with a dead equalizer

The loop post compared each code with the input quantized at the thresholds read at the T
pins. An equalizer that never updated therefore left the uniform codes in place and gave no
code error. The deck also removed `replay.raw` once per run, so a failed call of the replay
let the next `load` read the previous edge's file, and a `load` of a missing file leaves the
bench's plot current with only a warning, so the bits of the old plot would have been read.

The closed-loop decks now remove `replay.raw` before every call, and the replay writes the
number of codes that it replayed (`replayed`) beside the threshold bits. The update script
compares that number with the codes captured so far, and on a mismatch or a failed load it
prints `replay failed at edge N` and quits ngspice with exit code 1. A copy of the loop deck
whose replay path was broken stopped at edge 0 with exit code 1 (`replay.raw holds -1
codes`), and a copy whose replay served the first edge's file again from the third call
stopped at edge 2 (`holds 0 codes`). The first run of this change met the same path by
accident: ngspice's `shell` command refused the redirect `2>&1` (ambiguous output redirect),
vvp did not run, the deck stopped at edge 0, and signoff reported the row with no value. The
decks keep the plain `> replay.log`.

With training on, every update moves T4 by exactly one code, unless it stands at 0 or 31.
CLK_EQ rises at conversion 1 in reset and then every fourth conversion, and the sources move
1.5 ns after the CLK rise, so each update is first read by the conversion after its edge
(conversion 6, then every fourth). The post counts each such edge where T4 did not move by
exactly one code, and each move of T4 between edges, as a code error on the row's figure. A
dead equalizer is a fault of the design under test, so it fails the row with a figure, not
the post, which stops only on a record that it cannot read (no T4 column, or too short for
one update). The post prints the edges checked (`edges`) and the T4 errors
(`threshold_errors`).

The loop bench at tt (schematic, `signoff sim signoff/kilhist.toml loop --corner tt` on commit
7c779d3, 9.2 CPU-minutes) gave these figures:

| Figure | Value |
|---|---|
| code_errors | 0 |
| checked | 66 of 128 conversions |
| edges | 31, T4 moved by one code at all 31 |
| threshold_errors | 0 |

T4 ran between 14 and 18 and followed the captured codes step by step.

## Quarter-step tolerances

`scripts/step_check.py` judged only thresholds, counts, bits and max_error_mv. Every other
figure was printed and never compared, so a decision time that moved from 0.4653 to 1.4000 ns
passed the check. Every figure now has a tolerance, by name or by the end of its name, and a
figure that has none stops the check with exit code 2 before the rerun starts.

| Figures | Tolerance | Reason |
|---|---|---|
| thresholds, and figures in mV that hold one threshold | 0.5 mV | the rule of the time step section, about one grid step of the searches |
| differences of two thresholds (steps, gain and step error, model against slice) | 1.0 mV | both ends may move by 0.5 mV |
| budget total | 4.5 mV | the sum of its terms' tolerances, noise counted three times, because each term is judged on its own |
| times (ns, and the meas lines in seconds) | 10 ps | the decision bench's own ceiling, by which an edge read between time points may move when the step changes |
| power and source currents | 1 % of the run's value | 16 uW at tt, against 440 uW of margin to the 2.0 mW row |
| entropy | 0.01 bit | a tenth of the margin between 3 bits and the 2.9 bit row |
| Q at the decision checks | 10 mV | a settled latch sits at a rail, and a changed decision moves it by the supply |
| counts | none | |

The quarter-step reruns listed in the section on threshold searches and the time step were
judged before this change. Their recorded figures, read against these tolerances, hold: power
1.5649 and 1.5627 mW (0.14 %), the budget's total 37.12 and 36.91 mV and settling 9.94 and
9.63 mV, step_max_mv 27.187 and 27.188 mV, and the equalize bench's 2.9636 and 2.9668 bit
(which still stays open for its changed codes). The decision bench was run again at ss_hot on
commit b8d4700 (schematic) with every figure judged: time_ns 0.4653 and 0.4668 ns, every
phase time within 4 ps, Q within 0.01 mV, so its 10 ps ceiling holds. The ramp stays open as
before.

## Crossed-corner configuration

`scripts/crossed_corners.py` wrote the kit's model and corner lines into copies of finished
decks by hand. Those lines would have gone stale without notice whenever the kit or signoff
changed the header that it writes. The crossings are now the corners of a configuration of
their own, `crossed/kilhist_crossed.toml`, which signoff reads with its own headers. It reuses
the loop, power and decision benches, the cells and the solver settings of
`signoff/kilhist.toml`, and repeats the limits of the locked rows of the same name, because
including the locked limits file would add its four corners to the crossings. A test checks
that the rows, benches, cells and solver settings still match. Power is a stretch row there,
because the specification gives power at 1.8 V and 27 C only.

The decision bench at `ss_passives_low` (schematic, `signoff sim crossed/kilhist_crossed.toml
decision --corner ss_passives_low` on commit 7c779d3) gave time_ns 0.4711 (0.418 ns positive,
0.471 ns negative), with CMP 1.77 ns, Q valid 2.19 ns and TRACK rise 2.74 ns after CLK. The
header that signoff wrote reads ss, 1.71 V, 85 C, res low and cap low, and the time agrees with
the script's 0.471 ns in the crossed-corners note. The other benches and crossings have not
been run through the configuration.

## Measurements without tests

Several measurements had no known-answer test. The decision bench's in-deck judgment was
tested only through whole slice runs, and the budget's code readback only at codes 0 and 31,
where every bit is equal, so a swapped or doubled bit weight in the deck's sum would have
passed. The budget's corner check skipped itself when SIGNOFF_VDD or SIGNOFF_VCM was missing
or not a number.

The tests now drive the decision bench's own control block with PWL edges on CMP and Q and
read `decision.txt` for a right decision, a wrong one in each polarity, swapped polarities and
a missing CMP edge. They run the budget decks' code sum through ngspice at codes 13, 22, 1
and 16, place the worst track-settling case in each of its four positions with both signs,
and check the code bits and the bit weights of the characterisation with unequal weights.
The corner check now fails on a missing, garbled or other value. signoff sets SIGNOFF_VDD and
SIGNOFF_VCM (from the corner's params) for command benches, and the budget at tt (schematic,
`signoff sim signoff/kilhist.toml budget --corner tt` on commit 7c779d3, 4.6 CPU-minutes)
gave the figures of the CI run in the results table:

| Figure | mV |
|---|---|
| kickback_mv | 2.6879 |
| settling_mv | 3.2636 |
| gain_error_mv | 5.6252 |
| step_error_mv | 7.3895 |
| noise_mv | 0.5509 |
| total_mv | 20.6190 |

## Held codes after training

The entropy bench drops TRAIN after its judged conversions and counts 16,384 more with the
codes held at their rounded averages (model, CI run of commit f2bf02a). The uniform and
Gaussian inputs gave 2.949 to 2.995 bit at the four corners, but the exponential input gave
2.864 bit at ss_hot and 2.850 bit at ff_cold, under the 2.9 bit of the training rows, which
no row applies to held codes. The exponential input packs T1 to T3 into the lowest codes,
where one code of 25 mV moves a partition by a large share of its samples. At both corners T1
and T2 were held at the same code (2 and 2 at ss_hot, 1 and 1 at ff_cold), so output code 1
kept only the conversions that the two slices' offsets part (592 and 568 of 16,384 against
2,048 for an even share). This is read from the held codes and histograms. No run has tested a
finer hold, such as rounding that keeps neighbouring thresholds apart. With training on, the
same inputs gave at least 2.9883 bit. The datasheet tells you to keep training on where the
entropy matters.
