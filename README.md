# DUNPAC

DUNPAC is an 8-bit, 25 MS/s pipelined ADC hard macro in IHP SG13G2, built from sg13_lv devices only, for the receive-monitor path of an optical-link chip. It converts a 1.0 Vpp differential input (Vr = 0.5 V) from 1.08 to 1.32 V and -40 to 85 C, sleeps between bursts, and gives valid codes within 1 us of power-down release. References and the clock come from the host; the bias and the 0.25 V summing-node line are made inside.

```
VINP/VINN -> [S/H] -> [stage 1] -> [stage 2] -> ... -> [stage 6] -> [flash 2b]
                          | d1         | d2                | d6          | d7
                          +------------+---- delay alignment and overlap-add -> D[7:0]
CLK, PD -> [clockgen] -> phases, early phases, comparator clocks, DAC deadlines, wake window, VALID
           [bias] -> vbp, vbn, ready       [vcmi_gen] -> 0.25 V       [ladder] -> +-Vr/4, +-Vr/2, 0
VREFP/VREFN/VCM -> DAC references, threshold ladder, CMFB reference
```

A bottom-plate sample-and-hold feeds six identical 1.5-bit flip-around MDAC stages (Cs = Cf = 200 fF a side, residue 2Vin - D·Vr) and a 2-bit flash. Every analog block and the logic that acts during a conversion (clock gate, synchronisers, window counter, decision registers, DAC decoders) is transistors. The correction logic that forms D[7:0] is SystemVerilog (`rtl/correction.sv`) on VDDD: it runs in Icarus through ngspice's d_cosim beside the transistors in the convert, wake and agreement benches, and as its routed netlist of kit standard cells at transistor level in the sleep and power benches. Its codes are held against the Python correction in `dunpac/correction.py`. A Python model of the pipeline (`dunpac/model.py`) takes its parameters from block runs at each corner and mismatch sample and gives the SNDR, the curves of the datasheet and the agreement with the transistors.

## Results

Run: `.ci/run` on a clean clone with an empty HOME, 2026-12-24, on this 8-core machine
(commit ba4c470). Every configuration in `signoff/` was run. The verdict was SIGNOFF PASS
for each of the seven drawn cells and for the stage drawn whole (nswitch, tgate, tgate_sh,
mdac_caps, comparator, ota, stage_decoder, stage), and SIGNOFF OPEN for dunpac: every row
was judged and met except two, which stand in `signoff/pending` with their figures.
sah_phase_margin gave 59.91 deg at fast against 60, and model_agreement 1.535 dB at tt
against 1.5. The stretch row wake_stretch (631.4 ns at worst against 400 ns) gates nothing.
`signoff/pending` also holds the convert run's time at slow, over its plan
(convert_time_slow), and `make test` prints it. The macro is therefore not signed off.
The table below is printed by `python3 tools/results_table.py build/signoff/dunpac` from
that run's folder, and lists every row of `signoff/dunpac.toml` with its figure at each
corner (and at each `at` point or as the statistic of its mismatch samples).

Corners: tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -40 C), fast (ff, bcs
passives, 1.32 V, 85 C). Figures are at transistor level with nominal devices unless
the row takes mismatch samples, except the rows model_sndr, model_sndr_stretch and
model_sndr_corners, which come from the Python model with its parameters from block runs
at that corner and sample, and model_agreement, which holds the model against the
transistors. In every bench the drawn cells are their extracted netlists, with their
fingers merged back (`make extracted`): each of the six stages is the extraction of the
drawn first stage, and the S/H's OTA, capacitor array, input, flip and summing-node
switches are those of the drawn cells. The netlist column is signoff's: "schematic" where
the bench also holds a cell that is not drawn yet (bias, clock generator, vcmi_gen, ladder,
flash register), which is the case in every bench of the whole converter, of the stage and
of the model, and "configured" where the bench simulates only what its
configuration names (the drawn tgate in tgate_ron, the RTL in the logic bench, the routed
logic in the flow bench). No figure of the table comes from a schematic of a drawn cell.
The logic and flow rows carry signoff's label tt but run without an analog corner: the
logic bench runs the RTL in Icarus, and the flow bench times the routed logic at the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.

