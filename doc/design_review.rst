Design review
=============

Before design work the architecture was checked against concrete cases, worked step by step
from the requirements and the architecture alone, and it was checked again later in the same
way. Each finding below is a case that failed on paper, with the fix that the design carries
and the test or run that covers it. A finding marked *open* is listed in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A dummy row of plain cells kept its reference line's restored level, so a 0 read after
       a 1 in the same mat saw equal bit lines.
     - serious
     - Each dummy storage node is reset to VBLP by an nfet while ``pre`` is high
       (``dummy_cell`` in ``cells/mat.spice``).
     - ``function`` bench (reads alternate data and mats); ``margin``, ``noise`` and ``bump``
       read after an access of the opposite data in the same mat.
   * - R2
     - The timer started from CLK before the registered row address arrived, so back-to-back
       accesses to different rows opened the old row.
     - serious
     - The sequencer toggles ``go`` from the same registers as ``ra``; the timer starts on each
       edge of ``go`` and raises ``wlen`` after a replica of the predecoder's nand3 and
       inverter. One d_cosim output delay is used at every corner.
     - ``function`` bench at every corner (back-to-back rows across mats, a read after an
       idle cycle); ``access`` bench (a read after a row of the other mat).
   * - R3
     - ``wr`` and ``wm`` reached no block, so reads drove write data and byte writes wrote
       both bytes.
     - serious
     - Timer ports ``go rd wr wm[1:0]``; ``wen[b]`` only on writes with ``wm[b]``, ``dlat``
       only on reads.
     - ``function`` bench: a BE=01 write read back, DOUT held across a write and a refresh.
   * - R4
     - The standard pfet has about 1.0 V of threshold at ss and -40 C against 1.17 V of drive
       from VBLP, so the PMOS-first latch barely turned on.
     - serious
     - The sensing pair is ``pfet_01v8_lvt`` (0.55 to 0.66 V at ss, -40 C).
     - ``offset`` row at ss, 1.62 V; ``access`` row at ss_cold; ``function`` at ss_cold and sf.
   * - R5
     - Restore energy with the latch's loads and the unbudgeted enable and precharge lines
       exceeded 3 pJ.
     - serious
     - The row counts one activate, restore and precharge cycle with the pin buffers; DOUT's
       external load is printed beside it.
     - ``energy`` row: 5.58 pJ at tt in the first cut, 2.93 pJ after the redesign of C1.
   * - R6
     - Noise sampled at ``saep_n`` missed the aggressors' swing while the victim still senses.
     - moderate
     - Noise is taken from word-line rise to the end of restore with the victim's latch held
       off (``dram_array`` gives column 7 and its neighbours their own enables); the margin
       deducts that window's noise from the same draw.
     - ``noise`` row at every corner; ``margin`` row (see C3); ``coupling`` row on the drawn
       mat.
   * - R7
     - REF with CS high was lost.
     - moderate
     - Owed refreshes are counted (see S1).
     - ``function`` bench (REF with a read and with a write);
       ``tests/test_sequencer_refresh.py``.
   * - R8
     - Timing used dfxtp_1 at 0.5 fF and 0.8 ns of charge sharing.
     - moderate
     - The d_cosim delay is dfxtp_1 at ss_n40C_1v60 at 11 fF (0.771 ns, from
       ``scripts/liberty_delay.py``).
     - ``access`` row at ss_cold.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - One owed-refresh flag lost every REF after the first during a long CS-high burst; two
       REFs in successive busy cycles refreshed one row.
     - serious
     - The sequencer counts owed refreshes (5 bits, saturating at 31) and serves one in every
       cycle with CS low, also when a new REF arrives in it. With one REF every 625 ns, CS may
       stay high for at most 9.8 us at a time.
     - ``tests/test_sequencer_refresh.py`` (two owed, owed with a new request, a burst of 16,
       and the same bench failing on a single-flag copy of the sequencer).
   * - S2
     - Offset bisection by ``alterparam`` and ``reset`` draws new mismatch at every step, so the
       search converges on the mean.
     - serious
     - ``benches/offset.sp`` steps its input sources with ``alter`` and no reset, and checks
       that the found point still brackets the same draw after the loop.
       ``tests/cases/offset_draw.sp`` shows a device's threshold unchanged through ``alter``
       and a transient, and changed by ``alterparam`` with ``reset``.
     - ``offset`` row; ``tests/test_offset_bench.py``.
   * - S3
     - The access row takes the whole sequencer as one flip-flop's clock-to-output and leaves
       out the routed block's clock tree and output buffers.
     - moderate
     - The sequencer's flow (``scripts/sequencer_flow.py``) constrains CLK pin to output pin
       to 1.0 ns at ss_n40C_1v60 with the 5 % derate and reports the worst (0.951 ns, wm[1]).
       The CLK pin drives the registers with no clock buffer, and ``go`` has a register of its
       own. The d_cosim bridge launches every output at that delay, with dfrtp_1's rise ramp
       at that output's load (``top/sequencer_cosim.spice``).
     - ``access`` row at ss_cold; ``slack`` and ``route`` rows.

