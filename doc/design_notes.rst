..
   design_notes.rst  sizing figures, measured budgets and design failures

BAULK design notes
==================

Every figure in these notes comes from a simulation with the kit's models and
junction areas on every device, and names its bench, its corner and its
netlist. Sections 1 to 7 were written on schematic blocks with estimated
wire, section 8 adds the drawn column, and section 11 has every block drawn
and extracted. Bench names refer to ``signoff sim
signoff/baulk.toml BENCH`` or, for block benches, ``signoff sim
benches/design.toml BENCH``. Corners are those of ``signoff/baulk.limits.toml``
(tt 1.2 V 27 C, ss 1.08 V -20 C, ff 1.32 V 85 C, sf 1.08 V -20 C, fs 1.32 V
85 C) unless a supply or temperature is given.

1 Device figures
----------------

The sizes are set from the device bench (``make devices``), not from the
process specification's estimates. Each device has junction areas of W x
0.34 um.

1.1 Off-current
~~~~~~~~~~~~~~~

The NMOS leaks least at the minimum length, because the halo implants raise
the threshold of short devices. At 0.13 um a 0.15 um and a 0.30 um NMOS both
leak 0.53 nA, so the wider device costs no standby current. The PMOS leaks
less as it gets longer. The table below gives the off-current in nA per device
(device, ff, schematic).

========== ======== ======== ======== ======== ========
Device     L 0.13   L 0.18   L 0.25   L 0.35   L 0.50
========== ======== ======== ======== ======== ========
NMOS 0.15  0.53     1.19     2.56     4.21     5.54
NMOS 0.30  0.53     1.34     2.82     4.42     5.55
NMOS 1.20  2.33     5.27     9.69     13.63    15.74
PMOS 0.15  0.71     0.50     0.31     0.19     0.12
PMOS 0.30  1.60     0.59     0.33     0.22     0.15
PMOS 1.20  4.93     1.47     0.79     0.53     0.38
========== ======== ======== ======== ======== ========

1.2 Read stack current
~~~~~~~~~~~~~~~~~~~~~~

The read stack is an access NMOS over a data NMOS of the same size, with both
gates and the drain at VDD. Its current is not monotonic in width at 0.13 um,
because below about 0.20 um the narrow-width effect lowers the threshold
again. The bitcell uses 0.30/0.13 um for both devices. The table below gives
the stack current in uA (device, schematic).

========== ========= ============ =================
W (um)     tt        ss 1.08 V    ss 0.95 V
========== ========= ============ =================
0.15       48.0      26.9         15.5
0.235      50.7      27.3         15.0
0.30       60.9      33.1         18.1
0.50       100.4     55.8         31.0
========== ========= ============ =================

Under local mismatch the 0.30/0.13 um stack has a relative sigma of 5.7% at
ss, 1.08 V and 7.7% at ss, 0.95 V (device_mismatch, ss, 40 samples of 20
stacks, schematic). A 3-sigma weak cell therefore carries 27.3 uA at 1.08 V,
0.83 of nominal. A 0.235/0.13 um stack carries exactly that at nominal, and
the lengths bench uses it for the weak selected cell.

2 Block sizing
--------------

2.1 Keeper and enable
~~~~~~~~~~~~~~~~~~~~~

The keeper MK is a 0.15/0.70 um PMOS. The keeper bench drives its gate low
with the LBL at VDD/2. The table below compares it with the selected cell at
the same LBL voltage and with 63 unselected cells storing 1 (keeper,
schematic).

======== ============ =========== ============= ================
Corner   Keeper (uA)  Cell (uA)   Keeper share  63-cell leakage
======== ============ =========== ============= ================
ss       5.33         29.95       17.8%         2.7 pA
tt       7.30         54.55       13.4%         0.36 nA
ff       8.80         77.36       11.4%         33.3 nA
======== ============ =========== ============= ================

The keeper is 18% of the nominal slow cell current, inside the 12% to 25%
target, and 265 times the 63-cell leakage at ff.

KEN rises when a three-high replica stack, on a load of 64 access devices
and 17.3 fF of wire, pulls its bitline below a low-threshold detector. The
enable therefore covers the decoder and about twice a nominal 64-cell fall.
The lengths bench measures t_en (PCHB rise to KEN rise), t_dec (PCHB rise to
the far-end RWL at VDD/2) and t_drop (RWL at VDD/2 to a 64-cell LBL read by
the 3-sigma weak cell reaching 0.4 VDD, which lies below VDD - abs(Vtp) - 0.1 V
at every corner). The target is t_en at least 1.3 (t_dec + t_drop). The table
below gives the figures (lengths, schematic).

============== ========= ========== =========== ==============
Corner         t_en (ns) t_dec (ns) t_drop (ns) t_en / sum
============== ========= ========== =========== ==============
tt             1.91      0.62       0.62        1.53
ss             3.16      0.98       1.04        1.56
ff             1.41      0.45       0.47        1.54
sf             2.50      0.79       0.91        1.47
fs             1.65      0.53       0.51        1.58
tt, 0.95 V     3.54      1.11       1.15        1.57
ss, 0.95 V     5.08      1.49       1.67        1.61
sf, 0.95 V     3.78      1.15       1.40        1.48
tt, 0.8 V      6.45      1.91       2.13        1.60
ss, 0.8 V      11.56     3.08       3.88        1.66
sf, 0.8 V      7.68      2.14       2.96        1.50
ff, 1.08 V     1.99      0.64       0.66        1.53
fs, 1.08 V     2.48      0.79       0.74        1.62
============== ========= ========== =========== ==============

The plan's estimate of 2.7 ns for t_en at sf came from an estimated 2.1 ns
for t_dec + t_drop. The measured sum is 1.70 ns, so 2.50 ns meets the 1.3
ratio. The rows at the five corners come from the sign-off run, the others
from ``signoff sim`` at the supply given.

2.2 Write cell and driver
~~~~~~~~~~~~~~~~~~~~~~~~~

The cell pull-up is 0.15/0.50 um, the pull-down 0.15/0.13 um and the pass gate
0.30/0.13 um. The write driver pulls one bitline low through two stacked
1.00/0.13 um NMOS, while a cross-coupled pair of 0.50/0.18 um PMOS under a
1.00/0.18 um WCLK header pulls the other high.

The write-margin bench writes 0 over 1 and 1 over 0 at 0.95 V, with 15 more
cells and 4.3 fF of wire on each write bitline. The pull-up ratio is the
current of the cell pull-up over that of the pass gate with Q at the trip
point of the other inverter. The driver ratio is the current of the
cross-coupled PMOS over that of the NMOS stack with the bitline at VDD/2.
Every corner wrote both values at both temperature ends. The table below gives
the slower write and the two ratios at -20 C (write_margin, at vdd 0.95,
schematic).

======== ============ ============== =============
Corner   Write (ns)   Pull-up ratio  Driver ratio
======== ============ ============== =============
tt       0.324        0.133          0.254
ss       0.415        0.142          0.261
ff       0.253        0.126          0.252
sf       0.364        0.169          0.327
fs       0.295        0.105          0.199
======== ============ ============== =============

At sf, 0.95 V, -20 C with 10 mismatch samples the pull-up ratio is 0.163
with a sigma of 0.016, so 0.21 at 3 sigma against the target of 0.5
(write_margin, sf, 10 samples, schematic).

2.3 Decoder
~~~~~~~~~~~

The decoder bench loads WL0 and WL15 with 16 cells on both wordline pins (32
pass gates and 16 access gates) and 7.2 fF of wire. The table below gives the
delay from EN to the far end of WL15 and the decoder's own standby current
after 4 us (decoder, schematic).

============ ========== ========== =============
Corner       Rise (ns)  Fall (ns)  Standby (nA)
============ ========== ========== =============
tt           0.367      0.317      2.7
ss           0.567      0.498      0.51
ff           0.268      0.225      49.9
sf           0.466      0.392      1.4
ss, 0.95 V   0.867      0.750      0.34
============ ========== ========== =============

3 Standby current
-----------------

The standby bench holds three copies of the whole macro with all ones, all
zeros and the checkerboard, each on its own supply, with the clock stopped
low and every input tied low from a separate driver supply. Cell data and the
released write bitlines start from the generated ``.ic`` values. One copy of
each leaf block sits on its own supply in its standby state, and a block's
share is that copy's current times the number of copies in the macro. Every
current is the mean of the last 100 ns of a 6 us transient, because the
``.ic`` clamps carry part of the operating-point current.

