fringe-shield
=============

fringe-shield is a 256-bit embedded DRAM macro (16 words of 16 bits) on SKY130 for an
accelerator's scratchpad. Its cell is a planar one-transistor, one-capacitor cell: an
``nfet_01v8`` access device and an ``nfet_01v8`` gate as storage capacitor, with the plate at
VDD. The columns are open bit lines, and a grounded shield line runs between every two adjacent
bit lines. A cross-coupled latch senses each column PMOS first against a fixed bit-line
precharge of 0.45 V (VBLP), and a synchronous sequencer turns the pins into one read, write or
refresh a cycle.

Every figure in this manual names the run that made it and whether it comes from the
schematic, the extracted mat or the behavioural model. "Extracted mat" means the drawn mat
(``layout/mat.py``), extracted by Magic with its capacitance, in place of the array, with the
schematic netlists of the other blocks.

Block diagram
-------------

::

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

The sequencer registers each command on the rising edge of CLK and toggles ``go`` once for
every operation. Each edge of ``go`` runs once down the timer's chain of delay stages, and
every enable (the precharge release, the word line, the sense phases, the output strobe or the
write enables) is the window between two taps of that chain.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V; the cell plate is VDD
   * - VBLP
     - supply
     - bit-line precharge, 0.45 V at every supply and temperature; it sinks as well as sources
       current (see `Supplies`_)
   * - CLK
     - in
     - the rising edge samples the command, one operation a cycle; drives the sequencer's 35
       registers with no clock buffer, 97 fF at ss_n40C_1v60 and 108 fF at ff_n40C_1v95 from the routed sequencer (at most 0.11 pF, which the flow holds it to); the driver must give it an edge of 0.15 ns
   * - CS, WE
     - in
     - CS high and WE low read; CS and WE high write
   * - REF
     - in
     - refresh request (see `Refresh`_)
   * - A[3:0]
     - in
     - word address; A[3] selects the bottom mat
   * - DIN[15:0], BE[1:0]
     - in
     - write data and byte enables; BE[1] enables DIN[15:8] and BE[0] DIN[7:0]
   * - DOUT[15:0]
     - out
     - read data, valid t_access after CLK and held until the next read
   * - RST_N
     - in
     - active low, asynchronous: clears the sequencer, the refresh row counter and the owed
       count

Operation
---------

Read
~~~~

With CS high and WE low at a rising edge of CLK, the addressed word's row is opened. Every
column of the row shares its cell's charge with its bit line, the sense amplifiers decide
against the reference lines of the other mat, and the row is restored. DOUT takes the word
t_access after the edge and holds it until the next read. The read is destructive, so a read
is also a refresh of its row.

Write
~~~~~

With CS and WE high, the addressed row is opened as for a read, and the write drivers force
the bit lines of the bytes whose BE bit is high to DIN. A byte with BE low is sensed and
restored as read. DOUT keeps the last read word.

Refresh
~~~~~~~

A REF at a rising edge of CLK with CS low refreshes the row that the sequencer's refresh
counter points to, and the counter moves on to the next of the 16 rows. A REF that arrives with
CS high is counted as owed. In each later cycle with CS low, one owed refresh is served, also
while a new REF arrives in it. The owed count saturates at 31.

Every row must be refreshed within the 20 us retention of the specification. One REF every
625 ns refreshes all 16 rows in 10 us. A row whose refresh falls due during a burst of cycles
with CS high waits until the burst ends and the refreshes owed before it have been served.
Its interval is then 10 us plus the burst plus up to 16 cycles, so CS may stay high for at
most 9.8 us at a time, and cycles with CS low must follow until the owed count is zero. The
sequencer bench holds every row to the 20 us window through bursts of up to 980 cycles; the
longest interval it measured was 19.80 us (logic bench, `Logic`_).

Reset
~~~~~

