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

Run: `.ci/run` on a clean clone with an empty HOME, 2026-12-23, on this 8-core machine
(commit b4eefb5). Every configuration in `signoff/` was run; the verdicts were SIGNOFF PASS for each of the five drawn cells (nswitch, tgate, mdac_caps, comparator, ota) and SIGNOFF OPEN for dunpac, and `.ci/run` exited 0.
The table below is printed by `python3 tools/results_table.py build/signoff/dunpac` from
that run's folder, and lists every row of `signoff/dunpac.toml` with its figure at each
corner (and at each `at` point or as the statistic of its mismatch samples).

Corners: tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -40 C), fast (ff, bcs
passives, 1.32 V, 85 C). Figures are at transistor level with nominal devices unless
the row takes mismatch samples. In every bench the five drawn cells (ota, comparator,
mdac_caps, tgate, nswitch) are their extracted netlists, with their fingers merged back
(`make extracted`). The netlist column is signoff's: "schematic" where the bench also
holds a cell that is not drawn yet (bias, clock generator, vcmi_gen, ladder, stage
decoder, flash register, S/H input switch), which is the case in every bench of the
whole converter and of the stage, and "configured" where every cell of the bench is drawn and simulated from the merged
netlist that the configuration names (tgate_ron). No figure of the table comes from a
schematic of a drawn cell.