The table below gives the macro supply current (standby, schematic). All
ones is the leakiest state at both corners, and the drift over the last
100 ns is below 0.015% in every state.

======== =========== ============ ================= ============
Corner   Ones (uA)   Zeros (uA)   Checkerboard (uA) Shares (uA)
======== =========== ============ ================= ============
ff       0.771       0.610        0.715             0.793
tt       0.0159      0.0132       0.0150            0.0163
======== =========== ============ ================= ============

The shares at ff are listed below (standby, ff, schematic). A bitcell holding
1 leaks more than one holding 0 (0.82 nA), because the access device alone
holds off the precharged LBL.

============== ======= ============ ============
Block          Copies  Copy (nA)    Share (uA)
============== ======= ============ ============
bitcell        256     1.26         0.324
gbl_latch      16      8.70         0.139
decoder        2       51.9         0.104
merge          16      6.03         0.096
write_driver   16      3.65         0.058
replica        1       31.6         0.032
timing         1       21.4         0.021
lbl_keeper     32      0.58         0.019
============== ======= ============ ============

The read stacks are footed at VSS inside the column (RVSS tied low), so the
LBL footer that the plan held in reserve is not used. The single-device NAND2
pull-ups of the merge and the inverters of the output latch, which are off in
standby, are the next levers if the figure rises after extraction.

The released write bitlines drift for tens of microseconds at ff (WBL0 of the
all-ones macro is at 0.90 V after 6 us and 0.78 V after 10 us), but the
supply current moved by at most 0.35% between 6 us and 10 us in an earlier
run (standby, ff, schematic).

4 Whole-circuit results
-----------------------

The figures in this section come from one ``signoff run signoff/baulk.toml``
on the schematic, before the column was drawn (an earlier clean-clone
``.ci/run`` of 2026-12-23), with the kit's corners and, for the column
pattern, 8 mismatch samples at each corner. Section 8.3 gives the same
figures with the extracted column, which are the ones that sign-off judges.

The whole macro wrote the checkerboard, wrote the inverse while reading the
next word, and read every word back with no error at every corner
(macro_pattern, tt, ss, ff, sf, fs). The critical column did the same at
0.95 V and 10 MHz in all 40 samples (column_pattern, every corner, 0.95 V, 8
samples) and at 0.8 V at typical (column_pattern, tt, 0.8 V). The table below
gives the slowest LBL discharge of the column pattern at 0.95 V over the 8
samples of each corner.

======== ====================== ===================
Corner   Slowest LBL (ns)       Fastest sample (ns)
======== ====================== ===================
tt       0.247                  0.230
ss       0.353                  0.328
ff       0.182                  0.171
sf       0.289                  0.269
fs       0.217                  0.204
======== ====================== ===================

Bit 15 reads in 2.96 ns at -20 C and 2.97 ns at 85 C (read_access, ss). The
read energy is 2.08 pJ for 0xFFFF after 0x0000 and 1.55 pJ after 0xFFFF,
where DOUT does not switch (energy, tt). The lengths bench meets every row
at every corner with the figures below (lengths, schematic).

======== ============== ============= ============ ===============
Corner   Keeper charge  Droop, 64     Droop, 8     64 over 8 delay
======== ============== ============= ============ ===============
tt       0.106%         0.92%         4.72%        1.34
ss       0.124%         0.62%         3.03%        1.40
ff       0.080%         1.35%         6.46%        1.32
sf       0.106%         0.77%         3.94%        1.38
fs       0.105%         1.13%         5.56%        1.32
======== ============== ============= ============ ===============

The 8-cell LBL droops most because the wordline edge couples through the
selected access device onto its smaller capacitance. It recovers once KEN
turns the keeper on.

The selected cell of each LBL in the lengths bench gets its data by ``.ic``
with its write wordline and both write bitlines low, as in the macro, where
no write holds a cell that is being read. An earlier version held it through
its own write port (WWL at VDD, WBL driven). The change moved no printed
figure by more than 0.0001 (lengths, tt, ss and ff, schematic, run before and
after the change): the 64-cell droop at ff went from 6.4575% to 6.4574%, and
every read delay, t_en and keeper charge was unchanged.

With the conventional-keeper fault applied, MK conducts from the end of
precharge, and the keeper charge rises to 6.1% to 7.9% at ss and 6.3% to 8.2%
at sf, above the 5% limit, while tt stays at 3.9% to 5.0% and ff and fs near
3% (lengths, faults of the sign-off run, schematic). With the decoder fault
applied, the whole macro reads 128 wrong bits at typical (macro_pattern, tt,
faults of the sign-off run).

The column pattern starts from a defined state: every cell at 0 and both
released write bitlines low (section 6.6).

5 CI time
---------

5.1 Runs of one CI
~~~~~~~~~~~~~~~~~~

The table below lists every simulation that ``.ci/run`` makes, with the wall
time of each run in the clean-clone ``.ci/run`` of 2026-12-24 (commit
92e833a, every block drawn) pinned to two cores, as on a two-core machine,
with an empty HOME, so that signoff ran two simulations at once. Nothing
else ran on the machine. Each run is one ngspice thread, and the flow of the
controller uses two. A run's time is taken from its folder, from the first
file written to the last, so the run-minutes add up to a little more than
the CPU time. The last two columns give the same figure for the two-core CI
of commit 56267dd, which other simulations on the other cores shared the
machine with, and for the two-core CI of commit 3f5d030, before the
periphery was drawn.

================ ============================= ====== ============= =========== ======= =========
Bench            Runs                          Runs   Minutes a run Run-minutes 56267dd 3f5d030
================ ============================= ====== ============= =========== ======= =========
column_pattern   5 corners x 8 samples at      41     1.6 to 2.5    83.5        94.2    108
                 0.95 V, tt at 0.8 V
macro_pattern    5 corners                     5      10.0 to 12.0  53.1        56.4    75
macro_read       5 corners (macro.toml)        5      1.8 to 2.2    10.1        11.0    not built
model_vmin       5 corners x 2 samples         10     0.8 to 1.5    10.8        10.9    11
column_read      5 corners (column.toml)       5      1.7 to 1.9    8.8         10.3    10
read_access      ss at -20 C and 85 C          2      2.2 to 2.5    4.7         5.8     8
lbl_coupling     5 corners (column.toml)       5      0.9 to 1.0    4.6         5.1     5
address          tt                            1      2.8           2.8         2.8     3
bist_flow        once                          1      2.4           2.4         2.5     3
standby          ff                            1      2.1           2.1         2.3     2
energy           tt                            1      2.1           2.1         2.2     2
model            5 corners                     5      0.3 to 0.5    1.8         1.9     2
lengths          5 corners                     5      0.3 to 0.4    1.6         1.7     3
bist_sim         once                          1      under 0.1     0.0         0.0     0
faults           keeper (lengths),             16     414 s wall    15.7        17.7    about 17
                 read_gate_on_qb (model_vmin),        on 2 cores
                 logic (bist_sim); the two
                 layout faults run LVS only
================ ============================= ====== ============= =========== ======= =========

That CI was green, with SIGNOFF PASS for ``signoff/column.toml`` and
``signoff/macro.toml`` and SIGNOFF OPEN for ``signoff/baulk.toml`` (only
energy_margin, which is in ``signoff/pending``), every planted fault caught,
in 104.8 minutes of wall time and 199.5 CPU minutes (``time`` of the whole
run, all processes: 198.4 user, 1.0 system). Its datasheet figures are those
of the CI of commit 56267dd. It fits CI's 120 minutes on two cores with 15.2
minutes to spare, and the budget of 200 CPU minutes by 0.5 minutes. The CI
of commit 56267dd, with the same circuits and benches (since then only the
model's rerun of a column read that stops at an off-grid stop time was
added, section 10), on the same two cores but with up to four other
simulations on the other cores for its first 40 minutes and one for about 40
minutes later on, took 115.7 minutes and 219.5 CPU minutes (218.4 user, 1.1
system), 10% over the budget. Every bench but the address and bist_sim runs
took longer in it. The clean-clone CI of the next commit, bf61fea, which
changed only documents, the pending list and the wrapping of plot titles,
was then run the same way, pinned to the same two cores of the otherwise
idle machine. It was green with the same datasheet figures, in 112.4 minutes
and 213.3 CPU minutes (212.2 user, 1.1 system), with the column pattern at
92.7 run-minutes (1.9 to 2.8 minutes a run) and the macro pattern at 54.1.
Two runs of the same circuits under the same conditions thus differed by 14
CPU minutes, so the CPU time of a CI varies from run to run, and not with
the load of the machine alone, by far more than the 0.5 minutes of margin,
and ci_budget stays in ``signoff/pending`` with the three two-core figures.
The six-core clean-clone CI of commit a2142ff (same circuits) took 45.4
minutes and 236 CPU minutes, the eight-core one of commit 64f1494 33.3
minutes and 220.4 CPU minutes, and the six-core one of commit 92e833a 42.8
minutes and 225.4 CPU minutes, all green with the same figures. The
eight-core clean-clone CI of commit 8bb7471, which changed only documents,
took 36.3 minutes and 237.2 CPU minutes (235.9 user, 1.3 system) with
nothing else on the machine, green with the same figures: inside the 50
minutes, but over the 30-minute aim. In the two-core run of commit 92e833a, the DRC, LVS, extraction and LEF checks of
``signoff/column.toml`` and ``signoff/macro.toml`` took 90 seconds of the
whole, and the unit tests 35 seconds.