| Row | Limit | Figures (corner: value) | Unit | Netlist | Status |
|---|---|---|---|---|---|
| convert_typical | at most 0 | tt: 0 | codes | schematic | pass |
| convert_typical_span | at least 90, at most 102 | tt: 95 | codes | schematic | pass |
| convert | at most 0 | tt: 0; slow: 0; fast: 0 | codes | schematic | pass |
| convert_span | at least 90, at most 102 | tt: 95; slow: 95; fast: 95 | codes | schematic | pass |
| ota_dc_gain | at least 60 | tt: 68.66; slow: 69.32; fast: 66.16 | dB | schematic | pass |
| ota_phase_margin | at least 60 | tt: 79.46; slow: 79.43; fast: 78.42 | deg | schematic | pass |
| cmfb_phase_margin | at least 45 | tt: 81.02; slow: 80.46; fast: 80.38 | deg | schematic | pass |
| stage_settling | at most 0.2 | tt: 0.0021; slow: 0.0682; fast: 0.0005 | % | schematic | pass |
| comparator_offset | at least -60, at most 60 | tt, 3sigma of 40 samples: -20.99; tt, 3sigma of 40 samples: 19.04 | mV | configured | pass |
| active_power | at most 9 | tt: 4.636 | mW | schematic | pass |
| sleep_current | at most 10 | fast: 5.454 | uA | schematic | pass |
| wake | at most 1000 | tt: 630.5; slow: 631.4; fast: 630.5 | ns | schematic | pass |
| wake_stretch | at most 400 | tt: 630.5; slow: 631.4; fast: 630.5 | ns | schematic | stretch, missed |
| bias_startup | at most 500 | tt: 130.9; slow: 167; fast: 110.1 | ns | schematic | pass |
| model_sndr | at least 45 | slow sample 1: 48.24; slow sample 2: 48.2; slow sample 3: 48.28; slow sample 4: 48.13; slow sample 5: 48.34 | dB | schematic | pass |
| model_sndr_stretch | at least 47 | slow sample 1: 48.24; slow sample 2: 48.2; slow sample 3: 48.28; slow sample 4: 48.13; slow sample 5: 48.34 | dB | schematic | stretch, met |
| model_agreement | at most 1.5 | tt: 1.535 | dB | schematic | open (signoff/pending) |
| logic_mismatches | at most 0 | tt: 0 | codes | configured | pass |
| logic_codes_checked | at least 1000 | tt: 2897 | codes | configured | pass |
| logic_reset | at most 0 | tt: 0 | bits | configured | pass |
| flow_violations | at most 0 | tt: 0 | markers | configured | pass |
| flow_slack_slow | at least 0 | tt: 0.2608 | ns | configured | pass |
| flow_slack_fast | at least 0 | tt: 0.1114 | ns | configured | pass |
| wake_third | at most 1000 | tt: 630.5; slow: 631.4; fast: 630.5 | ns | schematic | pass |
| wake_valid_codes | at most 0 | tt: 0; slow: 0; fast: 0 | codes | schematic | pass |
| wake_third_valid_codes | at most 0 | tt: 0; slow: 0; fast: 0 | codes | schematic | pass |
| powerup | at most 1000 | tt: 630.5; slow: 631.4; fast: 630.5 | ns | schematic | pass |
| powerup_valid_codes | at most 0 | tt: 0; slow: 0; fast: 0 | codes | schematic | pass |
| stage_dac_agreement | at most 0 | tt: 0; slow: 0; fast: 0 | cases | schematic | pass |
| stage_memory | at most 1 | tt: 0.002; slow: 0.493; fast: 0.001 | mV | schematic | pass |
| sleep_settled | at most 2 | fast: 0.2647 | % | schematic | pass |
| switch_on_resistance | at most 2000 | slow: 1355 | ohm | configured | pass |
| sh_switch_spread | at most 220 | slow: 192.3 | ohm | configured | pass |
| comparator_offset_slow | at least -60, at most 60 | slow, 3sigma of 40 samples: -21.13; slow, 3sigma of 40 samples: 18.09 | mV | configured | pass |
| comparator_decision | at most 0.8 | tt: 0.5162; slow: 0.7816; fast: 0.4065 | ns | configured | pass |
| comparator_decision_hot | at most 0.8 | slow temp=85: 0.7882 | ns | configured | pass |
| bias_ready_order | at most 0 | tt: 0; slow: 0; fast: 0 | flags | schematic | pass |
| summing_line | at least 0.24, at most 0.26 | tt: 0.2489; slow: 0.249; fast: 0.2488 | V | schematic | pass |
| ota_swing_gain | at least 60 | tt residue=-0.37: 67.83; tt residue=0.37: 67.83; slow residue=-0.37: 68.19; slow residue=0.37: 68.19; fast residue=-0.37: 64.52; fast residue=0.37: 64.52 | dB | schematic | pass |
| ota_swing_phase_margin | at least 60, at most 180 | tt residue=-0.5: 79.64; tt residue=0.5: 80.11; slow residue=-0.5: 80.92; slow residue=0.5: 81.57; fast residue=-0.5: 79.47; fast residue=0.5: 78.7 | deg | schematic | pass |
| sah_phase_margin | at least 60 | tt: 62.97; slow: 62.57; fast: 59.91 | deg | schematic | open (signoff/pending) |
| sah_settling | at most 0.2 | slow: 0.0025; fast: 0.0074 | % | schematic | pass |
| sah_linearity | at most 1 | tt: 0.0086; slow: 0.0536; fast: 0.0282 | mV | schematic | pass |
| ota_swing_gain_low_supply | at least 60 | fast residue=-0.37 vdd=1.08: 62.75; fast residue=0.37 vdd=1.08: 62.75 | dB | schematic | pass |
| ota_swing_gain_budget | at least 60 | tt residue=-0.42: 67.52; tt residue=0.42: 67.52; slow residue=-0.42: 67.85; slow residue=0.42: 67.85; fast residue=-0.42: 63.51; fast residue=0.42: 63.51 | dB | schematic | pass |
| ota_swing_gain_budget_low_supply | at least 60 | fast residue=-0.42 vdd=1.08: 61.85; fast residue=0.42 vdd=1.08: 61.85 | dB | schematic | pass |
| ota_op_common_mode | at most 1 | tt residue=-0.37: 0.03234; tt residue=0.37: 0.03373; slow residue=-0.37: 0.04126; slow residue=0.37: 0.04242; fast residue=-0.37: 0.03209; fast residue=0.37: 0.03384 | mV | schematic | pass |
| ota_op_common_mode_low_supply | at most 1 | fast residue=-0.37 vdd=1.08: 0.01504; fast residue=0.37 vdd=1.08: 0.01631 | mV | schematic | pass |
| sah_op_common_mode | at most 1 | tt: 0.06808; slow: 0.05998; fast: 0.05586 | mV | schematic | pass |
| convert_logic_codes | at most 0 | tt: 0; slow: 0; fast: 0 | codes | schematic | pass |
| wake_logic_codes | at most 0 | tt: 0; slow: 0; fast: 0 | codes | schematic | pass |
| wake_third_logic_codes | at most 0 | tt: 0; slow: 0; fast: 0 | codes | schematic | pass |
| powerup_logic_codes | at most 0 | tt: 0; slow: 0; fast: 0 | codes | schematic | pass |
| model_sndr_corners | at least 45 | tt: 48.87; slow: 48.56; fast: 48.45 | dB | schematic | pass |