RST_N is asynchronous. Assert it only while no operation runs: with CS low, one full cycle
after the last command or refresh, or at power-up. Asserting it while ``go`` is high brings
``go`` low, and the timer then runs one refresh of row 0, which keeps the data but would cut
short an operation in progress. Memory contents are kept through a reset.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - parameter
     - value
     - conditions and source
   * - CLK period
     - 10 ns minimum
     - the timer's cycle; every bench runs at 10 ns
   * - t_access, CLK to DOUT
     - 4.70 ns at most
     - ss, 1.62 V, -40 C, the limit 5 ns; the slowest of the four mat-and-data cases, each
       after both edges of ``go`` (a stored 1 in the top mat after a falling edge of ``go``, 4.696 ns; a 1 in the bottom mat 4.614 ns, a 0 in the bottom mat 4.525 ns, a 0 in the top mat 4.433 ns); extracted mat with the sequencer co-simulated and
       launched as routed (``access`` row, the CI run of commit a32da3a on 2026-12-21)
   * - inputs valid
     - from 5 ns after a rising CLK edge to 0.25 ns after the next
     - the sequencer flow's input constraints at ss_n40C_1v60 and ff_n40C_1v95, met with
       0.049 ns of setup and 0.263 ns of hold slack at the worst corner (the CI run of commit a32da3a on 2026-12-21)
   * - CLK pin to the core
     - 0.951 ns at most
     - CLK pin to any output of the sequencer at ss_n40C_1v60 with the 5 % derate (wm[1],
       dfrtp_1 into 17 fF), the flow's budget 1.0 ns; the benches launch every output at this
       delay
   * - DOUT hold
     - until the next read
     - DOUT is latched in the column I/O and does not change on writes, refreshes or idle
       cycles

Read path
~~~~~~~~~

