# fringe-shield

fringe-shield is a 256-bit embedded DRAM macro (16 words of 16 bits) for an accelerator's
scratchpad on SKY130. Its cell is a planar 1T1C cell: an `nfet_01v8` access device and an
`nfet_01v8` gate as storage capacitor, with the plate tied to VDD. Columns are open bit lines
with a grounded shield line between every pair of adjacent bit lines and outside the outer two.
A cross-coupled latch senses PMOS first against a fixed 0.45 V bit-line precharge (VBLP), and a
SystemVerilog sequencer, co-simulated with ngspice through d_cosim, runs reads, writes and
refresh.

The sense amplifier (`cells/sense_amp.spice`) decides in three steps. For a pulse of `saep_n`
its matched `pfet_01v8_lvt` pair (10.4/0.5 um a device) is cut from the bit lines by lvt
isolation devices and regenerates on its own nodes from a current-limited common source; the
pair's nodes then share onto the lines, `saen` fires an lvt nmos latch that pulls the losing
line to ground, and `sar_n` fires a small restore latch that lifts the winning line through lvt
isolation devices to about VDD - Vt, which is all the cell takes without a boosted word line.

```
 CLK CS WE REF A[3:0] BE[1:0] DIN[15:0] RST_N                       DOUT[15:0]
   |                                                                    ^
 +-v--------------------------+  go rd wr ra[3:0] wm[1:0] d[15:0]       |
 | sequencer (SystemVerilog)  |------------------------------------+    |
 | command registers, refresh |   pin buffers (input_buffer)       |    |
 | row counter, owed count    |                                    |    |
 +----------------------------+                                    |    |
     | go rd wr wm1 wm0                                            |    |
 +---v--------+ pre wlen dwlen saep_n saen sar_n wen1 wen0 dlat    |    |
 | timer      |--------------------------------+                   |    |
 +------------+                                |                   |    |
 +-------------+  WLT[7:0] DWLT  +-------------v-------------------v--+-+
 | row_decoder |---------------->| mat (top): 8 rows, a dummy row,     |
 | NAND, WL    |                 | 16 columns, shields between BLs     |
 | drivers     |                 +-------------- BT[15:0] -------------+
 |             |                 | column slice x16: precharge,        |
 |             |                 | sense_amp (PMOS first), column_io   |
 |             |                 +-------------- BB[15:0] -------------+
 |             |---------------->| mat (bottom): the same, mirrored    |
 +-------------+  WLB[7:0] DWLB  +-------------------------------------+
        VDD  VSS  VBLP (fixed supply, 0.45 V, does not track VDD)
```

## Results

Unless a row says otherwise, every figure is from the `.ci/run` of commit aed7146 in a fresh
clone on 2026-12-21 (an earlier run of 754b3c7 gave the same figures; later commits change
documents only) (`signoff run signoff/fringe_shield.toml` and `signoff run
signoff/mat.toml`). The source column says what was simulated: "extracted mat" means the drawn
mat (`layout/mat.py`), extracted by Magic with its capacitance, in place of the array, with the
schematic netlists of the other blocks (`cells/`), the sense row's estimated wire loads
(`top/column.spice`) and one residual coupling capacitor a pair of adjacent lines over the
shields (`top/core.spice`); "schematic" means schematic netlists only. Worst is the worst over
the row's corners, temperatures and mismatch draws; a typical figure named "sim" is from a
`signoff sim` run of the same tree at tt, nominal.

