CONFIG := signoff/dunpac.toml
PYTHON ?= python3
DRAWN := nswitch tgate mdac_caps comparator
CONFIGS := $(CONFIG) $(DRAWN:%=signoff/%.toml)

.PHONY: all convert test unit pending layout pictures signoff clean

all: unit

# main job: the converter turns the ramp into codes at the typical corner
convert:
	signoff sim $(CONFIG) convert --corner tt -j 1 --samples 0
	@echo "codes (sampled_ns code decisions flash):"
	@cat build/signoff/dunpac.sim.convert/spec/convert/tt/codes.txt

# the project's own tests, then the whole sign-off on the drawn cells
test: unit pending layout signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# every figure not yet met and every part not built yet
pending:
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^[[:space:]]*$$/d' signoff/pending

# GDS of the drawn cells, never committed
layout:
	$(PYTHON) layout/first_stage.py --out build/gds $(DRAWN)

# small pictures of the drawn cells for the design notes
pictures: layout
	$(PYTHON) layout/pictures.py --gds build/gds --out doc $(DRAWN)

# every configuration is run even after a failure, so CI reports them all
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
