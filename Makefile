#-------------------------------------------------------------------------------
# Makefile  BAULK simulation, checks and sign-off
#-------------------------------------------------------------------------------
SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/baulk.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS     ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk

.PHONY: typ corners crossings lengths plot write-margin devices stim layout picture extract unit test clean

# whole macro, checkerboard and inverse, typical corner
typ: layout
	$(SIGNOFF) sim $(CONFIG) macro_pattern --corner tt -j 1

# every corner of the pattern rows, with the fixed-seed mismatch run of the critical column
corners:
	$(SIGNOFF) sim $(CONFIG) macro_pattern column_pattern -j $(JOBS) --out build/corners

# each block's shortest bench at the crossings of process, temperature and supply
CROSSINGS := ss:85:1.08 ff:-20:1.32 ff:85:1.08 sf:85:1.08 fs:-20:1.32
crossings:
	@status=0; for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; rest=$${crossing#*:}; temp=$${rest%%:*}; vdd=$${rest#*:}; \
	  out=build/crossings/$$corner-$$temp-$$vdd; \
	  $(SIGNOFF) sim $(CONFIG) lengths --corner $$corner --at temp=$$temp --at vdd=$$vdd --out $$out/lengths || status=1; \
	  $(SIGNOFF) sim benches/design.toml write_margin decoder -j 2 --corner $$corner --at temp=$$temp --at vdd=$$vdd --out $$out/blocks || status=1; \
	  $(SIGNOFF) sim $(CONFIG) column_pattern --corner $$corner --at temp=$$temp --at vdd=0.95 --out $$out/column_low || status=1; \
	  $(SIGNOFF) sim benches/design.toml write_margin --corner $$corner --at temp=$$temp --at vdd=0.95 --out $$out/write_low || status=1; \
	done; exit $$status

# one column at 8, 16, 32 and 64 cells per LBL, every corner
lengths:
	$(SIGNOFF) sim $(CONFIG) lengths -j $(JOBS) --out build/lengths

# doc/lengths.png from the ss run of make lengths
plot:
	$(PYTHON) doc/plot_lengths.py --data build/lengths/spec/lengths/ss/lengths.dat \
	  --title "lengths bench, corner ss (1.08 V, -20 C), schematic, extracted wire per cell" --out doc/lengths.png

# write trip of the bitcell and write driver at 0.95 V, every corner and both temperature ends
write-margin:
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

# drawn column and three-column tile in build/gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	$(KLAYOUT) -r layout/column.py

# doc/column_layout.png, the tile turned on its side
picture:
	$(KLAYOUT) -rd picture=doc/column_layout.png -r layout/column.py

# extracted column and tile, and the benches that hold the column, at every corner
extract: layout
	$(SIGNOFF) extract signoff/column.toml baulk_column baulk_column_tile
	$(SIGNOFF) sim signoff/column.toml column_read lbl_coupling -j $(JOBS) --out build/extract/column
	$(SIGNOFF) sim $(CONFIG) read_access column_pattern -j $(JOBS) --out build/extract/macro

unit:
	$(PYTHON) -m pytest -q tests

test: unit layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf build
