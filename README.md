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
The timer (`cells/timer.spice`) sends each edge of `go` once down a chain of current-starved
stages, and each enable is the window between two of its taps.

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

Unless a row says otherwise, every figure is from the `.ci/run` of commit a32da3a in a fresh
clone on 2026-12-21 (`signoff run signoff/fringe_shield.toml` and `signoff run
signoff/mat.toml`). The `.ci/run` of commits f155ef4 and 8bbb80b, whose changes since
a32da3a are documents and comments only, gave every row the same figure. The `.ci/run` of
commit da2e293 in a fresh clone on 2026-12-22, which changed the model bench, gave every other
row the same figure; the model row's figures are from it. The source column says what was simulated: "extracted mat" means the drawn
mat (`layout/mat.py`), extracted by Magic with its capacitance, in place of the array, with the
schematic netlists of the other blocks (`cells/`), the estimated wire loads of the sense row
(`top/column.spice`) and of every control net (`top/core.spice`, `cells/row_decoder.spice`), and
one residual coupling capacitor a pair of adjacent lines over the shields (`top/core.spice`);
"schematic" means schematic netlists only; "model" means the behavioural model in Icarus. Worst
is the worst over the row's corners, temperatures and mismatch draws. Both configurations ended
in SIGNOFF PASS; `signoff/pending` holds the March-pattern self-test and open findings, none of
which is a row.