| row | limit | worst | at | typical (tt) | source | status |
|---|---|---|---|---|---|---|
| function at typical | 0 errors | 0 | tt | 0 | extracted mat, d_cosim sequencer | met |
| function at every corner | 0 errors | 0 | tt, ss_cold, ff_hot, sf, fs | 0 | extracted mat, d_cosim sequencer | met |
| sense margin, both data | ≥ 30 mV | 52.6 mV | ss, 1.62 V, −40 °C, draw 38 of 40 (85 °C: 63.1 mV); medians 80.7 and 88.8 mV | 142.7 mV (sim) | extracted mat | met |
| sense amplifier offset sigma | ≤ 8 mV | 4.87 mV | ss, 1.62 V, −40 °C, 100 draws (85 °C: 4.56 mV) | – (row at ss only) | schematic (sense amplifier with its column's loads) | met |
| neighbour-coupled noise | ≤ 10 mV | 1.91 mV | ff_hot (ss_cold 1.33, sf 1.64, fs 1.22) | 1.83 mV | extracted mat | met |
| read access, clock to data | ≤ 5 ns | 4.69 ns | ss, 1.62 V, −40 °C | – (row at ss only) | extracted mat, d_cosim sequencer | met |
| retention of a stored 1, bit line at 0 V | ≥ 20 us | 1452 us | ff, 85 °C, 1.62 V (1.98 V: 2778 us) | see the stretch row | extracted mat | met |
| bump-up margin, 1.62 V to 1.98 V | ≥ 30 mV | 88.2 mV | ff_hot (ss_cold 91.9, sf 89.5, fs 89.8) | 89.2 mV | extracted mat | met |
| energy of a row cycle | ≤ 3 pJ | 2.985 pJ | tt | 2.985 pJ | extracted mat | met, 0.5 % inside |
| model against transistors | ≤ 10 mV | – | – | – | – | not built (pending) |
| sequencer bench, reset test | 0 | – | – | – | – | not built (pending) |
| sequencer slack, routing | ≥ 0 ns, 0 | – | – | – | – | not built (pending) |
| stretch: retention at tt, 70 °C | ≥ 1000 us | 7406 us | tt, 70 °C | 7406 us | extracted mat | met |
| stretch: model Monte Carlo at 1.5 V | 0 failures | – | – | – | – | not built (pending) |
| project: read_ok in every margin draw | 1 | 1 | all 80 draws | 1 | extracted mat | met |
| project: mean offset | within ±2 mV | −0.76 mV | ss, 1.62 V, 85 °C (−40 °C: −0.54 mV) | – | schematic | met |
| project: idle current, 1 us after the last operation | ≤ 0.2 uA | 0.0345 uA | tt | 0.0345 uA | extracted mat | met |
| project, stretch: idle current at every corner | printed against 0.2 uA | 7.47 uA | ff_hot (fs 2.03, sf 0.0049, ss_cold 0.0040) | 0.0345 uA | extracted mat | printed; over 0.2 uA at ff_hot and fs |
| mat: coupling Cc/Cb | ≤ 0.3 % | 0.00023 % | ss_cold (tt 0.00022 %, ff_hot 0.00008 %) | 0.00022 % | extracted mat alone (`signoff/mat.toml`) | met |
| mat: DRC, LVS, extraction | clean | clean | Magic full rules, the kit's KLayout deck, netgen against `cells/mat.spice` | – | drawn mat | met |

The energy row is met with little room: 2.985 pJ against 3 pJ. Its split at tt, each block on
its own supply at the same voltage: timer 1.175 pJ, sense amplifiers 1.157 pJ, row decoder
0.421 pJ, VBLP 0.175 pJ, input buffers 0.053 pJ, mat 0.004 pJ, column I/O 0.000 pJ; a read
cycle with its output strobe takes 3.854 pJ. The same bench printed at the other corners
(not judged; the specification names tt): ss_cold 1.967 pJ, sf 2.085 pJ, fs 2.518 pJ, ff_hot
4.784 pJ. The idle current is leakage: at 85 °C with fast n-channel devices it rises to 2 to
7.5 uA, over the tt limit; the project row holds at tt only, as the issue sets it.

The access row has 0.31 ns left at ss_cold, and the fs crossing at −40 °C reads in 4.78 ns
(`doc/crossings.rst`). The sequencer's delay in it is still one register's clock-to-output
from its Liberty (`access_clock_tree` in `signoff/pending`).

Each margin draw deducts the noise as the noise bench measures it: in one held read, the victim
(column 7, its neighbours sensing) against a reference column that stores the same data
(column 11, held off with its neighbours), aligned at word-line rise, over the sensing window.

Drawn mat (`make layout`, `layout/mat.py`, figures printed by that script in the CI run): a
cell with its share of shield is 2.300 x 2.880 um, 6.62 um2 (the plan's budget is 10 um2);
the mat is 39.325 x 28.445 um. The word lines are strapped on metal 2; on the extracted mat the
far column's word line rises 0.3 ps after the near column's at tt and at ss, −40 °C, and
8.4 ps with all the net's coupling capacitance put on the far column (`layout/wordline_delay.py`,
Magic RC extraction, run on 2026-12-21 outside CI), against the timer's 0.45 ns from word line
to `saep_n` at ss_cold. Magic extracts no coupling between bit lines through a grounded
shield, so every bench carries 0.036 fF between each two adjacent lines beside the extracted
array: Magic's coupling for the same lines without the shield (0.431 fF,
`layout/unshielded.py`) times the shielded to unshielded ratio of *Effect of Shield Line on
Noise Margin and Refresh Time of Planar DRAM Cell for Embedded Application*, Table 1
(0.25 fF against 5.98 fF).

![the drawn mat](doc/mat_layout.png)

