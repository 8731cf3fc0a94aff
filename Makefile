PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

CELLS := $(shell $(PYTHON) -c "from javot.rules import library; print(' '.join(name for name, cell in library().items() if cell.get('drawn')))")
CORNERS := tt ss
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/views/%.lef) build/views/jv_7t.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := build/views/javot__tt_025C_1v80.lib build/views/javot__ss_025C_1v80.lib
VERILOG := $(CELLS:%=build/views/%.v)
BLOCK := build/block
BLOCK_LEF := tech/jv_7t.lef $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)

BENCHES := build/views/balance.sp build/views/balance_others.sp build/views/ring.sp build/views/chain.sp

.PHONY: all gds lef extract liberty verilog benches block views check synth test study schematic-sweep clean
.DELETE_ON_ERROR:

all: gds lef extract liberty verilog benches block

# LAYOUT
gds: $(GDS)

define layout_rule
build/gds/$(1).gds: cells/$(1)/$(1).py javot/draw.py javot/rules.py tech/rules.toml | build/gds
	$$(PYTHON) $$< $$@
endef
$(foreach cell,$(CELLS),$(eval $(call layout_rule,$(cell))))

# LEF
lef: $(LEF)

build/views/jv_7t.lef: javot/lef.py tech/rules.toml | build/views
	$(PYTHON) -m javot.lef --site $@

build/views/%.lef: build/gds/%.gds javot/lef.py cells/library.toml | build/views
	$(PYTHON) -m javot.lef --cell $* --gds $< --out $@

# EXTRACTION
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) signoff/javot.toml
	signoff extract signoff/javot.toml $(CELLS)

# LIBERTY
# Both corners run side by side, each one ngspice session in its own folder.
liberty: $(LIBERTY)

$(LIBERTY) &: $(EXTRACTED) javot/characterize.py javot/liberty.py javot/logic.py cells/library.toml | build/views
	$(PYTHON) -m javot.characterize $(CORNERS)

# VERILOG
# Models come from the committed tt Liberty, so they do not move with the last digits of ngspice.
verilog: $(VERILOG)

$(VERILOG) &: lib/javot__tt_025C_1v80.lib javot/verilog.py javot/liberty.py cells/library.toml | build/views
	$(PYTHON) -m javot.verilog

# BENCH DECKS
benches: $(BENCHES)

# The second-level loads of the balance decks are capacitors from the committed tt Liberty.
build/views/balance.sp: benches/balance.py javot/logic.py cells/library.toml lib/javot__tt_025C_1v80.lib $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) | build/views
	$(PYTHON) -m benches.balance deck $@

build/views/balance_others.sp: benches/balance.py javot/logic.py cells/library.toml lib/javot__tt_025C_1v80.lib $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) | build/views
	$(PYTHON) -m benches.balance deck --others $@

build/views/ring.sp: benches/ring.py javot/logic.py cells/library.toml $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) | build/views
	$(PYTHON) -m benches.ring deck $@

build/views/chain.sp: benches/chain.py javot/logic.py cells/library.toml $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) | build/views
	$(PYTHON) -m benches.chain deck $@

# SHUTTLE BLOCK
block: $(BLOCK)/shuttle.gds

$(BLOCK)/settings.tcl: block/settings.py javot/rules.py tech/rules.toml cells/library.toml | $(BLOCK)
	$(PYTHON) block/settings.py $@

# ABC hangs under a long TMPDIR, so synthesis gets a short one of its own.
$(BLOCK)/synth.v: $(wildcard block/*.v) block/synth.tcl lib/javot__tt_025C_1v80.lib | $(BLOCK)
	mkdir -p $(BLOCK)/tmp
	TMPDIR=$(BLOCK)/tmp yosys -q -l $(BLOCK)/synth.log -c block/synth.tcl
	grep "^End of script" $(BLOCK)/synth.log

$(BLOCK)/shuttle.odb $(BLOCK)/shuttle.def &: $(BLOCK)/synth.v $(BLOCK)/settings.tcl block/flow.tcl $(BLOCK_LEF)
	openroad -exit -no_init -log $(BLOCK)/flow.log block/flow.tcl > /dev/null || { tail -n 20 $(BLOCK)/flow.log; exit 1; }
	grep "^flow:" $(BLOCK)/flow.log

$(BLOCK)/shuttle.gds: $(BLOCK)/shuttle.def block/stream.py $(GDS) $(BLOCK_LEF)
	$(PYTHON) block/stream.py $< $@

# Copies the built views over the committed ones; CI never runs this. The Verilog and the balance
# decks are written after the Liberty is copied, because they read the committed tt Liberty, which a
# new cell is not in yet.
views: gds lef extract liberty
	cp $(LIBERTY) lib/
	$(MAKE) verilog benches
	cp $(BENCHES) benches/
	for cell in $(CELLS); do cp build/views/$$cell.lef build/views/$$cell.v cells/$$cell/; done
	cp build/views/jv_7t.lef tech/jv_7t.lef

# TESTS AND SIGN-OFF
check: gds block
	$(PYTHON) -m javot.checks.template $(GDS)
	$(PYTHON) -m javot.checks.taps $(BLOCK)/shuttle.def

# A small voter mapped onto the tt Liberty by abc and proved equal to its RTL by Yosys's SAT solver.
synth: | build/synth
	$(PYTHON) -m javot.synthesis

test: all check synth
	$(PYTHON) -m unittest discover -s tests -t . -v
	signoff run signoff/javot.toml

# STUDIES
# The sizing study extracts jv_inv_1 at six pfet widths and runs four corners; it rewrites doc/sizing.rst.
study: all
	$(PYTHON) -m study.sizing

schematic-sweep: | build/study
	for corner in $(CORNERS); do \
	  sed "s/^\(\.lib .*\) tt$$/\1 $$corner/" study/fo4_sweep.sp > build/study/fo4_$$corner.sp; \
	  (cd build/study && ngspice -b fo4_$$corner.sp > fo4_$$corner.out 2>&1); \
	  echo "corner $$corner"; grep -E "^wp_inv|skew =" build/study/fo4_$$corner.out | paste - - - -; \
	done

build/gds build/views build/study build/synth $(BLOCK):
	mkdir -p $@

clean:
	rm -rf build
