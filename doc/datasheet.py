#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# datasheet.py  datasheet from the last sign-off run
#-------------------------------------------------------------------------------
import argparse
import csv
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")
STAGES = ["pchb", "rclk", "rwl", "lbl", "gbl", "lat", "dout"]
ENERGY_BLOCKS = ["columns", "replica", "timing", "read_decoder", "write_decoder", "write_drivers"]
STANDBY_BLOCKS = ["bitcell", "decoder", "lbl_keeper", "merge", "gbl_latch", "write_driver",
                  "timing", "replica"]
LENGTHS = [8, 16, 32, 64]


class DatasheetError(Exception):
    pass


#-------------------------------------------------------------------------------
# Run records
#-------------------------------------------------------------------------------
class Run:
    # one sign-off configuration: its table, its values and each run's printed figures

    def __init__(self, folder):
        self.folder = Path(folder)
        spec = self.folder / "spec"
        for name in ("table.md", "values.csv"):
            if not (spec / name).is_file():
                raise DatasheetError(f"{spec / name} is missing; run make test first")
        self.table = (spec / "table.md").read_text()
        with open(spec / "values.csv", newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
            raise DatasheetError(f"{spec / 'values.csv'} has no rows or unexpected columns")
        self.values = defaultdict(list)
        for row in rows:
            try:
                value = float(row["value"])
            except ValueError:
                raise DatasheetError(f"{spec / 'values.csv'}: value '{row['value']}' of {row['row']}")
            self.values[row["row"]].append((row["where"], value, row["unit"], row["netlist"]))
        report = self.folder / "report.json"
        self.report = json.loads(report.read_text()) if report.is_file() else None

    def printed(self, bench, run):
        # every "name = number" line of one run, post-processing first
        folder = self.folder / "spec" / bench / run
        figures = {}
        for log in ("post.log", "run.log", "command.log"):
            path = folder / log
            if not path.is_file():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))
        if not figures:
            raise DatasheetError(f"no figures printed in {folder}")
        return figures

    def runs(self, bench):
        folder = self.folder / "spec" / bench
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing")
        return sorted(path.name for path in folder.iterdir() if path.is_dir())

    def row(self, name):
        if name not in self.values:
            raise DatasheetError(f"row {name} is not in {self.folder / 'spec' / 'values.csv'}")
        return self.values[name]


def one(figures, name, where):
    values = figures.get(name)
    if not values:
        raise DatasheetError(f"{name} is not printed in {where}")
    return values[0]


def corner_of(where):
    return where.split()[0].split("_")[0]


def worst_by_corner(entries, pick):
    table = {}
    for where, value, _, _ in entries:
        corner = corner_of(where)
        table[corner] = value if corner not in table else pick(table[corner], value)
    return table


#-------------------------------------------------------------------------------
# Sections
#-------------------------------------------------------------------------------
def number(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.2e}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


BLOCKS = "extracted blocks"
LENGTH_CELLS = "extracted timing, replica, decoder; schematic cells and keepers"
ROWS = [
    # row, what, limit, netlist, pick
    ("function_corners", "Errors of the whole-macro pattern, 25 MHz", "0", BLOCKS, max),
    ("read_access", "Read access, CLK to DOUT, 1.08 V (ns)", "at most 4.0", BLOCKS, max),
    ("pattern_low_supply", "Errors of the column pattern, 0.95 V, 10 MHz, 8 mismatch samples",
     "0", BLOCKS, max),
    ("keeper_charge", "Keeper charge, 8 to 64 cells (% of precharge charge)", "at most 5",
     LENGTH_CELLS, max),
    ("hold_droop", "Droop of a held 64-cell LBL, 20 ns (% of VDD)", "at most 30", LENGTH_CELLS, max),
    ("hold_output", "Errors of the held 64-cell read", "0", LENGTH_CELLS, max),
    ("read_energy", "Energy of a 16-bit read, 1.2 V, 27 C (pJ)", "at most 3", BLOCKS, max),
    ("standby_leakage", "Standby current, clock stopped (uA)", "at most 1.5", BLOCKS, max),
    ("address", "Errors of the address pattern", "0", BLOCKS, max),
    ("model_agreement", "Model against transistors, column read delay (%)", "at most 10", "model", max),
    ("model_vmin", "Model Vmin of an 8-cell LBL, 10,000 draws (V, 0.70 is the lowest supply simulated)",
     "at most 0.95", "model", max),
    ("read_low_supply", "Errors of the column pattern at 0.8 V (stretch)", "0", BLOCKS, max),
    ("length_delay_ratio", "64-cell over 8-cell read delay (stretch)", "at most 2", LENGTH_CELLS, max),
]

