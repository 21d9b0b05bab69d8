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
