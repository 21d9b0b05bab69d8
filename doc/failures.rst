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
   The first cut gave 5.58 pJ at tt against the specification's 3 pJ. A supply for each block
   put 3.46 pJ in the sense amplifiers, 1.55 pJ in the timer and 0.36 pJ in the decoder. Cause:
   the lvt pair's gates swung rail to rail with the bit lines, both lines rose in the PMOS phase
   before the latch decided, and the enables drove 200 fF each. Fix: the sense amplifier below,
   enables and drivers sized for it, and the dummy word line turned off once the pair has
   decided.

Sense amplifier with the lines attached
   A first redesign kept the matched pair on the bit lines and only limited its common-source
   current. At ss, -40 C the pair grew 130 mV to no more than 250 mV in 0.6 ns (gain below 2),
   because the 35 fF lines and their common-mode rise swamped it, so the small latch's offset
   came through. Fix: ``saep_n`` isolates the pair from the lines for its pulse, so it
   regenerates on its own nodes ``st`` and ``sb``, which then share onto the lines.

Restore latch gated by the bit lines
   The restore pmos pair had its gates on the bit lines. At fs the winning line stops at
   vdd - vt (0.85 V), which leaves the losing side's pmos on: the losing line sat at 66 mV and
   static current flowed through the restore (100 fJ a column instead of 60). Fix: the pair is
   cross-coupled on its own nodes ``rt`` and ``rb``, which reach vdd, behind the lvt isolation
   devices.

Restore enable during charge sharing
   The first timer took ``dc`` from ``dh`` through one inverting stage, so ``sar_n`` was low
   from the start of every cycle and both bit lines rose to 0.75 V before sensing. Cause: an
   odd number of inversions. Fix: ``dc`` passes an inverter and a slow stage.

Dummy cell charged by the reference line
   Reading a 0 left the dummy word line up through the restore, so the winning reference line
   charged the dummy cell towards a 1, and VBLP supplied that charge again at the reset
   (about 30 fJ a column reading 0). Fix: ``dwlen`` takes the dummy word line down when the
   pmos pulse ends.

PMOS pulse too long, restore before reconnection
   Two slow stages made the ``saep_n`` pulse 0.64 ns at tt and 1.04 ns at ss, and once the line
   drivers were made smaller ``sar_n`` fell before ``saep_n`` had risen. Fix: the pulse ends on
   the rise of one pmos-limited stage (0.36 ns at tt, 0.65 ns at ss), and ``sar_n`` waits for
   one more slow rise.

Slow read of a 1 at ss, -40 C
   The access bench gave 7.1 ns at ss_cold for DOUT rising. Cause: a restored 1 now reaches
   only vdd - vt (0.83 V), where the read gate's standard nfet had 0.15 V of overdrive, and the
   decode replica held two slow stages in front of the word line. Fix: an lvt input nfet with a
   minimum input pfet in the read gate, and plain inverters in the replica (access 4.75 ns in a
   register-driven copy of the core at ss_cold, schematic).

One VBLP tie a column
   To save charge drawn from VBLP at the start of precharge, one revision tied only BT to VBLP
   and left BB to the equalizer. In the CI run 14 of the 80 margin draws missed and 8 read the
   victim wrong: after a write at ss the latch's own nodes drained into BB through the
   isolation device, and a minimum equalizer with a high threshold in that draw left BB 0.22 V
   above VBLP after 3 ns of precharge (sample 4 at -40 C). Fix: a tie on each line again; three
   of the failing draws then gave 68, 76 and 92 mV.

Cost of the offset bench
   The offset bench with the column's loads and the timer first cost 66 CPU-seconds a draw.
   Fix: the transients after the first stop when the restore latch lets go, a 50 ps step limit
   and eight bisection steps over 80 mV.

Offset search on a narrow band
   The draw check after the search failed at 85 C: 0.5 mV above the point found the latch
   resolved low. Cause: near its threshold the two-stage latch resolves either way over a band
   of up to about 0.9 mV (sample 12 at ss, 85 C: high at 0.625 mV and 1.25 mV, low at 1.0 mV,
   with a 5 ps step and reltol 1e-4 too). Fix: the check stands 1 mV either side of the point.

