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
     - ``energy`` row: 5.58 pJ at tt, *open* (the restore of the PMOS-first latch, see
       ``doc/failures.rst``).
   * - R6
     - Noise sampled at ``saep_n`` missed the aggressors' swing while the victim still senses.
     - moderate
     - Noise is taken from word-line rise to the end of restore with the victim's latch held
       off (``dram_array`` gives column 7 and its neighbours their own enables); the margin
       deducts that window's noise from the same draw.
     - ``noise`` row at every corner; ``margin`` row; coupling row on the drawn mat (*open*,
       not drawn yet).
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
     - Not built yet: the sequencer's flow must report its worst CLK-pin to output-pin delay
       at ss_n40C_1v60, clock tree and buffers included, constrain it, and that delay
       replaces the d_cosim delay.
     - *open* (``access_clock_tree`` in ``signoff/pending``).