The CI of commit 3f5d030 (two cores, before the periphery was drawn) took
126 minutes and 243 CPU minutes; another CI shared the machine for its first
hour. The eight-core CI of the same commit, pinned to six cores beside it,
took 62.6 minutes and 281 CPU minutes, so the CPU time of a run depends on
the load of the machine as much as on the solver. The cuts since commit
745a49c are trapezoidal integration in the column pattern, pins driven
through 1 kohm without kit buffers and launched 1 ns after the falling edge
(section 5.2); the macro pattern went back to gear integration once its
timing block was drawn (section 6.15).

The macro pattern at ``trtol=10`` (commit f124d6d) took 9.5 to 10.4 minutes
a run in a two-core CI that was stopped after its column pattern (commit
219d3dd, section 5.2), against 12.8 to 16.6 in the CI of commit 3f5d030. The clean-clone CI of
commit f124d6d on eight cores was green, with SIGNOFF PASS for both
configurations and 0 macro-pattern errors at every corner, in 35.8 minutes
and 245 CPU minutes (macro pattern 11.8 to 12.4 minutes a run, column
pattern 2.3 to 3.1).

The two pattern rows set a floor that no further setting tried here lowers.
They need 41 column-pattern runs and 5 macro-pattern runs, because the rows,
corners and samples are fixed. At the fastest settings that keep every
printed delay within 5% (section 5.2), a column-pattern run took 2.3 to 3.1
minutes and a macro-pattern run 11.8 to 12.4 in the eight-core CI of commit
f124d6d, so the two took 168 run-minutes (107.7 and 60.3), and the other 47
runs, the faults' 17 reruns and the column configuration the rest of its 245
CPU minutes. In the two-core CI of commit 92e833a above the two took 136.6
of its 199.5 CPU minutes (83.5 and 53.1). The time of both is device
evaluation, 92% of the column pattern's, on 915 PSP devices in the column
pattern (406 in the two decoders, 212 in the replica, both product blocks
that the plan puts in the bench) and about 3,500 in the macro. Attempts on
the column pattern, all recorded in section 5.2: ``reltol=1e-3`` (a sample
stopped), a 10 ns maximum step (used), ``trtol=10`` (used), ``chgtol``
(+3.7% to +18%), trapezoidal integration (used), ``trtol`` 15 to 30 with it
(+5.1% in one sample at 20), the kit buffers replaced (used) and the pins
launched after the fall (used). ``make selftest`` (16.5 CPU minutes) stays
out of CI for the same reason.

5.2 Solver settings
~~~~~~~~~~~~~~~~~~~

A solver setting stands only where, side by side at all five corners, no
error count changes, no run stops and no printed delay moves by 5% or more.
The table below compares the relative tolerance of the column pattern at
0.95 V, without mismatch (column_pattern, schematic, runs of one
configuration started together on a shared machine).

======== ============== ============== ============== ===============
Corner   1e-4 (s, ns)   3e-4 (s, ns)   1e-3 (s, ns)   LBL move at 1e-3
======== ============== ============== ============== ===============
tt       341, 0.1650    265, 0.1662    153, 0.1685    +2.1%
ss       433, 0.2347    304, 0.2357    228, 0.2420    +3.1%
ff       378, 0.1207    245, 0.1220    166, 0.1236    +2.4%
sf       416, 0.1871    303, 0.1886    229, 0.1954    +4.4%
fs       404, 0.1472    281, 0.1484    199, 0.1496    +1.6%
======== ============== ============== ============== ===============

Every run of the table read without error. At tt and 0.8 V the three gave
0.2963 ns, 0.2986 ns and 0.3084 ns (+4.1% at 1e-3). In the 8 samples at sf,
0.95 V, 3e-4 moved the LBL delay by 0.2% to 1.0% and 1e-3 by 2.7% to 4.6%,
and at 1e-3 sample 7 stopped with timestep too small at 2.31 us, so that the
row pattern_low_supply was not measured. The bench runs at 3e-4, where no
delay moved by more than 1.1%.

Most of the column pattern's time points sit in the 5 ns after each clock
edge; the rest of each 100 ns cycle ran at the 2 ns print step, which caps the
internal step (17% of 7,768 accepted points at tt, 0.95 V). A maximum step of
10 ns was compared with it, without mismatch, at 0.95 V and ``reltol=3e-4``
(column_pattern, extracted column, scratch copies of the deck run on
2026-12-24, started together on a shared machine, iteration counts from
ngspice's ``rusage``).

======== ================== ================== ===========
Corner   2 ns (iter., ns)   10 ns (iter., ns)  LBL move
======== ================== ================== ===========
tt       40,316, 0.3229     37,607, 0.3234     +0.15%
ss       42,495, 0.4587     39,844, 0.4588     +0.02%
ff       38,815, 0.2366     36,264, 0.2360     -0.25%
sf       42,688, 0.3643     40,047, 0.3643     0.0%
fs       39,151, 0.2912     36,467, 0.2906     -0.21%
======== ================== ================== ===========

Every run read without error and none stopped. The 10 ns step takes 6% to 7%
fewer Newton iterations, which is where the time goes (93% of it in device
evaluation). About 22% of the time points are rejected by the
truncation-error control in both; raising the Newton iteration limit ``itl4``
to 40 changed no count at tt, so they are not Newton failures. Raising the
truncation-error factor ``trtol`` from 7 to 10, with the 10 ns step, took
another 11% to 16% off, as the table below shows (same runs as above).

======== ==================== ==================== ===========
Corner   trtol 7 (iter., ns)  trtol 10 (iter., ns) LBL move
======== ==================== ==================== ===========
tt       37,607, 0.3234       32,515, 0.3233       -0.03%
ss       39,844, 0.4588       34,810, 0.4588       0.0%
ff       36,264, 0.2360       32,224, 0.2363       +0.13%
sf       40,047, 0.3643       33,770, 0.3654       +0.30%
fs       36,467, 0.2906       32,644, 0.2929       +0.79%
======== ==================== ==================== ===========

In the 8 samples at sf, 0.95 V, ``trtol=10`` took 11.7% to 14.0% of the
iterations off and moved the LBL delay by 0.0% to 0.71%, with 0 errors in
every sample and no run stopped. At tt, 0.95 V, ``trtol=20`` took 26% off but
moved the LBL delay by 1.0%, and was not tried further. The bench runs at
``reltol=3e-4``, ``trtol=10`` and a 10 ns maximum step.

The column read of ``signoff/column.toml`` (25 MHz, default tolerance) had
its internal step capped at its 0.5 ns print step. The table below compares
it with a 5 ns maximum step, and with ``trtol=10`` on top (column_read,
extracted column, scratch copies of the deck run together on 2026-12-24).

======== =============== =============== =============== ======================
Corner   0.5 ns (iter.)  5 ns (iter.)    5 ns, trtol 10  LBL (ns)
======== =============== =============== =============== ======================
tt       29,490          25,403          23,365          0.1780, 0.1772, 0.1762
ss       29,108          25,535          24,448          0.2969, 0.2969, 0.2966
ff       27,632          23,735          21,934          0.1267, 0.1266, 0.1276
sf       29,120          25,236          23,431          0.2462, 0.2462, 0.2493
fs       28,421          24,460          22,349          0.1436, 0.1441, 0.1428
======== =============== =============== =============== ======================

Every run read without error. The last setting takes 18% to 21% of the
iterations off and moves the LBL delay by at most 1.3% (sf), and the bench
uses it.

A maximum step of 5 ns in the macro pattern, in place of the 0.5 ns print
step that otherwise caps it, cut its runs from 947 s to 1,196 s down to
807 s to 1,022 s at the five corners, with no error in either (macro_pattern,
schematic). The address bench went from 215 s to 165 s at tt (address,
schematic), and with the decoder fault from 244 s to 203 s, which it still
caught. These benches print no delay. With the extracted column the macro
pattern at sf then stopped, with either step (section 6.9), and for a time it
ran at ``reltol=3e-4``. After the start of the run was mended (section 6.9),
the whole macro pattern was run at all five corners at both tolerances, with
the 5 ns maximum step: every run read without error and none stopped
(macro_pattern, extracted column). At ``3e-4`` the five runs took 25.6 CPU
minutes each on average, started together with about ten other runs on the
8-core machine; at the default tolerance, ss, sf and fs took 18.2 CPU minutes
each and tt and ff 14.4, under a somewhat lighter load. The bench runs at the
default tolerance. With ``trtol=10`` as well, the five runs again read without
error and none stopped, in 872 s to 931 s of wall time against 966 s to
1,229 s at the default, with about ten runs sharing the machine in both. That
gain of about a tenth was too close to the spread of the load to measure, and
the bench keeps the default ``trtol``.

Trapezoidal integration was then compared with gear on the two pattern
benches, with ngspice's iteration counts (scratch copies of the signoff decks
and ``signoff sim`` runs of 2026-12-24, extracted column, stimulus as in the
CI of commit 745a49c). At ``reltol=3e-4`` it left the column pattern's LBL
delay as it was: 0.5030 ns both ways in sample 1 at ss and 0.95 V, in 28,853
iterations against 35,362, and within 0.03% to 0.90% in
all 8 samples at tt, with 0 errors in every run (column_pattern, tt and ss,
0.95 V). The table below gives the other corners.