Layout
------

Bit lines coupled below the shields
   The first extraction of the drawn mat gave 0.016 fF between adjacent bit lines. Cause: the
   bit lines ran 0.3 um past the shields' ends at the sense-row edge. Fix: the shields run to
   that edge.

Bit-line contacts coupled under the shields
   0.0107 fF remained. Cause: the contacts' local-interconnect pads face each other below
   metal 1, where a metal-1 shield does not block Magic's sidewall coupling. Fix: each shield
   drops through a contact to an li pad beside every bit-line contact row. Magic then extracts
   no coupling between bit lines.

Metal-2 enclosure at the VDD strap ends
   KLayout m2.5 and Magic met2.5 errors, because the strap ended at the rail's edge. Fix: the
   strap runs past each rail.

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

Ringing on the supply currents
   With the trapezoidal rule the energy bench read 0.24 pJ of charge sourced by VBLP at tt,
   where gear gives 0.18 pJ with the same circuit. Cause: the current of an ideal source on a
   stiff node alternates sign from one time point to the next, and VBLP counts at max(i, 0).
   Fix: the energy bench integrates with gear; the other benches keep the trapezoidal rule
   and KLU, which cut a margin draw from 146 to 51 CPU-seconds with a result within 0.4 mV.

Storage node of the extracted mat
   The retention bench stopped with "no such vector xtop.xc0_7.sn" on the extracted mat, whose
   flat netlist names the node ``xc0_7_sn``. Fix: the bench takes the name the netlist uses.

Margin reference read with a different written level
   The first margin bench with a reference read of the same row gave a noise of 7.0 mV for a 1 at
   ss, -40 C, where the noise bench gave 3.6 mV. Cause: a written 1 depends on the level it
   overwrites (0.735 V over 0 V, 0.763 V over a restored 1), so the two reads of one cell started
   17 mV apart. Fix: the held reads read cells that an active read has just restored.

Coarse steps in the sensing benches
   At sf and 1.98 V, 100 ps steps gave a bump noise of 16.9 and 16.5 mV against 5.6 and 2.3 mV at
   50 ps. Cause: the differential moves about 0.7 V/ns just after the word line rises, and two
   separate reads landed on different time grids. Fix: the noise now comes from two columns of
   the same read (below), which share one grid; at 100 ps the bump margin is within 1.6 mV of a
   50 ps run.

Word-line fall in the noise window
   The reference read's word line fell 20 to 30 ps before the aggressed one, and the last
   picoseconds of the window held the fall's feedthrough in one read only (10.5 mV of noise for a
   0 at ss, where the difference stayed near 2 mV until then). Fix: the window ends where the word
   line first drops below 90 % of the supply.

Cost of the margin draws
   The 80 margin draws took 144 CPU-minutes in CI, 1.8 minutes a draw. Cause: 12 operations a
   draw, because the reference reads needed a second write and restore. Fix: column 11, which
   stores the victim's data, is held off with columns 10 and 12 in the same read as the victim,
   so a draw is six operations (62 CPU-seconds nominal). The same read removes what every column
   sees alike: between two separate reference reads column 11 moved by up to 1.5 mV.

Hold gate behind the timer
   The margin's signal of a 1 read 28 mV high at ss, -40 C. Cause: the bench's hold gate was a
   logic gate, so the held columns sensed 0.23 ns after the timer's lines while the signal was
   still rising. Fix: transmission gates, which leave the held group 40 ps behind.

Slow word line at ss, -40 C
   The 40 margin draws at -40 C came down to 33 mV. Cause: the word-line driver had been made
   smaller for energy, so the word line took 0.5 ns to rise and the charge sharing that the timer
   waits for started late. Fix: a 1.5/4 um driver for the word lines and a 0.84/2 um driver for
   the dummy word lines, which only cancel feedthrough (nominal margin 65 to 85 mV at ss_cold).