COLUMN_ROWS = [
    ("column_function", "Errors of the drawn column, 25 MHz", "0", BLOCKS, max),
    ("lbl_coupling", "Dip of a held LBL, both neighbours falling (% of VDD)", "at most 20",
     "extracted tile", max),
]

MACRO_ROWS = [
    ("macro_function", "Errors of the drawn macro, two words through both decoders, 25 MHz", "0",
     "extracted macro", max),
]


def electrical(macro, column, drawn):
    rows = []
    for run, listing in ((macro, ROWS), (column, COLUMN_ROWS), (drawn, MACRO_ROWS)):
        for name, what, limit, netlist, pick in listing:
            if name not in run.values:
                rows.append([what, limit] + ["not run"] * len(CORNERS) + [netlist])
                continue
            by_corner = worst_by_corner(run.row(name), pick)
            rows.append([what, limit] + [number(by_corner[c]) if c in by_corner else "" for c in CORNERS]
                        + [netlist])
    return markdown_table(["Parameter", "Limit"] + CORNERS + ["Netlist"], rows)


def access_stages(macro):
    rows = []
    for run in macro.runs("read_access"):
        figures = macro.printed("read_access", run)
        times = [one(figures, f"stage_{stage}_ns", run) for stage in STAGES]
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise DatasheetError(f"read_access {run}: stage times out of order")
        rows.append([run.replace("_temp_", ", ").replace("ss", "ss") + " C"] + [f"{t:.2f}" for t in times])
    return markdown_table(["Run"] + [f"{stage.upper()} (ns)" for stage in STAGES], rows)


def energy_blocks(macro):
    figures = macro.printed("energy", "tt")
    rows = []
    totals = {}
    for order in ("after_0000", "after_ffff"):
        totals[order] = sum(one(figures, f"energy_{block}_{order}_pj", "energy, tt")
                            for block in ENERGY_BLOCKS)
    for block in ENERGY_BLOCKS:
        rows.append([block.replace("_", " ")] + [
            f"{one(figures, f'energy_{block}_{order}_pj', 'energy, tt') + 0.0:.3f}".replace("-0.000", "0.000")
            for order in totals])
    rows.append(["whole macro"] + [f"{totals[order]:.3f}" for order in totals])
    return markdown_table(["Block", "0xFFFF after 0x0000 (pJ)", "0xFFFF after 0xFFFF (pJ)"], rows)


def standby_blocks(macro):
    figures = macro.printed("standby", "ff")
    leakage = figures.get("leakage_ua")
    if not leakage or len(leakage) != 3:
        raise DatasheetError("standby, ff: leakage_ua is not printed for all three data states")
    rows = [[f"whole macro, {state}", f"{value:.3f}"]
            for state, value in zip(("all ones", "all zeros", "checkerboard"), leakage)]
    for block in STANDBY_BLOCKS:
        rows.append([block.replace("_", " ") + " (all copies)",
                     f"{one(figures, f'share_{block}_ua', 'standby, ff'):.3f}"])
    rows.append(["sum of the blocks", f"{one(figures, 'share_sum_ua', 'standby, ff'):.3f}"])
    return markdown_table(["Part", "Current at ff, 85 C, 1.32 V (uA)"], rows)


def model_delays(macro):
    rows = []
    for run in sorted(macro.runs("model"), key=lambda name: CORNERS.index(corner_of(name))):
        figures = macro.printed("model", run)
        cells = []
        for length in LENGTHS:
            model = one(figures, f"model_{length}_ns", f"model, {run}")
            transistor = one(figures, f"transistor_{length}_ns", f"model, {run}")
            cells.append(f"{model:.3f} / {transistor:.3f}")
        rows.append([run] + cells + [f"{one(figures, 'delay_error_pct', run):.1f}"])
    return markdown_table(["Corner"] + [f"{n} cells (ns)" for n in LENGTHS] + ["Error (%)"], rows)


