# ocflop build targets

PYTHON := .venv/bin/python
OCFLOP := .venv/bin/ocflop
STAMP := .venv/.installed
JOBS ?= 2

# cells characterised so far, by full kit name
SKY130_CELLS ?= sky130_fd_sc_hd__dfrtp_4
IHP_CELLS ?= sg13g2_dfrbp_1
# drives the input pins when their capacitance is matched by delay
SKY130_DRIVER := sky130_fd_sc_hd__inv_1

SIGNOFF_CONFIGS := signoff/sky130.toml signoff/ihp.toml
EXTRACTED := $(SKY130_CELLS:%=build/extracted/%.spice) build/extracted/$(SKY130_DRIVER).spice

export OMP_NUM_THREADS := 1

.PHONY: venv test demo extract char bench liberty signoff clean

venv: $(STAMP)

$(STAMP): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -e '.[test]'
	touch $@

test: $(STAMP) $(EXTRACTED)
	$(PYTHON) -m pytest -q

# the demo writes under build/, so a fresh clone stays clean; make bench renews reports/
demo: $(STAMP)
	$(OCFLOP) bench --kit ihp-sg13g2 --jobs $(JOBS) --reports build/demo

# sky130 cells are characterised on Magic's C-only extraction
extract: $(EXTRACTED)

build/extracted/%.spice: signoff/sky130.toml
	signoff extract signoff/sky130.toml $*

char: $(STAMP) $(EXTRACTED)
	$(OCFLOP) char --kit sky130 --cells $(SKY130_CELLS) --jobs $(JOBS)
	$(OCFLOP) char --kit ihp-sg13g2 --cells $(IHP_CELLS) --jobs $(JOBS)

bench: $(STAMP) $(EXTRACTED)
	$(OCFLOP) bench --kit sky130 --jobs $(JOBS)
	$(OCFLOP) bench --kit ihp-sg13g2 --jobs $(JOBS)

# copies the built Liberty into liberty/ for committing
liberty:
	@set -e; built=$$(ls build/liberty/*/*.lib 2>/dev/null || true); \
	if [ -z "$$built" ]; then echo "no Liberty under build/liberty, run make char first" >&2; exit 1; fi; \
	for lib in $$built; do \
		kit=$$(basename $$(dirname $$lib)); \
		mkdir -p liberty/$$kit; \
		cp $$lib liberty/$$kit/; \
		echo "liberty/$$kit/$$(basename $$lib)"; \
	done

# runs both configurations and fails if either does
signoff:
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

clean:
	rm -rf build
