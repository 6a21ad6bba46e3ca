# BAULK

BAULK is a 16-word by 16-bit register file with one read port and one write
port, built from IHP SG13G2 sg13_lv transistors for the always-on sensor hub
of a wearable health chip. It runs from 1.08 V to 1.32 V at 25 MHz, from
-20 C to 85 C, and still writes and reads at 0.95 V and 10 MHz.

The read path is domino. Each bit column holds two local bitlines (LBL) of
eight 8T cells. Each LBL has a precharge PMOS and a contention-free delayed
keeper, in which one inverter and three transistors gate the keeper PMOS from
the LBL itself and from a keeper enable (KEN). KEN is timed by a replica read
stack on a 64-cell load, so the keeper cannot conduct while a read pulls the
LBL down, and one keeper sizing serves LBLs of 8 to 64 cells. A NAND of the
two LBLs drives the column's global bitline (GBL), and a latch opened by a
replica column holds DOUT through the next precharge.

Every block is a hand-written SPICE subcircuit in `cells/` and is drawn by
its own short klayout.db script in `layout/`. `layout/macro.py` places the
blocks, draws the joining tracks and writes the macro's GDS and LEF
abstract. Every block passes the kit's DRC and matches its schematic in LVS,
and every bench simulates the extraction of each drawn block it holds, with
the joining tracks valued from the extraction of the whole macro. The drawn
macro is 155.9 um by 112.2 um (0.0175 mm2).

A Python model of the column read (`model/`) takes its parameters from block
simulations at the same corner and predicts the read delay at 8 to 64 cells,
the leakage floor and Vmin. An optional controller (`rtl/baulk_ctrl.sv`)
registers requests for the macro and holds a checkerboard self-test. The
datasheet is `doc/datasheet.md`.

## 1 Block diagram

```
 +---------+---------+-------------------------------------------+---------+
 | write   | read    | words 8-15     baulk_bitcell      (LBL1)  | replica |
 | decoder | decoder |-------------------------------------------| 64-cell |
 |         |         | baulk_lbl_keeper x2, baulk_merge,         | LBL,    |
 |         |         | baulk_gbl_latch                           | 12-cell |
 |         |         |-------------------------------------------| LBL,    |
 |         |         | words 0-7      baulk_bitcell      (LBL0)  | RWL     |
 +---------+---------+-------------------------------------------+---------+
 |  joining tracks   | baulk_write_driver, one under each column |
 +-------------------+-------------------------------------------+
 |  baulk_timing     |   DIN[15:0] (Metal2)   DOUT[15:0] (Metal5)
 +-------------------+
   RA WA CLK RE WE (Metal2)          bit 0 ........... bit 15 (critical)
```

The blocks are listed below. The column and the macro are the levels above
the leaf blocks.

| Block | Content |
|---|---|
| baulk_bitcell | 6T write cell, read stack of an access NMOS over a data NMOS |
| baulk_decoder | address inverters, eight NAND3 predecoders, 16 NOR2 with two-inverter drivers, used for both ports |
| baulk_lbl_keeper | precharge PMOS, keeper MK and its gate (MR, MU, MD and the KEN inverter) |
| baulk_merge | NAND2 of the two LBLs, stacked GBL pull-down |
| baulk_gbl_latch | GBL precharge, half keeper, latch transparent while LAT is high, DOUT driver |
| baulk_write_driver | clocked NMOS pull-downs and a cross-coupled PMOS pair, both bitlines released while WCLK is low |
| baulk_timing | PCHB, RCLK and WCLK from CLK, RE, WE and the replica's WLOFF |
| baulk_replica | replica wordline with its far-end detector (WLOFF), replica 12-cell column for LAT, replica stack on a 64-cell load for KEN, every read stack drawn from the bitcell's |
| baulk_column | 16 bitcells, two keepers, merge and latch |
| baulk_macro | 16 columns, 16 write drivers, two decoders, timing and replica |

## 2 Pins

The macro pins are given below.

| Pin | Direction | Timing |
|---|---|---|
| CLK | in | 25 MHz, 50% duty. Low precharges, high evaluates. Stopped low in standby |
| RE, RA[3:0] | in | stable from 1 ns before CLK rises until 1 ns after it falls |
| WE, WA[3:0], DIN[15:0] | in | as RA. A read of the word written in the same cycle is undefined |
| DOUT[15:0] | out | valid 4.0 ns after CLK rises from 1.08 V to 1.32 V, held through the next precharge, one transition at most per read |
| VDD, VSS | supply | 1.08 V to 1.32 V |

Every signal pin lies on the lower edge of the drawn macro, and the supplies
run the full height at its left edge. The positions below come from the LEF
abstract that `make layout` writes (`build/gds/baulk_macro.lef`), with the
origin at the lower left corner. A bus is given from bit 0 to its highest
bit.

