# javot build: cell GDS, LEF, extraction, Liberty, Verilog and sign-off.

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

CELLS := $(shell $(PYTHON) -c "from javot.rules import library; print(' '.join(name for name, cell in library().items() if cell.get('drawn')))")
CORNERS := tt ss
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/views/%.lef) build/views/jv_7t.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := build/views/javot__tt_025C_1v80.lib build/views/javot__ss_025C_1v80.lib
VERILOG := $(CELLS:%=build/views/%.v)

.PHONY: all gds lef extract liberty verilog views check test study clean
.DELETE_ON_ERROR:

all: gds lef extract liberty verilog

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

# Copies the built views over the committed ones; CI never runs this. The Verilog is remade after the
# Liberty is copied, since it reads the committed tt Liberty.
views: gds lef extract liberty
	cp $(LIBERTY) lib/
	$(MAKE) verilog
	for cell in $(CELLS); do cp build/views/$$cell.lef build/views/$$cell.v cells/$$cell/; done
	cp build/views/jv_7t.lef tech/jv_7t.lef

# TESTS AND SIGN-OFF
check: gds
	$(PYTHON) -m javot.checks.template $(GDS)

test: all check
	$(PYTHON) -m unittest discover -s tests -t . -v
	signoff run signoff/javot.toml

# STUDIES
study: | build/study
	for corner in $(CORNERS); do \
	  sed "s/^\(\.lib .*\) tt$$/\1 $$corner/" study/fo4_sweep.sp > build/study/fo4_$$corner.sp; \
	  (cd build/study && ngspice -b fo4_$$corner.sp > fo4_$$corner.out 2>&1); \
	  echo "corner $$corner"; grep -E "^wp_inv|skew =" build/study/fo4_$$corner.out | paste - - - -; \
	done

build/gds build/views build/study:
	mkdir -p $@

clean:
	rm -rf build