Review of the first cut
-----------------------

The landed netlists, benches and measurement code were read against the requirements, and the
core was run once at tt with a supply for each block.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Energy 5.58 pJ at tt against 3 pJ: the lvt pair's gates swung rail to rail, the losing
       line rose in the PMOS phase, and the enables carried about 200 fF each.
     - serious
     - New sense amplifier (``cells/sense_amp.spice``): ``saep_n`` isolates the matched pair
       through lvt devices and feeds its common source through a minimum device for a 0.36 to
       0.65 ns pulse; the pair's nodes then share onto the lines, an lvt nmos latch fires, and
       a restore latch on its own nodes lifts the winning line through lvt devices to
       vdd - vt. Enables and timer drivers sized for it, one VBLP tie a column, the dummy word
       line down once the pair has decided.
     - ``energy`` row with its split by block and the idle current; ``offset`` and ``margin``
       rows re-run.
   * - C2
     - The column slice carried no wire loads, and 0.1 fF between adjacent columns' lines in
       the sense row adds about 9 mV of noise.
     - serious
     - ``top/column.spice`` gives BT, BB and the enable lines estimated wire loads with the
       shields carried through the slice; ``top/core.spice`` puts the residual coupling over the
       shields between every adjacent pair of lines (P4).
     - ``noise`` and ``margin`` rows; the shield fault.
   * - C3
     - The margin's noise term was the drop of the held-off victim's differential below its value
       at ``saep_n``, so coupling slower than the charge sharing was hidden.
     - serious
     - Each margin draw deducts the noise measured as the noise bench measures it: in one held read,
       the victim (column 7, neighbours sensing) against a reference column that stores the same data
       (column 11, held off with its neighbours 10 and 12), from the same word-line rise to where the
       word line starts to fall. The noise bench is the same deck at every corner.
     - ``margin`` and ``noise`` rows; ``tests/test_margin_measure.py``,
       ``tests/test_noise_measure.py``.
   * - C4
     - The offset bench loaded the latch with a MIM capacitor and drove the enables with ideal
       edges; a failed bisection transient reused the old decision.
     - moderate
     - ``benches/offset.sp`` loads the latch with the column assembly (precharge, column I/O,
       sense-row wiring), a bit line of cells with the read cell on one side and the dummy cell on
       the other, and the other columns' enable gates, and drives pre and the enables through the
       timer's own drivers with the timer's edges at ss; every transient must find the restore
       latch's firing, and dout starts from one state in every transient.
     - ``offset`` and ``offset_mean`` rows.
   * - C5
     - CI took 203 CPU-minutes before the extracted mat, the reference reads, the model, the flow
       and the faults were added.
     - serious
     - KLU and the trapezoidal rule in every bench but the energy bench; ``xtrtol`` in the
       co-simulated decks; the margin, noise and bump benches on the critical columns with the
       rest of the array as loads, in six operations a draw (C3); the bump ramp over 100 ns; the
       offset bench without the timer's delay lines.
     - the CPU table in ``README.md``, from the CI run.
   * - C6
     - fs at -40 C and ff at 85 C and 1.62 V were never run.
     - moderate
     - Each block's shortest bench at the crossings (``make crossings``).
     - ``doc/crossings.rst``.
   * - C7
     - A word-line strap on metal 1 cannot be drawn, and an unstrapped poly word line reaches the
       far column 0.1 to 0.2 ns late.
     - moderate
     - Word lines strapped on metal 2 with vias in every cell (``layout/mat.py``).
     - ``layout/wordline_delay.py``: column 0 to column 15 in 0.3 ps at tt and at ss, -40 C
       (8.4 ps with the whole net's capacitance put on column 15), against the timer's 0.45 ns
       from word line to ``saep_n`` at ss_cold; ``access`` and ``margin`` on the extracted mat.
   * - C8
     - The sequencer's outputs reached the input buffers through an ideal bridge with 50 ps
       edges and no output resistance.
     - moderate
     - The bridge's edges and series resistance come from the register's Liberty transition at
       its real load, in ``top/sequencer_cosim.spice``.
     - ``function`` and ``access`` rows; ``tests/test_liberty_delay.py``.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A pair that meets the offset row carries 1.0 pJ of channel charge if its gates swing rail
       to rail, so the plan's table left the row at 3.2 pJ; isolation alone saves little.
     - serious
     - The pair senses only while isolated, at limited overdrive, and a small latch restores the
       line to vdd - vt (C1). Its gates still follow the lines during the restore, which costs
       about 13 fC a column through the pair's gate-to-well capacitance.
     - ``energy`` row (2.985 pJ at tt, extracted mat, CI run of 2026-12-21); ``offset`` row.
   * - P2
     - The CPU budget did not hold against the measured run.
     - serious
     - As C5.
     - the CPU table in ``README.md``.
   * - P3
     - One Cb/Cs and one feedthrough per corner cannot fit both data within 10 mV.
     - serious
     - The behavioural model takes the read signal from block reads at five stored levels,
       interpolated, with the ideal sharing printed beside it; leakage as a table against
       stored level; ``k_plate`` for each data; ``sigma_os`` from a bank of separate
       sense-amplifier instances in one deck.
     - ``model`` row at every corner; ``model_mc`` stretch row.
   * - P4
     - Magic extracts no coupling between bit lines through a grounded shield, so the residual
       would vanish from every extracted bench.
     - moderate
     - One capacitor of 0.036 fF between every two adjacent lines beside the extracted array:
       Magic's unshielded coupling (0.431 fF, ``layout/unshielded.py``) times the published
       shielded to unshielded ratio, for the mat and again for the sense row.
     - ``coupling`` row of ``signoff/mat.toml``; the shield fault; ``noise`` and ``margin``
       rows.

Review of the landed macro
--------------------------

The landed macro was read against the specification and re-run on its costliest cases: the
refresh whose address flips every bit, every mat-and-data case of the read, and the cell's
charge sharing against the sensing instant.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The energy row was measured on the refresh of row 1 after row 0, where one address bit
       flips. The refresh of row 8 after row 7, where all four flip, took 3.234 pJ at tt, and
       pin-buffer outputs, predecode lines and the timer's lines to the sense row carried no
       wire load.
     - serious
     - Every control net carries its estimated wire load (``top/core.spice``,
       ``cells/row_decoder.spice``). The bench writes every row and refreshes all 16 steps of
       the counter, and the row takes the step whose address flips most, with the 16-step mean
       and the read cycle with and without its DOUT loads beside it. The timer, the
       predecoder and the precharge were cut in the same change (``doc/failures.rst``,
       Energy over 3 pJ on the costliest refresh).
     - ``energy`` row: 2.794 pJ on the refresh of row 0 after row 15, mean of the 16 steps 2.681 pJ (the CI run of commit a32da3a on 2026-12-21).
   * - D2
     - ``saep_n`` fell about 0.3 ns after the word line was full, so a stored 1 gave about
       54 % of its settled split, and the access row's 0.22 ns of room was what the window had
       been traded for.
     - serious
     - The read path was measured and kept as a table, and time was taken from the decode
       replica, the mat select and the strobe and given to the sharing window (0.76 ns at ss,
       -40 C against 0.50 ns). The stored 1's fraction of its settled split is printed at
       every corner.
     - ``access`` row and its path table; ``noise`` bench prints ``share1_fraction``
       (72 % at ss_cold, the CI run of commit a32da3a on 2026-12-21); the window table in ``doc/datasheet.rst``.
   * - D4
     - The access bench never timed a bottom-mat read: the first read was untimed and the
       bottom-mat read of FFFF followed FFFF.
     - moderate
     - The reads are ordered so that each mat-and-data case turns all 16 DOUT bits over, after
       each edge of ``go``, and the bench prints each case and the one that sets the figure.
     - ``access`` row: 4.696 ns, set by a stored 1 in the top mat after a falling edge of
       ``go`` (the CI run of commit a32da3a on 2026-12-21); ``tests/test_access_time.py``.
   * - D8
     - The datasheet gave VBLP's current at tt only; at ff_hot VBLP sinks several times more,
       and at ss_cold it sources.
     - minor
     - The idle bench prints VBLP's mean sunk and sourced current over the read's cycle and
       their peaks at every corner; the datasheet's Supplies section gives the worst of each.
     - ``idle`` bench at every corner (the CI run of commit a32da3a on 2026-12-21); ``tests/test_idle_current.py``.
   * - D9
     - The model row compared only the table's own points; a held 1 between VBLP and the
       written 1 read 12.6 mV low at ff_hot.
     - serious
     - Table points at a third and two thirds of that span.
     - ``model`` row, eight check levels.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E4
     - 85 % of the settled split and an access of 4.75 ns or less could not both hold, and the
       word line fell a fixed time after ``go``, so a later ``saep_n`` would have shortened the
       cell's restore.
     - serious
     - Every enable is a window between two taps of one chain of stages, so the word line
       falls ten stages after the restore latch fires, wherever the sharing window ends. The
       window was chosen from a measured table of window, access, margin, written 1 and timer
       energy.
     - ``access``, ``margin``, ``retention`` and ``bump`` rows; the window table in
       ``doc/datasheet.rst``.
   * - E5
     - The 2.85 pJ target had no source: from 3.23 pJ with wire loads still to add, about
       0.55 pJ had to go from the timer, the decoder's logic and the pin buffers.
     - serious
     - The budget table was rebuilt from the measured split; the timer's long-channel delay
       line and pulsed chain became one chain of current-starved stages that switch once a
       cycle, the predecoder's nand3 was halved, and the precharge ties to VBLP at the
       equalizer's middle node.
     - ``energy`` row with its split (the CI run of commit a32da3a on 2026-12-21); the budget table in ``doc/datasheet.rst``.