| row | limit | worst | at | typical (tt) | source | status |
|---|---|---|---|---|---|---|
| function at typical | 0 errors | 0 | tt | 0 | extracted mat, d_cosim sequencer | met |
| function at every corner | 0 errors | 0 | tt, ss_cold, ff_hot, sf, fs | 0 | extracted mat, d_cosim sequencer | met |
| sense margin, both data | ≥ 30 mV | 78.8 mV | ss, 1.62 V, −40 °C, draw 16 of 40 (85 °C: 84.2 mV); medians 101.3 and 100.7 mV | – (row at ss only) | extracted mat | met |
| sense amplifier offset sigma | ≤ 8 mV | 5.54 mV | ss, 1.62 V, −40 °C, 100 draws (85 °C: 5.43 mV) | – (row at ss only) | schematic (sense amplifier with its column's loads) | met |
| neighbour-coupled noise | ≤ 10 mV | 1.90 mV | ff_hot (ss_cold 1.27, sf 1.52, fs 1.18) | 1.57 mV | extracted mat | met |
| read access, clock to data | ≤ 5 ns | 4.696 ns | ss, 1.62 V, −40 °C, a stored 1 in the top mat after a falling edge of `go` (bottom 1: 4.614, bottom 0: 4.525, top 0: 4.433 ns) | – (row at ss only) | extracted mat, d_cosim sequencer | met |
| retention of a stored 1, bit line at 0 V | ≥ 20 us | 1449 us | ff, 85 °C, 1.62 V (1.98 V: 2776 us) | see the stretch row | extracted mat | met |
| bump-up margin, 1.62 V to 1.98 V | ≥ 30 mV | 87.1 mV | ff_hot (ss_cold 96.1, sf 88.6, fs 94.6) | 90.9 mV | extracted mat | met |
| energy of a row cycle | ≤ 3 pJ | 2.794 pJ | tt, the refresh of row 0 after row 15 (row 8 after row 7: 2.784); mean of the 16 steps 2.681 pJ | 2.794 pJ | extracted mat | met, 6.9 % inside |
| model against transistors | ≤ 10 mV | 6.46 mV | ss_cold, a written 0 (tt 2.71, ff_hot 3.77, sf 4.85, fs 2.11; levels between table points at most 2.03 mV, fs); CI run of da2e293 | 2.71 mV | model against extracted mat | met |
| sequencer bench | 0 failures | 0 | Icarus, around the model | 0 | model, `rtl/sequencer.sv` | met |
| reset test | 0 unknown outputs | 0 | Icarus | 0 | model, `rtl/sequencer.sv` | met |
| sequencer slack | ≥ 0 ns | 0.049 ns | setup at ss_n40C_1v60, 5 % derate (hold 0.774; ff_n40C_1v95: setup 0.684, hold 0.263) | – | routed sequencer | met |
| sequencer routing, antenna and design rules | 0 | 0 | both corners | – | routed sequencer | met |
| stretch: retention at tt, 70 °C | ≥ 1000 us | 7398 us | tt, 70 °C | 7398 us | extracted mat | met |
| stretch: model Monte Carlo at 1.5 V | 0 failures | 0 | tt, ss_cold, ff_hot, sf, 1,000 draws each; no figure at fs | 0 | model | met at four corners; fs in `signoff/pending` |
| project: read_ok in every margin draw | 1 | 1 | all 80 draws | – | extracted mat | met |
| project: mean offset | within ±2 mV | −0.27 mV | ss, 1.62 V, 85 °C (−40 °C: −0.19 mV) | – | schematic | met |
| project: idle current, 1 us after the last operation | ≤ 0.2 uA | 0.0389 uA | tt | 0.0389 uA | extracted mat | met |
| project, stretch: idle current at every corner | printed against 0.2 uA | 8.10 uA | ff_hot (fs 2.20, sf 0.0047, ss_cold 0.0050) | 0.0377 uA | extracted mat (idle bench) | printed; over 0.2 uA at ff_hot and fs |
| mat: coupling Cc/Cb | ≤ 0.3 % | 0.00023 % | ss_cold | 0.00022 % | extracted mat alone (`signoff/mat.toml`) | met |
| mat: DRC, LVS, extraction | clean | clean | Magic full rules, the kit's KLayout deck, netgen against `cells/mat.spice` | – | drawn mat | met |

The energy row is taken on the refresh counter's costliest step, where every address bit and
the mat select flip. Its split at tt, each block on its own supply at the same voltage: timer
0.958 pJ, sense amplifiers 1.126 pJ, row decoder 0.532 pJ, VBLP 0.094 pJ, pin buffers 0.084 pJ,
mat and column I/O 0.001 pJ. The same step took 3.234 pJ on commit 51c89c4 and 3.342 pJ once
every control net carried its wire load. Three changes made the room (`doc/failures.rst`): the
timer is one chain of current-starved stages whose taps open and close every enable, so each
stage switches once a cycle; the predecoder's nand3 is half its former width; and the
precharge ties to VBLP at the middle node of an lvt equalizer, so VBLP no longer sources into
the low line while the pair shares. A read cycle takes 3.679 pJ with its DOUT pin loads and
3.407 pJ without. The sequencer's own energy, from the flow's power report at tt_025C_1v80 with
a command every cycle, is 3.65 pJ a cycle; it is stated beside the energy row and is not part
of it.

The access row has 0.30 ns left at ss_cold on its slowest case, with the sequencer launched as
routed (every output of the d_cosim bridge reaches half supply 0.951 ns after CLK). The read
path of that case: CLK to `go` 0.979 ns, `go` to the word line 1.038 ns, the sharing window
0.762 ns, the PMOS phase 0.660 ns, `saep_n` to `dlat` 0.263 ns, `dlat` to DOUT 0.994 ns. The
sharing window is 0.26 ns longer than on commit 51c89c4, which read 4.779 ns with a window of
0.498 ns; the time came from the decode replica, the mat select's inverter and the strobe. A
stored 1 now gives 72 % of its settled split at ss_cold (tt 67 %, ff_hot 68 %, sf 80 %, fs 59 %,
`share1_fraction` of the noise bench), against 51 % before. The window was chosen from a table
of window, access, margin, written 1 and timer energy (`doc/datasheet.rst`, Timing).

The timer closes the word line ten stages after the restore latch fires, so the restore no
longer depends on when sensing ended: 3.1 ns at ss_cold and 1.8 ns at tt. The written 1 is
lower than before at every corner, most at the fast ones (0.891 against 0.933 V at tt, 1.063
against 1.126 V at ff_hot, 0.724 against 0.736 V at ss_cold, model bench of the CI runs of
a32da3a and 1ad2b0d). The offset
sigma grew from 4.89 to 5.54 mV; the restore latch now fires 0.18 ns after the PMOS phase ends
against 0.29 ns before, which is the likely cause (not shown by a separate run).

For one read of row 0 started from the operating point, VBLP sinks up to 28.8 uA (ff_hot) and
sources up to 7.0 uA (fs), each the mean over that read's 10 ns cycle, with peaks of 339 and
231 uA (idle bench, `doc/datasheet.rst`, Supplies). A write draws more from VBLP than any of
these figures, and writes are not characterised, so they do not size a VBLP source.

The model row compares the behavioural model, on parameters that the model bench measures from
the blocks at that corner, with a transistor read of a 1 and a 0 written into the same column
at cycle timing, and with a check read of eight stored levels that are not points of the
model's read table (two between the written 0 and VBLP, six between VBLP and the written 1);
its figure is the largest error over both. In the CI run of da2e293 the written cells set it at
every corner, and no level between table points is off by more than 2.03 mV (fs). The ideal charge sharing with the measured Cb/Cs
overstates the 1 by 39 to 127 mV and the 0 by 29 to 56 mV, which the table of read signals
removes (`doc/datasheet.rst`, Behavioural model).

Each margin draw deducts the noise as the noise bench measures it: in one held read, the victim
(column 7, its neighbours sensing) against a reference column that stores the same data
(column 11, held off with its neighbours), aligned at word-line rise, over the sensing window.

Drawn mat (`make layout`, `layout/mat.py`, figures printed by that script in the CI run): a
cell with its share of shield is 2.300 x 2.880 um, 6.62 um2 (the plan's budget is 10 um2);
the mat is 39.325 x 28.445 um. The word lines are strapped on metal 2; on the extracted mat the
far column's word line rises 0.3 ps after the near column's at tt and at ss, −40 °C, and
8.4 ps with all the net's coupling capacitance put on the far column (`layout/wordline_delay.py`,
Magic RC extraction, run on 2026-12-21 outside CI). Magic extracts no coupling between bit
lines through a grounded shield, so every bench carries 0.036 fF between each two adjacent lines
beside the extracted array: Magic's coupling for the same lines without the shield (0.431 fF,
`layout/unshielded.py`) times the shielded to unshielded ratio of *Effect of Shield Line on
Noise Margin and Refresh Time of Planar DRAM Cell for Embedded Application*, Table 1
(0.25 fF against 5.98 fF). This is a borrowed number, to be replaced by a field solve of the
drawn geometry.

