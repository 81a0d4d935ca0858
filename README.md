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

RESULTS_TABLE

Rows marked open stand in `signoff/pending` with their best figure; the parts not built yet stand there too.

## Use

Two commands, from a clone with the tools below on the machine:

    make convert    # the converter turns the ramp into codes at tt and prints the codes and figures
    make test       # the project's own tests, then the whole sign-off

`.ci/run` installs what the project uses into a fresh environment (a Python virtual environment with the packages in `requirements.txt`, and make or Python from Debian if missing) and calls `make test`. It passes with an empty HOME.

Required tools, which the machine provides: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`), and `signoff`, the project's sign-off command. `signoff run signoff/dunpac.toml` runs every bench at its corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## CPU time of CI

CPU_TABLE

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