### Planted faults

| fault | patch | caught by | effect |
|---|---|---|---|
| the sense amplifier's second pair device entered with its fingers turned round | `tests/faults/pair_fingers_turned.patch` | `offset_mean` row of `signoff/fringe_shield.toml` | nominal offset at ss, −40 °C moves from −0.47 mV to −9.5 mV (`signoff sim ... offset --samples 0`); in CI the mean of 100 draws is −9.62 mV at −40 °C and −15.93 mV at 85 °C, against ±2 mV |
| the shields drawn but never tied to VSS | `tests/faults/shield_open.patch` | `coupling` row of `signoff/mat.toml` | coupling 0.0002 % to 2.91 % at tt (2.84 % ss_cold, 3.01 % ff_hot, CI run); at tt, one `signoff sim` run each: noise 1.83 to 10.15 mV, margin 142.65 to 133.16 mV |

## Set-up and sign-off

The project needs `signoff`, the sign-off command installed at `/usr/local/bin/signoff`,
with ngspice, Icarus Verilog, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off. While any row or part stands in
`signoff/pending`, the verdict of `signoff/fringe_shield.toml` is SIGNOFF OPEN; the mat's own
configuration, `signoff/mat.toml`, ends in SIGNOFF PASS.

Two commands set everything up; each installs the pinned Python packages of
`requirements.txt` (gdstk, pytest) that it needs:

    make sim CORNER=tt      # builds, then runs every bench at one corner
    make test               # builds, runs the pytest cases, then signoff run on every configuration

`.ci/run` installs any missing system tool from apt and runs `make test`. Its run of commit
aed7146 in a fresh clone on 8 cores (2026-12-21), timed with bash's `time`, took 25.3 minutes
wall and 169.4 CPU-minutes (165.4 user, 4.0 system); no single simulation took over 9.8
minutes. CPU-minutes of a bench below are the sum of its runs' wall times, each run on one
core, from its run folder (retention: the ngspice CPU that its script prints).

| bench | runs | CPU-minutes | longest run, minutes |
|---|---|---|---|
| function (co-simulated, every word, both patterns) | 5 corners | 44.9 | 9.8 |
| margin | 80 draws | 64.4 | 1.0 |
| energy | 5 corners | 18.2 | 3.9 |
| offset | 200 draws | 9.3 | 0.1 |
| access (co-simulated) | 1 | 7.5 | 7.5 |
| bump | 5 corners | 7.0 | 1.8 |
| noise | 5 corners | 5.2 | 1.1 |
| retention (hold and read decks) | 3 | 2.2 | 0.8 |
| circuit fault: offset bench, 200 draws | 200 | 9.8 | 0.1 |
| mat: coupling and its fault | 6 | 0.9 | 0.1 |
| pytest | 186 cases | 1.0 | – |

## Commands

| command | runs |
|---|---|
| `make sim CORNER=tt` | every bench at one corner (tt, ss, ff, sf, fs; ss means ss_cold, ff means ff_hot), nominal |
| `make mc CORNER=ss VDD=1.62` | the mismatch benches (margin, offset), `SAMPLES` draws (40 by default) |
| `make bump` | the bump-up bench at `CORNER` |
| `make layout` | draws the mat into `build/gds/mat.gds` and prints the cell and mat sizes |
| `make crossings` | each block's shortest bench at the crossings of `benches/crossings.toml` (outside CI) |
| `make model-check` | not built yet: the behavioural model |
| `make tables` | the gm/ID, leakage and delay tables in `scripts/tables/` from ngspice sweeps |
| `make check` | the pytest cases only |
| `make test` | what CI runs after its set-up |

## Repository

| folder | holds |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE (`mat.spice` is written by `scripts/mat_netlist.py`) |
| `top/` | `column.spice`, `core.spice` and the sequencer's d_cosim wrapper, included by the benches |
| `rtl/` | `sequencer.sv` and its co-simulation wrapper |
| `layout/` | `mat.py` (draws the mat with gdstk), `unshielded.py` and `wordline_delay.py` |
| `benches/` | one ngspice deck a row, `crossings.toml`; `stim/` holds stimuli written by `scripts/stimulus.py` and `scripts/core_stimulus.py` |
| `scripts/` | device tables, stimulus generation and the benches' measurement code |
| `signoff/` | the configurations, the copy of the locked limits, and `pending` |
| `tests/` | pytest cases; `cases/` holds inputs the project writes itself, `faults/` the planted faults |
| `doc/` | `datasheet.rst`, `crossings.rst`, `design_review.rst`, `failures.rst`, `mat_layout.png` |