======== ==================== ==================== ======================
Corner   Gear, samples 1, 2   Trap, samples 1, 2   Trap, no mismatch
======== ==================== ==================== ======================
ss       0.5030, 0.5095 ns    0.5030, 0.5092 ns    0.4579 ns (gear 0.4588)
ff       0.2506, 0.2593 ns    0.2481, 0.2563 ns    0.2349 ns (gear 0.2363)
sf       0.3974, 0.4023 ns    0.3923, 0.4015 ns    0.3631 ns (gear 0.3654)
fs       0.3122, 0.3206 ns    0.3108, 0.3187 ns    0.2915 ns (gear 0.2929)
======== ==================== ==================== ======================

The gear samples are those of the clean-clone CI of commit f37dad2 and the
gear runs without mismatch those of the table above on ``trtol``. Every run
read without error, and no delay moved by more than 1.3%.

The whole macro pattern with trapezoidal integration at the default
tolerance read without error at all five corners and none stopped
(macro_pattern, extracted column); at tt it took 25,767 iterations against
33,538, and the DOUT crossings of the two runs lay within 156 ps of each
other. Both pattern benches use it. At the default tolerance it moved
printed delays of other benches too far: the column read's LBL delay at ss by
+19.8%, the 64-cell droop at ff by +6.4% and the read energy by +3.9%
(column_read, lengths and energy, same runs). Those benches keep gear.

A larger charge tolerance was tried on the column pattern as well (sample 1,
ss, 0.95 V, gear). ``chgtol=1e-13`` took 36% of the iterations off but moved
the LBL delay by +3.7%, ``chgtol=1e-12`` by +18%, and with trapezoidal
integration ``chgtol=1e-13`` stopped 3.12 us into the run. None is used.

Two changes to the stimulus took more off. The kit buffer in front of each
pin was replaced by the 100 ps ramp behind 1 kohm that drove the buffer,
which the plan allows: the column pattern at ss, sample 1, then took 26,003
iterations against 28,853 and gave 0.4897 ns. And every address, data and
control pin now changes 1 ns after the falling edge before its cycle, as the
controller launches them, in place of a quarter period before the rise, so
the two events of the low phase fall together: 24,369 iterations, 0.4896 ns,
0 errors. This also makes every pattern bench check the 1 ns hold that the
datasheet gives. Together the three changes take 31% of the column pattern's
iterations off.

The clean-clone CI of these changes (commit 3f5d030) was still over the
budget (section 5.1), so the truncation-error factor was raised once more,
with trapezoidal integration. In sample 1 at ss, 0.95 V, ``trtol=15`` took
10% of the iterations off and moved the LBL delay by -2.1%, ``trtol=20``
19% and -3.1%, and ``trtol=30`` 28% but +20%, so the step control no longer
resolved the LBL edge there. The table below compares ``trtol=20`` with the
bench of commit 3f5d030 in sample 1 at every corner (column_pattern, 0.95 V,
scratch copies of that CI's decks).

======== ================== ================== ===========
Corner   trtol 10 (ns)      trtol 20 (ns)      LBL move
======== ================== ================== ===========
tt       0.3448             0.3342             -3.1%
ss       0.4896             0.4743             -3.1%
ff       0.2502             0.2491             -0.4%
sf       0.3888             0.3837             -1.3%
fs       0.3081             0.3118             +1.2%
======== ================== ================== ===========

Every run read without error. In the 40 samples of the clean-clone CI of
``trtol=20`` (commit 219d3dd, stopped after its column pattern), against
those of commit 3f5d030, the LBL delay moved by -4.55% to +5.13%, with 0
errors in every sample. The move of sample 8 at ff is above 5%, so the
setting does not stand and the bench stays at ``trtol=10``. The macro
pattern runs with trapezoidal integration at ``trtol=10``, with which it
again read without error at all five corners and none stopped
(macro_pattern, same CI), in 9.5 to 10.4 minutes a run on a two-core run
against 12.8 to 16.6 minutes at ``trtol=7`` in the two-core CI of commit
3f5d030, which shared the machine with another CI for its first hour.

6 Design failures
-----------------

6.1 Read access at ss far above its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first netlist read bit 15 in 3.44 ns at ss, -20 C, against a budget of
2.2 ns (read_access, ss, schematic). A probe of the same run showed PCHB
0.56 ns after CLK, RCLK 0.61 ns later, LAT 0.53 ns after the replica GBL fell
and DOUT 0.55 ns after LAT. Each of these stages drove a large load through
a stacked PMOS of 1.0 to 3.0 um. The PCHB, RCLK and LAT drivers and the
latch's storage inverter and DOUT driver were widened (the stacks kept for
standby), and the read fell to 2.96 ns at -20 C and 2.97 ns at 85 C
(read_access, ss, schematic). Standby current rose from 0.739 uA to
0.771 uA (standby, ff).

6.2 Transient step held at the print step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch smoke bench of one column with the timing and replica blocks (not
kept) took 84 s for 160 ns with ``.tran 10p 160n``, because ngspice caps its
internal step at the print step and took 16,000 points (tt, schematic). The
benches give a print step of 0.5 ns to 2 ns and let the breakpoints of the
sources place the edges, and the same smoke bench then took 7.5 s. KLU took
another third off a short run of the read_access deck, where the model
evaluation then takes 90% of the time.

6.3 Timestep too small at ss and 0.95 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The column pattern at ss, 0.95 V stopped at 11.59 ns with timestep too small
inside the kit clock buffer, while the write driver flipped the bitlines in
the first write. It is a solver failure, not a circuit one. The column bench
runs with ``reltol=1e-4``, and the same run then reads the whole pattern
without error (column_pattern, ss, at vdd 0.95, schematic).

6.4 Write driver standby current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The write driver drew 4.3 to 5.4 nA in standby at ff, because its PMOS were
0.13 um long and leak about 5 nA/um there. The input inverter PMOS, the WCLK
header and the cross-coupled pair were lengthened to 0.18 um, and the driver
fell to 2.6 to 2.7 nA (device, ff). The driver ratio at sf, 0.95 V, -20 C
fell from 0.44 to 0.33 with it (write_margin, schematic).

6.5 Decoder standby current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first decoder, with two-device 3 um PMOS stacks at 0.13 um in every final
driver, drew 99 nA at ff. The 16 final stacks were replaced by one shared
6 um header that is off while EN is low, and the NOR2 pull-ups were lengthened
to 0.18 um. The decoder now draws 50 nA at ff (decoder, ff). Its rising delay
at ss is 0.57 ns against a 0.45 ns estimate, which the access figure above
already includes.