![the drawn mat](doc/mat_layout.png)

### Planted faults

| fault | patch | caught by | effect in the CI run |
|---|---|---|---|
| the sense amplifier's second pair device entered with its fingers turned round | `tests/faults/pair_fingers_turned.patch` | `offset_mean` row | mean of 100 draws −9.46 mV at −40 °C and −15.95 mV at 85 °C, against ±2 mV |
| the precharge's equalizer halves and its tie entered at l=1, the length of the timer's starvers | `tests/faults/precharge_long_channel.patch` | `model` row | the lines are still off VBLP when a read follows a write: err_mv 221.5 mV at fs (a written 1 read as −107.7 mV) and 19.4 mV at ss_cold; 3.3 to 7.1 mV at tt, ff_hot and sf (CI run of da2e293) |
| an idle-cycle REF lost while others are owed (the owed count decremented whenever any are owed) | `tests/faults/owed_request_dropped.patch` | `sequencer` row | 6 failures: refreshes owed but never started |
| the shields drawn but never tied to VSS | `tests/faults/shield_open.patch` | `coupling` row of `signoff/mat.toml` | coupling 0.0002 % to 2.91 % at tt (2.84 % ss_cold, 3.01 % ff_hot, CI run of aed7146); at tt, one `signoff sim` run each: noise 1.83 to 10.15 mV, margin 142.65 to 133.16 mV |

## Set-up and sign-off