| Pin | Layer | Shape (um) | Centre (um) |
|---|---|---|---|
| RA[3:0] | Metal2 | 0.26 x 0.60 | 2.60, 0.30 to 5.00, 0.30 |
| WA[3:0] | Metal2 | 0.26 x 0.60 | 5.80, 0.30 to 8.20, 0.30 |
| CLK | Metal2 | 0.26 x 0.60 | 11.78, 0.30 |
| RE | Metal2 | 0.26 x 0.60 | 12.80, 0.30 |
| WE | Metal2 | 0.26 x 0.60 | 25.55, 0.30 |
| DIN[15:0] | Metal2 | 0.30 x 0.60 | 53.05, 0.30 to 128.05, 0.30 |
| DOUT[15:0] | Metal5 | 0.20 x 0.60 | 54.50, 0.30 to 129.50, 0.30 |
| VSS | Metal4 | 0.50 x 112.23 | 0.60, 56.12 |
| VDD | Metal4 | 0.50 x 112.23 | 1.40, 56.12 |

## 3 Results

The figures below come from the clean-clone `.ci/run` of 2026-12-24 (commit
92e833a) pinned to two cores, with an empty HOME. The earlier clean-clone
runs of commits a2142ff and 56267dd, with the same circuits, gave the same
figures. In the run of 92e833a, `signoff run` ended in SIGNOFF PASS for
`signoff/column.toml` and `signoff/macro.toml`, and in SIGNOFF OPEN for
`signoff/baulk.toml`, where the only item that failed is the project's
energy aim, listed in `signoff/pending`. Every bench simulates the
extraction (capacitance only) of each drawn block it holds, joined by the
macro's tracks with the capacitance that the extraction of the whole macro
gives them. The lengths and model benches take the bitcell and keeper as
schematics with the extracted wire of a cell. signoff marks the rows of
`signoff/baulk.toml` "met on the schematic" because the kit inverter that
loads each DOUT has no layout. The figures hold with each DOUT loaded by one
sg13g2_inv_1 input and 10 fF, the load that every bench puts on it. The
specification sets no DOUT load, and read_energy rises with a heavier one.
The datasheet, `doc/datasheet.md`, is written by `make datasheet` from the
same run and gives the figures at each corner.

The table below holds one line for each row of the three configurations,
with the worst figure over the row's corners and samples.

| Row | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| function_typ | 0 errors | 0 errors | macro_pattern, tt | extracted blocks |
| function_corners | 0 errors | 0 errors at every corner | macro_pattern, every corner | extracted blocks |
| read_access | at most 4.0 ns | 3.15 ns | read_access, ss, -20 C (3.08 ns at 85 C) | extracted blocks |
| keeper_charge | at most 5% | 0.082% | lengths, ss, worst of 8 to 64 cells and the 3-sigma weak cell | extracted replica, schematic cells |
| hold_droop | at most 30% | 4.0% | lengths, ff | extracted replica, schematic cells |
| hold_output | 0 errors | 0 errors | lengths, ff | extracted replica, schematic cells |
| pattern_low_supply | 0 errors | 0 errors in all 40 samples, slowest LBL 0.521 ns | column_pattern, 0.95 V, every corner, 8 samples each | extracted blocks |
| read_energy | at most 3 pJ | 2.91 pJ after 0x0000, 2.30 pJ after 0xFFFF | energy, tt | extracted blocks |
| standby_leakage | at most 1.5 uA | 0.798 uA (all ones) | standby, ff | extracted blocks |
| address | 0 errors | 0 errors | address, tt | extracted blocks |
| column_function | 0 errors | 0 errors at every corner | column_read (column.toml) | extracted blocks |
| lbl_coupling | at most 20% | 7.72% | lbl_coupling, ff (column.toml) | extracted tile |
| macro_function | 0 errors | 0 errors at every corner | macro_read (macro.toml) | flat extraction of the whole macro |
| model_agreement | at most 10% | 2.05% | model, sf (1.00% to 2.05% at the five corners) | model |
| model_vmin (project row) | at most 0.95 V | at most 0.70 V, the lowest supply simulated | model_vmin, every corner, 2 mismatch runs | model |
| access_margin (project row) | at most 3.4 ns | 3.15 ns | read_access, ss, -20 C | extracted blocks |
| energy_margin (project row) | at most 2.7 pJ | 2.91 pJ, not met, in `signoff/pending` | energy, tt | extracted blocks |
| standby_margin (project row) | at most 1.0 uA | 0.798 uA | standby, ff | extracted blocks |
| read_low_supply (stretch) | 0 errors | 0 errors, LBL 0.561 ns | column_pattern, tt, 0.8 V | extracted blocks |
| length_delay_ratio (stretch) | at most 2 | 1.67 | lengths, ss | extracted replica, schematic cells |
| bist_bench, bist_reset | 0 | 0 failures, 0 unknown outputs | bist_sim (Icarus) | RTL |
| bist_setup_slack, bist_hold_slack, bist_route | at least 0 ns, at least 0 ns, 0 | 10.25 ns, 0.119 ns, 0 violations | bist_flow, slow and fast with a 5% derate | routed controller |