def vmin_lengths(macro):
    # worst Vmin over the samples at each corner and length, marked where it is a bound
    rows = []
    for corner in CORNERS:
        runs = [run for run in macro.runs("model_vmin") if corner_of(run) == corner]
        if not runs:
            raise DatasheetError(f"model_vmin has no run at {corner}")
        cells, sigmas = [], []
        for length in LENGTHS:
            worst = None
            for run in runs:
                figures = macro.printed("model_vmin", run)
                vmin = one(figures, f"vmin_{length}_v", f"model_vmin, {run}")
                bounded = one(figures, f"vmin_{length}_bounded", f"model_vmin, {run}") == 1
                if worst is None or vmin > worst[0]:
                    worst = (vmin, bounded)
            cells.append(("at most " if worst[1] else "") + f"{worst[0]:.2f}")
        for run in runs:
            figures = macro.printed("model_vmin", run)
            sigmas += [one(figures, name, run) for name in ("sigma_pct_at_1200mv", "sigma_pct_at_700mv")]
        rows.append([corner] + cells + [f"{min(sigmas):.1f} to {max(sigmas):.1f}"])
    return markdown_table(["Corner"] + [f"{n} cells (V)" for n in LENGTHS]
                          + ["Cell current sigma, 1.2 V to 0.7 V (%)"], rows)


def faults(*runs):
    rows = []
    for run in runs:
        if run.report is None:
            raise DatasheetError(f"{run.folder / 'report.json'} is missing")
        check = run.report.get("checks", {}).get("faults")
        if not check or not check.get("items"):
            raise DatasheetError(f"{run.folder / 'report.json'} lists no planted fault")
        for item in check["items"]:
            status = "caught" if item.get("status") == "pass" else "NOT caught"
            text = item.get("text", "")
            rows.append([item.get("name", ""), status, text if len(text) < 160 else text[:157] + "..."])
    return markdown_table(["Fault", "Result", "Sign-off record"], rows)


def fault_slips():
    # the first comment lines of each planted fault, which say what slip it is
    rows = []
    for patch in sorted((ROOT / "tests" / "faults").glob("*.patch")):
        lines = []
        for line in patch.read_text().splitlines():
            if line.startswith(("---", "diff ", "Index:")):
                break
            lines.append(line.lstrip("# ").strip())
        rows.append([patch.stem, " ".join(line for line in lines if line)])
    if not rows:
        raise DatasheetError("tests/faults holds no patch")
    return markdown_table(["Fault", "Slip"], rows)


