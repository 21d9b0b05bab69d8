Corner crossings
================

The specification asks for each block's shortest bench to be run once, outside CI, at the
crossings that its ranges allow: slow and cold, fast and hot at low supply, and passives against
transistors. ``make crossings`` runs them with ``signoff sim benches/crossings.toml BENCH --corner
CORNER --samples 0`` for the offset, margin, noise, access, retention and bump benches. The
figures below come from that run on 2026-12-21 (one folder a corner, logs kept outside the
repository), on the tree of commit aed7146, before the column I/O's read gate, the timer's output
strobe and the sequencer's launch delay were changed (commits 02c185f and 5742409); only the
access bench at fs, -40 C was run again on the later tree (see below). Every figure is
nominal (no mismatch draw). The circuits are the schematic blocks of ``cells/`` with the
extracted netlist of the drawn mat (``build/gds/mat.gds``, Magic extraction with coupling
capacitance) in their place of the array.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - T (C)
     - R, C files
     - why
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - the specification's slow corner, for reference
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
     - passives against transistors: slow devices, fast wires
   * - fs_cold
     - fs
     - 1.62
     - -40
     - typical
     - weak p-channel latch half against strong n-channel access, cold
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
     - fast and hot at low supply: most leakage with least written level
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 85
     - high
     - passives against transistors: fast devices, slow wires

Results
-------

Margin is the worst of the six operations of ``benches/margin.sp`` (signal minus neighbour
noise, held columns included). Retention is the time until a stored 1 with its bit line at 0 V
falls to the level whose read margin is 30 mV (``scripts/retention.py``); its row is at
1.62 V (the 1.98 V run is printed beside it).

.. list-table::
   :header-rows: 1

   * - bench (limit)
     - ss_cold
     - ss_cold_rc_low
     - fs_cold
     - ff_hot_low
     - ff_hot_rc_high
   * - margin, mV (at least 30)
     - 85.4
     - 85.4
     - 79.4
     - 123.0
     - 207.8
   * - stored 1 level after write, mV
     - 736
     - 736
     - 709
     - 850
     - 1125
   * - noise, mV (at most 10)
     - 1.33
     - 1.33
     - 1.27
     - 1.59
     - 1.91
   * - access, ns (at most 5)
     - 4.69
     - 4.69
     - 4.78
     - 3.10
     - 2.40
   * - bump margin, mV (at least 30)
     - 91.9
     - 91.9
     - 92.3
     - 88.3
     - 88.2
   * - offset, nominal, mV (resolves)
     - -0.47
     - -0.47
     - -0.16
     - -0.16
     - -0.16
   * - retention at 1.62 V, us (at least 20)
     - above 50 000
     - above 50 000
     - above 50 000
     - 1452
     - 1452

What the run shows
------------------

* Every block works at every crossing and every row measured there is met.
* On the tree of aed7146, fs at -40 C was the worst crossing for read margin (79.4 mV) and
  access time (4.78 ns, 0.09 ns later than ss_cold's), with the sequencer taken as one
  register (0.771 ns). On the tree of commit 93431e1, with the sequencer launched at its routed
  delay (0.951 ns) and the new read gate, ``signoff sim benches/crossings.toml access --corner
  fs_cold`` gave 4.42 ns on 2026-12-21 (extracted mat), against 4.78 ns at ss_cold in CI: the
  stronger pull-down helps most where the n-channel devices are fast. The other benches were
  not run again at the crossings after that change.
* The rc crossings give the same figures as their process corners. The design holds no resistor
  or capacitor from the kit: the storage capacitor is an nfet gate, and the wire loads are fixed
  estimates (``top/column.spice``, ``top/core.spice``) or the mat's extracted capacitance, none
  of which reads the kit's res and cap corner files. So these two columns show that the design
  has no kit passive to spread, not how much the wires spread. That spread is not modelled here.
* At -40 C the retention bench gives no time: after 50 ms of hold (its whole record) the stored 1
  is still at 0.736 V (ss; 0.720 V at fs) against a 30 mV level of 0.510 V. Leakage at -40 C is too small to
  measure in that record, so the figure is a bound. At the first attempt the bench's read deck
  did not converge at ss and -40 C (see ``doc/failures.rst``); it was mended and the retention row
  was rerun at all five crossings with the mended script.
* The nominal offset decision is at the bench's half-step (0.16 mV) or its next (0.47 mV) in
  every corner; the offset row itself is a mismatch figure and is judged in CI at ss, 1.62 V,
  with 100 draws at -40 C and 100 at 85 C.

What was not run here
---------------------

* Mismatch draws at the crossings: each figure above is one nominal run.
* The function bench (every word, two patterns) and the energy bench at the crossings (CI runs
  both at the five corners of the lock, see the README): the
  function bench is the longest of the project, and the crossings ask for the shortest bench of
  each block. The read and write paths of every block are in the margin bench.
* The sequencer: it has no SPICE corner; its flow times it at ss_n40C_1v60 and ff_n40C_1v95.