DRC, LVS and the LEF abstract passed for every drawn block and the whole
macro (3444 transistors). Every planted fault was caught in that run:
conventional_keeper (keeper_charge), read_gate_on_qb (model_vmin),
bist_short_count (bist_bench), the column's layout fault open_rbl_contact
(LVS) and the decoder's layout fault predecoder_wrong_track (LVS). The drawn
macro is shown below (`make picture`, from `layout/macro.py`), with the two
decoders at the left, the 16 columns, the replica at the right, and the
timing block, the joining tracks and the write drivers along the lower edge.

![Drawn macro, 155.9 um by 112.2 um](doc/macro_layout.png)

The replica's LAT came 0.357 ns after the latest GBL fall of bit 15 over 8
mismatch samples at sf, 8.1 times the 0.044 ns spread of that fall (`make
lat-margin`, commit 8687a03, same circuits). The stage table of the read,
the energy by block and the attempts on the energy aim are in
`doc/design_notes.rst`, section 11.

The plot below shows the local bitlines of the lengths bench at ss, with the
extracted wire per cell on each LBL. The 8- to 32-cell LBLs have fallen
before KEN rises. The 64-cell LBLs are still falling then, and the keeper
charge stays at most 0.082%, so the keeper gate holds MK off while a read
pulls the LBL down. The held 64-cell LBL stays at VDD. It is written by
`make lengths plot` (doc/plot_lengths.py) from the lengths run at ss on
the circuits of commit a2142ff, with the extracted timing, replica and decoder.

![LBL waveforms at 8 to 64 cells, corner ss](doc/lengths.png)

## 4 Use

Two commands do all the work on a fresh clone, from the project root:

| Command | What it does |
|---|---|
| `make typ` | simulates the whole macro at typical: it writes a checkerboard and its inverse, reads them back and prints the error count |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make typ` runs the macro pattern at tt, which took 10.0 to 12.0 minutes a
corner in the two-core CI of commit 92e833a, inside the 15-minute aim.
`make test` draws every block first (`make layout`). That whole `.ci/run`,
pinned to two cores on an otherwise idle machine, took 104.8 minutes and
199.5 CPU minutes for commit 92e833a and 112.4 minutes and 213.3 CPU minutes
for commit bf61fea, with the same circuits. Both are inside the 120 minutes
that CI allows on a two-core machine, but the budget of 200 CPU minutes is
met in only one of them (and not in the run of commit 56267dd beside other
simulations, 219.5 CPU minutes), so it stays listed in `signoff/pending`
(doc/design_notes.rst, section 5.1). Longer runs are make
targets of their own:

| Command | What it does |
|---|---|
| `make layout` | draws every block, the three-column tile, the macro and its LEF into `build/gds` |
| `make picture` | writes `doc/column_layout.png` and `doc/macro_layout.png` |
| `make wire` | extracts the macro and its blocks and writes the joining-track capacitance, `benches/macro_wire.inc` |
| `make lat-margin` | the replica's LAT margin over the GBL fall at sf, 8 mismatch samples |
| `make extract` | extracts the column and the tile, and runs the benches that hold the column at every corner |
| `make corners` | pattern benches at every corner, with the mismatch run of the critical column |
| `make crossings` | each block's shortest bench at the crossings of process, temperature and supply |
| `make lengths`, `make write-margin`, `make devices` | design benches of the keeper, the write path and the devices |
| `make stim` | regenerates the stimulus files in `benches/stim` |
| `make access-sweep` | read access at ss at three temperatures and three supplies, and `doc/access.png` |
| `make model` | the column model's agreement at every corner, its leakage floor and its Vmin study |
| `make bist`, `make bist-flow` | the self-test controller's Icarus bench and its OpenROAD flow |
| `make selftest` | the controller drives the transistor macro through d_cosim at typical and runs the self-test |
| `make datasheet` | writes `doc/datasheet.md` from the last `make test` |

## 5 Tools

The project needs the tools below. `.ci/run` installs the Python packages and
checks that the rest is there.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` |
| ngspice 45 | every simulation, with the kit's PSP models through OSDI |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |
| KLayout | draws every block and the macro with klayout.db and runs the kit's DRC deck |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| Python 3 with numpy, scipy and pytest | stimulus generation, read checking, the column model and unit tests |
| matplotlib | `make plot` and `make access-sweep` only |
| Icarus Verilog 13 | the controller's bench and `make selftest` (d_cosim) |
| Yosys, OpenROAD and OpenROAD-flow-scripts | the controller's stock flow, under `$FLOW_HOME` with its ihp-sg13g2 platform |

## 6 Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one subcircuit a block |
| `layout/` | one klayout.db script a block (`column.py` with `periphery.py`, `decoder.py`, `timing.py`, `replica.py`, `write_driver.py`) and the macro (`macro.py`) |
| `benches/` | ngspice decks, their include files and the Python measurements |
| `benches/stim/` | stimulus and expectation files, generated by `benches/patterns.py` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `model/` | the Python column model and its command bench |
| `rtl/` | the self-test controller and a behavioural model of the macro for its bench |
| `flow/` | the controller's ORFS configuration and the script that runs and times it |
| `tests/` | unit tests, the controller's bench (`tests/bist/`), planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | datasheet, design notes and the review of the plan |
