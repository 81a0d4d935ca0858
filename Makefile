CONFIG := signoff/dunpac.toml
PYTHON ?= python3

.PHONY: all convert test unit pending signoff clean

all: unit

# main job: the converter turns the ramp into codes at the typical corner
convert:
	signoff sim $(CONFIG) convert --corner tt -j 1 --samples 0
	@echo "codes (sampled_ns code decisions flash):"
	@cat build/signoff/dunpac.sim.convert/spec/convert/tt/codes.txt

# the project's own tests, then the whole sign-off
test: unit pending signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# every figure not yet met and every part not built yet
pending:
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^[[:space:]]*$$/d' signoff/pending

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