| Row | Limit | Figures (corner: value) | Unit | Netlist | Status |
|---|---|---|---|---|---|
| convert_typical | at most 0 | tt: 0 | codes | schematic | pass |
| convert_typical_span | at least 90, at most 102 | tt: 95 | codes | schematic | pass |
| convert | at most 0 | tt: 0; slow: 0; fast: 0 | codes | schematic | pass |
| convert_span | at least 90, at most 102 | tt: 95; slow: 95; fast: 95 | codes | schematic | pass |
| ota_dc_gain | at least 60 | tt: 68.62; slow: 68.99; fast: 66.15 | dB | schematic | pass |
| ota_phase_margin | at least 60 | tt: 86.55; slow: 85.82; fast: 85.62 | deg | schematic | pass |
| cmfb_phase_margin | at least 45 | tt: 82.69; slow: 82; fast: 82.97 | deg | schematic | pass |
| stage_settling | at most 0.2 | tt: 0.0134; slow: 0.1268; fast: 0.0077 | % | schematic | pass |
| comparator_offset | at least -60, at most 60 | tt, 3sigma of 40 samples: -21.18; tt, 3sigma of 40 samples: 18.61 | mV | schematic | pass |
| active_power | at most 9 | tt: 6.077 | mW | schematic | pass |
| sleep_current | at most 10 | fast: 3.849 | uA | schematic | pass |
| wake | at most 1000 | tt: 610.5; slow: 610.8; fast: 610.5 | ns | schematic | pass |
| wake_stretch | at most 400 | tt: 610.5; slow: 610.8; fast: 610.5 | ns | schematic | stretch, missed |
| bias_startup | at most 500 | tt: 130.9; slow: 167; fast: 110.1 | ns | schematic | pass |
| wake_third | at most 1000 | tt: 610.5; slow: 610.8; fast: 610.5 | ns | schematic | pass |
| wake_valid_codes | at most 0 | tt: 0; slow: 0; fast: 0 | codes | schematic | pass |
| wake_third_valid_codes | at most 0 | tt: 0; slow: 0; fast: 0 | codes | schematic | pass |
| powerup | at most 1000 | tt: 610.5; slow: 610.8; fast: 610.5 | ns | schematic | pass |
| powerup_valid_codes | at most 0 | tt: 0; slow: 0; fast: 0 | codes | schematic | pass |
| stage_dac_agreement | at most 0 | tt: 0; slow: 0; fast: 0 | cases | schematic | pass |
| stage_memory | at most 1 | tt: 0.008; slow: 0.173; fast: 0.012 | mV | schematic | pass |
| sleep_settled | at most 2 | fast: 1.405 | % | schematic | pass |
| switch_on_resistance | at most 2000 | slow: 1355 | ohm | configured | pass |
| sh_switch_spread | at most 220 | slow: 192.3 | ohm | schematic | pass |
| comparator_offset_slow | at least -60, at most 60 | slow, 3sigma of 40 samples: -21.15; slow, 3sigma of 40 samples: 17.26 | mV | schematic | pass |
| comparator_decision | at most 0.8 | tt: 0.5064; slow: 0.7507; fast: 0.4029 | ns | schematic | pass |
| bias_ready_order | at most 0 | tt: 0; slow: 0; fast: 0 | flags | schematic | pass |
| summing_line | at least 0.24, at most 0.26 | tt: 0.2489; slow: 0.249; fast: 0.2488 | V | schematic | pass |
| ota_swing_gain | at least 60 | tt residue=-0.37: 67.28; tt residue=0.37: 67.28; slow residue=-0.37: 67.52; slow residue=0.37: 67.51; fast residue=-0.37: 62.81; fast residue=0.37: 62.81 | dB | schematic | pass |
| ota_swing_phase_margin | at least 60, at most 180 | tt residue=-0.5: 86.77; tt residue=0.5: 86.63; slow residue=-0.5: 87.82; slow residue=0.5: 87.95; fast residue=-0.5: 87.04; fast residue=0.5: 84.93 | deg | schematic | pass |
| sah_phase_margin | at least 60 | tt: 73.94; slow: 73.08; fast: 70.3 | deg | schematic | pass |
| sah_settling | at most 0.2 | slow: 0.0028; fast: 0.0038 | % | schematic | pass |
| sah_linearity | at most 1 | tt: 0.0288; slow: 0.0229; fast: 0.0603 | mV | schematic | pass |
| ota_swing_gain_low_supply | at least 60 | fast residue=-0.37 vdd=1.08: 60.42; fast residue=0.37 vdd=1.08: 60.42 | dB | schematic | pass |
| ota_op_common_mode | at most 1 | tt residue=-0.37: 0.09855; tt residue=0.37: 0.09812; slow residue=-0.37: 0.1003; slow residue=0.37: 0.0996; fast residue=-0.37: 0.08967; fast residue=0.37: 0.08987 | mV | schematic | pass |
| ota_op_common_mode_low_supply | at most 1 | fast residue=-0.37 vdd=1.08: 0.09377; fast residue=0.37 vdd=1.08: 0.09474 | mV | schematic | pass |
| sah_op_common_mode | at most 1 | tt: 0.1316; slow: 0.08843; fast: 0.1267 | mV | schematic | pass |
| model_sndr |  | not measured |  |  | open (signoff/pending) |
| model_agreement |  | not measured |  |  | open (signoff/pending) |
| logic_mismatches |  | not measured |  |  | open (signoff/pending) |
| logic_codes_checked |  | not measured |  |  | open (signoff/pending) |
| logic_reset |  | not measured |  |  | open (signoff/pending) |
| flow_violations |  | not measured |  |  | open (signoff/pending) |
| flow_slack_slow |  | not measured |  |  | open (signoff/pending) |
| flow_slack_fast |  | not measured |  |  | open (signoff/pending) |
| model_sndr_stretch |  | not measured |  |  | stretch, not measured |

Rows that fail stand in `signoff/pending` with their best figure, so the verdict is
SIGNOFF OPEN; the parts not built yet (model, correction logic, flow) stand there too.
The same run judged each drawn cell in its own configuration:

| Cell | Area, um2 | Wiring, fF | DRC | LVS | Own row, tt / slow / fast |
|---|---|---|---|---|---|
| nswitch | 8.14 | 1.34 | clean | 1 device, 4 ports match | summing_switch_on_resistance: 276.5 / 511.4 / 222.0 ohm (at most 1000) |
| tgate | 82.37 | 7.21 | clean | 2 devices, 6 ports match | switch_on_resistance: 1355 ohm at slow (at most 2000) |
| mdac_caps | 3955.71 | 134.18 | clean | 8 devices, 6 ports match | mdac_ratio: 0.035 / 0.032 / 0.039 % (at most 0.15) |
| comparator | 660.40 | 34.45 | clean | 21 devices, 9 ports match | comparator_balance: -2.72 / -3.02 / -2.84 mV (within 10) |
| ota | 4496.94 | 443.99 | clean | 59 devices, 19 ports match | ota_loop_phase_margin: 85.7 / 92.3 / 79.4 deg (at least 60) |