The read that sets t_access, taken apart at ss, 1.62 V, -40 C (``access`` bench, the CI run of commit a32da3a on 2026-12-21,
extracted mat). Each step runs from the 50 % point of one signal to that of the next. The
column "before" is the same bench run once on commit 51c89c4, the former timer, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - step
     - this design
     - before (51c89c4)
   * - CLK to ``go`` (the routed sequencer's launch)
     - 0.979 ns
     - 0.979 ns
   * - ``go`` to the word line of the read row
     - 1.038 ns
     - 1.380 ns
   * - word line to the fall of ``saep_n`` (the sharing window)
     - 0.762 ns
     - 0.498 ns
   * - PMOS phase, ``saep_n`` low
     - 0.660 ns
     - 0.574 ns
   * - rise of ``saep_n`` to ``dlat`` (transfer and NMOS latch)
     - 0.263 ns
     - 0.478 ns
   * - ``dlat`` to DOUT
     - 0.994 ns
     - 0.870 ns
   * - t_access
     - 4.696 ns
     - 4.779 ns

``saen`` rises 0.086 ns before ``saep_n`` does and ``sar_n`` falls 0.175 ns after it, both
inside the last step. The strobe opens at the end of the PMOS phase, so the last step is the
winning line rising through the read gate's threshold, not the strobe.

Sharing window
~~~~~~~~~~~~~~

The sharing window runs from the word line's 50 % point to the fall of ``saep_n``. A longer
window gives the stored 1 more of its split and costs access time one for one. The sharing
segment of the timer was chosen from the table below, at ss, 1.62 V, -40 C with the nominal
draw. The last three rows are the same tree with only that segment changed. Their fraction,
read signal, margin and written 1 come from ``signoff sim`` runs of the noise and margin benches
on commit a32da3a; their window and t_access from the access bench, and the timer's energy
from the energy bench at tt, on commit d51015a, whose precharge differs only in its
equalizer's device type, which moved the chosen row's t_access by 0.0005 ns between the CI runs
of the two commits (2026-12-21, schematic blocks with the extracted mat, outside CI except the
chosen row's window, t_access and timer energy, which are the CI run's). The first row is
commit 51c89c4 as it stands (the former timer, decoder and precharge, without the control
wires' loads), run with the present access, noise, margin and energy benches (``signoff sim``
at ss_cold, and at tt for the energy, 2026-12-21, outside CI; the chosen row's margin, read
signal and written 1 were re-run the same way on commit f155ef4 and agree to 0.1 mV).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - sharing segment
     - window
     - t_access
     - stored 1 fraction
     - read signal of a 1
     - margin, nominal draw
     - written 1
     - timer energy at tt
   * - the former timer: four l=0.5 stages, pulsed (commit 51c89c4)
     - 0.498 ns
     - 4.779 ns
     - 0.515
     - 84.9 mV
     - 83.6 mV
     - 736.1 mV
     - 1.156 pJ
   * - four short stages and two inverters
     - 0.654 ns
     - 4.590 ns
     - 0.677
     - 102.8 mV
     - 101.5 mV
     - 722.0 mV
     - 0.960 pJ
   * - two long, two short and two inverters (chosen)
     - 0.762 ns
     - 4.696 ns
     - 0.717
     - 107.2 mV
     - 105.9 mV
     - 723.3 mV
     - 0.958 pJ
   * - four long stages and two inverters
     - 0.879 ns
     - 4.812 ns
     - 0.748
     - 110.6 mV
     - 109.4 mV
     - 724.4 mV
     - 0.958 pJ

The fraction is the held read's split at the live columns' ``saep_n`` over its split where
the word line starts to fall (``noise`` bench, ``share1_fraction``). The written 1 is the
victim cell's level after its restore in the margin bench. The chosen segment keeps 5 % or
more of the access limit in hand and takes 72 % of the settled split at ss, -40 C; four long
stages would take 75 % but read 4.81 ns. At every corner the fraction is as follows (``noise``
bench, the CI run of commit a32da3a on 2026-12-21, extracted mat; the sensing instant is taken
from the held row's word line in the slice's deck, so it differs a little from the access
bench's window):

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - corner
     - sensing instant after the word line
     - split at sensing
     - settled split
     - fraction
   * - tt
     - 0.424 ns
     - 136.0 mV
     - 204.5 mV
     - 0.665
   * - ss_cold
     - 0.805 ns
     - 97.8 mV
     - 136.4 mV
     - 0.717
   * - ff_hot
     - 0.337 ns
     - 188.1 mV
     - 276.4 mV
     - 0.681
   * - sf
     - 0.650 ns
     - 124.9 mV
     - 156.9 mV
     - 0.796
   * - fs
     - 0.642 ns
     - 83.6 mV
     - 141.0 mV
     - 0.593

Supplies
--------

VBLP is a fixed supply that does not track VDD. When the precharge equalizes a column after a
read or a refresh, the restored line sits near VDD - Vt and the other near 0 V, so the pair
settles above 0.45 V where the restored 1 is high (ff, 85 C) and VBLP must sink the difference,
and below it where the 1 is low (ss, -40 C) and VBLP must source it. The precharge ties each
column to VBLP at the middle node of its equalizer, so the lines share first and VBLP sees only
what is left. The table gives the current of one read of row 0, started from the operating
point (``idle`` bench, the CI run of commit a32da3a on 2026-12-21, extracted mat). The mean is
the charge over that read's 10 ns cycle divided by 10 ns, and the peak is the largest value at
the record's time points. A write draws more from VBLP than any figure in the table, and
writes are not characterised, so the table is not a rating for a VBLP source.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner (one read of row 0)
     - sunk, mean
     - sourced, mean
     - sunk, peak
     - sourced, peak
   * - tt
     - 13.6 uA
     - 5.3 uA
     - 174 uA
     - 190 uA
   * - ss_cold
     - 4.0 uA
     - 5.9 uA
     - 35 uA
     - 187 uA
   * - ff_hot
     - 28.8 uA
     - 4.0 uA
     - 339 uA
     - 179 uA
   * - sf
     - 7.1 uA
     - 6.6 uA
     - 128 uA
     - 231 uA
   * - fs
     - 9.8 uA
     - 7.0 uA
     - 52 uA
     - 153 uA

On this read the worst sink is 28.8 uA mean (339 uA peak) at ff_hot, the worst source 7.0 uA
mean at fs and 231 uA peak at sf. Before the tie moved
to the equalizer's middle node the same bench gave 38.3 uA sunk at ff_hot and 12.3 uA sourced
at sf (one run on commit 51c89c4).

The idle current is leakage. One microsecond after the last operation, every supply together
draws 0.039 uA at tt against the project's 0.2 uA (energy bench). At 85 C with fast n-channel
devices it rises to 8.10 uA (ff_hot) and 2.20 uA (fs), and is 0.005 uA at ss_cold and sf (idle
bench, printed at every corner, the CI run of commit a32da3a on 2026-12-21).

Energy
~~~~~~

The energy row is one refresh cycle from CLK to CLK on the costliest step of the refresh
counter, the one whose row address flips every bit (row 8 after row 7, and row 0 after row 15),
with the pin buffers and without the DOUT pins. Each block has its own supply at VDD, and VBLP
counts at VDD where it sources (``energy`` bench at tt, the CI run of commit a32da3a on 2026-12-21, extracted mat).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - block
     - before, with the wire loads
     - this design
     - change
   * - timer
     - 1.208 pJ
     - 0.958 pJ
     - -0.250 pJ
   * - row decoder and word lines
     - 0.701 pJ
     - 0.532 pJ
     - -0.169 pJ
   * - sense amplifiers (lines and cells restored)
     - 1.178 pJ
     - 1.126 pJ
     - -0.052 pJ
   * - VBLP, where it sources
     - 0.177 pJ
     - 0.094 pJ
     - -0.083 pJ
   * - pin buffers
     - 0.076 pJ
     - 0.084 pJ
     - +0.008 pJ
   * - mat (plate) and column I/O
     - 0.001 pJ
     - 0.001 pJ
     - 0
   * - costliest refresh (the row)
     - 3.342 pJ
     - 2.794 pJ
     - -0.548 pJ
   * - mean of the counter's 16 steps
     - -
     - 2.681 pJ
     -
   * - read cycle, with and without the DOUT pin loads
     - -
     - 3.679 and 3.407 pJ
     -

The "before" column is the circuit of commit 51c89c4 with the wire loads added, on the refresh
of row 8 after row 7 in a scratch deck that drives the core's register-side pins at the
sequencer's launch time (not part of CI); the same deck read 3.245 pJ without the wire loads,
against 3.234 pJ on the co-simulated bench. The costliest steps are row 8 after row 7
(2.784 pJ) and row 0 after row 15 (2.794 pJ), where all four address bits flip; a step that
flips one bit takes 2.625 to 2.649 pJ. The energy row is met with 0.206 pJ to the limit and
0.056 pJ to the 2.85 pJ the design aims at, so that the sense row's drawing has room. VBLP
sinks 0.246 pJ in the same cycle, which is not credited.

Every control net carries its estimated wire load: 10 um of metal 2 at 0.1 fF/um from the
pin buffers, the timer and the predecoder beside the sense row to their blocks or the first
column, 20 um for the data lines, and for each predecode line the run to its row in both mats.

Behavioural model
-----------------

``model/fringe_shield_model.sv`` is a real-number SystemVerilog model of the macro at its pins,
for Icarus Verilog. It contains the sequencer as written (``rtl/sequencer.sv``) and a core
whose cells keep the level they were restored to, with its time and supply. Its parameters are
read at time 0 from a text file named by the plusarg ``+model_parameters=FILE``; the model
bench writes one for the corner it runs at. ``+model_seed=N`` draws each column's latch
offset and each write's spread, and ``+model_verbose`` prints every column of every read.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - quantity
     - in the model
   * - written level
     - ``vw1`` for a 1 (VDD less the access device's threshold, since the word line is not
       boosted) and ``vw0`` for a 0, each with its spread ``sigma_vw1``, ``sigma_vw0``
   * - stored level
     - the written level moved by leakage since the last restore, integrated from a table of
       the storage node's slope against its level (``leak``), and by the plate,
       ``k_plate1`` or ``k_plate0`` times the change of VDD since the restore
   * - read signal
     - BT - BB at the sensing instant (``saep_n`` falling) for a top-mat cell, interpolated in
       a table at the written 0, 0 V, 0.2 V, VBLP, a third and two thirds of the way from VBLP
       to the written 1, the written 1 and the bumped 1 (``dv``); the
       ideal sharing (Vs - VBLP)/(1 + Cb/Cs) with ``cb_cs`` is printed beside it, because one
       ratio cannot fit both data: the storage gate leaves inversion near the written 1, and a
       stored 1 has shared only part of its charge by the sensing instant
   * - neighbours
     - each adjacent column adds ``cc_cb`` times its line's swing as its latch sets
   * - latch
     - decides by the sign of the signal less the column's offset, drawn from
       N(``mu_os``, ``sigma_os``) with a seed and ``mu_os`` without
   * - DOUT
     - the sensed word ``t_access`` after CLK, held until the next read

The model bench (``scripts/model_check.py``, ``make model-check CORNER=...``) measures every
parameter from the blocks at the corner it runs at, through the sign-off header and netlist:
the written levels and their spread (a write cycle of the core's control with the column
slices, then 256 cells with mismatch replaying it), the read-signal table (one read of cells
set to the eight levels from a settled precharge, with the latches' common sources where a
cycle leaves them; the 0 V point goes where the written 0 lies within 20 mV of it), the leakage table and ``k_plate`` (the mat alone, 16 stored levels and a
10 % supply step), Cb, Cs and ``cc_cb`` (a charge staircase), and ``mu_os`` and ``sigma_os``
(a bank of 32 sense amplifiers in one deck with mismatch switched on, each found by
bisection to 4 mV and the sigma corrected for that bracket). It then runs the model on these
parameters and compares it with transistor reads of two kinds: a 1 and a 0 written into the
same column at cycle timing, and a check read, the table's read with eight other levels, none
a table point (0.1 and 0.325 V, and 0.15, 0.25, 0.45, 0.55, 0.75 and 0.85 of the way from VBLP
to the written 1), which the model's bench places in row 2 and reads. The row takes the largest
error over the written cells and the check levels.

.. list-table:: Model bench, the CI run of commit da2e293 on 2026-12-22 (extracted mat, schematic blocks)
   :header-rows: 1

   * - corner
     - written 1: model / transistor / ideal (mV)
     - written 0: model / transistor / ideal (mV)
     - check levels, largest error (mV)
     - err_mv (limit 10)
     - written 1 (V)
     - Cb/Cs
     - sigma_os (mV)
   * - tt
     - 151.7 / 150.0 / 230.5
     - -214.8 / -212.1 / -255.0
     - 1.40
     - 2.71
     - 0.891
     - 0.914
     - 7.51
   * - ss_cold
     - 104.0 / 103.0 / 141.7
     - -227.1 / -220.6 / -249.5
     - 1.68
     - 6.46
     - 0.724
     - 0.933
     - 6.36
   * - ff_hot
     - 197.8 / 194.0 / 320.9
     - -204.3 / -201.5 / -257.8
     - 1.63
     - 3.77
     - 1.063
     - 0.910
     - 7.23
   * - sf
     - 135.6 / 134.8 / 182.3
     - -223.3 / -218.5 / -250.2
     - 1.33
     - 4.85
     - 0.803
     - 0.936
     - 9.48
   * - fs
     - 91.0 / 90.1 / 148.4
     - -206.8 / -208.9 / -250.1
     - 2.03
     - 2.11
     - 0.736
     - 0.930
     - 6.94

The written cells set err_mv at every corner. The check levels' largest error, 2.03 mV, is at
fs, where 0.325 V reads -48.48 mV in the model against -46.45 mV; above VBLP no check level is
off by more than 1.63 mV (ff_hot). The ideal sharing overstates a stored 1 by 39 to 127 mV and
a stored 0 by 29 to 56 mV, so no single Cb/Cs fits both. The bank's sigma_os (6.4 to 9.5 mV) is a coarse figure from 32
instances; the offset row's 100 draws give 5.54 mV at ss, -40 C. The bank's 9.5 mV at sf is
listed as an open finding (``signoff/pending``). The written 1 is lower than with the former
timer at every corner, most at the fast ones (0.891 against 0.933 V at tt, 1.063 against
1.126 V at ff, 85 C, 0.724 against 0.736 V at ss, -40 C; CI run of commit 1ad2b0d for the former),
because the restore is now counted in stages from the restore latch and is 1.8 ns at tt.

The stretch row's Monte Carlo (``scripts/model_mc.py``) takes the same parameters at 1.5 V and
reads the model 1,000 times with fixed seeds. Each draw writes a checkerboard, holds every row 10 us (the
refresh interval), draws every column's offset and every write's level from their spreads,
and reads the words back. No read failed in 1,000 draws at tt, ss_cold, ff_hot and sf
(``model_mc`` stretch row, the CI runs of commits a32da3a on 2026-12-21 and da2e293 on
2026-12-22, the second on the eight-point read table). At fs the bank of
sense amplifiers gives no sigma_os at 1.5 V, so the row has no figure there; it is listed in
``signoff/pending``.

Logic
-----

The sequencer's self-checking bench (``benches/logic/sequencer_tb.sv``) runs the sequencer
inside the model with directed and fixed-seed random reads, writes with every byte-enable
pattern, refreshes with REF in busy and idle cycles, bursts with CS high up to 980 cycles, and
resets in the middle of traffic. It checks every output of the sequencer against a reference
model of the protocol, the memory's contents and DOUT, and that every row is restored within
the 20 us window. The reset test (``benches/logic/reset_tb.sv``) drives unknown and toggling
inputs through four resets and fails on any unknown output after reset. Both run in Icarus
Verilog through ``scripts/logic_bench.py`` (``make logic``). In the CI run of commit a32da3a on 2026-12-21 the sequencer bench gave 0 failures and the reset test 0 unknown outputs.

The sequencer goes through the kit's stock OpenROAD flow on sky130hd (``flow/``,
``scripts/sequencer_flow.py``, ``make flow``) with the slow (ss_n40C_1v60) and fast
(ff_n40C_1v95) corners and a derate of 5 % on every delay. Its CLK pin drives the registers
directly: the flow's clock tree step is told to skip the CLK net, because two levels of
clock buffers added 0.5 ns to CLK-to-output, which the read access cannot spare. The output
registers drive the core's pins without port buffers for the same reason. In the CI run of commit a32da3a on 2026-12-21 the routed sequencer had 0.049 ns of setup and 0.774 ns of
hold slack at the slow corner, 0.684 and 0.263 ns at the fast corner, and no routing,
antenna, slew or capacitance violation.

The sequencer's own energy is 3.65 pJ a 10 ns cycle at tt_025C_1v80 (the flow's power
report, with a read or write every cycle, data and address toggling at 0.5 and one REF every
625 ns, the CI run of commit a32da3a on 2026-12-21). It is stated beside the energy row, which counts the macro's analog core
and pin buffers only.

