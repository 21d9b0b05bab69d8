# fringe-shield

fringe-shield is a 256-bit embedded DRAM macro (16 words of 16 bits) for an accelerator's
scratchpad on SKY130. Its cell is a planar 1T1C cell: an `nfet_01v8` access device and an
`nfet_01v8` gate as storage capacitor, with the plate tied to VDD. Columns are open bit lines
with a grounded shield line between every pair of adjacent bit lines. A cross-coupled latch
senses PMOS first against a fixed 0.45 V bit-line precharge (VBLP), and a SystemVerilog
sequencer, co-simulated with ngspice through d_cosim, runs reads, writes and refresh.

```
 CLK CS WE REF A[3:0] BE[1:0] DIN[15:0]                             DOUT[15:0]
   |                                                                    ^
 +-v--------------------------+  go rd wr ra[3:0] wm[1:0] d[15:0]       |
 | sequencer (SystemVerilog)  |------------------------------------+    |
 | command registers, refresh |   pin buffers (transistors)        |    |
 | row counter, owed count    |                                    |    |
 +----------------------------+                                    |    |
     | go rd wr wm                                                 |    |
 +---v--------+ pre wlen saep_n saen wen[1:0] dlat                 |    |
 | timer      |--------------------------------+                   |    |
 +------------+                                |                   |    |
 +-------------+  WLT[7:0] DWLT  +-------------v-------------------v--+-+
 | row_decoder |---------------->| mat (top): 8 rows, a dummy row,     |
 | NAND + WL   |                 | 16 columns, shields between BLs     |
 | drivers     |                 +-------------- BT[15:0] -------------+
 |             |                 | column slice x16: precharge,        |
 |             |                 | sense_amp (PMOS first), column_io   |
 |             |                 +-------------- BB[15:0] -------------+
 |             |---------------->| mat (bottom): the same, mirrored    |
 +-------------+  WLB[7:0] DWLB  +-------------------------------------+
        VDD  VSS  VBLP (fixed supply, 0.45 V, does not track VDD)
```

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed at `/usr/local/bin/signoff`,
with ngspice 45, Icarus Verilog 13 and the SKY130 kit under `$PDK_ROOT`. Only a run whose last
line is SIGNOFF PASS is signed off. While any row or part stands in `signoff/pending`, the
verdict is SIGNOFF OPEN.

Set up and run the checks that CI runs:

    python3 -m pip install pytest==9.2.0
    make test

`make test` builds the sequencer and the generated netlists and stimuli, runs the pytest
cases, then `signoff run` on every configuration in `signoff/`.

## Commands

| command | runs |
|---|---|
| `make sim CORNER=tt` | every bench at one corner (tt, ss, ff, sf, fs; ss means ss_cold, ff means ff_hot) |
| `make mc CORNER=ss VDD=1.62` | the mismatch benches (margin, offset), `SAMPLES` draws (40 by default) |
| `make bump` | the bump-up bench at `CORNER` |
| `make layout` | not built yet: the mat is not drawn |
| `make model-check` | not built yet: the behavioural model |
| `make tables` | the gm/ID, leakage and delay tables in `scripts/tables/` from ngspice sweeps |
| `make check` | the pytest cases only |

## Repository

| folder | holds |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE (`mat.spice` is written by `scripts/mat_netlist.py`) |
| `top/` | `column.spice`, `core.spice` and the sequencer's d_cosim wrapper, included by the benches |
| `rtl/` | `sequencer.sv` and its co-simulation wrapper |
| `benches/` | one ngspice deck a row; `stim/` holds stimuli written by `scripts/stimulus.py` |
| `scripts/` | device tables, stimulus generation and the benches' measurement code |
| `signoff/` | the configuration, the copy of the locked limits, and `pending` |
| `tests/` | pytest cases; `cases/` holds inputs the project writes itself |
| `doc/` | `design_review.rst`, `failures.rst` |