6.6 Operating point of the column pattern at ss and 0.95 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first clean-clone ``.ci/run`` of 2026-12-23, the operating point of
the column pattern failed Newton, gmin stepping and source stepping in three
of the eight samples at ss and 0.95 V, and ngspice found it only by its
transient fallback (column_pattern, ss, at vdd 0.95, schematic). An
operating-point copy of the deck showed the same in four of nine runs: the
eight samples and the run without mismatch. In a sample that did converge
(sample 1), Q and QB of all 16 cells sat between 0.42 V and 0.50 V, near the
cells' metastable point. The cause is the write driver's standby state:
while WCLK is low it releases both write bitlines, which then hang on
leakage alone. A copy that held only the cells at 0 still failed in three of
nine runs; copies that held the cells and both bitlines converged in all
nine. The bench now starts every cell at 0 and both bitlines low, as after a
long standby, through ``.ic``; the operating point holds these nodes and the
transient releases them at t = 0. Scratch copies of the deck stopped after
20 ns then found the operating point by gmin stepping without the fallback
in every run at the five corners at 0.95 V with 8 samples and at tt and
0.8 V, and so did all 41 column-pattern runs of the second clean-clone
``.ci/run`` of the same day, whose figures equal those of the first
(schematic). The pattern writes every word before it reads it, so no
checked read depends on the start state.

6.7 DRC of the first periphery row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first draft of the periphery row had 35 errors in the kit's KLayout deck.
In 34 of them the horizontal gate line stopped at the centre of its contact
leg, which left a poly step 0.065 um wide at the corner (Gat.a). The gate
line now runs across the whole leg. The last one was two Metal3 landings of
G stacks 0.17 um apart (M3.b). The landings are now 0.60 um tall, so that
stacks in adjacent rows merge. The row then had no error and matched its
schematic in LVS.

6.8 Read energy of the first drawn column
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first drawn column in all 16 places the read energy rose from
2.08 pJ on the schematic to 2.96 pJ, against the 3 pJ limit (energy, tt,
extracted column). Each column added about 37 fF of wire on nets that switch
in every read, most of it on PCHB and KEN, whose Metal4 ties ran the length of
the periphery row. The phase lines were split into pieces joined at the array
edge (section 8.1), and the energy fell to 2.73 pJ (energy, tt, extracted
column).

6.9 Timestep too small in the macro pattern at sf
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first CI with the extracted column the macro pattern at sf stopped
0.79 ns into the run with timestep too small at a node of the timing block,
while the other four corners read without error (macro_pattern, extracted
column). Copies of the deck cut to 20 ns stopped at the same time with the
0.5 ns and the 5 ns maximum step, and ran through with ``reltol=3e-4``
(macro_pattern, sf, extracted column). It is a solver failure, as in
section 6.3, and the bench was moved to ``reltol=3e-4``. In the second
clean-clone CI the whole run at sf then read without error, in 30 minutes
against 29 minutes at tt, but at ss the operating point failed and at fs the
run stopped 0.84 ns in, both at the same node of the timing block
(macro_pattern, extracted column, reltol 3e-4).

Two causes sat at the start of the run. The stimulus generator drew every
pin that changes at time 0 as an edge from 0 to its first level 0.1 ns into
the run, so WE and half of the address and data pins switched while the
circuit was still leaving its operating point. And the operating point itself
was poor: at ss it needed source stepping after both gmin methods failed, and
the macro then drew 49 uA, with cells near their metastable point, because the
released write bitlines hang on leakage alone (section 6.6). Copies of the
deck cut to 20 ns showed both: with the first fix alone they ran through at
all five corners at both tolerances, but the operating point at ss and sf
still needed source stepping. With both fixes the operating point converged by
dynamic gmin stepping at every corner and drew 0.85 nA at ss (macro_pattern
cut to 20 ns, extracted column).

The generator now starts each pin at its first level, with no edge at time 0
(``benches/patterns.py``), and every whole-macro bench (macro pattern,
address, read access and energy) starts every cell at 0 and both write
bitlines low through ``benches/stim/macro_start_ic.inc``, which
``benches/macro_dut.inc`` includes. The operating point holds these nodes and
the transient releases them at t = 0; each bench writes a word before it reads
it. The whole macro pattern then read without error at all five corners, both
at ``reltol=3e-4`` and at the default tolerance (macro_pattern, extracted
column, section 5.2).

6.10 Standby probes on the extracted column
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same CI the standby bench stopped before its first step, because its
``.ic`` lines named the cell nodes of the macro's columns as in the
schematic (``xones.xcol0.xcell0.q``). signoff maps such names to the
extraction only for instances in the deck itself, and inside the macro the
extracted column names them ``xcell0_q`` and ``xlatch_s``. The generated
``standby_ic.inc`` and the deck now use the extracted names. The operating
point of the three macros then had not finished gmin stepping after the
bench's 30 minutes (standby, ff, extracted column). The transient now skips
it (uic) and starts from the ``.ic`` values, and the run takes 2.7 minutes.
It gives 0.767 uA for the leakiest data against 0.771 uA on the schematic,
with no data state lost and a drift of at most 0.011% over the last 100 ns
(standby, ff, extracted column, one run of the mended deck outside CI).

6.11 Read energy window moved with the pin launch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the pins were moved to change 1 ns after the falling edge (section
5.2), the energy window of each read, which started at the pin change, moved
with them and ended 1 ns after the fall, in the middle of the precharge that
follows the read. The read energy fell from 2.73 pJ to 2.12 pJ (energy, tt,
extracted column), the columns' share from 1.76 pJ to 1.15 pJ. The window
again starts a quarter period before the rise and holds the whole precharge,
and the bench gives 2.72 pJ (energy, tt, run of commit 3f5d030 outside CI).

6.12 Standby latch state set by a race
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The standby bench starts from ``.ic`` on the cells and write bitlines and
``uic`` elsewhere, so every output latch began with both S and SB at 0 and
settled by a race at time 0. The bench expects DOUT to hold word 0 of each
data state. When the SB pull-down of the latch was widened from 0.30 um to
0.60 um (section 11.2), the race went the other way in the zeros and
checkerboard copies, DOUT0 and DOUT1 ended high and the bench counted two
state errors (standby, ff, scratch copy of the bench with the new latch). The
start file now sets S and SB of every latch from word 0 of its state, and the
bench reads 0 state errors again at 0.798 uA (standby, ff, drawn blocks,
design run on commit 1b41bf8).

6.13 Read energy over its limit on the drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first simulation with every drawn block extracted read 3.11 pJ at tt,
over the 3 pJ limit, where the same circuit with schematic blocks and
estimated wire had read 2.65 pJ (energy, tt). The extraction found four
loads that the estimates had missed: each DOUT's 77 um run to the lower
edge, on Metal4, carried 7.6 fF; the decoder's eight predecoder lines ran the
full height at a 0.5 um pitch and carried 26 to 40 fF each; the replica's
GBL8 had been drawn 39 um long after an estimate (CG8) that took the GBL to
be a column long, while the drawn column's GBL carries 2.9 fF; and the
replica's RCLK and WLOFF pins ran 70 um up the block to its logic. DOUT now
runs on Metal5 at its narrowest (4.8 fF), the predecoder lines are spread to
a 1.75 um pitch and end at their last row (6 to 13 fF), GBL8 is 15 um long
(4.0 fF), and the replica's long tracks are spaced apart. The read energy
is 2.91 pJ (energy, tt, drawn blocks, design run on commit 1b41bf8).

6.14 A latch sizing that moved the wordlines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The periphery row lines up each slice's N and P gates, so a slice whose NMOS
grows to the width of its PMOS changes length. Widening the LATB inverter's
NMOS from 0.15 um to 0.30 um shortened the column by 0.06 um, which would
have moved the eight upper wordlines off the decoder's pitch-matched rows.
The change was dropped before it reached the layout checks. The single DOUT
driver of section 11.2 is shorter than the stacked pair it replaced, so the
row keeps its height with a 0.81 um space at the end of its middle slices,
and every port of the column stays where it was.

6.15 Trapezoidal integration stopped in the drawn timing block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every block drawn and the timing block's new AOI, the macro pattern at
ss stopped at 873 ns with "timestep too small" at the node between the AOI's
CLK and RE pull-downs (xtiming.na), under the trapezoidal integration that
section 5.2 had chosen for speed. The other four corners read without error
(macro_pattern, drawn blocks, sign-off run of commit 028ce3d in the working
tree). The same run with gear read without error in 11.8 minutes, and with
trapezoidal integration damped by ``xmu=0.4`` in 9.8 minutes (scratch copies
of the ss run, the machine shared with two other runs). The bench is back on
gear, which every other macro bench uses, because the damped setting was
tried at ss alone.

7 Crossings
-----------

