CONFIG := signoff/dunpac.toml
PYTHON ?= python3

.PHONY: all convert test unit signoff clean

all: unit

# main job: the converter turns the ramp into codes at the typical corner
convert:
	signoff sim $(CONFIG) convert --corner tt -j 1 --samples 0
	@echo "codes (sampled_ns code decisions flash):"
	@cat build/signoff/dunpac.sim.convert/spec/convert/tt/codes.txt

# the project's own tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