Step collapse in the offset bench
   With the timer replaced by its drivers, every offset transient stopped with "timestep too
   small" on the word-line source. Cause: the load standing for the other columns' pre gates was
   one nfet with drain and source on the VBLP source. Fix: its drain, source and body are on VSS.


Retention read deck at ss, -40 C
   At the corner crossings the retention bench read margins of 149 mV whatever the stored level
   (0.47 to 0.62 V) at ss and -40 C, and so found no 30 mV level. Cause: the read deck carried
   the hold deck's gmin of 1 fS; its operating point did not converge at -40 C (gmin and source
   stepping failed) and the bit lines drifted to 0.63 V. Fix: only the hold deck lowers gmin;
   the 2.5 ns read deck keeps the default, and reads 12.5 mV for a stored 0.47 V there.

CI wall time near its limit
   The CI run in a fresh clone on 2026-12-21 took 33.9 minutes on 8 cores against 35. Cause: the
   planted circuit fault failed the access row, one co-simulated run of 7.2 minutes that ran alone
   after the rows, with seven cores idle. Fix: the circuit fault is a slip in the sense
   amplifier's matched pair that the offset_mean row catches; its 200 draws spread over the
   workers (7.7 CPU-minutes, 62 s wall on 8 cores); the next CI run took 26.9 minutes.

Access with the routed sequencer
   With the routed sequencer's delay in the d_cosim bridge, read access at ss, -40 C came to
   5.09 ns against 5 ns (``signoff sim`` of the access bench, extracted mat). Causes: the stock
   clock tree put two levels of clkbuf_16 (0.50 ns) in front of the registers, whose async
   reset made them dfrtp_1 with their own feedback on the ``go`` net (1.45 ns CLK pin to
   output, derated); and in the column I/O, a restored 1 at VDD - Vt drove the read gate's
   1.26 um lvt pull-down so weakly that x took 1 ns to fall. Fixes: no clock buffers in the
   sequencer, and the toggle in a register of its own (0.951 ns); the read gate's pull-down
   doubled and ``dlat`` fired with the restore latch (4.78 ns).

Kick of a wide read gate on the offset
   Doubling the read gate's pull-down as one 2.52 um leg moved the mean offset of 100 draws at
   ss, 85 C from -0.76 mV to -2.06 mV, outside +/-2 mV: as ``dlat`` rises, the leg's middle
   node jumps to x and kicks BT through the input device. The leg in the other order kicked
   the other way (+2.27 mV over 20 draws). Fix: two 1.26 um legs in opposite order, whose kicks
   cancel (-0.42 and -0.25 mV over 100 draws at -40 C and 85 C).

