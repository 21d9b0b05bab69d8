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

Every figure below is from the schematic with estimated wire loads (the mat is not drawn yet),
from the `signoff run signoff/fringe_shield.toml` of this revision unless a `signoff sim` run is
named. Worst is the worst over the row's corners, temperatures and mismatch draws.

| row | limit | worst | at | typical (tt) | status |
|---|---|---|---|---|---|
| sense margin, both data | ≥ 30 mV | 103.2 mV | ss, 1.62 V, −40 °C, 40 draws (and 85 °C: 117.9 mV) | 212.0 mV (`signoff sim`, nominal) | met |
| sense amplifier offset sigma | ≤ 8 mV | 5.09 mV | ss, 1.62 V, −40 °C, 100 draws (85 °C: 4.16 mV) | 4.30 mV (`signoff sim`, 100 draws, −40 °C) | met |
| neighbour-coupled noise | ≤ 10 mV | 4.06 mV | sf, 1.62 V, −40 °C | 3.92 mV | met |
| read access, clock to data | ≤ 5 ns | 4.13 ns | ss, 1.62 V, −40 °C | 3.03 ns (`signoff sim`) | met |
| retention of a stored 1, bit line at 0 V | ≥ 20 us | 2189 us | ff, 85 °C, 1.62 V (1.98 V: 4004 us) | see the stretch row | met |
| bump-up margin, 1.62 V to 1.98 V | ≥ 30 mV | 91.8 mV | sf | 94.1 mV | met |
| energy of a row cycle | ≤ 3 pJ | 5.58 pJ | tt | 5.58 pJ | **missed** (pending) |
| function at typical | 0 errors | 0 | tt | 0 | met |
| function at every corner | 0 errors | 0 | tt, ss_cold, ff_hot, sf, fs | 0 | met |
| model against transistors | ≤ 10 mV | – | – | – | not built (pending) |
| sequencer bench, reset test | 0 | – | – | – | not built (pending) |
| sequencer slack, routing | ≥ 0 ns, 0 | – | – | – | not built (pending) |
| stretch: retention at tt, 70 °C | ≥ 1 ms | 10.44 ms | tt, 70 °C | 10.44 ms | met |
| stretch: model Monte Carlo at 1.5 V | 0 failures | – | – | – | not built (pending) |
| project: read_ok in every margin draw | 1 | 1 | all 80 draws | 1 | met |
| project: mean offset | within ±2 mV | 0.31 mV | ss, 1.62 V, 85 °C (−40 °C: 0.30 mV) | 0.28 mV (`signoff sim`, 100 draws) | met |
| project: coupling Cc/Cb on the drawn mat | ≤ 0.3 % | – | – | – | not drawn (pending) |

The margin deducts the largest change of the victim's differential against its data while its
neighbours sense, taken from a later read of the same draw with the victim's latch held off.
In every draw that change was zero: charge sharing that goes on after `saep_n` falls lifts
the differential faster than the estimated 0.03 fF of neighbour coupling pulls it back. The
noise row measures that coupling on its own, against a read whose neighbours also stay off.

## Sign-off

The project needs `signoff`, the sign-off command installed at `/usr/local/bin/signoff`,
with ngspice 45, Icarus Verilog 13 and the SKY130 kit under `$PDK_ROOT`. Only a run whose last
line is SIGNOFF PASS is signed off. While any row or part stands in `signoff/pending`, the
verdict is SIGNOFF OPEN.

Set up and run the checks that CI runs:

    python3 -m pip install pytest==9.2.0
    make test

`make test` builds the sequencer and the generated netlists and stimuli, runs the pytest
cases, then `signoff run` on every configuration in `signoff/`. A whole `.ci/run` took 71 minutes on 8
cores in a fresh clone (about 430 CPU-minutes; the co-simulated function bench at five corners
takes about 42 CPU-minutes a corner, and the 80 margin draws about 2 minutes each), longer than
the 30 minutes aimed at.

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
