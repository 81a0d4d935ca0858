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

A bottom-plate sample-and-hold feeds six identical 1.5-bit flip-around MDAC stages (Cs = Cf = 200 fF a side, residue 2Vin - D·Vr) and a 2-bit flash. Every analog block and the logic that acts during a conversion (clock gate, synchronisers, window counter, decision registers, DAC decoders) is transistors. The correction logic that forms D[7:0] is, for now, a Python function in `dunpac/correction.py`, applied to the decision-register waveforms by the benches.

## Results

All figures come from the schematic (no block is drawn yet), with nominal devices unless a row says samples, from the bench and corner named. Corners: tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -40 C), fast (ff, bcs passives, 1.32 V, 85 C).

Run: `signoff run signoff/dunpac.toml` from `.ci/run` on a clean clone with an empty HOME,
2026-12-23, verdict SIGNOFF OPEN (report in
`build/signoff/dunpac/report.json`, table in `build/signoff/dunpac/spec/table.md`). Every
figure is from the schematic, at transistor level.

| Row | Bench | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| convert_typical: reversals on the rising ramp | convert | at most 0 | 0 | | | met |
| convert_typical_span: last code minus first | convert | 90 to 102 | 95 | | | met |
| convert: reversals | convert | at most 0 | 0 | 0 | 0 | met |
| convert_span | convert | 90 to 102 | 95 | 95 | 95 | met |
| ota_dc_gain, dB | ota_ac | at least 60 | 69.47 | 70.29 | 65.62 | met |
| ota_phase_margin, deg | ota_ac | at least 60 | 76.3 | 78.6 | 73.9 | met |
| cmfb_phase_margin, deg | ota_ac | at least 45 | 86.8 | 85.4 | 88.4 | met |
| stage_settling, % of the residue at 16 ns | stage_settle | at most 0.2 | 0.0000 | 0.0000 | 0.0249 | met (schematic; the extracted row is open) |
| comparator_offset, mV, mean -3 sigma / +3 sigma, 40 samples | comparator_offset | -60 to 60 | -27.23 / 24.15 | | | met (schematic; the extracted row is open) |
| active_power, mW | power | at most 9 | 6.048 | | | met |
| sleep_current, uA, clock running | sleep | at most 10 | | | 6.035 | met |
| wake, ns, input +0.252 V | wake | at most 1000 | 610.5 | 610.9 | 610.5 | met |
| wake_stretch, ns (goal, gates nothing) | wake | at most 400 | 610.5 | 610.9 | 610.5 | goal missed |
| bias_startup, ns | bias_startup | at most 500 | 130.9 | 167.0 | 110.1 | met |
| wake_third, ns, input +Vr/3 | wake_third | at most 1000 | 610.5 | 610.9 | 610.5 | met |
| wake_valid_codes: bad codes with VALID high | wake | at most 0 | 0 | 0 | 0 | met |
| wake_third_valid_codes | wake_third | at most 0 | 0 | 0 | 0 | met |
| stage_dac_agreement: residues off the registered decision | stage_settle | at most 0 | 0 | 0 | 0 | met |
| stage_memory, mV | stage_settle | at most 1 | 0.007 | 0.135 | 0.019 | met |
| switch_on_resistance, ohm | tgate_ron | at most 2000 | | 1355 | | met |
| sh_switch_spread, ohm | tgate_ron | at most 220 | | 331 | | **open** |
| comparator_decision, ns at 10 mV | comparator_speed | at most 0.8 | 0.429 | 0.653 | 0.342 | met |
| bias_ready_order: early ready flags | bias_startup | at most 0 | 0 | 0 | 0 | met |
| summing_line, V | bias_startup | 0.24 to 0.26 | 0.2489 | 0.2490 | 0.2488 | met |
| model_sndr, model_agreement | (model) | | | | | open: not built |
| logic_mismatches, logic_codes_checked, logic_reset | (logic) | | | | | open: not built |
| flow_violations, flow_slack_slow, flow_slack_fast | (flow) | | | | | open: not built |

The converter turns the ramp into codes 80 to 175 at every corner. Wake-up and VALID:
the first good code comes 610.5 to 610.9 ns after release and VALID rises 80 ns later, at
690.5 to 690.9 ns.

Rows marked open stand in `signoff/pending` with their best figure; the parts not built yet stand there too.

## Use

Two commands, from a clone with the tools below on the machine:

    make convert    # the converter turns the ramp into codes at tt and prints the codes and figures
    make test       # the project's own tests, the open items of signoff/pending, then the whole sign-off

`.ci/run` installs what the project uses into a fresh environment (a Python virtual environment with the packages in `requirements.txt`, and make or Python from Debian if missing) and calls `make test`. It passes with an empty HOME.

Required tools, which the machine provides: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`), and `signoff`, the project's sign-off command. `signoff run signoff/dunpac.toml` runs every bench at its corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## CPU time of CI

Each ngspice run is one thread; `signoff run` runs up to eight at once on the eight cores
of this machine. The times below are the wall time of each run on its own thread, from
the file times of the run folders of the CI run of 2026-12-23 (`.ci/run` on a clean clone
with an empty HOME), in which all eight cores were busy (so they are close to CPU time, and a little above it).

| Bench | Runs | Longest run, s | Sum of runs, s |
|---|---|---|---|
| convert | 3 corners | 3010 | 8975 |
| wake | 3 corners | 685 | 2032 |
| wake_third | 3 corners | 656 | 1934 |
| stage_settle | 3 corners | 381 | 1092 |
| power | tt | 453 | 453 |
| comparator_offset | 40 samples at tt | 19 | 585 |
| comparator_speed | 3 corners | 38 | 109 |
| ota_ac | 3 corners | 32 | 90 |
| sleep | fast | 79 | 79 |
| bias_startup | 3 corners | 13 | 35 |
| tgate_ron | slow | 1 | 1 |

The spec check took 3010 s, set by the convert run at the slow corner, and the whole of
`.ci/run` 50 min 17 s (256 min of CPU). That is over the
aim of about 30 minutes for the whole of CI. A 10-clock run of the top level at the slow
corner was timed first, at 9.3 s a clock on one thread with the trapezoidal rule and the
machine otherwise idle; the convert run at slow took 19 s a clock (170 clocks) with Gear
integration, which the reference pins need at the slow and fast corners, and with eight
runs sharing the machine. The ramp cannot be shorter than its 151 conversions, because it
must step at most 0.5 LSB within 8 LSB of each first-stage threshold and at most 0.75 LSB
elsewhere over the full range, whatever a clock costs.

## Layout of the repository

| Path | What it holds |
|---|---|
| cells/ | the leaf blocks, one hand-written SPICE subcircuit a file |
| circuits/ | the levels above: sample-and-hold, stage, flash, top level |
| benches/ | the ngspice decks, one a bench |
| dunpac/ | the correction and the benches' post scripts (Python) |
| tests/ | tests of the Python code; tests/cases holds their inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and the notes on design failures |
| tools/ | design aids (junction geometry of a MOS) |