The corners of the specification pair slow devices with the low supply and
cold, and fast devices with the high supply and hot. ``make crossings`` runs
each block's shortest bench once at the other combinations that the
specification's ranges allow: slow and hot, fast and cold, fast and hot at
the low supply, sf hot and fs cold. At each of these it also runs the
low-supply row (column_pattern at 0.95 V, nominal and its 8 mismatch samples)
and the write bench at 0.95 V. BAULK uses no kit resistor or capacitor, so
there is no crossing of passives against transistors.

Every run passed. The table below gives the main figures of each run
(``make crossings``, schematic, with the column's five wire estimates already
removed for its layout). The lengths figures are the worst over 8 to 64
cells, and the column-pattern LBL time is the slowest over the nominal run
and its 8 samples.

=================== ======== ======== ======= ======== ========= ========= ======== =========
Crossing            Keeper   Droop    Hold    64-cell  Write     Decoder   Column   Slowest
                    charge   (%)      errors  read     (ns)      wrong     errors   LBL at
                    (%)                       (ns)               lines     0.95 V   0.95 V (ns)
=================== ======== ======== ======= ======== ========= ========= ======== =========
ss, 85 C, 1.08 V    0.108    4.02     0       0.736    0.274     0         0        0.235
ff, -20 C, 1.32 V   0.101    5.60     0       0.290    0.126     0         0        0.136
ff, 85 C, 1.08 V    0.095    5.65     0       0.463    0.193     0         0        0.130
sf, 85 C, 1.08 V    0.097    4.80     0       0.646    0.243     0         0        0.193
fs, -20 C, 1.32 V   0.109    4.66     0       0.318    0.138     0         0        0.168
=================== ======== ======== ======= ======== ========= ========= ======== =========

At 0.95 V the write bench wrote both values at every crossing, in 0.25 ns to
0.39 ns (slowest at ss, 85 C), with the write trip point at 40% to 49% of
VDD. The decoder's standby current is highest at ff, 85 C and 1.08 V, at
38 nA.

8 Drawn column
--------------

8.1 Floorplan
~~~~~~~~~~~~~

The critical column is drawn by ``layout/column.py`` with klayout.db and
written to ``build/gds`` by ``make layout``. It is 5.00 um wide and 87.6 um
tall (438 um²). The 8T cell is drawn once, 5.00 um by 2.48 um, and placed in
mirrored pairs, eight below and eight above the periphery row. Each cell
ties its substrate on the VSS side and its well on the VDD side. Five Metal2
tracks run the full height: WBL, VSS, LBL, VDD and WBLB. Wordlines are
horizontal Metal3.

Each LBL runs on the middle track between the VSS and VDD tracks, so no
write bitline and no neighbouring LBL runs beside it. Both LBLs are drawn
alike, because the upper half of the periphery row is the mirror of the
lower.

The periphery row is 45 um tall. Its transistors are kit PCells placed one at
a time with the gate horizontal, NMOS under the VSS track and PMOS under the
VDD track, so a source reaches its supply through one via. Each slice holds
one NMOS, one PMOS or an inverter pair, and its gate contact sits in the
0.8 um gap below it. From the edge inwards each end holds the taps, the KEN
inverter, the keeper gate, MR, MK, MP and one input of the NAND. The middle
holds the GBL pull-down, the GBL precharge and half keeper, the latch and the
DOUT driver, with taps between them. The NAND output G and the node between
its two NMOS run on Metal4 between the ends. Every wire is placed by the
script at a fixed track.

The phase lines are Metal3 lines across the pitch, which abut in the array:
KEN once at each LBL end, PCHB once at each end and once in the middle, and
LAT once in the middle. The array joins the pieces of KEN and PCHB at its
edge, so both configurations list them as joined ports. A first version
tied the pieces inside the column with Metal4 lines along the row, which
put 7.0 fF on PCHB and 6.1 fF on KEN in each column and 1.5 fF from PCHB into
G. With the pieces, PCHB carries 5.1 fF, KEN 2.4 fF and G 3.8 fF, and the
read energy at tt fell from 2.96 pJ to 2.73 pJ and the access time at ss,
-20 C from 3.82 ns to 3.73 ns (energy and read_access, extracted column,
runs before and after the change). The macro's estimated wordline
capacitors were removed from the working copy while those runs were made,
and it was not recorded whether the first run still held them, so part of
the access time gained may come from that removal.

8.2 Checks
~~~~~~~~~~

Both the column and the tile have no error in the kit's KLayout deck and
match their schematics in LVS (``signoff run signoff/column.toml``). The
column has 166 transistors and 802 extracted capacitors. The planted fault
open_rbl_contact removes the contact of the read access drain from the cell
and fails LVS.

The table below gives the extracted wire capacitance of the main nets of one
column, to all other nets (``signoff extract``, capacitance only).

============= ============ ========================================
Net           Wire (fF)    Largest parts
============= ============ ========================================
LBL0, LBL1    6.9          2.4 to VSS, 2.3 to VDD
G (NAND)      3.8          1.3 to VDD, 1.2 to VSS
GBL           2.9          1.4 to VDD
PCHB          5.1          1.9 to VDD, 1.3 to VSS
KEN           2.4          1.1 to VSS
LAT           4.1          1.2 to VDD, 1.2 to VSS
WBL           16.2         8.1 to VSS
RWL (each)    1.8          0.7 to its WWL
WWL (each)    2.2
============= ============ ========================================

The benches that hold one drawn column (column_pattern and column_read) give
each of the 15 undrawn columns this wordline and phase-line wire, and the
lengths bench, which holds no drawn column, gives each read wordline the
wire of 16 columns (28.8 fF) and its LBLs 0.24 fF for each micrometre of
track (6.9 fF at 8 cells, 40.5 fF at 64).

8.3 Extracted results
~~~~~~~~~~~~~~~~~~~~~

The figures in this section come from the first clean-clone ``.ci/run`` with
the drawn column, on 2026-12-23, with the extracted column (capacitance only) in every bench
that holds a column and the other blocks as schematics.

The drawn column wrote 0 and 1 into every cell and read each back at 25 MHz
with no error at every corner (column_read). The table below gives its
slowest LBL discharge, from the far-end RWL at half VDD to the LBL at half
VDD, beside the dip of the held middle LBL of the tile (lbl_coupling), whose
limit is 20% of VDD, and the slowest LBL of the column pattern at 0.95 V
over its 8 mismatch samples (column_pattern, 0 errors in every sample).

======== ================ ================= ====================
Corner   column_read LBL  Held LBL dip (%)  column_pattern LBL
         (ns)                               at 0.95 V (ns)
======== ================ ================= ====================
tt       0.178            7.36              0.363
ss       0.297            6.17              0.525
ff       0.127            8.25              0.261
sf       0.246            6.51              0.415
fs       0.144            7.54              0.323
======== ================ ================= ====================

