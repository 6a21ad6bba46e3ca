#-------------------------------------------------------------------------------
# spice.py  decks of the column model, their runs and results
#-------------------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from column import Column, crossing

LENGTHS        = (8, 16, 32, 64)
CELL_PITCH_UM  = 2.48
END_WIRE_UM    = 9.0         # keeper end of the LBL
WIRE_FF_PER_UM = 0.24        # extracted LBL wire
GRID_STEPS     = 48          # DC table steps from 0 to VDD
CLOCK_RISE_NS  = 2.0
EDGE_WINDOWS   = 4           # limit of the periphery read, in read windows
EDGE_STEP_PS   = 50
KEN_STOP       = 0.9         # share of VDD on KEN that ends the periphery read
ENABLE_TAIL    = 0.25        # block transient beyond the periphery read, share of its length
SWEEP_GRID     = 24          # DC table steps of the supply sweep
SWEEP_STEP_PS  = 20
STACKS         = 40
COLUMN_STEP_PS = 10          # print step of the column read
TIMEOUT_S      = 600


class SimulationError(Exception):
    pass


def wire_ff(cells):
    return (cells * CELL_PITCH_UM + END_WIRE_UM) * WIRE_FF_PER_UM


def window_ns(vdd):
    return 6.0 * (1.2 / vdd) ** 3


def switched(waves, vdd):
    half = vdd / 2
    return waves["ken"].max() > half and all(waves[f"lbl_{cells}"].min() < half for cells in LENGTHS)


#-------------------------------------------------------------------------------
# Results
#-------------------------------------------------------------------------------
def read_table(path, names, least=2):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise SimulationError(f"{path}: empty file")

    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise SimulationError(f"{path}:{number}: {len(fields)} values for {len(header)} columns")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: cannot parse '{line.strip()}'")
    if len(rows) < least:
        raise SimulationError(f"{path}: {len(rows)} rows of data, not {least} or more")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: NaN or infinite value")

    columns = dict(zip(header, table.T))
    missing = [n for n in names if n not in columns]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    return {n: columns[n] for n in names}


#-------------------------------------------------------------------------------
# Runs
#-------------------------------------------------------------------------------
class Runner:
    def __init__(self, folder, header, netlist, root, supply=None):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.root = Path(root)
        self.supply = supply

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [n for n in names if not os.environ.get(n)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} not set")
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], Path.cwd())

    def preamble(self, title):
        lines = [title, "", f".include {self.header}", f".include {self.netlist}"]
        # ngspice keeps the last .param of a name, so this one overrides the corner's supply
        if self.supply is not None:
            lines.append(f".param vdd={self.supply:.4f}")
        return lines

    def run(self, name, text, outputs):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        deck.write_text(text)

        with open(log, "w") as stream:
            try:
                process = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                         stdout=stream, stderr=subprocess.STDOUT,
                                         stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
            except subprocess.TimeoutExpired:
                raise SimulationError(f"{deck} ran longer than {TIMEOUT_S} s")
        report = log.read_text(errors="replace")
        stops = [line for line in report.splitlines()
                 if "error" in line.lower() or "aborted" in line.lower() or "too small" in line.lower()]
        if process.returncode != 0 or stops:
            detail = stops[0].strip() if stops else f"exit code {process.returncode}"
            raise SimulationError(f"{deck} failed: {detail} (see {log})")
        for output in outputs:
            if not (self.folder / output).exists():
                raise SimulationError(f"{deck} wrote no {output} (see {log})")
        return [self.folder / output for output in outputs]


