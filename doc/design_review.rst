..
   design_review.rst  review of the plan, failing cases and their tests

BAULK design review
===================

1 Review of the plan
--------------------

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand and
reported each fault with its failing case. A second review of the plan added
two cases (A1 and A2), a review of the first landing added R9 to R13, and a
review of the plan to draw the whole macro added R14 to R18.
Each row of the table below gives the failing case, its severity, the fix
now in the design (or the reason for none) and the test or run that covers
it. A test marked pending is not built yet and is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Standby leakage at ff, 85 C, 1.32 V estimated at 1.9 to 2.3 uA
       against 1.5 uA, with the periphery far above its estimate.
     - high
     - Device bench first. Cell NMOS at the least-leaking length (0.13 um),
       long cell pull-up, stacked or headed standby-off devices in every
       driver, pull-down and buffer, write bitlines released in standby.
     - ``standby`` at ff with each leaf block's share (row
       standby_leakage).
   * - R2
     - A keeper enabled one gate after precharge ends turns on before the
       64-cell LBL has fallen, so keeper charge reaches about 17% at slow
       and cold, and a 10-times-leakage keeper hides the conventional
       keeper fault.
     - high
     - KEN comes from a replica read path: replica wordline, a three-high
       replica stack on a 64-cell load and a low-threshold detector. MK is
       about 16% of the nominal slow cell current.
     - ``lengths`` at every corner with a 3-sigma weak cell on 64 cells,
       printing t_en, t_dec, t_drop and their ratio (row keeper_charge).
       Planted fault conventional_keeper.
   * - R3
     - A short pull-up PMOS and a narrow pass gate fail to write at sf,
       0.95 V, -20 C.
     - high
     - Pull-up 0.15/0.50 um, pass gate 0.30/0.13 um. The write driver's
       NMOS stack carries about three times its cross-coupled PMOS.
     - ``make write-margin`` at every corner and both temperature ends,
       and ``column_pattern`` at 0.95 V with 8 samples (row
       pattern_low_supply).
   * - R4
     - A model that starts at RWL 50% and ignores the wordline edge and the
       stack-node charge is off by 15% to 20%.
     - high
     - The model integrates from the start of the RWL edge with the
       far-end wordline waveform, a cell-current table over RWL and LBL
       voltage and the stack-node charge shared at wordline rise.
     - Row model_agreement at 8, 16, 32 and 64 cells at every corner
       (bench model), and unit tests of a linear RC discharge and a linear
       gate ramp against their analytic answers (``tests/test_model.py``).
   * - R5
     - A precharge that starts two gates after RCLK falls meets a wordline
       that is still open.
     - medium
     - PCHB falls only once the replica wordline has fallen through a
       low-threshold detector (WLOFF). PCHB stays low in a cycle without a
       read.
     - Every pattern bench and ``read_access`` count a far-end RWL above
       10% of VDD at the fall of PCHB as an error.
   * - R6
     - A latch opened by RCLK onto a precharged GBL drives a runt on DOUT in
       a read of 1 after 1.
     - medium
     - LAT rises when the GBL of a replica column (cell always 1, 12-cell
       load, NAND, GBL) falls.
     - ``read_access`` in all four sequences, and every pattern bench,
       count a second DOUT crossing in one read as an error. ``energy``
       takes both orders.
   * - R7
     - After a last write of 0 a held write bitline leaves 240 cells
       leaking through both pass gates, and a short transient reads a
       drifting current.
     - medium
     - The write driver releases both write bitlines while WCLK is low.
     - ``standby`` in three data states, with the drift of the last 100 ns
       printed beside each figure.
   * - R8
     - The plan counted about half of the CI time.
     - medium
     - Both ports work in every cycle, and each bench's time limit comes
       from a timed run.
     - Run times in section 5 of ``doc/design_notes.rst``.
   * - R9
     - The CI budget summed to 208 CPU minutes against 200, and measured
       runs were longer still, about 270 CPU minutes, with no line for the
       address row, the coupling row or the faults' reruns.
     - high
     - Every run that ``.ci/run`` makes is timed and listed. The column
       pattern runs 33 cycles, the address row runs at tt alone, and a
       solver setting stands only after a side-by-side at all five
       corners. The total is still over the budget, and ci_budget stays
       in ``signoff/pending``.
     - CPU table and clean-clone wall time in section 5 of
       ``doc/design_notes.rst``.
   * - R10
     - One extracted column holds no neighbouring LBL, so no bench sees
       column-to-column coupling into a floating LBL.
     - high
     - Each LBL runs between the VSS and VDD tracks, away from the write
       bitlines and the neighbours. ``make layout`` also draws a
       three-column tile, checked by DRC and LVS.
     - ``lbl_coupling`` on the extracted tile at every corner (row
       lbl_coupling), printing the extracted capacitance from the middle
       LBL to each neighbour's LBL and to its own write bitlines.
   * - R11
     - A model driven by the decoder bench's wordline, which carries about
       twice the load of a read wordline, is about 22% slow at 8 cells at
       ss, and a signed error of -3% fails a lone maximum.
     - medium
     - The model takes the far-end RWL waveform from the same netlist and
       load as its transistor column read, measures both delays from the
       same RWL 50% point and prints the error as an absolute value.
     - Row model_agreement at every corner (bench model).
   * - R12
     - signoff loads the kit's mismatch only for a row with samples, so a
       spread measured in a model bench without one is zero and all 10,000
       draws are equal.
     - medium
     - A project row on the model bench, model_vmin, carries samples. In
       each of its runs the sigma of cell current comes from 40 read stacks
       at each supply step and feeds the 10,000 draws, and model_agreement
       stays on the nominal run.
     - Row model_vmin at every corner (bench model_vmin), printing the sigma
       at each supply beside the Vmin figure. Planted fault read_gate_on_qb
       fails it.
   * - R13
     - Checkerboard data puts equal data in words k and k+8, so a decoder
       that ignores A3 passes the address bench, and a self-test that
       stops at word 14 still passes a correct macro model.
     - medium
     - The address bench writes words 0, 1, 2, 4 and 8 with their own data
       (0x0000, 0x1111, 0x2222, 0x4444, 0x8888) before any read, then
       reads them back. The controller's bench runs the self-test against
       defective copies of the macro model (a stuck bit in word 15 and in
       word 0, word k+8 aliased onto word k), counts a failure where the
       self-test passes any of them, and checks from the request trace that
       every bit of every word is written and read at both values.
     - The address row at tt (0 errors on the extracted blocks). Since the
       decoder is drawn, its planted fault is a slip in its layout script
       (predecoder_wrong_track, R17), which LVS catches. Planted fault
       bist_short_count fails row bist_bench (faults of the sign-off run).
   * - R14
     - With the timing block at the left end and the replica at the
       right, the replica wordline sensed as WLOFF and RCLK to the replica
       each run 80 um and gain 16 to 29 fF, which takes read access at ss
       to about 4.0 to 4.2 ns.
     - high
     - The wordline-off detector sits in the replica at the far end of its
       wordline, and only its buffered WLOFF returns. PCHB comes from one
       AOI gate and the PCHB, RCLK and LAT pull-ups are single PMOS. The
       RCLK run carries 19.9 fF of extracted track.
     - ``read_access`` at ss, -20 C and 85 C, on the extracted blocks with
       the joining tracks of the macro extraction: 3.15 ns and 3.08 ns,
       with the stage table in the design notes, section 11.2.
   * - R15
     - Once the replica is drawn and loses its four estimated capacitors,
       benches that simulate its schematic see a KEN bitline of about
       21 fF in place of 38 fF, and t_en at sf falls below
       1.3 (t_dec + t_drop).
     - high
     - Every drawn leaf block is listed with its layout in both
       configurations that simulate it, so every bench, the lengths and
       model benches included, simulates the extracted replica. Its
       64-cell bitline is drawn 160 um long from the bitcell's read stack.
     - ``lengths`` at every corner prints t_en and its ratio to
       t_dec + t_drop on the extracted replica (1.49 at ss in the design
       run of section 11.2).
   * - R16
     - The energy bench's supply-split copy of the macro and the
       hierarchical ``.ic`` names of the macro benches would miss the
       extraction of the drawn blocks.
     - high
     - The split copy and the benches' wired copy are generated from the
       macro's netlist and instantiate the listed leaves, so they simulate
       their extractions. Start states name the flat nodes of the
       extracted column (xcell3_q), and the flat macro's bench names them
       xcol3_xcell3_q.
     - ``energy``, ``standby``, ``macro_pattern``, ``address`` and
       ``read_access`` in the sign-off run, and ``macro_read`` on the flat
       extraction of the whole macro.
   * - R17
     - A patch on a drawn block's schematic no longer changes what the
       benches simulate, so the schematic decoder fault would only fail
       LVS for the wrong reason.
     - medium
     - The decoder fault is a slip in ``layout/decoder.py`` (the PH2
       predecoder takes AB3 in place of A3) with ``build = "make layout"``.
       The layout fault stays on the column.
     - Planted fault predecoder_wrong_track fails LVS of the decoder
       (faults of the sign-off run).
   * - R18
     - The drawn macro adds DRC, LVS and extraction of four blocks and
       the macro and macro_function at five corners, which takes CI past
       200 CPU minutes and past 120 minutes on two cores.
     - medium
     - macro_function runs five cycles, the layout fault stays on the
       column, and the CI time is measured on a clean clone pinned to two
       cores.
     - The CPU table of the clean-clone CI of commit 92e833a pinned to two
       cores on an otherwise idle machine, in the design notes, section
       5.1: 104.8 minutes, inside the 120, and 199.5 CPU minutes, 0.5
       inside the 200. The same run of commit bf61fea took 213.3 CPU
       minutes and that of commit 56267dd beside other simulations 219.5,
       so the budget stays listed in ``signoff/pending``.
   * - A1
     - A decoder that ignores an address bit passes a pattern that writes
       word k and reads word k-1, because words k and k+8 hold equal data.
     - high
     - The macro pattern writes the checkerboard, then writes the inverse
       to word k while reading word k+1 for its old data, then reads every
       word back. The column pattern writes and reads each cell at both
       values in 33 cycles.
     - ``macro_pattern`` uses that order, and the address row covers
       aliasing with its own data (R13).
   * - A2
     - A floating LBL held high until KEN rises can be pulled down by a
       falling write bitline or a neighbouring LBL, and no bench measures
       the dip.
     - medium
     - Shielded LBL tracks, as in R10.
     - ``lbl_coupling`` on the extracted tile at every corner: the middle
       column holds 0 while both neighbours read 1, with a same-cycle
       write to another word of the middle column (0 after 1 and 1 after
       0), failing above 20% of VDD.