The LBL discharge is 1.5 to 2 times slower than on the schematic (0.353 ns at
ss and 0.95 V), because the schematic held no wire on the LBL. The dip of the
held LBL comes from the wordline edge through the unselected cells and from
the keeper gate, not from the neighbours, whose coupling the shielding took
to 0.015 fF (0.025 fF to the column's own WBL). At tt and 0.8 V the column
pattern still read without error, with its slowest LBL at 0.579 ns.

Bit 15 reads in 3.73 ns at -20 C and 3.65 ns at 85 C (read_access, ss), against
2.95 ns and 2.93 ns on the schematic. The stage times at -20 C are given
below, each from the rise of CLK.

======= ================ =================
Stage   Schematic (ns)   Extracted (ns)
======= ================ =================
PCHB    0.50             0.63
RCLK    0.89             1.12
RWL     1.44             1.72
LBL     1.58             2.02
GBL     1.74             2.31
LAT     2.41             2.84
DOUT    2.95             3.73
======= ================ =================

Every stage is slower, because the phase lines, wordlines and latch nodes
carry their drawn wire in all 16 columns. The last stage grew most, from
0.54 ns to 0.90 ns: LAT carries 4.1 fF of wire in each column, and its
slower edge opens the latch later. The access time is 0.27 ns inside the
4.0 ns limit. The read energy is 2.73 pJ for 0xFFFF after 0x0000 and
2.16 pJ after 0xFFFF (energy, tt), against 2.08 pJ and 1.55 pJ on the
schematic. The lengths bench, with the extracted wire per cell, gives a
keeper charge of at most 0.084% (ss), a droop of at most 4.3% (ff) and a
64-cell to 8-cell delay ratio of 1.55 (ss).

The energy bench gives each block group its own supply, through a copy of
the macro that ``benches/patterns.py`` makes from ``cells/baulk_macro.spice``
with only the supply nets renamed (``benches/stim/macro_split.inc``). The
table below splits the read of 0xFFFF after 0x0000 (energy, tt, extracted
column, clean-clone CI of 2026-12-24, commit 745a49c). The groups add up to
the macro's 2.73 pJ, the figure that the single-supply bench gave before.

================= ===========
Block group       Energy (pJ)
================= ===========
16 columns        1.760
replica           0.427
timing            0.348
read decoder      0.197
write decoder     0.001
16 write drivers  0.000
================= ===========

The columns take 64% of it, and the replica, whose 64-cell KEN load and
12-cell LAT column switch in every read, takes another 16%.

9 Self-test controller
----------------------

``rtl/baulk_ctrl.sv`` registers requests on the rising edge of CLK and
launches them to the macro on the falling edge, so they hold through the
evaluate phase. Its self-test drives the macro pattern's 48 cycles, then two
cycles that drain the last read, and raises done 50 cycles after start. It
compares DOUT at the falling edge that follows each read.

Its bench (``tests/bist/``, run by ``benches/bist_sim.py`` in Icarus) runs the
self-test against the behavioural macro model ``rtl/baulk_macro_model.sv``
and three defective copies of it: bit 6 of word 15 stuck at 0, bit 9 of
word 0 stuck at 1, and word k+8 aliased onto word k. It counts a failure
where the self-test passes a defective copy or fails the good one. It also
checks the request trace cycle by cycle against the pattern written by
``benches/patterns.py``, checks that every bit of every word is written and
read at both values, that the macro pins change only at a falling edge, that
user requests are captured only at the rising edge, and that the controller
ignores user requests during the self-test. The reset test holds the user
inputs unknown during reset and counts unknown outputs after it. The bench
gave 0 failures and 0 unknown outputs, and with the planted fault
bist_short_count (the count ends at word 14) it gave 67 failures (bist_sim,
clean-clone CI of 2026-12-24, commit 745a49c).

``flow/bist_flow.py`` takes the controller through the kit's stock
OpenROAD-flow-scripts flow to a routed design and times it in one OpenROAD
session for each corner, the slow Liberty (1.08 V, 125 C) with the flow's
RC rules scaled up 11% and the fast one (1.32 V, -40 C) scaled down 11%, with
a 5% derate on every cell and net. Holding the macro inputs 1 ns past the
falling edge takes about 1 ns of delay on each of the 26 macro pins, so hold
repair inserted 157 hold buffers after the clock tree, and it needs
``-max_buffer_percent 100``. The worst setup slack was 10.25 ns and the
worst hold slack 0.119 ns (fast corner), with no route violation
(bist_flow, clean-clone CI of 2026-12-24, commit 745a49c, 2.1 minutes). The flow's own DRC, LVS and a
gate-level simulation were not run.

``make selftest`` runs the controller in Icarus through ngspice's d_cosim,
driving the transistor macro (every drawn block extracted) at tt through kit buffers
with 100 ps edges, and reading DOUT back through bridges at VDD/2. It runs
reset, start and the whole self-test, and measures done and pass at
2,230 ns. On 2026-12-24 it gave done = 1 and pass = 1 in 16.5 CPU minutes,
with a CI run sharing the machine (selftest, tt). Its run of 2026-12-24
on every drawn block extracted (decoders, timing block, replica, write
drivers and columns) gave done = 1 and pass = 1 again, in 14 minutes on one
core with a two-core CI beside it. ngspice lowers ``trtol`` to
1 for XSPICE devices, which made a first run take 29 minutes, so the deck
sets ``xtrtol=7`` as the other macro benches have. A copy of the deck with
bit 6 of word 15 held at 0 through 100 ohm read 0x5515 from word 15, and the
controller cleared pass (done = 1, pass = 0), at both ``trtol`` values. The
run stays out of CI, because it would add about 16 CPU minutes to a budget
that is already exceeded (section 5.1).

10 Column model
---------------

The model in ``model/`` integrates C(V) dV/dt = -(I_cell(V_RWL(t), V) +
(N - 1) I_off(V) - I_keeper(V, t)) for the LBL from the start of the RWL
edge, with C(V) = N C_cell(V) + C_fixed(V). Its block deck gives the read
stack current as a DC table over RWL and LBL voltage (its RWL = 0 row is
I_off), the keeper tables with KEN high and low, C_cell and C_fixed from a
ramp, and the charge that the wordline edge shares into the stack. Its
column deck, with the timing, replica, read decoder and wordline loads of
the lengths bench, gives the far-end RWL waveform, the KEN time and the
transistor delays. Both delays are taken from the same RWL 50% point, and
nothing in the model is fitted to them. The table below gives the model and
transistor delays (model, schematic with 0.24 fF/um of LBL wire, clean-clone
CI of 2026-12-24, commit 745a49c).

======== ================ ================ ================ ================ =========
Corner   8 cells (ns)     16 cells (ns)    32 cells (ns)    64 cells (ns)    Error
======== ================ ================ ================ ================ =========
tt       0.1868, 0.1838   0.2606, 0.2584   0.4047, 0.4034   0.6912, 0.6907   1.66%
ss       0.3074, 0.3032   0.4283, 0.4250   0.6678, 0.6653   1.1456, 1.1436   1.37%
ff       0.1350, 0.1327   0.1908, 0.1894   0.2995, 0.2990   0.5150, 0.5152   1.74%
sf       0.2606, 0.2551   0.3664, 0.3620   0.5763, 0.5735   0.9954, 0.9941   2.16%
fs       0.1511, 0.1494   0.2124, 0.2114   0.3306, 0.3303   0.5638, 0.5639   1.16%
======== ================ ================ ================ ================ =========

The 8-cell read is the worst at every corner, with the model 1.2% to 2.2%
slow. The shared stack charge comes out at -0.33 fC to -0.38 fC: the
wordline edge pushes charge onto the LBL, and without the term the model is
1.7% fast at tt.

For Vmin, each mismatch run simulates 40 read stacks at 1.2, 1.0, 0.9, 0.8
and 0.7 V and takes their sigma, which rises from 3% to 4% at 1.2 V to 8% to
19% at 0.7 V. At each supply the model finds the weakest cell, as a fraction
of the mean, whose LBL still reaches 40% of VDD before the keeper turns on,
and 10,000 draws with a fixed seed are held against it. Because the replica
stack tracks the cells, an 8-cell LBL needs only 11% to 16% of the nominal
cell current, and no draw failed down to 0.7 V at any corner, so the 8-cell
Vmin is at most 0.7 V, the lowest supply that simulates at ss. At 64 cells
it rises to 0.93 V at sf (model_vmin, 2 mismatch runs a corner, clean-clone
CI of 2026-12-24, commit 745a49c).
The same margin is why no sizing slip of the read stack fails the row: a
data device drawn at 0.15 um moved the 8-cell Vmin only to 0.74 V
(model_vmin on a patched scratch copy, ss and sf, 2 mismatch runs, 2026-12-24). The
planted fault read_gate_on_qb, which gates the read data device from QB,
takes the cell current to leakage and fails the row at every corner.

The leakage floor (floor bench of ``make model``, ff, one run at each
temperature on 2026-12-24, with the decoder, timing block and replica
extracted from their drawing) gives a hold droop of a 64-cell
LBL of 0.001%, 0.010% and 0.126% at -20 C, 27 C and 85 C from leakage alone,
and a 3-sigma weak cell carries 2,850 times the leakage of 64 cells at 85 C.
The 4.3% droop of the lengths bench comes mostly from wordline coupling
through the selected cell, which the model leaves out.

The longer Vmin study of ``make model`` (vmin bench of ``model/design.toml``,
tt, ss and sf at 27 C, sigma 5.7%, 10,000 draws, run on 2026-12-24 with the
decoder, timing block and replica extracted from their drawing) found no
failing draw at any length down to 0.70 V, the lowest supply it simulates,
at all three corners (ss rerun after the fix below, the others from the
first run).

Its first run failed at ss: the column read at 0.70 V stopped with
"timestep too small" at 62.455 ns, the stop time itself, after every step
before it. The stop was half a 10 ps print step off the grid; the same deck
ran to 62.46, 62.96 and 63.5 ns, each a whole step, and failed again at
62.955 ns, so an off-grid stop is the cause. Fix: where ngspice fails at the
stop itself, ``model/spice.py`` runs the read again to the next whole print
step and cuts the waves at the stop (tests in ``tests/test_model.py``); a
failure before the stop still fails. Decks that run through are unchanged.

11 Drawn macro
--------------

11.1 Floorplan
~~~~~~~~~~~~~~

Every block is drawn by its own klayout.db script in ``layout/``, with kit
PCells placed one at a time and every wire at a track written in the script.
``layout/macro.py`` places them and draws the joining tracks, and writes the
macro's GDS and its LEF abstract. The table below gives the blocks.

=================== ============== ======= ===================================
Block               Size (um)      MOS     Placed
=================== ============== ======= ===================================
baulk_column        5.00 x 87.63   166     16 times at a 5.00 um pitch
baulk_decoder       24.00 x 87.63  203     twice at the left end, read decoder
                                           next to bit 0
baulk_replica       22.30 x 87.63  215     at the far end of the wordlines,
                                           1.0 um beyond bit 15
baulk_write_driver  5.00 x 7.10    11      under each column, abutting it
baulk_timing        21.05 x 7.10   23      below the decoders
baulk_macro         155.90 x       3444    0.0175 mm2
                    112.23
=================== ============== ======= ===================================

The columns abut, so wordlines, PCHB, KEN and LAT join by abutment. The
decoders' wordline drivers sit in the cell rows, one a row, and each drives a
Metal3 line from its stub to bit 0. The write decoder's lines cross the read
decoder, which draws no Metal3. The replica brings KEN, LAT and PCHB on
Metal3 to its left edge at the heights of the column's lines. Below the
decoders, twelve Metal3 tracks join the timing block, the decoder inputs,
the address pins and the replica's RCLK and WLOFF. PCHB rises beside bit 0
on Metal2 and feeds the three PCHB lines, and WCLK reaches the write-driver
row the same way. Each DOUT leaves its column's latch through a via stack
and runs to the lower edge on Metal5, 0.20 um wide. The supplies are two
Metal4 lines at the left edge, joined to every block's Metal3 straps.

11.2 Access margin
~~~~~~~~~~~~~~~~~~

The stage table below compares the read of bit 15 at ss, -20 C before and
after the changes of this section (read_access). The first column is from
the clean-clone CI of commit 3f5d030, with the extracted column and the
other blocks as schematics with estimated wire. The second is from a design
run on commit 1b41bf8 with every drawn block extracted and the joining
tracks valued from the macro extraction (``signoff sim signoff/baulk.toml
read_access --corner ss``).

========== ============ ============ ==========
Stage      Before (ns)  After (ns)   Budget
========== ============ ============ ==========
PCHB       0.61         0.29         0.45
RCLK       1.09         0.61         0.85
far RWL    1.71         1.24         1.35
LBL        2.00         1.53         1.65
GBL        2.29         1.82         1.95
LAT        2.83         2.46         2.45
DOUT       3.77         3.15         3.10
========== ============ ============ ==========

At 85 C the read takes 3.08 ns. The changes, each kept from a side-by-side
on a scratch copy of the read_access run at ss:

* PCHB comes from one AOI gate of CLK, RE and WLOFF in place of two NAND2
  and an inverter, so precharge ends two gates after the clock.
* The PCHB, RCLK and LAT pull-ups are single PMOS of 4, 3 and 3 um. The
  stacked pairs they replace had four times the gate for the same drive,
  and removing the stacks took 12 nA more standby current. With wider
  stacked pairs (8, 6 and 6 um) the read took 3.10 ns and 2.80 pJ; with the
  single devices 2.74 ns and 2.72 pJ (scratch runs, schematic blocks).
* The wordline-off detector moved from the timing block to the far end of
  the replica wordline, and a driver returns its buffered level as WLOFF
  (review case R14).
* The latch's SB pull-down is 0.60 um, and its DOUT driver is one PMOS of
  0.75 um and one NMOS of 0.50 um in place of two stacked pairs. This took
  0.07 ns and 0.08 pJ off (scratch runs) for 4 nA of standby current.

The replica's LAT must come after the GBL of every column. Over the 8
mismatch samples at sf, -20 C, the GBL of bit 15 fell between 1.401 ns and
1.445 ns, a spread of 0.044 ns, and the earliest LAT came at 1.802 ns, a
margin of 0.357 ns, 8.1 times the spread against the 1.3 required (``make
lat-margin``, read_access, sf, 8 samples, drawn blocks, commit 8687a03).

The standby current is 0.798 uA at ff with all ones (standby, drawn blocks,
same design run), within the 1.0 uA aim. On the lengths bench at ss the
keeper enable comes 3.80 ns after precharge ends, 1.49 times t_dec + t_drop,
and the keeper charge is at most 0.082% (lengths, ss, extracted replica).

11.3 Read energy
~~~~~~~~~~~~~~~~

The table below gives the read energy of 0xFFFF after 0x0000 by block
(energy, tt). Each block group has its own supply, and a joining track is
charged by the block that drives it. The first column is the clean-clone CI
of commit 3f5d030 with schematic blocks and estimated wire, the second the
first run with every block drawn and extracted, and the third the design run
on commit 1b41bf8.

=============== ============= ============== ============
Block           3f5d030 (pJ)  First drawn    1b41bf8 (pJ)
                              (pJ)
=============== ============= ============== ============
columns         1.76          1.86           1.81
replica         0.42          0.55           0.52
timing          0.35          0.41           0.38
read decoder    0.18          0.28           0.20
write decoder   0.00          0.00           0.00
total           2.72          3.11           2.91
=============== ============= ============== ============

The limit of 3 pJ is met. The aim of 2.7 pJ is not, after three attempts: a
single-device DOUT driver (2.72 pJ to 2.65 pJ on the schematic blocks),
DOUT on Metal5 at its narrowest (3.11 pJ to 3.03 pJ on the drawn blocks),
and spread, shortened decoder and replica tracks (3.03 pJ to 2.91 pJ). The
charge left is mostly needed by the benches' DOUT loads and the phase
lines. The specification sets no DOUT load. The benches load each of the 16
DOUT with 10 fF and a kit inverter, and these loads, with their 4.8 fF runs,
take about 0.40 pJ. PCHB (about 150 fF over 16 columns), LAT (92 fF)
and KEN (73 fF) take about 0.45 pJ. The LBLs, GBLs and latch nodes of 16
columns take about 0.9 pJ, and the rest is current through gates while
their inputs pass mid-supply. Smaller phase drivers saved no energy: with
PCHB, RCLK and LAT pull-ups of 3, 2 and 2.5 um the read took 2.74 pJ
against 2.72 pJ, because the slower edges cost more in the loads than the
smaller gates saved (scratch runs, schematic blocks). The row energy_margin
stands in ``signoff/pending``.

11.4 Joining tracks
~~~~~~~~~~~~~~~~~~~

LVS refuses ideal elements, so ``cells/baulk_macro.spice`` holds only
instances. ``benches/joining.py`` takes each net of the macro, sums its
capacitance in the flat extraction of the whole macro, and subtracts what
the extractions of the leaf blocks already hold on the ports that the net
joins. ``make wire`` writes the result to ``benches/macro_wire.inc``, and
``benches/patterns.py`` puts those capacitors into the two copies of the
macro that the benches instantiate (the wired copy and the energy bench's
supply-split copy) and the phase-line share into the column benches. The
table below gives the main values (``make wire``, commit 1b41bf8).

============ ========== ==========================================
Net          Track (fF) Run
============ ========== ==========================================
RCLK         19.9       timing block to the read decoder and replica
WLOFF        17.3       replica to the timing block
WCLK         10.0       timing to the write decoder and driver row
PCHB         9.6        riser beside bit 0 to the three lines
DOUT, each   4.8        latch to the lower edge on Metal5
WBL, each    4.1        coupling to the neighbouring column's WBLB
RA, WA       4 to 12    pins to the decoder inputs
============ ========== ==========================================

11.5 Checks
~~~~~~~~~~~

``signoff/macro.toml`` lists the four drawn leaf blocks and the macro. Each
has no error in the kit's KLayout deck and matches its schematic in LVS
(3444 devices and 45 ports for the macro), and the LEF abstract covers all
of the macro's metal with pins or obstruction (``signoff run
signoff/macro.toml``). Its row macro_function writes words 6 and 9, which
differ in every address bit, with 0x5555 and 0xAAAA through the write
decoder and reads each back through the read decoder, the last read turning
every DOUT round. The decoder's planted fault is a slip in its layout script
(the PH2 predecoder takes AB3 in place of A3), which LVS of the decoder
fails with port A3 short of two gates.