Fanout limit on the CLK pin
   Once the CLK pin drove the 35 registers directly, the flow counted two violations: the SDC's
   design-wide ``set_max_fanout 10`` also bound the CLK port. Fix: the SDC sets no fanout limit
   (the Liberty's slew and capacitance limits stay, and the CLK pin is held to 0.11 pF), so
   every violation the reports give is counted.

Retention at 25 C outlasting its record
   ``make sim CORNER=tt`` stopped at the retention bench: at tt and 25 C the stored 1 was still
   at 0.654 V after the 50 ms hold record, above its 30 mV level of 0.509 V, so the script found
   no crossing and failed. Cause: the record was sized for 85 C and 70 C. Fix: where the node
   has not crossed, the script holds a second record of 2 s (103.5 ms read at tt, 1.62 V).

Energy over 3 pJ on the costliest refresh
   Moved to the refresh that flips every address bit, the energy row read 3.245 pJ at tt, and
   3.342 pJ once every control net carried its wire load (scratch core deck driven at the
   sequencer's launch time, schematic blocks with the extracted mat). Cause: the decoder's
   logic (0.70 pJ with the word lines) and the timer (1.21 pJ), whose eight l=1 delay stages
   and pulsed chain switched slow, wide gates twice a cycle. Attempt 1: the precharge ties at
   l=0.5 and 0.3, so that the tie on the low line would source less; VBLP's share fell from
   0.177 to 0.133 pJ but the longer gates added more on ``pre`` (3.277 and 3.251 pJ). Attempt 2:
   the timer as one chain of current-starved stages with an xor a window, the predecoder's
   nand3 at 0.64 um: 3.015 pJ, the xors at twice the minimum with slow taps burning 0.45 pJ.
   Attempt 3: minimum xors fed from restoring inverters, the precharge tied at the
   equalizer's middle node, and a restore of ten stages: 2.815 pJ on the co-simulated energy
   bench, and 2.794 pJ once the equalizer's halves were lvt (below), CI run of commit a32da3a.

Starved stages that stored their own charge
   A delay stage starved by one long device got faster as the device got longer: l=8 gave
   0.075 ns at tt against 0.23 ns at l=4 (a ten-stage chain, one-off ngspice runs), because
   the starver's inverted channel charges the stage's middle node and feeds the output edge. Fix: two l=1 starvers in series on each
   side (0.13 ns at tt, 0.23 ns at ss, -40 C), and more stages for a longer delay.

A window that depended on the edge of go
   The first chain used stages starved on one side only. Their slow edge crossed the next
   gate's threshold at a different point for a rising and a falling tap, so the PMOS pulse
   was 0.95 ns after one edge of ``go`` and 0.4 ns after the other at ss, -40 C. Balanced stages
   fixed the pulse, but with three long stages in the sharing segment the window still
   differed by 0.05 ns between the two edges at ff, 85 C, and the model row read 10.27 mV
   there: the compare deck's read of a 0 and the table read fell on different edges while
   the line was still sharing quickly. Fix: each kind of stage in an even number (two long,
   two short, two inverters), which gave 3.46 mV at ff, 85 C (model bench, one run).

Access with a longer sharing window
   In a scratch core deck driven at the sequencer's launch time (outside CI), a sharing window
   of 0.88 ns at ss, -40 C (four long stages) read 4.74 ns, with no room under the 4.75 ns
   target; a restore latch at 0.84 um gained 0.15 ns but cost 0.09 pJ a cycle. Fix: time taken outside the sharing: the decode replica cut to the predecoder's
   nand3 and inverter (the word lines not addressed stay below 0.05 V at ss, tt and ff),
   the mat select's inverter doubled (0.14 ns), and ``dlat`` opened at the end of the PMOS
   phase (0.1 ns). The window is 0.76 ns at an access of 4.696 ns (CI run of commit a32da3a).

Precharge halves too weak in one mismatch draw
   With the tie moved to the equalizer's middle node and both halves plain nfets, draw 18 of
   the margin row at ss, -40 C left column 11's lines 0.2 V apart when the next read began,
   because the half on the high line has its source near VBLP (1.17 V of gate drive against a
   threshold near 0.75 V). Its operating point also failed every stepping method, and the run
   hung in the transient operating point until signoff's 30 minute limit (CI run of commit
   d51015a). A teraohm shunt on every node found the operating point, but the draw then read
   a margin of 28.9 mV, the unequalized reference column counted as 80 mV of noise. Fix: the
   halves are lvt; the same draw then finds its operating point without the shunt and reads
   103.8 mV (one run of that draw's deck outside CI).

Model read signal between table points
   The model row compared the model only with reads of the written levels, which are points
   of its own read table, and the table had no point between VBLP and the written 1. A check
   read of eight levels that are no table points (``signoff sim`` of ``model_check`` at
   ff_hot, commit 4b0bb70) read a held 1 up to 12.60 mV low: 110.72 mV against the
   transistors' 123.32 mV at 0.787 V. Cause: over that 0.61 V span the transistor signal's
   slope falls from about 385 to 253 mV/V, and the model drew one straight line across it.
   Fix, the first attempt: table points at a third and two thirds of the way from VBLP to the
   written 1. The largest check-read error became 1.63 mV at ff_hot and at most 2.03 mV at
   any corner (one ``signoff sim`` run a corner, on the code of commit 27a11cd).
