#-------------------------------------------------------------------------------
# Makefile  BAULK simulation, checks and sign-off
#-------------------------------------------------------------------------------
SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/baulk.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS     ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk

.PHONY: typ corners crossings lengths plot write-margin devices stim layout picture extract wire lat-margin access-sweep model bist bist-flow selftest datasheet unit test clean

# whole macro, checkerboard and inverse, typical corner
typ: layout
	$(SIGNOFF) sim $(CONFIG) macro_pattern --corner tt -j 1

# every corner of the pattern rows, with the fixed-seed mismatch run of the critical column
corners: layout
	$(SIGNOFF) sim $(CONFIG) macro_pattern column_pattern -j $(JOBS) --out build/corners

# each block's shortest bench at the crossings of process, temperature and supply
CROSSINGS := ss:85:1.08 ff:-20:1.32 ff:85:1.08 sf:85:1.08 fs:-20:1.32
crossings: layout
	@status=0; for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; rest=$${crossing#*:}; temp=$${rest%%:*}; vdd=$${rest#*:}; \
	  out=build/crossings/$$corner-$$temp-$$vdd; \
	  $(SIGNOFF) sim $(CONFIG) lengths --corner $$corner --at temp=$$temp --at vdd=$$vdd --out $$out/lengths || status=1; \
	  $(SIGNOFF) sim benches/design.toml write_margin decoder -j 2 --corner $$corner --at temp=$$temp --at vdd=$$vdd --out $$out/blocks || status=1; \
	  $(SIGNOFF) sim $(CONFIG) column_pattern --corner $$corner --at temp=$$temp --at vdd=0.95 --out $$out/column_low || status=1; \
	  $(SIGNOFF) sim benches/design.toml write_margin --corner $$corner --at temp=$$temp --at vdd=0.95 --out $$out/write_low || status=1; \
	done; exit $$status

# one column at 8, 16, 32 and 64 cells per LBL, every corner
lengths: layout
	$(SIGNOFF) sim $(CONFIG) lengths -j $(JOBS) --out build/lengths

# doc/lengths.png from the ss run of make lengths
plot:
	$(PYTHON) doc/plot_lengths.py --data build/lengths/spec/lengths/ss/lengths.dat \
	  --title "lengths, ss (1.08 V, -20 C), extracted replica and wire" --out doc/lengths.png

# replica LAT margin over the GBL fall of bit 15 at sf, 8 mismatch samples
lat-margin: layout
	$(SIGNOFF) sim $(CONFIG) read_access -j $(JOBS) --corner sf --samples 8 --out build/lat_margin
	$(PYTHON) benches/latmargin.py build/lat_margin/spec/read_access

# read access at ss against temperature and supply, and doc/access.png
access-sweep: layout
	$(SIGNOFF) sim $(CONFIG) read_access -j $(JOBS) --corner ss --at temp=-20,27,85 --at vdd=1.08,1.2,1.32 --out build/access
	$(PYTHON) doc/plot_access.py --runs build/access/spec/read_access \
	  --title "read_access, corner ss, drawn blocks extracted" --out doc/access.png

# write trip of the bitcell and write driver at 0.95 V, every corner and both temperature ends
write-margin: layout
	$(SIGNOFF) sim benches/design.toml write_margin -j $(JOBS) --corner tt,ss,ff,sf,fs --at vdd=0.95 --at temp=-20,85 --out build/write_margin/temps
	$(SIGNOFF) sim benches/design.toml write_margin -j $(JOBS) --corner sf --at vdd=0.95 --samples 10 --out build/write_margin/sf_samples

# off-current and read-stack current of sg13_lv devices
devices:
	$(SIGNOFF) sim benches/design.toml device --corner ff --out build/devices/ff
	$(SIGNOFF) sim benches/design.toml device --corner ss --out build/devices/ss
	$(SIGNOFF) sim benches/design.toml device --corner ss --at vdd=0.95 --out build/devices/ss_095
	$(SIGNOFF) sim benches/design.toml device_mismatch --corner ss --samples 40 -j $(JOBS) --out build/devices/mismatch

# generated stimulus and expectation files
stim:
	$(PYTHON) benches/patterns.py

# every drawn block, the whole macro and its LEF in build/gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BLOCKS  := column decoder write_driver timing replica
layout:
	@for block in $(BLOCKS); do echo "layout/$$block.py"; $(KLAYOUT) -r layout/$$block.py || exit 1; done
	$(KLAYOUT) -r layout/macro.py

# doc/column_layout.png, the tile turned on its side, and doc/macro_layout.png
picture: layout
	$(KLAYOUT) -rd picture=doc/column_layout.png -r layout/column.py
	$(KLAYOUT) -rd picture=doc/macro_layout.png -r layout/macro.py

# extracted column and tile, and the benches that hold the column, at every corner
extract: layout
	$(SIGNOFF) extract signoff/column.toml baulk_column baulk_column_tile
	$(SIGNOFF) sim signoff/column.toml column_read lbl_coupling -j $(JOBS) --out build/extract/column
	$(SIGNOFF) sim $(CONFIG) read_access column_pattern -j $(JOBS) --out build/extract/macro

# joining-track capacitance of the drawn macro (benches/macro_wire.inc) and the
# stimulus files that carry it
LEAVES := column decoder timing replica write_driver
wire: layout
	$(SIGNOFF) extract signoff/macro.toml baulk_macro baulk_decoder baulk_timing baulk_replica baulk_write_driver
	$(SIGNOFF) extract $(CONFIG) baulk_column
	$(PYTHON) benches/joining.py --schematic cells/baulk_macro.spice --macro build/extracted/baulk_macro.spice \
	  --leaves $(foreach leaf,$(LEAVES),build/extracted/baulk_$(leaf).spice) --out benches/macro_wire.inc
	$(PYTHON) benches/patterns.py

# model agreement, Vmin against length with mismatch, leakage floor, and the longer Vmin study
model: layout
	$(SIGNOFF) sim $(CONFIG) model -j $(JOBS) --out build/model/agreement
	$(SIGNOFF) sim $(CONFIG) model_vmin -j $(JOBS) --samples 2 --out build/model/vmin_lengths
	$(SIGNOFF) sim model/design.toml floor -j $(JOBS) --corner tt,ss,ff,sf,fs --at temp=-20,27,85 --out build/model/floor
	$(SIGNOFF) sim model/design.toml vmin -j $(JOBS) --corner tt,ss,sf --out build/model/vmin

# self-test controller in Icarus, around the behavioural macro and its defective copies
bist:
	$(SIGNOFF) sim $(CONFIG) bist_sim --corner tt

# self-test controller through the stock OpenROAD flow, slow and fast with a 5% derate
bist-flow:
	$(SIGNOFF) sim $(CONFIG) bist_flow --corner tt

# the controller in Icarus (d_cosim) drives the transistor macro through its self-test, typical
selftest: layout
	mkdir -p build/selftest
	iverilog -g2012 -s baulk_ctrl -o build/selftest/baulk_ctrl.vvp rtl/baulk_ctrl.sv
	$(SIGNOFF) sim benches/selftest.toml selftest --corner tt -j 1 --out build/selftest/run

# doc/vmin.png and doc/datasheet.md from the last sign-off run (make test)
RUN_NAME ?= the last sign-off run
datasheet:
	$(PYTHON) doc/plot_vmin.py --runs build/signoff/baulk/spec/model_vmin \
	  --title "model_vmin, $(RUN_NAME), 2 mismatch runs of 10,000 draws" --out doc/vmin.png
	$(PYTHON) doc/datasheet.py --runs build/signoff --run-name "$(RUN_NAME)" --out doc/datasheet.md

unit:
	$(PYTHON) -m pytest -q tests

test: unit layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf build