def pwl(time, values):
    keep = np.concatenate(([True], np.diff(time) > 0))
    pairs = [f"{t:.6e} {v:.6e}" for t, v in zip(time[keep], values[keep])]
    return "\n".join("+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))


#-------------------------------------------------------------------------------
# Column read on transistors
#-------------------------------------------------------------------------------
def periphery(lines):
    lines += [
        ".option reltol=1e-4",
        "",
        "* supplies and stimulus",
        "VDD   vdd      0  {vdd}",
        "VDRV  vdrv     0  {vdd}",
        f"VCLK  clk_src  0  pwl(0 0 {CLOCK_RISE_NS}n 0 {CLOCK_RISE_NS + 0.1:g}n {{vdd}})",
        "RCLK  clk_src  clk_in  1k",
        "XCLK  clk  clk_in  vdrv  0  sg13g2_buf_1",
        "VRE   re_src   0  {vdd}",
        "RRE   re_src   re_in   1k",
        "XRE   re   re_in   vdrv  0  sg13g2_buf_1",
        "VLOW  low_src  0  0",
        "RLOW  low_src  low_in  1k",
        "XLOW  low  low_in  vdrv  0  sg13g2_buf_1",
        "",
        "* timing, replica and read decoder as in the macro",
        "XTIMING   clk re low wloff pchb rclk wclk vdd 0  baulk_timing",
        "XREPLICA  rclk pchb ken lat wloff vdd 0        baulk_replica",
        "XRDEC  low low low low rclk",
        "+ " + " ".join(f"rwl{w}" for w in range(16)) + " vdd 0  baulk_decoder",
        "",
        "* the rest of a 16-column macro as gate loads, and 16 columns of wordline wire",
    ]
    for word in range(16):
        width = 2.10 if word == 0 else 4.80
        lines += [f"XLRWL{word}  0  rwl{word}  0  0  sg13_lv_nmos  w={width:.2f}u  l=0.13u"
                  f"  ad={width * 0.34:.3f}p  as={width * 0.34:.3f}p"
                  f"  pd={2 * (width + 0.34):.2f}u  ps={2 * (width + 0.34):.2f}u",
                  f"CRWL{word}  rwl{word}  0  28.8f"]
    lines += [
        "XLPCHB  vdd  pchb  vdd  vdd  sg13_lv_pmos  w=18.5u  l=0.13u  ad=6.29p  as=6.29p  pd=37.7u  ps=37.7u",
        "XLKENP  vdd  ken   vdd  vdd  sg13_lv_pmos  w=3.45u  l=0.13u  ad=1.173p  as=1.173p  pd=7.58u  ps=7.58u",
        "XLKENN  0    ken   0    0    sg13_lv_nmos  w=3.45u  l=0.13u  ad=1.173p  as=1.173p  pd=7.58u  ps=7.58u",
        "XLLATP  vdd  lat   vdd  vdd  sg13_lv_pmos  w=3.15u  l=0.13u  ad=1.071p  as=1.071p  pd=6.98u  ps=6.98u",
        "XLLATN  0    lat   0    0    sg13_lv_nmos  w=3.15u  l=0.13u  ad=1.071p  as=1.071p  pd=6.98u  ps=6.98u",
        "CPCHB   pchb  0  9f",
        "CKEN    ken   0  9f",
        "CLAT    lat   0  9f",
        "CRCLK   rclk  0  4f",
    ]
    return lines


def column_deck(runner, vdd, window, tail=0.0):
    stop = CLOCK_RISE_NS + window + tail
    lines = runner.preamble("baulk column read at 8, 16, 32 and 64 cells for the model")
    lines.append(f".include {runner.root / 'benches' / 'stack_load.inc'}")
    lines = periphery(lines)
    for cells in LENGTHS:
        n = f"_{cells}"
        loads = [f"XU7{n}  lbl{n}  vdd  0  load7"]
        loads += [f"XU8_{k}{n}  lbl{n}  vdd  0  load8" for k in range((cells - 8) // 8)]
        lines += [
            "",
            f"* {cells} cells, selected cell stores 1",
            f"VB{n}  vddb{n}  0  {{vdd}}",
            f"XKEEP{n}  lbl{n}  pchb  ken  vddb{n}  vdd  0  baulk_lbl_keeper",
            f"XSEL{n}  0  rwl0  0  0  lbl{n}  0  vdd  0  baulk_bitcell",
            *loads,
            f"CLBL{n}  lbl{n}  0  {wire_ff(cells):.2f}f",
            f"XMERGE{n}  lbl{n}  vdd  gbl{n}  vdd  0  baulk_merge",
            f"XLATCH{n}  gbl{n}  pchb  lat  dout{n}  vdd  0  baulk_gbl_latch",
            f"CGBL{n}  gbl{n}  0  5.8f",
            f"XLOAD{n}  load{n}  dout{n}  vdrv  0  sg13g2_inv_1",
            f"CLOAD{n}  dout{n}  0  10f",
        ]
    lines += [""] + [f".ic v(xsel_{cells}.q)={{vdd}} v(xsel_{cells}.qb)=0" for cells in LENGTHS]

    saved = "vdd clk pchb ken rwl0 " + " ".join(f"lbl_{cells}" for cells in LENGTHS)
    lines += [
        "",
        f".tran {COLUMN_STEP_PS}p {stop:.3f}n",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata column.dat {saved}",
        ".endc",
        ".end",
    ]
    path, = runner.run("column", "\n".join(lines) + "\n", ["column.dat"])
    names = ["time"] + saved.split()
    waves = read_table(path, names)
    waves["time"] = waves["time"] * 1e9
    if tail > 0:
        kept = waves["time"] <= stop - tail + 1e-6
        waves = {name: values[kept] for name, values in waves.items()}
    supply = float(np.median(waves["vdd"]))
    if abs(supply - vdd) > 1e-3:
        raise SimulationError(f"column read ran at {supply:.4f} V, not at {vdd:.4f} V")
    return waves


def whole_step_tail(stop_ns, step_ps=COLUMN_STEP_PS):
    """Time from stop_ns to the next whole print step after it."""
    step = step_ps / 1000
    return (math.floor(stop_ns / step + 1e-6) + 1) * step - stop_ns


def stopped_at_end(error, stop_ns):
    """ngspice's 'timestep too small' at the stop time itself, with every step before it taken."""
    found = re.search(r"too small; time = ([-+0-9.eE]+)", str(error))
    return found is not None and abs(float(found.group(1)) * 1e9 - stop_ns) < 1e-3


#-------------------------------------------------------------------------------
# Wordline edge and KEN on the periphery alone
#-------------------------------------------------------------------------------
def edge_deck(runner, vdd, limit, tran_ps=EDGE_STEP_PS):
    stop = CLOCK_RISE_NS + limit
    lines = periphery(runner.preamble("baulk wordline edge and KEN of a column read for the model"))
    lines += ["", "* selected cells and keepers of the four lengths as loads, LBL held high"]
    for cells in LENGTHS:
        n = f"_{cells}"
        lines += [f"XKEEP{n}  vdd  pchb  ken  vdd  vdd  0  baulk_lbl_keeper",
                  f"XSEL{n}  0  rwl0  0  0  vdd  0  vdd  0  baulk_bitcell"]
    lines += [""] + [f".ic v(xsel_{cells}.q)={{vdd}} v(xsel_{cells}.qb)=0" for cells in LENGTHS]

    # The run ends once KEN is high, so the limit costs time only where KEN never rises.
    # ngspice then reports "Too many iterations without convergence", left over from
    # the gmin steps of the operating point; the waves up to the stop are whole.
    saved = "vdd clk pchb ken rwl0"
    lines += [
        "",
        f".tran {tran_ps}p {stop:.3f}n",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"stop when v(ken) > {KEN_STOP * vdd:.4f}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata edges.dat {saved}",
        ".endc",
        ".end",
    ]
    path, = runner.run("edges", "\n".join(lines) + "\n", ["edges.dat"])
    waves = read_table(path, ["time"] + saved.split())
    waves["time"] = waves["time"] * 1e9
    supply = float(np.median(waves["vdd"]))
    if abs(supply - vdd) > 1e-3:
        raise SimulationError(f"periphery read ran at {supply:.4f} V, not at {vdd:.4f} V")
    if waves["ken"].max() < KEN_STOP * vdd:
        raise SimulationError(f"KEN has not risen {limit:g} ns after the clock at {vdd:g} V")
    return waves


#-------------------------------------------------------------------------------
# Read stack current of many cells under mismatch
#-------------------------------------------------------------------------------
def stack_deck(runner, vdd, count=STACKS):
    lines = runner.preamble(f"baulk read stack current of {count} bitcells for the model's mismatch")
    lines += ["", "VDD  vdd  0  {vdd}", "",
              "* every cell its own instance, so each draws its own mismatch, written with 1 and read"]
    for k in range(count):
        lines += [f"VS{k}  vdd  lbl{k}  0",
                  f"XS{k}  vdd  vdd  vdd  0  lbl{k}  0  vdd  0  baulk_bitcell"]
    names = [f"i(vs{k})" for k in range(count)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata stacks.dat {' '.join(names)}",
        ".endc",
        ".end",
    ]
    path, = runner.run("stacks", "\n".join(lines) + "\n", ["stacks.dat"])
    table = read_table(path, names, least=1)
    return np.array([table[name][0] for name in names]) * 1e6


#-------------------------------------------------------------------------------
# Blocks: read stack, unselected cell, keeper and merge
#-------------------------------------------------------------------------------
def block_deck(runner, vdd, column, tail=0.0, grid_steps=GRID_STEPS, tran_ps=5):
    stop = column["time"][-1] + tail
    step = vdd / grid_steps
    time = column["time"] * 1e-9
    lines = runner.preamble("baulk read stack, unselected cell, keeper and merge for the model")
    lines += [
        ".option reltol=1e-4",
        "",
        "* supplies",
        "VDD    vdd    0  {vdd}",
        "VLBL   lbl    0  {vdd}",
        "VRWL   rwl    0  0",
        "",
        "* read stack of a selected cell holding 1, write port holding the data",
        "VSTACK lbl   lbl_stack  0",
        "XSTACK vdd  rwl  vdd  0  lbl_stack  0  vdd  0  baulk_bitcell",
        "",
        "* keeper with KEN high and low, precharge off",
        "VKON   lbl_kon  lbl  0",
        "XKON   lbl_kon  vdd  vdd  vdd  vdd  0  baulk_lbl_keeper",
        "VKOFF  lbl_koff  lbl  0",
        "XKOFF  lbl_koff  vdd  0  vdd  vdd  0  baulk_lbl_keeper",
        "",
        "* triangle on an unselected cell and on the keeper and merge, for the LBL capacitance",
        f"VRAMP  ramp  0  pwl(0 0 {stop / 2:.4f}n {{vdd}} {stop:.4f}n 0)",
        "VCELL  ramp  lbl_cell  0",
        "XCELL  vdd  0  vdd  0  lbl_cell  0  vdd  0  baulk_bitcell",
        "VEND   ramp  lbl_end  0",
        "XKEND  lbl_end  vdd  0  vdd  vdd  0  baulk_lbl_keeper",
        "XMEND  lbl_end  vdd  gbl_end  vdd  0  baulk_merge",
        "VGBL   gbl_end  0  {vdd}",
        "",
        "* wordline edge of the column read on a held LBL, for the charge shared into the stack",
        "VSHARE  vdd  lbl_share  0",
        "VFOOT   rvss_share  0  0",
        "XSHARE  0  rwl_share  0  0  lbl_share  rvss_share  vdd  0  baulk_bitcell",
        "VRWLS   rwl_share  0  pwl(",
        pwl(time, column["rwl0"]),
        "+ )",
        "",
        "* enable edge of the column read on a keeper with its LBL high",
        "XKEN   vdd  vdd  ken_edge  vdd  vdd  0  baulk_lbl_keeper",
        "VKEN   ken_edge  0  pwl(",
        pwl(time, column["ken"]),
        "+ )",
        "",
        ".ic v(xshare.q)={vdd} v(xshare.qb)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VLBL 0 {vdd + step / 2:.6f} {step:.6f} VRWL 0 {vdd + step / 2:.6f} {step:.6f}",
        "let i_cell = i(vstack)",
        "let i_keeper_on = i(vkon)",
        "let i_keeper_off = i(vkoff)",
        "wrdata dc.dat v(lbl) v(rwl) i_cell i_keeper_on i_keeper_off",
        "save ramp vcell#branch vend#branch rwl_share vshare#branch vfoot#branch ken_edge xken.dk",
        f"tran {tran_ps}p {stop:.4f}n",
        "let i_cell_load = vcell#branch",
        "let i_end_load = vend#branch",
        "let i_share = vshare#branch",
        "let i_foot = vfoot#branch",
        "let ken = ken_edge",
        "let dk = xken.dk",
        "wrdata tran.dat v(ramp) i_cell_load i_end_load v(rwl_share) i_share i_foot ken dk",
        ".endc",
        ".end",
    ]
    dc_path, tran_path = runner.run("blocks", "\n".join(lines) + "\n", ["dc.dat", "tran.dat"])
    dc = read_table(dc_path, ["v(lbl)", "v(rwl)", "i_cell", "i_keeper_on", "i_keeper_off"])
    tran = read_table(tran_path, ["time", "v(ramp)", "i_cell_load", "i_end_load", "v(rwl_share)",
                                  "i_share", "i_foot", "ken", "dk"])
    tran["time"] = tran["time"] * 1e9
    return dc, tran


#-------------------------------------------------------------------------------
# Model parameters from the runs
#-------------------------------------------------------------------------------
def grid(values):
    points = np.unique(np.round(values, 9))
    return points, np.searchsorted(points, np.round(values, 9))


def dc_tables(dc):
    lbl_grid, lbl_index = grid(dc["v(lbl)"])
    rwl_grid, rwl_index = grid(dc["v(rwl)"])
    if len(dc["v(lbl)"]) != len(lbl_grid) * len(rwl_grid):
        raise SimulationError(f"DC sweep of {len(dc['v(lbl)'])} points is no grid "
                              f"of {len(rwl_grid)} by {len(lbl_grid)}")
    tables = {}
    for name in ("i_cell", "i_keeper_on", "i_keeper_off"):
        table = np.full((len(rwl_grid), len(lbl_grid)), np.nan)
        table[rwl_index, lbl_index] = dc[name] * 1e6
        if np.isnan(table).any():
            raise SimulationError(f"DC sweep leaves holes in {name}")
        tables[name] = table
    return rwl_grid, lbl_grid, tables


def ramp_capacitance(tran, name, lbl_grid, vdd):
    time, ramp, current = tran["time"], tran["v(ramp)"], tran[name] * 1e6
    middle = time[-1] / 2
    slope = vdd / middle
    inside = (ramp > 0.02 * vdd) & (ramp < 0.98 * vdd)
    rising = inside & (time < middle)
    falling = inside & (time > middle)
    if rising.sum() < 10 or falling.sum() < 10:
        raise SimulationError(f"too few points on the capacitance ramp of {name}")
    up = np.interp(lbl_grid, ramp[rising], current[rising])
    down = np.interp(lbl_grid, ramp[falling][::-1], current[falling][::-1])
    return (up - down) / (2 * slope)


def shared_charge(tran, vdd):
    time, rwl = tran["time"], tran["v(rwl_share)"]
    wordline = crossing(time, rwl, vdd / 2, +1, what="block wordline")
    begin = time[(time < wordline) & (rwl < 0.02 * vdd)][-1]
    end = crossing(time, rwl, 0.98 * vdd, +1, after=wordline, what="block wordline")
    inside = (time >= begin) & (time <= 2 * end - begin)        # the stack settles after the edge
    t = time[inside]
    flow = (tran["i_share"] - tran["i_foot"])[inside] * 1e6
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (flow[1:] + flow[:-1]) / 2)))
    total = float(charge[-1])
    half = crossing(t, charge, total / 2, +1 if total > 0 else -1, what="stack charge")
    return total, half


