CONFIG := signoff/dunpac.toml
PYTHON ?= python3
DRAWN := nswitch tgate tgate_sh mdac_caps comparator ota stage_decoder stage
# every configuration in signoff/, the drawn cells first and the whole macro last
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)) $(CONFIG)
CROSSINGS := ss_hot,ff_low,ff_cold_wcs,ss_cold_bcs
BLOCK_BENCHES := tgate_ron tgate_sh_ron nswitch_ron mdac_ratio comparator_speed ota_ac ota_step sah_ac sah_hold \
	bias_startup vcmi_load ladder_taps clockgen_timing stage_decoder stage_settle

.PHONY: all convert model agreement test unit pending logic layout extracted merge-check netlist flow datasheet-plots pictures signoff crossings clean

all: unit

# main job: the converter turns the ramp into codes at the typical corner
convert: extracted logic
	signoff sim $(CONFIG) convert --corner tt -j 1 --samples 0
	@echo "codes (sampled_ns code reference decisions flash):"
	@cat build/signoff/dunpac.sim.convert/spec/convert/tt/codes.txt

# the model from block runs at the slow corner, nominal and five mismatch samples; its
# curves are in build/signoff/dunpac.sim.model/spec/model/*/ as CSV files
model: extracted
	signoff sim $(CONFIG) model --corner slow --samples 5 -j 2

# the model against the whole converter at tt, about half an hour of one core
agreement: extracted logic
	signoff sim $(CONFIG) agreement --corner tt -j 1 --samples 0
	@cat build/signoff/dunpac.sim.agreement/spec/agreement/tt/agreement_codes.csv

# the project's own tests, then the whole sign-off on the drawn cells
test: unit pending extracted logic netlist signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# every figure not yet met and every part not built yet
pending:
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^[[:space:]]*$$/d' signoff/pending

# the correction RTL compiled for d_cosim, which the whole-converter decks load
logic: build/logic/correction.vvp

build/logic/correction.vvp: rtl/correction.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $<

# GDS of the drawn cells, never committed
layout:
	$(PYTHON) layout/draw.py --out build/gds $(DRAWN)

# extracted netlists of the drawn cells with their fingers merged and their resistor bodies
# tied, for the converter's benches; CELL.tied.spice keeps Magic's fingers for merge-check
extracted: layout
	for cell in $(DRAWN); do \
	    signoff extract signoff/$$cell.toml $$cell || exit 1; \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	    $(PYTHON) layout/merge_fingers.py --keep-fingers build/extracted/$$cell.spice build/extracted/$$cell.tied.spice || exit 1; \
	done

# the merged netlists against Magic's fingers on the benches that the merge once moved,
# every figure listed within 1 %, about 6 minutes of one core
CHECK := build/merge_check
merge-check: extracted
	rm -rf $(CHECK) && mkdir -p $(CHECK)
	for netlist in tied merged; do \
	    signoff sim $(CONFIG) comparator_speed --corner slow --at temp=85 -j 1 --samples 0 -D netlist=.$$netlist \
	        --out $(CHECK)/comparator_speed.$$netlist > $(CHECK)/comparator_speed.$$netlist.txt 2>&1; \
	    signoff sim benches/crossings.toml ota_ac --corner ff_low --at residue=-0.37 -j 1 --samples 0 -D netlist=.$$netlist \
	        --out $(CHECK)/ota_ac.$$netlist > $(CHECK)/ota_ac.$$netlist.txt 2>&1; \
	    signoff sim $(CONFIG) tgate_ron --corner slow -j 1 --samples 0 -D netlist=.$$netlist \
	        --out $(CHECK)/tgate_ron.$$netlist > $(CHECK)/tgate_ron.$$netlist.txt 2>&1; \
	done
	@status=0; \
	$(PYTHON) -m dunpac.netlist_check comparator_speed $(CHECK)/comparator_speed.tied.txt $(CHECK)/comparator_speed.merged.txt \
	    --figures decision_ns decision_1mv_ns clk_input_ff supply_ua || status=1; \
	$(PYTHON) -m dunpac.netlist_check ota_ac $(CHECK)/ota_ac.tied.txt $(CHECK)/ota_ac.merged.txt \
	    --figures dc_gain_db phase_margin_deg crossover_mhz cm_phase_margin_deg ugbw_mhz || status=1; \
	$(PYTHON) -m dunpac.netlist_check tgate_ron $(CHECK)/tgate_ron.tied.txt $(CHECK)/tgate_ron.merged.txt \
	    --figures ron_max_ohm || status=1; \
	exit $$status

# the routed correction logic from the stock OpenROAD flow, for the sleep and power benches
netlist: build/logic/correction.spice

build/logic/correction.spice: rtl/correction.sv $(wildcard flow/*) dunpac/flow.py dunpac/logic_netlist.py
	$(PYTHON) -m dunpac.logic_netlist --flow build/logic --cores 2 $@

# the logic through the kit's stock OpenROAD flow and OpenSTA at its slow and fast corners
flow:
	signoff sim $(CONFIG) flow --corner tt

# the datasheet's plots from one signoff run folder, for example a clean-clone CI run's
RUN ?= build/signoff/dunpac
datasheet-plots:
	$(PYTHON) -m tools.datasheet_plots $(RUN) --out doc

# small pictures of the drawn cells for the design notes
pictures: layout
	$(PYTHON) layout/pictures.py --gds build/gds --out doc $(DRAWN)

# every configuration is run even after a failure, so CI reports them all. The macro's
# run starts first, in the background, because its convert runs set the length of CI and
# leave cores idle in its second half; the cells' runs go beside it, and its log is
# printed after theirs.
MACRO_LOG := build/signoff/$(notdir $(basename $(CONFIG))).log
signoff: netlist
	@mkdir -p build/signoff; status=0; \
	signoff run $(CONFIG) > $(MACRO_LOG) 2>&1 & macro=$$!; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do signoff run $$config || status=1; done; \
	wait $$macro || status=1; cat $(MACRO_LOG); exit $$status

# each block's shortest bench once at the crossings of the ranges, and the stage and
# wake benches at both ends of the clock's duty cycle; outside CI, results in build/crossings
# every bench runs even after a miss, which the row lines show and the exit status keeps
crossings: extracted
	mkdir -p build/crossings
	@status=0; \
	for bench in $(BLOCK_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 4 --samples 0 \
	        > build/crossings/$$bench.txt 2>&1 || status=1; \
	done; \
	signoff sim benches/crossings.toml stage_settle --corner slow --at duty=0.45,0.55 -j 2 \
	    > build/crossings/stage_settle_duty.txt 2>&1 || status=1; \
	signoff sim benches/crossings.toml wake --corner slow --at duty=0.45,0.55 -j 2 \
	    > build/crossings/wake_duty.txt 2>&1 || status=1; \
	grep -h "^row" build/crossings/*.txt; \
	exit $$status

clean:
	rm -rf build