The same run judged each drawn cell, and the stage, in its own configuration (figures from
each configuration's report.json and spec/values.csv in that run's folder):

| Cell | Area, um2 | Wiring, fF | DRC | LVS | Own row, tt / slow / fast |
|---|---|---|---|---|---|
| nswitch | 8.14 | 1.34 | clean | 1 device, 4 ports match | summing_switch_on_resistance: 276.5 / 511.4 / 222 ohm (at most 1000) |
| tgate | 82.37 | 7.21 | clean | 2 devices, 6 ports match | switch_on_resistance: 1355 ohm at slow (at most 2000) |
| tgate_sh | 147.21 | 21.54 | clean | 2 devices, 5 ports match | sh_switch_spread: 192.3 ohm at slow (at most 220) |
| mdac_caps | 2735.68 | 71.03 | clean | 8 devices, 7 ports match | mdac_ratio: 0.06639 / 0.06049 / 0.07356 % (at most 0.15) |
| comparator | 660.40 | 34.54 | clean | 21 devices, 9 ports match | comparator_balance: -2.666 / -2.959 / -2.725 mV (at least -10, at most 10) |
| ota | 4496.94 | 453.40 | clean | 59 devices, 19 ports match | ota_loop_phase_margin: 79.7 / 86.34 / 73.94 deg (at least 60) |
| stage_decoder | 1438.23 | 199.10 | clean | 87 devices, 14 ports match | decoder_select: 0.1598 / 0.2967 / 0.1167 ns (at most 0.3) |
| stage | 17806.88 | 1334.00 | clean | 222 devices, 29 ports match | stage_step_settling: 0.0458 % at slow (at most 0.2) |