def lef_abstract(path):
    """Size and pins of the macro's LEF: ((width, height), [(pin, layer, rect)])."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make layout first")
    text = path.read_text()
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not size:
        raise DatasheetError(f"{path} gives no SIZE")
    pins = []
    for match in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        layer = re.search(r"LAYER\s+(\S+)\s*;", match.group(2))
        rect = re.search(r"RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;", match.group(2))
        if not layer or not rect:
            raise DatasheetError(f"{path}: pin {match.group(1)} has no layer or rectangle")
        pins.append((match.group(1), layer.group(1), tuple(float(v) for v in rect.groups())))
    if not pins:
        raise DatasheetError(f"{path} lists no pin")
    return (float(size.group(1)), float(size.group(2))), pins


def pin_table(pins):
    # a bus takes one row, from the centre of its lowest bit to that of its highest
    groups = {}
    for name, layer, rect in pins:
        match = re.fullmatch(r"(.*?)(\d+)", name)
        key = match.group(1) if match and match.group(1) in ("DIN", "DOUT", "RA", "WA") else name
        bit = int(match.group(2)) if key != name else None
        groups.setdefault(key, []).append((bit, layer, rect))
    rows = []
    for key, members in groups.items():
        members.sort(key=lambda member: -1 if member[0] is None else member[0])
        layers = {layer for _, layer, _ in members}
        if len(layers) != 1:
            raise DatasheetError(f"pins of {key} lie on {sorted(layers)}")
        centres = [((x1 + x2) / 2, (y1 + y2) / 2) for _, _, (x1, y1, x2, y2) in members]
        x1, y1, x2, y2 = members[0][2]
        name = key if members[0][0] is None else f"{key}[{members[-1][0]}:{members[0][0]}]"
        where = f"{centres[0][0]:.2f}, {centres[0][1]:.2f}"
        if len(centres) > 1:
            where += f" to {centres[-1][0]:.2f}, {centres[-1][1]:.2f}"
        rows.append([name, layers.pop(), f"{x2 - x1:.2f} x {y2 - y1:.2f}", where])
    return markdown_table(["Pin", "Layer", "Shape (um)", "Centre (um)"], rows)


#-------------------------------------------------------------------------------
# Document
#-------------------------------------------------------------------------------
PINS = markdown_table(["Pin", "Direction", "Timing"], [
    ["CLK", "in", "25 MHz, 50% duty. Low precharges, high evaluates. Stopped low in standby"],
    ["RE, RA[3:0]", "in", "stable from 1 ns before CLK rises until 1 ns after it falls"],
    ["WE, WA[3:0], DIN[15:0]", "in", "as RA. A read of the word written in the same cycle is undefined"],
    ["DOUT[15:0]", "out", "valid 4.0 ns after CLK rises at ss and 1.08 V, held through the next precharge. "
     "Every figure of this datasheet holds with each DOUT loaded by one sg13g2_inv_1 input and 10 fF"],
    ["VDD, VSS", "supply", "1.08 V to 1.32 V. Writes and reads at 0.95 V and 10 MHz"],
])

CONTROLLER_PINS = markdown_table(["Port", "Direction", "Width", "Function"], [
    ["clk", "in", "1", "the macro's CLK"],
    ["reset", "in", "1", "synchronous, active high, held for at least one cycle"],
    ["re, we, ra, wa, din", "in", "1, 1, 4, 4, 16", "requests, captured on the rising edge, ignored during the self-test"],
    ["start", "in", "1", "starts the self-test when idle"],
    ["done", "out", "1", "rises 50 cycles after start is sampled, stays high until the next start or reset"],
    ["pass", "out", "1", "valid with done, 1 when every read matched"],
    ["macro_re, macro_we, macro_ra, macro_wa, macro_din", "out", "1, 1, 4, 4, 16",
     "to RE, WE, RA, WA and DIN, launched on the falling edge"],
    ["macro_dout", "in", "16", "from DOUT"],
])

BLOCK_DIAGRAM = """```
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
```"""


def bist_figures(macro):
    rows = []
    for name, what, limit in [("bist_bench", "Self-test bench failures (Icarus)", "0"),
                              ("bist_reset", "Outputs unknown after reset", "0"),
                              ("bist_setup_slack", "Worst setup slack, slow and fast, 5% derate (ns)", "at least 0"),
                              ("bist_hold_slack", "Worst hold slack, slow and fast, 5% derate (ns)", "at least 0"),
                              ("bist_route", "Detailed-route violations", "0")]:
        value = macro.row(name)[0][1]
        rows.append([what, limit, number(value)])
    return markdown_table(["Figure", "Limit", "Result"], rows)


def verdicts(*runs):
    lines = []
    for run in runs:
        if run.report is None:
            raise DatasheetError(f"{run.folder / 'report.json'} is missing")
        lines.append(f"`signoff/{run.report['name']}.toml` ended in SIGNOFF {run.report['verdict']}")
    return lines[0] if len(lines) == 1 else ", ".join(lines[:-1]) + " and " + lines[-1]


def document(macro, column, drawn, run_name, lef):
    sections = []

    def section(title, *parts):
        sections.append(f"## {len(sections) + 1} {title}\n\n" + "\n\n".join(parts))

    section("Features",
            "BAULK is a 16-word by 16-bit register file with one read port and one write port, "
            "built from IHP SG13G2 sg13_lv transistors for an always-on sensor hub. Its read path "
            "is domino. Each bit column holds two local bitlines (LBL) of eight 8T cells, each with "
            "a precharge PMOS and a contention-free delayed keeper. A NAND of the two LBLs pulls the "
            "column's global bitline down, and an output latch opened by a replica column holds DOUT "
            "through the next precharge.",
            markdown_table(["Feature", "Value"], [
                ["Organisation", "16 words of 16 bits, one read and one write port, both usable in every cycle"],
                ["Supply", "1.08 V to 1.32 V, with writes and reads at 0.95 V and 10 MHz"],
                ["Temperature", "-20 C to 85 C"],
                ["Clock", "25 MHz"],
                ["Keeper", "one sizing for LBLs of 8 to 64 cells, gated by the LBL and a replica-timed enable"],
                ["Trimming", "none"],
                ["Self-test", "optional controller (rtl/baulk_ctrl.sv) with a checkerboard self-test"],
            ]))

    section("Block diagram",
            "The macro is placed as shown below. The critical bit column (bit 15) is the one "
            "farthest from the read decoder, next to the replica.", BLOCK_DIAGRAM)

    section("Pins and timing",
            "The macro's pins and their timing are listed below. Inputs are sampled while CLK is "
            "high, and every read and write completes within one cycle.", PINS)

    section("Electrical characteristics",
            "The table below gives the worst figure at each corner from the last sign-off run. "
            "The corners are tt (1.2 V, 27 C), ss (1.08 V, -20 C), ff (1.32 V, 85 C), sf (1.08 V, "
            "-20 C) and fs (1.32 V, 85 C). Read access is taken at ss at -20 C and 85 C, the "
            "low-supply rows at 0.95 V (0.8 V for the stretch row), energy at tt and standby "
            "current at ff, as the specification sets them. An empty cell is a corner that the "
            "row does not take. The last column says which netlist the figure comes from. Every "
            "drawn block (column, decoder, timing, replica, write driver) is simulated as its own "
            "extraction, joined by the macro's tracks with the capacitance that the extraction of "
            "the whole macro gives them. The drawn-macro row simulates the flat extraction of the "
            "whole macro. The lengths bench and the model take the bitcell and keeper as schematics "
            "with the extracted wire of a cell.",
            electrical(macro, column, drawn),
            f"In that run {verdicts(macro, column, drawn)}. Rows that are not met yet are listed in "
            "`signoff/pending`.")

    section("Read access by stage",
            "Each stage time below is measured from CLK rising to the named signal crossing half "
            "VDD in the slowest read of bit 15 (read_access, extracted blocks, ss, 1.08 V).",
            access_stages(macro),
            "The plot below gives read access against temperature at three supplies. It comes "
            "from `make access-sweep` of 2026-12-24 on the drawn blocks (read_access at ss, circuits "
            "of commit a2142ff), not "
            "from the sign-off run.\n\n"
            "![Read access against temperature and supply](access.png)")

    section("Read energy by block",
            "The energy of a read of 0xFFFF is split by block below (energy, tt, 1.2 V, 27 C, "
            "extracted blocks), with each DOUT loaded by one sg13g2_inv_1 input and 10 fF. The "
            "specification sets no DOUT load, and a heavier one takes more energy. Each block "
            "group has its own supply in that bench, so the rows add up to the macro's figure. "
            "The joining tracks are charged by the block that drives them.", energy_blocks(macro))

    section("Standby current by block",
            "Standby current is taken with the clock stopped low and every bitline precharged, "
            "once the released write bitlines have settled (standby, ff, 1.32 V, 85 C). The macro "
            "is given in three data states. Each block's share is the current of one copy on its "
            "own supply, times the number of copies.", standby_blocks(macro))

    section("Column model",
            "The Python model in `model/` integrates the LBL discharge from the start of the "
            "wordline edge, with parameters taken from block simulations in the same run and "
            "corner. The table gives the column read delay, RWL at half VDD to LBL at half VDD, "
            "for the model and the transistors at each length, and the worst error (model, "
            "schematic column with the extracted wire per cell).", model_delays(macro),
            "Vmin is the lowest supply at which the weakest of 10,000 cells drawn with a fixed "
            "seed still pulls its LBL to 40% of VDD before the keeper turns on. The sigma of the "
            "cell current is that of 40 read stacks simulated with mismatch in the same run, at "
            "each supply from 1.2 V down to 0.7 V, the lowest supply simulated. The table gives the "
            "worst Vmin of the two mismatch runs at each corner (model_vmin, model). Where no draw "
            "fails down to 0.7 V, the figure is an upper bound. The macro's own LBL holds 8 cells.",
            vmin_lengths(macro),
            "![Model Vmin against LBL length](vmin.png)",
            "The plot below shows the LBL waveforms of one column at 8 to 64 cells with one keeper "
            "sizing (`make lengths plot` of 2026-12-24, lengths, ss, circuits of commit a2142ff, extracted timing, "
            "replica and decoder, schematic cells and keepers with the extracted wire per cell).\n\n"
            "![LBL waveforms at 8 to 64 cells](lengths.png)")

    (width, height), pins = lef
    section("Layout",
            f"The macro is {width:.2f} um wide and {height:.2f} um tall ({width * height / 1e6:.4f} "
            "mm2). Each block is drawn by its own klayout.db script in `layout/`, and "
            "`layout/macro.py` places them and draws the joining tracks. The two decoders stand at "
            "the left end with their wordline drivers pitch-matched to the cell rows, the timing "
            "block below them, the replica at the far end of the wordlines and the write drivers "
            "under their columns. The LEF abstract `build/gds/baulk_macro.lef` gives the pins "
            "below, with every metal layer up to Metal5 as obstruction over the whole macro. "
            "The origin is the lower left corner, and a bus is given from bit 0 to its highest "
            "bit.",
            pin_table(pins),
            "![Drawn macro](macro_layout.png)",
            "The critical column is 5.00 um wide and 87.6 um tall, with the bitcells in mirrored "
            "pairs above and below the periphery row. The tile below holds three columns side by "
            "side, so that DRC and LVS cover the abutment and the coupling bench sees both "
            "neighbours.\n\n![Three-column tile on its side](column_layout.png)")

    section("Self-test controller",
            "The controller registers requests on the rising edge and launches them to the macro "
            "on the falling edge, so they hold through evaluation. Its self-test writes the "
            "checkerboard, writes the inverse to word k while reading word k+1 for its old data, "
            "and reads every word back. Its ports are listed below.", CONTROLLER_PINS,
            "The figures below come from the Icarus bench and the kit's stock OpenROAD flow "
            "(bist_sim and bist_flow).", bist_figures(macro),
            "In `make selftest` the controller runs in Icarus through ngspice's d_cosim and "
            "drives the transistor macro at tt through the whole self-test. Its run of 2026-12-24 "
            "gave done = 1 and pass = 1 (selftest, every drawn block extracted, outside the "
            "sign-off run).")

    section("Planted faults",
            "Each planted fault is a patch that the sign-off run applies to a copy of the "
            "project. The slips are listed first, then what caught each in the last run.",
            fault_slips(), faults(macro, column))

    section("Scope",
            "The macro has no feedback amplifier and no self-biased block, so there is no "
            "stability or start-up row. No noise figure is specified. BAULK uses no kit resistor or "
            "capacitor.")

    head = ("# BAULK register file\n\n"
            "<!-- generated by doc/datasheet.py from the last sign-off run, do not edit by hand -->\n\n"
            f"Every figure below comes from {run_name}, that is the `signoff run` of "
            "`signoff/baulk.toml`, `signoff/column.toml` and `signoff/macro.toml`, unless a section "
            "names another run.")
    return head + "\n\n" + "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the last sign-off run.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "gds" / "baulk_macro.lef"))
    parser.add_argument("--run-name", default="the last sign-off run",
                        help="words that name the sign-off run, printed in the datasheet")
    args = parser.parse_args(argv)
    try:
        macro = Run(Path(args.runs) / "baulk")
        column = Run(Path(args.runs) / "column")
        drawn = Run(Path(args.runs) / "macro")
        text = document(macro, column, drawn, args.run_name, lef_abstract(args.lef))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    for image in re.findall(r"!\[[^]]*\]\(([^)]+)\)", text):
        if not (Path(args.out).parent / image).is_file() and not (ROOT / "doc" / image).is_file():
            sys.exit(f"datasheet: image {image} is missing")
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
