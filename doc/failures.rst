Design failures
===============

Each failure met while building the macro, with its cause and its fix.

Circuits
--------

Output latch polarity
   The first column I/O drove DOUT from ``qb`` through two inverters, giving the inverse of
   the stored bit. Cause: the set-reset pair's ``q`` follows BT, not ``qb``. Fix: the output
   driver takes ``q``.

Word-line enable polarity
   ``wlen`` came out of a single inverting buffer fed from the and gate's output, so it was
   high while idle. Fix: the buffer takes the nand output ``wln``.

Sense amplifier with no gain in the PMOS phase
   A first cut with the lvt pair at L = 1.0 um had not resolved 1.6 ns after ``saep_n`` at
   ss, -40 C. Cause: an fT near 1 GHz at that length, so the gate capacitance swamps the
   regeneration. Fix: L = 0.5 um at the same area (fT about 4.3 GHz).

Sense amplifier load over the bit-line budget
   The latch loads each bit line with about 15 fF in its off state against a 6 fF allowance,
   so Cb is near 27 fF against a 22 fF budget. Cause: the kit's lvt mismatch coefficient
   (10.9 mV um) needs at least 3.7 um2 a device for 8 mV of sigma. Mitigation: L = 0.5 um
   and shared-drain fingers; the 28 to 33 fF storage capacitor keeps Cb/Cs near 1. Not fixed.

Slow NMOS phase
   The NMOS phase takes about 0.6 ns at ss, -40 C against 0.3 ns in the timing budget. Cause:
   32 fF of inversion gate capacitance of the large PMOS pair on each line. Widening the NMOS
   pair to 2 um and its enable to 4 um gained 0.25 ns. Not fixed.

Output keeper stronger than the read gate
   With the 16-device column I/O, a 0 read after a 1 left DOUT at 1 at ss, 1.62 V, -40 C
   (margin bench, ``read_ok = 0``). Cause: the always-on keeper's nfet (W 0.42, L 1) held the
   latch node against two series ``pfet_01v8`` of the read gate, whose threshold is near 1 V
   there. Fix: the keeper is a clocked inverter, off while ``dlat`` is high. Reads 1-0-1 are
   right at ss and sf, 1.62 V, -40 C in a transient of the core.

Late precharge at ss, -40 C
   ``pre`` was still rising 9.8 ns after ``go`` at ss, 1.62 V, -40 C, leaving about 0.5 ns of
   precharge in a 10 ns cycle. Cause: the latch was released, and precharge started, as late
   after the word line fell as the latch had been enabled after it rose (1.9 ns at ss). Fix:
   the latch is released about 0.5 ns after the active window closes (two L = 0.5 um stages
   and two inverters), and ``pre`` returns four inverters later. At tt the word line falls at
   4.7 ns, the latch lets go at 5.0 ns and ``pre`` is back by 5.2 ns after ``go``.

Refresh energy over the limit
   The energy bench gives 5.58 pJ at tt against the specification's 3 pJ (schematic, the
   ``signoff run`` of this revision; 5.38 pJ before the timer change above). In a copy of the
   energy deck with a supply for each block, before that change, the sense amplifiers took
   3.3 pJ and the control 1.9 pJ. Cause:
   in the PMOS phase both bit lines of every column rise from 0.45 V before the latch decides,
   and the losing line is then discharged by the NMOS pair; the large matched pair and its
   enable lines add to it. Not fixed; the row is pending.

Static current into VBLP
   After the first access, about 3.5 uA flows from VDD through the sense amplifiers into
   VBLP at rest (energy bench at tt, before the timer change). The likely cause, not proven,
   is the latch's common PMOS source node, left near VDD when ``saep_n`` rises, bleeding
   through the low-threshold pair into the precharged bit lines. It costs about 0.06 pJ a
   cycle. Not fixed.

Logic
-----

Port named ``ref``
   The sequencer did not compile in Icarus or Yosys. Cause: ``ref`` is a SystemVerilog
   keyword. Fix: the RTL port is ``refresh``; the macro pin stays REF.

Simulation
----------

Set-up time of the kit's models
   A 30 ns core transient took 112 s of set-up. Cause: each instance of a kit device expands
   its own copy of every binned model, which grows with the square of the instance count
   without ngspice's ``ngbehavior=hsa``. Fix: every run uses ``hsa`` (signoff sets it), which
   cuts the set-up of 1,200 devices from 44 s to 4 s.

Second transient with d_cosim
   A second ``tran`` in one ngspice session gave sequencer outputs stuck at 0, with exit
   code 0. Cause: the Icarus simulation can't be restarted. Fix: one transient a run; the
   victim-off reads of the margin bench are later cycles of the same transient.

Coarse time step at the sequencer's inputs
   The sequencer launched up to one time step late. Cause: the input bridges sample only at
   the simulator's time points. Fix: benches that measure time bound the step near CLK edges.

Read transients per level in the retention bench
   One read transient per stored level cost 22 s of CPU each, over the bench's budget. Fix:
   one read transient with a different level in every other column.

Default gmin in the retention bench
   ngspice's 1 pS gmin across every junction added about 1.6 pA at the storage node and
   shortened the retention time by 30 %. Fix: the retention decks set ``gmin=1e-15``.

Noise bench, reads with different history
   The first noise bench reported 21.2 mV at tt. Cause: the floating source node of the
   victim's held-off latch decays between reads, so it pushed the bit line by different
   amounts in the reference and the aggressed read. Fix: each pair of reads follows the same
   two writes.

Noise bench, edge parity of ``go``
   The next version reported 14.1 mV. Cause: the reference and the aggressed read fell on
   opposite edges of ``go``, and the timer's word line is about 80 ps longer on one edge, so
   the word-line falls did not line up. Fix: both reads of a pair fall on the same edges.

Co-simulation time steps in the sensing benches
   A margin draw through d_cosim cost about 300 s of CPU, and bump's 1 us ramp about 1,250 s.
   Cause: the co-simulated sequencer's pin edges and events more than double the time points
   of the core. Fix: the margin, noise and bump benches drive the core's register-side pins
   with sources at the sequencer's launch times (``scripts/core_stimulus.py``); the function,
   access and energy benches still run the sequencer.

Margin noise counted the helping direction
   The first margin bench took the largest change of the victim's differential in either
   direction, so charge sharing that goes on after ``saep_n`` and helps the read counted as
   noise. Fix: the margin deducts the change against the data only (a fall for a stored 1, a
   rise for a stored 0).

ngspice measure named after a node
   A ``meas`` named ``dout7`` would have overwritten the vector ``v(dout7)``. Fix: measures
   have names of their own, and every crossing starts at -1 and is checked before use.