def column_read(runner, vdd, attempts=3):
    window = window_ns(vdd)
    for _ in range(attempts):
        try:
            waves = column_deck(runner, vdd, window)
        except SimulationError as error:
            if not stopped_at_end(error, CLOCK_RISE_NS + window):
                raise
            # ngspice can fail at a stop that is not a whole print step, after every step
            # before it; the same read again to the next whole step, cut at the stop.
            waves = column_deck(runner, vdd, window, whole_step_tail(CLOCK_RISE_NS + window))
        if switched(waves, vdd):
            return waves
        window *= 2
    raise SimulationError(f"KEN or an LBL has not switched {window / 2:g} ns after the clock at {vdd:g} V")


def parameters(runner, vdd, edges="column"):
    """Model of the column at vdd, its edges from a column read or from the periphery alone."""
    if edges == "column":
        waves = column_read(runner, vdd)
        dc, tran = block_deck(runner, vdd, waves)
    else:
        # Coarser tables and steps than the agreement's move the weakest cell by less than 0.1%.
        waves = edge_deck(runner, vdd, EDGE_WINDOWS * window_ns(vdd))
        dc, tran = block_deck(runner, vdd, waves, ENABLE_TAIL * waves["time"][-1], SWEEP_GRID, SWEEP_STEP_PS)

    rwl_grid, lbl_grid, tables = dc_tables(dc)
    cell_wire = CELL_PITCH_UM * WIRE_FF_PER_UM
    end_wire = END_WIRE_UM * WIRE_FF_PER_UM
    share, share_ns = shared_charge(tran, vdd)
    enable_delay = crossing(tran["time"], tran["dk"], vdd / 2, -1, what="keeper gate") \
        - crossing(tran["time"], tran["ken"], vdd / 2, +1, what="block KEN")
    ken = crossing(waves["time"], waves["ken"], vdd / 2, +1, what="KEN")

    column = Column(
        vdd          = vdd,
        rwl_grid     = rwl_grid,
        lbl_grid     = lbl_grid,
        cell_table   = tables["i_cell"],
        off_current  = tables["i_cell"][0],
        keeper_on    = tables["i_keeper_on"][0],
        keeper_off   = tables["i_keeper_off"][0],
        cell_cap     = ramp_capacitance(tran, "i_cell_load", lbl_grid, vdd) + cell_wire,
        fixed_cap    = ramp_capacitance(tran, "i_end_load", lbl_grid, vdd) + end_wire,
        share_charge = share,
        share_ns     = share_ns,
        rwl_time     = waves["time"],
        rwl_volts    = waves["rwl0"],
        keeper_on_ns = ken + enable_delay,
    )
    return column, waves