Electrical characteristics
--------------------------

Every figure below is from the CI run of commit a32da3a in a fresh clone on 2026-12-21
(``signoff run signoff/fringe_shield.toml``), unless its row names another run. Worst means
the worst over the row's corners, temperatures and mismatch draws.

.. list-table::
   :header-rows: 1
   :widths: 22 30 10 18 20

   * - parameter
     - conditions
     - limit
     - worst (typical)
     - source
   * - words read back wrong
     - every word written and read with two patterns, tt, ss_cold, ff_hot, sf, fs
     - 0
     - 0 (0)
     - extracted mat, co-simulated sequencer
   * - sense margin, both data
     - ss, 1.62 V, -40 C and 85 C, 40 mismatch draws each
     - >= 30 mV
     - 78.8 mV at -40 C (85 C: 84.2 mV; medians 101.3 and 100.7 mV)
     - extracted mat
   * - sense amplifier offset sigma
     - ss, 1.62 V, -40 C and 85 C, 100 draws each
     - <= 8 mV
     - 5.54 mV at -40 C (85 C: 5.43 mV)
     - schematic
   * - mean offset (project row)
     - as above
     - +/-2 mV
     - -0.27 mV at 85 C (-40 C: -0.19 mV)
     - schematic
   * - neighbour-coupled noise
     - checkerboard aggressors, every corner
     - <= 10 mV
     - 1.90 mV at ff_hot (tt 1.57 mV)
     - extracted mat
   * - read access, CLK to DOUT
     - ss, 1.62 V, -40 C, sequencer launched as routed, every mat-and-data case after both
       edges of ``go``
     - <= 5 ns
     - 4.70 ns (a stored 1 in the top mat)
     - extracted mat, co-simulated sequencer
   * - retention of a stored 1, bit line at 0 V
     - ff, 85 C, until the cell's margin is 30 mV
     - >= 20 us
     - 1449 us at 1.62 V (1.98 V: 2776 us)
     - extracted mat
   * - retention at tt, 70 C (stretch)
     - as above
     - >= 1 ms
     - 7.40 ms
     - extracted mat
   * - bump-up margin
     - written at 1.62 V, read at 1.98 V, every corner
     - >= 30 mV
     - 87.1 mV at ff_hot (tt 90.9 mV)
     - extracted mat
   * - energy of a row cycle
     - one refresh cycle on the counter's costliest step, tt, every block's supply, VBLP
       where it sources
     - <= 3 pJ
     - 2.794 pJ; mean of the 16 steps 2.681 pJ; a read cycle 3.679 pJ with its DOUT loads
       and 3.407 pJ without
     - extracted mat
   * - idle current (project row)
     - 1 us after the last operation, tt
     - <= 0.2 uA
     - 0.039 uA
     - extracted mat
   * - model against transistors
     - read signal of a written 1 and 0, every corner
     - <= 10 mV
     - 6.45 mV at ss_cold
     - model and extracted mat
   * - model Monte Carlo (stretch)
     - 1,000 reads at 1.5 V, every corner
     - 0 failures
     - 0 at tt, ss_cold, ff_hot and sf; no figure at fs (``signoff/pending``)
     - model
   * - sequencer bench, reset test
     - Icarus, around the model
     - 0
     - 0, 0
     - model
   * - sequencer slack, violations
     - routed, ss_n40C_1v60 and ff_n40C_1v95, 5 % derate
     - >= 0 ns, 0
     - 0.049 ns, 0
     - routed sequencer
   * - mat coupling Cc/Cb
     - the mat's own sign-off (``signoff/mat.toml``), every corner
     - <= 0.3 %
     - 0.00023 %
     - extracted mat alone
   * - storage capacitance
     - tt, plate at 1.8 V
     - -
     - 32.1 fF at 0 V to 27.5 fF at 0.8 V
     - schematic cell, a one-off ngspice AC run on 2026-12-21
   * - cell area
     - with its share of shield
     - -
     - 6.62 um2 (2.300 x 2.880 um)
     - drawn mat (``make layout``)

