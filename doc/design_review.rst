Design review findings
======================

The plan was reviewed before design work started, and again later by reading the plan and the
specification. Each row gives the failing case that was worked through, its severity, the fix
taken into the design, and the bench, test or later part that covers it. A part named as later is
not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The MIM capacitance moves by -22 % and +27 % at the cap corners while the top-plate
       parasitic stays, so with the references trimmed at typical the end codes drift by 11 to
       16 mV on a 1.3 um unit, and a decision 5 mV past the threshold at code 0 or 31 comes out
       wrong.
     - high
     - Decision time is measured at code 16, where gain error vanishes. The unit is 1.8 um
       square (7.6 fF), and the end-code gain error has its own 7 mV budget line. The parasitic
       was to stay under 7 % of the plate, but on the schematic it is about 22 % (the step fell
       to 23.0 mV at vr = 426.7 mV before the references were widened), so the gain error is
       18.4, 29.4 and 15.9 mV at ss_hot, ss_cold and ff_cold (schematic, CI run of f2113d9)
       and the error budget misses at those corners. The sample switch is resized with the
       front end (D1).
     - ``decision`` bench at four corners; ``budget.gain_error_mv`` at four corners, listed as
       missed in ``signoff/pending``
   * - R2
     - A slice bench with only the package between the reference sources and the slice rings at
       10 to 15 GHz and leaves the references tens of millivolts off when the comparator fires.
     - medium
     - ``reference_decap`` is a block of its own, and every slice bench carries one seventh of it
       (``reference_decap_slice``).
     - ``budget.settling_mv`` at four corners
   * - R3
     - A planted fault of one StrongARM input at twice its width is caught only on the dummy side
       and only from about 40 mV of offset, and a fault inside ``threshold_array`` cancels between
       the two plates.
     - medium
     - The circuit faults are the dummy-side input device at four times its width and the dummy
       array tied to code 15 in the slice.
     - ``fault_layout_wrong_bit`` in ``signoff/slice.toml``; ``fault_strongarm_inp_quarter`` on
       ``spec:entropy_exponential``. The dummy-side input at four times its width moved the
       thresholds by only 14 to 23 mV, because XN's capacitance grows with its current, so the
       planted StrongARM fault is the signal-side input at a quarter of its width
       (``doc/design_notes.md``, planted StrongARM fault). The dummy array is now held at VCM and has no code input, so it cannot be tied
       to code 15, and ``fault_dummy_gate_narrow`` is the circuit fault aimed at the decision row
   * - R4
     - D0 passes two mux levels, so a capture clock late in the period takes a stale D0, and a new
       code could reach the bottom-plate drivers after the next DAC edge.
     - high
     - CLK_EQ rises after TRACK falls and before CMP, so the flops take the code that the SR
       latches still hold from the previous conversion. Each slice keeps its code in latches that
       are transparent only while TRACK is high.
     - ``loop`` bench (``code_errors``) at four corners; ``flow.setup_slack_ns`` and
       ``flow.hold_slack_ns`` with the code's 18.0 ns and 0.3 ns input delays and the 16.0 ns
       output delay
   * - R5
     - Dropping TRAIN freezes a random point of the sign dither and costs up to 0.7 bit.
     - medium
     - A running average of each code is loaded when TRAIN falls.
     - ``logic`` bench, sequence (a) and every hold; ``entropy`` prints the entropy with the
       codes held for each shape
   * - R6
     - The reference droop at the slow corner fills the settling line with 200 pF of decoupling,
       and a MOS gate on VREFN gives a fraction of its drawn value.
     - medium
     - The decoupling is 450 pF effective at each reference, built from MIM units.
     - ``budget.settling_mv`` at ``ss_hot`` and ``ss_cold``
   * - R7
     - An 800-conversion ramp at the planned simulation rate takes 21 minutes at each corner.
     - medium
     - The ramp runs from -350 mV to +350 mV in 2 mV steps (351 conversions), and the threshold
       searches use 8 bisection steps in a 40 mV window.
     - run times in the README
   * - S1
     - LOAD writes only the code. After loading T4 = 5 and training for 256 updates, the average
       has reached only about 9, so dropping TRAIN loads code 9 and 76 % of samples fall below T4.
       Codes loaded with TRAIN high return to near the uniform codes when TRAIN falls.
     - high
     - LOAD writes LOAD_CODE into the code and into its average with a zero fraction. A hold
       changes codes only on the falling edge of TRAIN and never the code being loaded in that
       cycle.
     - ``logic`` bench, sequences (a) and (b), with every update, LOAD and hold compared with
       the testbench's reference
   * - C1
     - At ss_hot a 200 ps step ceiling moved bisected thresholds by up to 12.5 mV and made them
       depend on the conversions before, because the StrongARM's regeneration escapes the
       truncation-error control. A 500 ps ramp gave a bubble every fourth conversion.
     - high
     - Every transient bench states its ceiling (10 ps in the decision bench, 50 ps in the
       quantizer decks, 25 ps in the searches), every bench runs at reltol=1e-4 with trtol=70,
       and the searches resolve 0.3125 mV, below the 0.5 mV of the criterion. The quarter-step
       reruns are kept in ``doc/design_notes.md``.
     - ``codes``, ``offset``, ``budget``, ``ramp``, ``loop`` and ``power``; the quarter-step
       reruns of ``scripts/step_check.py``
   * - C2
     - The code latches stored the code on the group-driver gates, which the bottom-plate swing
       pulled by up to 0.3 V at ss_cold, so the main array lost drive that the dummy kept and the
       slice decided wrong 5 mV past code 16.
     - high
     - Two static inverters drive the group drivers in both arrays, the dummy's from tied inputs.
     - ``decision`` at ``ss_cold``
   * - C3
     - The n-only return switches left the one-unit groups 22 to 35 mV above VCM when TRACK fell
       at ss_cold.
     - high
     - Low-threshold transmission gates return every group to VCM, and the one-unit groups get
       twice their share.
     - ``budget`` steps deck at four corners. It reads the bottom plates when CMP rises (the
       DAC error at the comparison), not when TRACK falls. The plate levels at TRACK fall and
       rise come with the front-end redesign (D4)
   * - V1
     - Seven plates share the 100 ohm column buffer, so a bench with one plate hides most of the
       track settling error (10.6 mV of memory at tt and 52 mV at ss_hot in the whole quantizer).
     - high
     - Slice benches load VIN with the six other input switches and plates. The conversion ends
       once the decision is latched, so the track phase starts about 2.2 ns after CLK rises, and
       the input steps as CLK falls. The sample switch is wider.
     - ``budget.settling_mv`` at four corners
   * - V2
     - A fixed 1/256 running average lags a LOAD by four to five codes.
     - medium
     - A geared average with 12 fraction bits.
     - ``logic`` bench, every average against its reference and sequence (a)
   * - V3
     - A 40 mV search window clamps a slice that is 60 mV off, so a planted offset fault could
       read as a small one.
     - medium
     - A search whose bracket ends at a window edge widens its window, and fails if it still
       cannot bracket.
     - ``codes`` and ``offset`` posts; the ``entropy`` and ``agreement`` benches (a
       characterisation bracket at the edge of its +-650 mV window fails the bench, and an
       agreement bracket at the edge of its +-20 mV window counts as 20 mV)
   * - V4
     - A fault patched into the slice schematic never reaches the extracted netlist once the
       slice is drawn.
     - medium
     - Each slice fault patches the schematic and the layout script together and is LVS clean in
       the faulted copy.
     - later: the slice's planted faults
   * - V5
     - CI has little room for the finer step, the bank load and the extracted slice.
     - medium
     - The README keeps a table of the measured CPU time of each bench.
     - CI wall time printed by ``.ci/run``
   * - X1
     - With the dummy switch fed straight from VCM, the seven input switches dumped their channel
       charge into VIN as they opened, and the top plates came apart by up to 7.6 mV at ff_cold,
       so the slice decided wrong 5 mV below code 16.
     - high
     - The dummy side samples VCMS, which reaches VCM through a 100 ohm poly replica of the
       column buffer, so both switches open into the same source.
     - ``decision`` at ``ff_cold``
   * - X2
     - The quantizer posts read the input and the code bits 0.1 ns before TRACK fell, where the
       sampling phases of seven slices kick VIN, VCMS and the bits by about 30 mV. The ramp put
       every transition 14 to 21 mV high at tt, and the ramps at ss_hot and ss_cold stopped on a
       code read between two values.
     - high
     - The posts read 0.4 ns before TRACK falls, ahead of the CLK edge at every corner.
     - ``ramp`` and ``loop`` at four corners; ``tests/test_waves.py`` with a kick planted before
       TRACK falls
   * - X3
     - In every conversion where CLK_EQ rises, slice 2 decided low with +8 mV between its inputs
       at tt, so the ramp shows bubbles at T1 and T2.
     - high
     - The wrong decisions were a time-step artifact. The quantizer decks run at 50 ps, which
       removed them in a probe of the quantizer at tt, and the ramp shows no bubble at any corner.
     - ``ramp_bubbles`` at four corners; the quarter-step rerun of the ramp at ss_hot
   * - X4
     - The held dummy array kept a copy of the main array's 51 drivers and switches with tied
       inputs, which did nothing but took more than half of the simulator's load time. With its
       bottom plates strapped to VCM directly, TOPN sat 2.2 mV higher at CMP, and the slice
       decided wrong at 5 mV overdrive at tt.
     - medium
     - The dummy array is its 32 units with one always-on transmission gate to VCM, as wide as
       the main array's common-mode switches together.
     - ``decision`` at four corners; the slice's LVS
   * - X5
     - With the default reltol of 1e-3 the floating top plates drift by a few millivolts over a
       conversion, as much as the decision bench's overdrive: the budget's kickback deck at tt
       put +2.0 mV on the plates at 10 ps and +7.3 mV at 2.5 ps for a +5 mV input.
     - high
     - Every bench runs at reltol=1e-4 with trtol=70, which keeps the default truncation-error
       test and costs about 5 % (+5.1 and +4.9 mV in the same deck).
     - ``decision``, ``budget``, ``codes`` and ``offset``; the kickback deck reruns in
       ``doc/design_notes.md``
   * - E1
     - The model t0 + sum of b_i w_i takes its low weights from codes 1 to 8 and applies them at
       codes 17 to 31, while the sample switch's p dummy makes the threshold nonlinear in the
       DAC word. A charge model of the top plate gave a 13.4 mV model error at code 31 against
       the 6 mV agreement row.
     - high
     - The model sums weights taken about code 16 (codes 15 - 2^i and 16 + 2^i) and passes the
       word through a gain and a cubic term fitted at codes 0, 8, 15, 16, 24 and 31. The
       agreement bench prints how many codes the characterisation used (13).
     - ``agreement.max_error_mv`` at four corners; ``tests/test_characterisation.py``
   * - D1
     - The half-size p dummy of the sample switch is 26.5 fF of the 46 fF of device parasitic on
       each top plate at tt, and its channel forms inside the signal range (5.8 fF at 0.5 V,
       30 fF at 1.28 V at ss_cold), which bends the threshold steps (step error 8.8 mV at
       ss_cold).
     - high
     - The switch is sized at all four corners for the step error and the track settling
       together, with the half-size dummies kept.
     - later: the front-end redesign; ``budget.step_error_mv`` and ``gain_error_mv`` at four
       corners
   * - D2
     - The slice's schematic carries no wire load, while the extracted top plate carries 43 fF,
       29.3 fF of it to fixed nets, so every quantizer row and the reference span rest on the
       schematic.
     - high
     - The slice's layout key in ``signoff/kilhist.toml``, references set for the extracted
       view, and a top plate drawn over its own units only.
     - later: the drawn slice in every row (``slice_layout_key`` in ``signoff/pending``)
   * - D3
     - The settling deck steps only between -380 and +380 mV, while the switch is weakest at 0.95
       to 1.0 V at ss_cold (13.6 mV left after a step to +75 mV, 11.0 mV after the full-scale
       step).
     - medium
     - The deck also steps to mid-scale, and the worst case is the figure.
     - later: the front-end redesign; ``budget.settling_mv`` at four corners
   * - D4
     - The return switches sit inside the track-settling loop. After a code-0 conversion at
       ss_cold bot4 was 106 mV above VCM when TRACK rose.
     - medium
     - Doubled n return gates in both arrays, and plate levels at TRACK fall and rise printed
       by the budget bench.
     - later: the front-end redesign; ``budget.settling_mv`` at four corners
   * - D5
     - The loop post compares each code with the thresholds at the T pins, so an equalizer that
       never updates passes with 0 errors, and a failed call of the RTL silently reloads the
       previous thresholds.
     - medium
     - The post checks that T4 moves by exactly one code at every CLK_EQ edge while TRAIN is
       high. The replay's output is removed before each call, and a failed call stops the run.
     - ``loop`` bench at four corners (``edges`` and ``threshold_errors`` beside
       ``code_errors``); post tests with frozen thresholds and with a step of two, which must
       fail (``tests/test_post.py``, ``tests/test_figures.py``); a missing or stale replay
       output stops the run (``tests/test_control_fragments.py``)
   * - D6
     - The planted decision fault (the dummy's n gate at a tenth of its width) fails the
       schematic only. On the extracted slice it only slows the decision (0.61 to 0.99 ns). The
       layout script also carried an input-width option.
     - high
     - The input-width option is removed, and the StrongARM fault is a patch of the schematic
       that the fault's build redraws. A decision fault that fails the extracted slice comes with
       the layout key.
     - ``fault_strongarm_inp_quarter`` (``make layout`` in its build); later: the decision
       fault on the drawn slice
   * - D7
     - The quarter-step check judged only thresholds and counts, so time_ns moved from 0.4653 to
       1.4000 ns passed. The crossed-corner script copied the kit's model calls and judged
       nothing.
     - medium
     - Every figure has a tolerance, and a figure without one fails the check. The crossed
       corners run through ``signoff sim`` from a configuration of their own outside
       ``signoff/`` (``make crossed-corners``).
     - ``tests/test_step_check.py`` (the moved time_ns must fail); ``make crossed-corners``
   * - D8
     - Records claimed runs that did not exist: row C3 named plate levels at TRACK fall, row R1
       a parasitic under 7 %, and the design notes and the README gave different budget sums
       for an unnamed version.
     - medium
     - Rows R1 and C3 say what is measured today, and every figure in the README names the
       commit of its run.
     - this table, and the README and design notes, where every figure that named no run
       ("this version") now names the commit of its run
   * - D9
     - The layout script (about 1,270 lines) parses the schematic, generates split fingers and
       routes pins by a slot search.
     - medium
     - A short script that places devices and wires at explicit coordinates, with one transistor
       template and no router.
     - later: the front-end redesign and its layout; LVS and DRC of the slice
   * - D10
     - The decision deck's in-deck judgment, the track-settling pick, the bit weights read from
       the waves and the corner check of the budget's levels had no test, and the corner check
       was skipped when SIGNOFF_VDD was missing or garbled.
     - medium
     - A known-answer test for each, both orders where a worst is picked, and a failure on a
       missing or garbled input.
     - pytest: the decision judgment on known edges, a wrong decision, a swapped polarity and a
       missing CMP edge (``tests/test_control_fragments.py``); the track-settling pick with its
       worst case in every position, the code bits and the corner check of the levels
       (``tests/test_budget.py``); the bit weights (``tests/test_characterisation.py``)
   * - D11
     - CI ran 84 to 91 minutes, because the longest run was submitted last, and the extracted
       slice would cost 1.3 to 1.75 times more in every bench.
     - medium
     - The rows stand longest run first, the searches follow the thresholds already found, and
       CI stays within 420 CPU-minutes and 75 minutes on 8 cores. The merged extraction comes
       with the layout key.
     - the CPU table of the README, from the CI run of f2bf02a, which took 78 minutes and 438
       CPU-minutes (``ci_time`` in ``signoff/pending``); later: the merged extraction
   * - E2
     - On the extracted slice at ss_cold the plates are 0.95 mV the wrong way when CMP rises, and
       Q is valid only tens of picoseconds before the fixed chain resets the StrongARM.
     - high
     - CMP is timed on the extracted view, and the conversion ends once every slice has
       decided, or keeps a margin that a bench figure shows at every corner.
     - later: the front-end redesign and the drawn slice in every row; ``decision`` on the
       extracted slice
   * - E3
     - A p device narrowed from 14 to 10 um raises the switch resistance at the top of the range
       at ss_hot to about 1.27 kohm, which leaves about 19 mV of a full-scale step, and every
       bench steps its input as CLK falls.
     - medium
     - The switch is sized at all four corners, and the input's timing is part of the interface,
       stated in the datasheet.
     - later: the front-end redesign; ``budget.settling_mv`` at four corners;
       ``doc/datasheet.md`` (input timing)
   * - E4
     - A bound of 330 CPU-minutes and 60 minutes cannot hold once the extracted slice and the
       model benches run.
     - medium
     - CI stays within 420 CPU-minutes and 75 minutes on 8 cores, and ``.ci/run`` starts the
       quantizer's configuration before the slice's.
     - the CPU table of the README, from the CI run of f2bf02a (78 minutes and 438 CPU-minutes,
       over the bound, ``ci_time`` in ``signoff/pending``)
   * - E5
     - A fault's build that only redraws the layout leaves the merged extraction unfaulted.
     - medium
     - Every slice fault's build reruns the layout, the extraction and the merge.
     - later: the circuit faults with the layout key
   * - E6
     - The documents gave the schematic's references, power, step settling and closed loop for a
       chip carrying the drawn slice.
     - medium
     - They give 537 mV and each row failing with the drawn slice.
     - later: ``slice_layout_key``