The layout is drawn by the scripts under `layout/`, one a cell (the design note "Layout of the first
stage" has the matching of each cell, the stage's floor plan and the pictures). The first
stage is drawn whole from its cells by `layout/stage.py` and takes 17806.9 um2 (125.1 um
by 142.3 um), with 1334 fF of wiring between its cells. Its own row, stage_step_settling,
holds the stage alone with ideal clocks, bias currents and references (bench
stage_alone). The whole macro is not put together yet, so its area is an estimate: about
0.26 mm2 (260081 um2) from `python3 -m tools.area_estimate --logic-um2 7887` on this run's
cell reports, which counts six stages and each other drawn cell at its layout area, each
other cell at twice the drawn area of its devices, the correction logic at its routed
core, and the sum times 1.3 for wiring. Both factors are assumptions.

The four planted faults were each caught in the same run:

| Fault | Configuration | Caught by |
|---|---|---|
| `tests/faults/mdac_track_short.patch`: the bottom-plate track of Cf on the p side given the y of the Cs track, which shorts Cs to Cf | mdac_caps | LVS: the ports csp and cfp are shorted |
| `tests/faults/bias_guard_short.patch`: the bias settling guard resistor drawn at a tenth of its length | dunpac | bias_ready_order: 1 flag at each corner (at most 0) |
| `tests/faults/sah_switch_length.patch`: both devices of the S/H input switch drawn, and written in the schematic, at L = 3 um in place of 0.3 um (rebuilt with `make layout extracted`) | dunpac | model_sndr: 42.78 to 43.19 dB over the five slow samples (at least 45) |
| `tests/faults/logic_stage3_short.patch`: stage 3 of the correction logic delayed by two registers, not three | dunpac | logic_mismatches: 1836 of 2897 codes (at most 0) |

## CPU time of CI

Each ngspice run is one thread, and `signoff run` runs up to eight at once on the eight
cores. `make signoff` starts the dunpac configuration first, in the background, and runs
the cells' configurations one after another beside it, so for the first 12 minutes of its
run the two share the cores. The times below are the wall time of each run of the dunpac
configuration, from its deck (or a command bench's command line) being written to its
log's last write, in the run above (printed by `tools/results_table.py`). A command
bench's run holds every block deck it runs one after another. All eight cores were busy
for most of the run, so the times are close to CPU time.

| Bench | Runs | Longest run, s | Sum of runs, s |
|---|---|---|---|
| convert | 3 | 3316 | 9764 |
| agreement | 1 | 1742 | 1742 |
| power | 1 | 853 | 853 |
| powerup | 3 | 698 | 2070 |
| wake | 3 | 635 | 1872 |
| wake_third | 3 | 631 | 1888 |
| sleep | 1 | 631 | 631 |
| stage_settle | 3 | 443 | 1283 |
| sah_hold | 3 | 280 | 817 |
| model | 8 | 86 | 586 |
| flow | 1 | 70 | 70 |
| ota_ac | 25 | 58 | 1070 |
| comparator_speed | 4 | 41 | 140 |
| sah_ac | 3 | 36 | 98 |
| comparator_offset | 80 | 34 | 2038 |
| bias_startup | 3 | 13 | 39 |
| logic | 1 | 2 | 2 |
| tgate_ron | 1 | 0 | 0 |
| tgate_sh_ron | 1 | 0 | 0 |

The whole of `.ci/run` took 3684 s (61 min 24 s), under the 75 minutes allowed and over
the aim of 30. The dunpac configuration's spec check took 3321 s, set by the convert run
at slow: 3316 s (55.3 min). That is over the 40 minutes planned for it, and the item
stands in `signoff/pending` (convert_time_slow). The convert run is longer than in the
CI runs of 8bdbdf5 and a9d8384 (2788 s and 2382 s), before the stage was drawn, and every stage is now the drawn
stage's extraction. The run of f7ca213, the commit before, with the configurations run
one after another, took 4281 s (71 min 21 s) and gave the same figure for every row of the
table above. Its dunpac verdict was SIGNOFF FAIL, because the two missed rows were not yet
in `signoff/pending`. The design note on simulation time gives where a
clock's time goes and the three attempts at a cheaper clock. Each bench's time-out is at
least 1.5 times its longest run above: 100 minutes for convert (1.8 times), 60 minutes
for agreement (2.1 times), 30 minutes for the other whole-converter benches,
stage_settle and sah_hold (2.1 times or more, power at 853 s the closest), 15 minutes for
flow (70 s), and signoff's default of 30 minutes for the short ones and the model (86 s
at most). In the stage's own configuration the stage_alone run at slow took 326 s,
against its 30 minutes.

## Use

    make convert    # the converter turns the ramp into codes at tt and prints the codes and figures
    make test       # the project's own tests, the open items of signoff/pending, then the whole sign-off

Other targets: `make layout` writes the GDS of the drawn cells into build/gds,
`make extracted` their extracted and merged netlists into build/extracted, `make logic`
compiles the correction RTL for d_cosim, `make netlist` takes it through the stock
OpenROAD flow and writes its routed netlist for the sleep and power benches, `make flow`
runs the flow bench, `make model` the model at slow over five mismatch samples, `make
agreement` the model against the transistors at tt, `make pictures` the layout PNGs of
doc/, `make datasheet-plots RUN=folder` the datasheet's plots from a signoff run folder,
and `make crossings` runs each block's shortest bench at the crossings of the ranges
(design note "Crossings of the operating ranges"), outside CI.

`.ci/run` installs what the project uses into a fresh environment (a Python virtual
environment with the packages in `requirements.txt`, and make or Python from Debian if
missing) and calls `make test`. It passes with an empty HOME.

Required tools, which the machine provides: ngspice 45 with the IHP SG13G2 PDK under
`$PDK_ROOT` (`ihp-sg13g2`) and its d_cosim library for Icarus, Icarus Verilog 13, Yosys,
OpenROAD with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME` (platform
ihp-sg13g2), Magic and netgen (which signoff calls for extraction and LVS), KLayout, and
`signoff`, the project's sign-off command. cocotb, NumPy, gdstk, matplotlib and psutil come
from PyPI through `requirements.txt`. `signoff run
signoff/dunpac.toml` runs every bench at its corners and holds each figure to the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Path | What it holds |
|---|---|
| cells/ | the leaf blocks and the stage, one hand-written SPICE subcircuit a file |
| circuits/ | the levels above: sample-and-hold, flash, top level, and the d_cosim wrapper of the logic |
| rtl/ | the correction logic in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration and constraints for the logic |
| benches/ | the ngspice decks, one a bench, the model's block decks (benches/model), the cocotb testbench (benches/logic) and the crossings configuration |
| layout/ | the gdstk scripts of the drawn cells and of the stage, one a cell, their shared parts, the finger merge of the extracted netlists, the pictures |
| dunpac/ | the model, the correction, the benches' post scripts and the command benches (Python) |
| tests/ | tests of the Python code; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design notes, layout, crossings, the design review, the datasheet and the notes on design failures |
| tools/ | design aids (junction geometry of a MOS, the README tables, the datasheet's plots, the area estimate, the stage_alone bench's clock lines) |