The layout is drawn by `layout/first_stage.py` (the design note "Layout of the first stage" has the matching of each
cell and the pictures). One copy of each cell adds up to 9203.6 um2, and the cells of
one stage (ten tgates, two nswitches, the capacitor array, two comparators and the OTA)
to 10613.4 um2, without the stage decoder and the wiring between cells. The whole macro
is not put together yet, so its area is not known. The planted layout fault of
signoff/mdac_caps.toml (the bottom-plate track of Cf on the p side given the y of the Cs
track, which shorts Cs to Cf) was caught by LVS, and the planted circuit fault of
signoff/dunpac.toml (the bias settling guard resistor drawn at a tenth of its length) by
row bias_ready_order, in the same run.

## CPU time of CI

Each ngspice run is one thread, and `signoff run` runs up to eight at once on the eight
cores. The times below are the wall time of each run, from its deck being written to its
log's last write, in the run above (printed by `tools/results_table.py`). All eight cores
were busy for most of the run, so they are close to CPU time.

| Bench | Runs | Longest run, s | Sum of runs, s |
|---|---|---|---|
| convert | 3 | 3524 | 10460 |
| powerup | 3 | 780 | 2310 |
| wake_third | 3 | 747 | 2215 |
| wake | 3 | 736 | 2182 |
| stage_settle | 3 | 525 | 1520 |
| power | 1 | 484 | 484 |
| sah_hold | 3 | 380 | 1072 |
| sleep | 1 | 376 | 376 |
| ota_ac | 17 | 61 | 823 |
| sah_ac | 3 | 41 | 111 |
| comparator_speed | 3 | 37 | 107 |
| comparator_offset | 80 | 33 | 1863 |
| bias_startup | 3 | 14 | 39 |
| tgate_ron | 1 | 0 | 0 |
| tgate_sh_ron | 1 | 0 | 0 |

The whole of `.ci/run` took 3650 s (60 min 50 s), under the 75 minutes allowed and over
the aim of 30. The dunpac configuration took 3527 s, set by the convert runs: 3524 s
(58.7 min) at slow for 170 clocks, 193936 Newton iterations and 43349 time points. That is
over the 40 minutes planned for it, and the item stands in `signoff/pending`
(convert_time_slow). The same deck, with the same iterations and time points, took
2967 s in the CI run of commit a147832 earlier that day and 2203 s with two to five other
runs on the machine before that: this machine's speed moved by 1.6 times over the day for
the same work, and every bench of this run took longer than in that one (wake 736 against
427 s, stage_settle 525 against 273 s). The design note on simulation time gives where a
clock's time goes and the three attempts at a cheaper clock: the points follow the number
of gates switching in sequence on each clock edge, not their speed, so the levers left are
fewer devices or fewer gates in sequence, changes of circuits that the correction logic is
built against. Each bench's time-out is at least 1.5 times its longest run above: 90
minutes for convert (1.53 times), 30 minutes for the other whole-converter benches,
stage_settle and sah_hold (2.3 times or more), and signoff's default of 30 minutes for the
short ones (61 s at most).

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
| cells/ | the leaf blocks, one hand-written SPICE subcircuit a file |
| circuits/ | the levels above: sample-and-hold, stage, flash, top level, and the d_cosim wrapper of the logic |
| rtl/ | the correction logic in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration and constraints for the logic |
| benches/ | the ngspice decks, one a bench, the model's block decks (benches/model), the cocotb testbench (benches/logic) and the crossings configuration |
| layout/ | the gdstk script of the drawn cells, the finger merge of their extracted netlists, the pictures |
| dunpac/ | the model, the correction, the benches' post scripts and the command benches (Python) |
| tests/ | tests of the Python code; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design notes, layout, crossings, the design review, the datasheet and the notes on design failures |
| tools/ | design aids (junction geometry of a MOS, the README tables, the datasheet's plots, the area estimate) |
