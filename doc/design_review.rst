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
       square (7.6 fF), the parasitic is held under 7 % of the plate, and the end-code gain error
       has its own 7 mV budget line.
     - ``decision`` bench at four corners, ``budget.gain_error_mv`` at four corners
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
     - ``loop`` bench (``code_errors``) at four corners; later: slack of the flow
   * - R5
     - Dropping TRAIN freezes a random point of the sign dither and costs up to 0.7 bit.
     - medium
     - A running average of each code is loaded when TRAIN falls.
     - ``logic`` bench, sequence (a) and every hold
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
     - ``logic`` bench, sequences (a) and (b)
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
     - ``budget`` steps deck at four corners (plate levels at TRACK fall)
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
