# javot build: cell GDS, LEF views, extraction and sign-off.

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

CELLS := $(shell $(PYTHON) -c "from javot.rules import library; print(' '.join(name for name, cell in library().items() if cell.get('drawn')))")
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/views/%.lef) build/views/jv_7t.lef

.PHONY: all gds views-build views extract check test study clean
.DELETE_ON_ERROR:

all: gds views-build extract

# LAYOUT
gds: $(GDS)

define layout_rule
build/gds/$(1).gds: cells/$(1)/$(1).py javot/draw.py javot/rules.py tech/rules.toml | build/gds
	$$(PYTHON) $$< $$@
endef
$(foreach cell,$(CELLS),$(eval $(call layout_rule,$(cell))))

# VIEWS
views-build: $(LEF)

build/views/jv_7t.lef: javot/lef.py tech/rules.toml | build/views
	$(PYTHON) -m javot.lef --site $@

build/views/%.lef: build/gds/%.gds javot/lef.py cells/library.toml | build/views
	$(PYTHON) -m javot.lef --cell $* --gds $< --out $@

# Copies the built views over the committed ones; CI never runs this.
views: views-build
	for cell in $(CELLS); do cp build/views/$$cell.lef cells/$$cell/$$cell.lef; done
	cp build/views/jv_7t.lef tech/jv_7t.lef

# EXTRACTION
extract: $(GDS)
	signoff extract signoff/javot.toml $(CELLS)

# TESTS AND SIGN-OFF
check: all
	$(PYTHON) -m javot.checks.template $(GDS)

test: check
	$(PYTHON) -m unittest discover -s tests -t . -v
	signoff run signoff/javot.toml

build/gds build/views:
	mkdir -p $@

clean:
	rm -rf build

# STUDIES
study: | build/study
	for corner in tt ss; do \
	  sed "s/^\(\.lib .*\) tt$$/\1 $$corner/" study/fo4_sweep.sp > build/study/fo4_$$corner.sp; \
	  (cd build/study && ngspice -b fo4_$$corner.sp > fo4_$$corner.out 2>&1); \
	  echo "corner $$corner"; grep -E "^wp_inv|skew =" build/study/fo4_$$corner.out | paste - - - -; \
	done

build/study:
	mkdir -p $@