The project needs `signoff`, the sign-off command installed at `/usr/local/bin/signoff`,
with ngspice, Icarus Verilog, Magic, netgen, KLayout, OpenROAD, Yosys, the kit's
OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off. Both configurations,
`signoff/fringe_shield.toml` and the mat's own `signoff/mat.toml`, end in SIGNOFF PASS; items
in `signoff/pending` that are not rows (the March-pattern self-test and open findings: the
start state of two benches, the idle current at the hot corners, the model Monte Carlo row at
fs and 1.5 V, the bank's offset at sf) are printed by CI and judged by no check.

Two commands set everything up; each installs the pinned Python packages of
`requirements.txt` (gdstk, pytest, matplotlib) that it needs:

    make sim CORNER=tt      # builds, then runs every circuit bench at one corner
    make test               # builds, runs the pytest cases, then signoff run on every configuration

`.ci/run` installs any missing system tool from apt and runs `make test`. Its run of commit
da2e293 in a fresh clone on 8 cores (2026-12-22), timed with `/usr/bin/time` with an empty HOME,
took 23.2 minutes wall and 132.4 CPU-minutes (127.6 user, 4.9 system), and ended in SIGNOFF
PASS for both configurations; no single simulation took over 8.1 minutes. The runs of 8bbb80b
and a32da3a, in earlier sessions, took 27.9 and 27.1 minutes wall and 159.5 and 153.2
CPU-minutes. CPU-minutes of a bench below are the sum of its runs' wall times, each run on one
core, taken in its run folder from its command file to its last file, in the run of da2e293.

| bench | runs | CPU-minutes | longest run, minutes |
|---|---|---|---|
| margin | 80 draws | 45.9 | 0.8 |
| function (co-simulated, every word, both patterns) | 5 corners | 27.9 | 5.9 |
| model_check | 5 corners | 9.2 | 2.8 |
| access (co-simulated, 18 cycles) | 1 | 8.1 | 8.1 |
| model_mc | 5 corners | 7.4 | 2.0 |
| offset | 200 draws | 5.0 | 0.0 |
| energy (co-simulated, 37 cycles) | 1 | 4.8 | 4.8 |
| bump | 5 corners | 4.2 | 0.9 |
| noise | 5 corners | 3.0 | 0.7 |
| flow (OpenROAD, two threads) | 1 | 1.5 wall, on two threads | 1.5 |
| idle | 5 corners | 1.3 | 0.3 |
| retention (hold and read decks) | 3 | 0.7 | 0.3 |
| logic (Icarus) | 1 | 0.1 | 0.1 |
| circuit fault on the offset row, 200 draws | 200 | 4.3 | 0.0 |
| circuit fault on the model row | 5 corners | 7.6 | 1.9 |
| logic fault on the sequencer row | 1 | 0.1 | 0.1 |
| pytest | 362 cases | 0.8 | – |

## Commands

| command | runs |
|---|---|
| `make sim CORNER=tt` | every circuit bench (function, offset, margin, noise, access, retention, bump, energy, idle) at one corner (tt, ss, ff, sf, fs; ss means ss_cold, ff means ff_hot), nominal |
| `make mc CORNER=ss VDD=1.62` | the mismatch benches (margin, offset), `SAMPLES` draws (40 by default) |
| `make bump` | the bump-up bench at `CORNER` |
| `make layout` | draws the mat into `build/gds/mat.gds` and prints the cell and mat sizes |
| `make crossings` | each block's shortest bench at the crossings of `benches/crossings.toml` (outside CI) |
| `make model-check CORNER=tt` | the model bench at one corner: the model's parameters from the blocks, the model against transistor reads of written cells and of levels between its table's points |
| `make logic` | the sequencer's self-checking bench and reset test around the model, in Icarus |
| `make flow` | the sequencer through the kit's stock OpenROAD flow, with its timing, checks and power |
| `make plots` | the datasheet's plots from the last `signoff run` and the drawn mat |
| `make tables` | the gm/ID, leakage and delay tables in `scripts/tables/` from ngspice sweeps |
| `make check` | the pytest cases only |
| `make test` | what CI runs after its set-up |

## Repository

| folder | holds |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE (`mat.spice` is written by `scripts/mat_netlist.py`) |
| `top/` | `column.spice`, `core.spice` and the sequencer's d_cosim wrapper, included by the benches |
| `rtl/` | `sequencer.sv` and its co-simulation wrapper |
| `model/` | the behavioural model `fringe_shield_model.sv`, its benches, and the parameter file at tt that the logic bench reads |
| `flow/` | the sequencer's flow configuration, SDC and hooks |
| `layout/` | `mat.py` (draws the mat with gdstk), `unshielded.py` and `wordline_delay.py` |
| `benches/` | one ngspice deck a row, `crossings.toml`; `stim/` holds stimuli written by `scripts/stimulus.py` and `scripts/core_stimulus.py`; `logic/` the sequencer's Icarus benches |
| `scripts/` | device tables, stimulus generation and the benches' measurement code |
| `signoff/` | the configurations, the copy of the locked limits, and `pending` |
| `tests/` | pytest cases; `cases/` holds inputs the project writes itself, `faults/` the planted faults |
| `doc/` | `datasheet.rst` (the reference manual), `crossings.rst`, `design_review.rst`, `failures.rst`, and the datasheet's plots |