The mat's coupling figure is from its own configuration in the same CI run, which ends in
SIGNOFF PASS with DRC, LVS and extraction clean. The mismatch draws of this run differ from
those of earlier runs, because the timer and the precharge changed their devices, which moves
the draw of every device after them.

Stored levels
~~~~~~~~~~~~~

The levels a read finds on the storage node of the critical cell, from the margin and bump
benches of the same run (extracted mat). A written 1 sits a threshold below VDD because the
word line is not boosted.

.. list-table::
   :header-rows: 1

   * - condition
     - stored 1
     - stored 0
   * - ss, 1.62 V, -40 C, 40 mismatch draws
     - 694 to 756 mV
     - -32 to -30 mV
   * - ss, 1.62 V, 85 C, 40 mismatch draws
     - 732 to 792 mV
     - -34 to -32 mV
   * - tt, written at 1.62 V, read at 1.98 V (bump)
     - 1046 mV
     - 224 mV

The bump-up case lifts a stored 0 by about 0.26 V through the plate (72 % of the 0.36 V step),
so its signal falls to 92 mV against VBLP at tt; the bump row still meets 30 mV with 87.1 mV at
its worst corner. The stored 1 is 5 to 35 mV lower at ss and 30 mV lower in the bump case than
with the former timer, whose word line stayed open about 1 ns longer after the restore latch
fired; the longer sharing window more than makes up for it in the margin.


