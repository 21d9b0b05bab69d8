fringe-shield datasheet
=======================

fringe-shield is a 256-bit embedded DRAM macro (16 words of 16 bits) on SKY130 for an
accelerator's scratchpad. Every figure below names the run that made it and whether it comes
from the schematic, an extracted layout or the model. "Extracted mat" means the drawn mat
(``layout/mat.py``), extracted by Magic with its capacitance, with the schematic netlists of the
other blocks.

Design
------

Each cell is an ``nfet_01v8`` access device (W 0.42 um, L 0.5 um) and an ``nfet_01v8`` gate
used as storage capacitor (W 2 um, L 1.5 um, plate at VDD). The storage node carries 32.1 fF at
0 V falling to 27.5 fF at 0.8 V, with the plate at 1.8 V (tt, the storage gate and the access
device's junction, small-signal at 1 MHz; a one-off ngspice run of the schematic cell on
2026-12-21, not part of CI). Two mats of 8 rows on either side of the sense row form open bit lines. A grounded
metal-1 shield runs between every pair of adjacent bit lines and outside the outer two, and is
tied to VSS at both ends of the mat. The word lines are poly strapped on metal 2. A cell with its
share of shield is 2.300 x 2.880 um (6.62 um2); a mat is 39.325 x 28.445 um (``make layout``). Each mat carries a dummy row whose storage nodes are reset to VBLP while the
bit lines precharge, so that the mat not read gives the reference line the same word-line
feedthrough and load.

A read is destructive. Charge sharing sets the signal, ΔV = (Vs - Vblp)/(1 + Cb/Cs). The
cross-coupled latch on each column senses PMOS first: for a pulse of ``saep_n`` its
``pfet_01v8_lvt`` pair is isolated from the bit lines and regenerates on its own nodes from a
current-limited common source, then shares its decision onto the lines, where an lvt nmos latch
and a small restore latch complete the read. The restore lifts the winning line through lvt
isolation devices to about vdd - vt, which is all the cell takes. The sequencer registers every
command on the rising edge of CLK and toggles ``go`` once per operation; a self-timed timer
started by each edge of ``go`` runs precharge release, word line, the pmos pulse, the nmos and
restore phases, the output strobe or the write enables, and precharge again.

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
       for a boosted word line. A written 1 therefore sits a threshold below VDD (0.89 V at
       ff, 85 C, 1.62 V: 0.865 V written in the retention bench of the CI run of 2026-12-21,
       extracted mat).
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

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V; the cell plate is VDD
   * - VBLP
     - supply
     - bit-line precharge, 0.45 V at every supply and temperature
   * - CLK
     - in
     - the rising edge samples the command; one operation per cycle
   * - CS, WE
     - in
     - CS high and WE low reads; CS and WE high write
   * - REF
     - in
     - refresh request, served in a cycle with CS low; requests met with CS high are counted
       and served one in each later cycle with CS low
   * - A[3:0]
     - in
     - word address; A[3] selects the bottom mat
   * - DIN[15:0], BE[1:0]
     - in
     - write data and byte enables; a byte not enabled is restored as read
   * - DOUT[15:0]
     - out
     - read data, held until the next read
   * - RST_N
     - in
     - clears the sequencer, the refresh row counter and the owed count

Refresh
-------

Every row must be refreshed within the 20 us retention of the specification. Sending one REF
every 625 ns refreshes all 16 rows in 10 us. The sequencer counts up to 31 owed requests, so
the count never limits a burst; retention does. CS may therefore stay high for at most 9.8 us
at a time (10 us, less the 16 cycles that the owed refreshes take afterwards), and idle cycles
must follow at once.

Stored levels
-------------

The levels a read finds on the storage node of the critical cell, from the margin and bump
benches of the CI run of 2026-12-21 (extracted mat). A written 1 sits a threshold below VDD
because the word line is not boosted.

.. list-table::
   :header-rows: 1

   * - condition
     - stored 1
     - stored 0
   * - ss, 1.62 V, -40 C, 40 mismatch draws
     - 695 to 757 mV
     - -33 to -30 mV
   * - ss, 1.62 V, 85 C, 40 mismatch draws
     - 747 to 804 mV
     - -34 to -33 mV
   * - tt, written at 1.62 V, read at 1.98 V (bump)
     - 1076 mV
     - 224 mV

The bump-up case lifts a stored 0 by about 0.26 V through the plate (72 % of the 0.36 V step),
so its signal falls to 91 mV against VBLP; the bump row still meets 30 mV with 88.2 mV at its
worst corner.

Performance
-----------

The specification's rows, their figures and the runs that made them are in the table of the
README.