Design
------

Each cell is an ``nfet_01v8`` access device (W 0.42 um, L 0.5 um) and an ``nfet_01v8`` gate
used as storage capacitor (W 2 um, L 1.5 um, plate at VDD). The storage node carries 32.1 fF at
0 V falling to 27.5 fF at 0.8 V, with the plate at 1.8 V (tt, the storage gate and the access
device's junction, small-signal at 1 MHz; a one-off ngspice run of the schematic cell on
2026-12-21, not part of CI). Two mats of 8 rows on either side of the sense row form open bit
lines. A grounded metal-1 shield runs between every pair of adjacent bit lines and outside the
outer two, and is tied to VSS at both ends of the mat. The word lines are poly strapped on
metal 2. A cell with its share of shield is 2.300 x 2.880 um (6.62 um2); a mat is 39.325 x
28.445 um (``make layout``). Each mat carries a dummy row whose storage nodes are reset to VBLP
while the bit lines precharge, so that the mat not read gives the reference line the same
word-line feedthrough and load. Data are stored inverted in the bottom mat, because the column
I/O always drives and reads BT.

The cross-coupled latch on each column senses PMOS first. For a pulse of ``saep_n`` its
``pfet_01v8_lvt`` pair is isolated from the bit lines and regenerates on its own nodes from a
current-limited common source, then shares its decision onto the lines, where an lvt nmos latch
and a small restore latch complete the read. The restore lifts the winning line through lvt
isolation devices to about VDD - Vt, which is all the cell takes. The column I/O reads BT
through a clocked inverter strobed by ``dlat``; its pull-down is split into two legs of opposite
order, so that the charge each leg's strobe device throws onto BT as ``dlat`` rises cancels.

The timer is one chain of about 30 stages that the edge of ``go`` runs down once a cycle.
Its delay stages are minimum inverters starved on each side by two series l=1 devices whose
gates never move, so each stage switches once a cycle and its rise and fall are equal. Each
enable is the window between two taps, formed by an xor and a line driver: ``pre`` falls with
``go``, the word line rises after a replica of the predecoder's nand3 and inverter, ``saep_n``
falls after the sharing segment (two long stages, two short ones and two inverters, so that
either edge of ``go`` gives the same window), the PMOS phase lasts two long stages, ``saen``
rises as it ends and ``sar_n`` falls two gates later, and the word line closes ten stages
after that. Because the restore is counted from the restore latch, a longer sharing window
never shortens it. At the operating point every tap equals ``go`` or its complement, so every
window is closed without a reset.

.. image:: mat_layout.png
   :width: 90 %

Changes from the published cell
-------------------------------

The shield technique is taken from *Effect of Shield Line on Noise Margin and Refresh Time of
Planar DRAM Cell for Embedded Application* (sections II and III). That cell was built on a
0.25 um, 2.5 V logic process. fringe-shield differs as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - item
     - published cell
     - fringe-shield, and why
   * - supply
     - 2.5 V, word line at the supply
     - 1.62 to 1.98 V, word line at VDD with no boost, because the kit offers no second supply
       for a boosted word line. A written 1 therefore sits a threshold below VDD (0.865 V at
       ff, 85 C, 1.62 V in the retention bench of the CI run of commit a32da3a on 2026-12-21, extracted mat).
   * - bit-line precharge
     - half the supply
     - a fixed 0.45 V, near half the written 1, so the latch must sense PMOS first with
       low-threshold devices (1.17 V of gate drive at 1.62 V).
   * - access device
     - L 0.31 um, threshold raised to 1.1 V by implant
     - L 0.5 um with the kit's standard threshold: no cell implant is available, so length
       sets leakage and matching.
   * - storage node
     - lightly doped, no silicide, Hi-C implant under the plate
     - the kit's ordinary diffusion and gate; junction areas are given on every device so that
       the models' junction leakage counts.
   * - storage capacitance
     - 10 fF, bit line 40.5 fF with shield (Table 1)
     - 27.5 to 32.1 fF (above); the latch's matched pair is cut from the bit line while it decides, so
       the line carries only the cells, the wiring, precharge, the restore devices and the
       column I/O.
   * - shields
     - ground line between bit lines; Cc 0.25 fF against 5.98 fF without (Table 1)
     - metal-1 ground lines at the kit's ordinary spacing. Magic extracts no coupling through
       them, so the benches carry 0.036 fF between adjacent lines: Magic's 0.431 fF for the same
       lines drawn without shields times the paper's ratio of 0.25 to 5.98 (Table 1).
   * - bump test
     - written at 2.2 V, read at 2.8 and 3.0 V (Table 2)
     - written at 1.62 V, read at 1.98 V.


Curves
------

.. image:: read_signal.png
   :width: 70 %

The read signal against the stored level at the sensing instant, from the model bench's
block reads, with the ideal sharing beside it. Block reads at ss, -40 C, tt and ff, 85 C (model bench, the CI run of commit da2e293 on 2026-12-22).

.. image:: margin_draws.png
   :width: 70 %

The sense margin of each mismatch draw at ss, 1.62 V, on the extracted mat. Each draw deducts its noise; 40 draws at -40 C and 40 at 85 C (margin row, the CI run of commit a32da3a on 2026-12-21).

.. image:: retention_decay.png
   :width: 70 %

A stored 1 decaying with its bit line held at 0 V, at ff and 85 C, with the level at which
its margin falls to 30 mV. Retention bench, the CI run of commit a32da3a on 2026-12-21.

The plots are made by ``make plots`` (``scripts/plots.py`` and ``layout/plot.py``) from the run
folders of a ``signoff run`` of ``signoff/fringe_shield.toml``.
