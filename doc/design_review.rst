Design review
=============

The findings below come from the design review of the plan, which was held
before any design work with only the requirements and the plan to go on. Each
came with a failing case, and the plan was fixed before the first cell was
drawn. No limit was eased. The last column names the bench, row or run that
covers the case. Where that test is not built yet, the finding has a row
``esktile:review:N`` in ``signoff/pending``.

.. list-table:: First review of the plan
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Write of "1" at SS, 1.08 V, -40 C. A minimum-length write device leaves
       N1 at 0.46 V, the rising N1 lifts N2 to 0.5 V, MN2 cannot pull N2 down,
       and MP2 restores the old value when RWL rises.
     - high
     - MW is 0.50/0.50 um, so the reverse short-channel effect lowers its
       threshold. The write bench reports the window end when a cell never
       flips. On the extracted cell it takes MN1's source on WWL as well
       (third review, cases 11 and 12). The cell-level write of "1" then
       meets 2.0 ns at every corner (1.21 ns at ss -40 C) and in 80 samples
       (1.74 ns). Through the real drivers on the extracted cross slice the
       slowest write is 1.55 ns at ss -40 C (doc/periphery.md, section
       "Write").
     - ``write_cell``, ``write_cell_mc`` and ``write_time`` (met);
       ``write_time_mc`` misses (listed); ``pattern`` at sf is not built yet
   * - 2
     - The long write device leaks. With WBL idling at 0, a stored "1" at a
       0.27 V supply was lost at fs and ss at 125 C, and the standby ratio of a
       stored "1" fell from 26x to 8.8x.
     - high
     - WBL idles at VCC, so MW sees no drain-source voltage under a stored
       "1". Every bench idles WBL at VCC. The drv bench holds WBL on the cell
       supply at every step, and ``retention`` and ``retention_mc`` judge it
       on the extracted cell at every corner and over 40 samples at tt and
       fs (doc/cell_sizing.md). MW turned out to move the stored-0 lobe by
       2 mV at most, and the pull-up MP2 sets it. On the extracted cross
       slice the WBL drivers clamp WBL to VCC in standby, and a checkerboard
       of both values in one row and one column is kept through 2 us of
       standby at every corner, -40 and 125 C, with at least 296.6 mV
       between the nodes (doc/periphery.md, section "Standby").
     - ``retention``, ``retention_mc``, ``standby_hold`` and ``standby_ratio``
       (met)
   * - 3
     - The leak bench counted a whole RWL driver against one cell, which gave
       a ratio of 1.2x to 2.9x for a cell whose own ratio is 26x to 42x.
     - high
     - The ratio is taken at the cell's own pins. Driver standby power is
       reported per row, and the block's standby power is a stretch row. The
       RWL driver gets a stacked or long-channel output stage. On the
       extracted cell the stored "0" then gave 7.05x with MW at 0.50/0.50 um,
       because MW leaks from WBL into N1. The MW study of doc/cell_sizing.md
       (section "Standby power") set MW to 0.70/0.30 um, which gives 8.48x
       and keeps every write and retention row. Finding 16 later kept the
       RWL output stage at L = 0.13 um for the wake. The standby bench gives
       each driver's power per supply: 239.6 pW for the RWL driver and
       1179 pW for a row with its WWL driver at tt 27 C (doc/periphery.md,
       section "Standby power").
     - ``standby_ratio`` from ``benches/leak.sp``, met; ``leak-hand`` in
       ``tests/cell_benches.test``; ``driver_standby`` (stretch);
       ``block_standby`` (stretch, 25.23 nW on the whole block at tt 27 C)
   * - 4
     - A sleeping bank with RBL floating drifts to mid-rail within a
       millisecond, and the static sense inverter then draws 2 to 22 uA per
       column.
     - high
     - RBL stays precharged in standby. The floating case is kept only as a
       cell-level leakage figure for the datasheet. The standby bench holds
       RBL precharged on the whole block, and each sense inverter then draws
       116.4 pW at tt 27 C.
     - ``standby`` with RBL precharged on ``lcsram16x16``
       (``column_standby`` and ``block_standby``, stretch);
       ``esktile:review:4`` in ``signoff/pending`` for the gated periphery
   * - 5
     - A WWL-to-RWL delay counted in 40 ps sequencer ticks needs a 25 GHz
       clock, which the kit's flip-flop (0.29 ns clock to Q at the slow
       corner) cannot run.
     - medium
     - The delay is a ``write_delay`` inverter chain inside the block, with its
       stage count in the block dict. The sequencer runs at 500 MHz at most.
       The chain is laid out and extracted with the cross slice, and the
       write path study chose two stages (0.27 to 0.44 ns from WEN to WR over
       the corners at 1.08 V).
     - ``write`` (``write_time`` met); ``pattern`` is not built yet
   * - 6
     - Read disturb. A read of "1" pulls RBL to VCC under every unselected cell
       of the column, and an unselected "1" at 0.3 V is pulled to 0.14 V through
       the gate-drain capacitance of MR.
     - medium
     - The isolation bench adds a read of "1" with all 16 cells holding "1"
       and RBL held low for the longest read window. A cell-level disturb
       bench runs the case over 40 mismatch samples. The sequencer
       re-precharges RBL as soon as the data is latched. On the extracted
       cell with the 1.50 um pull-ups N1 dips to 234 mV at the lowest of 40
       samples at tt, under one read of 1 us and under 16 in a row, and no
       value is lost. The isolation bench reads a row of "1" for 1 us over
       a column of "1" on the extracted cross slice, and no cell changes at
       any corner, -40 and 125 C.
     - ``read_disturb`` from ``benches/disturb.sp`` and ``isolation``, met
   * - 7
     - With one compare device missing, the mismatch line never crosses the
       trip, the measure fails and the void run does not count as a catch.
     - high
     - The search bench prints the window end as ``search_ns`` when a line
       never crosses, and the pattern has a one-bit mismatch of both
       polarities in every column.
     - ``search`` fault entry
   * - 8
     - Retention at fs, 125 C and 1.32 V, where the n-well at VDD makes the
       pull-ups weakest. The hold SNM at 0.27 V was 7 mV, and 6 to 14 of 40
       mismatch samples had a closed lobe.
     - high
     - fs runs at 1.32 V and 125 C, sf at 1.08 V and -40 C, and the retention
       Monte Carlo runs at tt and fs. The pull-ups went from 0.30 to 1.50 um
       (1.20 um in the retention study, 1.50 um once the write study had
       moved MN1's source to WWL) and the pull-downs from 0.15 to 0.30 um,
       which raised the stored-0 lobe at fs to 37.4 mV with a sigma of
       9.3 mV over 300 samples. ``make crossings`` adds 40 samples at fs and
       ff, 1.32 V and 125 C (worst 0.245 and 0.20 V), and ``make mc`` 300
       samples at tt and fs (worst 0.255 V at fs).
     - ``retention``, ``retention_mc`` (met), ``make crossings``,
       ``make mc`` (doc/cell_sizing.md, doc/mc/report.md)
   * - 9
     - The quarter-width read fault applied through the dict narrows every read
       device, unloads the RBL, and is not caught (1.87 ns against 2.0 ns).
     - medium
     - The fault narrows only the read device of the cell that the wake bench
       reads (2.29 ns in the schematic runs). If the laid-out design still
       meets 2.0 ns with it, the fault stays in pending with both delays. On
       the extracted cross slice the fault gives 3.00 ns at ss -40 C against
       1.64 ns for the design (doc/periphery.md).
     - ``quarter_width_read`` fault entry, caught
   * - 10
     - CI budget. The first configuration implied 57 transients of the full
       16x16 block, at least 84 minutes on two cores against a 30-minute slot.
     - high
     - Wake, write, isolation and standby run on ``lcsram16x16_cross``, a
       trimmed block with every wire and periphery cell but devices only on
       one row and one column. The full block runs only in the pattern bench
       and one standby point. The wake, write, standby and isolation benches
       run on the slice with ngspice's KLU solver, and their CPU time per run
       is in doc/ci_budget.md. The slice decks take their times as
       parameters, because an operating point of the slice alone takes 7 to
       9 s.
     - ``doc/ci_budget.md``, CI wall time; the pattern bench is not built
       yet, ``esktile:review:10`` in ``signoff/pending``

Second review of the plan
-------------------------

A second reading of the plan and the specification raised four cases. Each
was run on the extracted ``lcsram_bit`` where the cell alone can show it. The
runs are ``signoff run signoff/lcsram.toml`` (rows of our own configuration)
and ``studies/review_sweeps.sh``.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A row storing "0" is read and then written with "1" one cycle later.
       The read leaves N2 at 0.56 V, since MP2 can only discharge it to about
       its threshold, and the write of "1" fails at SS, 1.08 V, -40 C for
       every WWL-to-RWL delay tried up to 3 ns. The other nine corner points
       take 0.15 to 0.88 ns.
     - high
     - Part of this came from the ``uic`` start (third review, case 11), but
       the failure after a read is real (case 12). MN1's source is now on
       WWL, and the write of "1" one cycle after a read takes 1.21 ns at ss
       -40 C.
     - row ``write_cell``, which now includes the write after a read and
       after a write, met
   * - 2
     - A write of "0" holds WBL at 0 for whole clock cycles. At fs, 1.32 V,
       125 C an unselected "1" on the same WBL survived 20 ns and was lost
       after 100 ns, so a slow sequencer clock loses data.
     - high
     - The WBL drive must be timed inside the block, independent of the
       clock. This is now part of the ``wbl_driver`` description, and the
       isolation bench must repeat writes of "0" beside stored "1"s at that
       longest length. With the 1.20 and 1.50 um pull-ups and every write
       device tried, the stored "1" is a stable operating point with WBL at 0
       at fs, nominal and in 40 samples, so the cell no longer limits the
       pulse.
     - row ``wbl_hold`` (1 us at fs), met; ``survive_us`` and ``kept_dc`` of
       ``benches/wbl_hold.sp``
   * - 3
     - The write of "1" relies on MN2 with about 0.1 V of overdrive and was
       never run with mismatch. With the plan's 0.6 ns delay, 28 of 40 samples
       at ss -40 C and 12 of 40 at sf -40 C never flip. The nominal cell also
       fails at ss -40 C on the extracted netlist.
     - high
     - The failures from standby came from the ``uic`` start (third review,
       case 11). With MN1's source on WWL, 1.50 um pull-ups and MW at
       0.50/0.50 um, every one of the 40 samples at ss and at sf -40 C writes
       both values from all three starts, the slowest in 1.74 ns.
     - rows ``write_cell`` and ``write_cell_mc`` (40 samples at ss and sf
       -40 C), met
   * - 4
     - The CAM adds compare gates on N1 and N2, which slow the fall of N2
       during a write of "1", and no CAM row requires words to be written
       through the write path.
     - medium
     - Not built yet. The search bench must load every word through the
       extracted write drivers and ``write_delay``, overwriting the opposite
       value, at every corner at 1.08 V, -40 and 125 C, and count wrong stored
       bits.
     - ``search`` bench; ``esktile:review2:4`` in ``signoff/pending``

Third review: write and retention after the first extracted cell
-----------------------------------------------------------------

The plan's write section changed after the first extracted cell, and five
further cases came with it. The write study of doc/cell_sizing.md (section
"Write") answers them on the extracted cell. The runs named below are
``signoff run signoff/lcsram.toml`` at commit 6467ae8 and the study tools
given there.

.. list-table:: Third review
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - The write and WBL-hold benches started with ``uic``. At ss -40 C the
       standby write began with N2 at 0.56 V instead of 0.30 V and was
       reported as never flipping.
     - high
     - Every transient starts from an operating point and prints its start
       state. From an operating point the VSS cell with 1.20 um pull-ups
       wrote a "1" from standby in 0.92 ns at ss -40 C. The ``no-uic`` test
       fails on any ``uic`` transient under ``benches/`` and ``tools/``.
     - row ``write_start`` (N2 at most 6.0 mV off VCC), met; ``no-uic`` in
       ``tests/benches.test``
   * - 12
     - The write of "1" right after an access of the row fails at ss -40 C,
       because N2 is left near MP2's threshold and MN1 fights MW.
     - high
     - MN1's source moved to WWL (``mn1_source`` in the block dict). With the
       VSS cell the write after an access needed a wait of 2.82 us nominal
       (``studies/recovery_study.sh``). Over 40 samples no wait was enough,
       because three samples fail even from standby, and 40 of 40 samples at
       ss -40 C failed one cycle after an access. With WWL the slowest write of the
       six is 1.21 ns at ss -40 C, and 1.74 ns over 80 samples.
     - rows ``write_cell`` and ``write_cell_mc``, met;
       ``write-paper-topology-fails`` in ``tests/cell_benches.test``; on
       the cross slice ``write_time`` is met and ``write_time_mc`` misses
       (listed)
   * - 13
     - The stored-0 lobe at 0.27 V, fs 125 C 1.32 V, on the extracted cell was
       about 2 mV, and a lobe sigma near 7 mV would close it in some of the
       300 samples of ``make mc``.
     - high
     - Pull-ups 1.50/0.13 um and pull-downs 0.30/0.13 um. The lobe is
       37.4 mV with a sigma of 10.5 mV over 40 samples, 3.6 sigma. MW moves
       the lobe by up to 9 mV, but the shorter devices that would help fail
       the write in some samples, so MW stays at 0.50/0.50 um.
     - ``retention`` and ``retention_mc`` (0.21 V nominal, 0.245 V in the
       worst sample), met; ``make mc``
   * - 14
     - The write threshold was taken from the simulated swing, so a failed
       write could cross at once and report about 1 ns.
     - high
     - Fixed rail levels (N2 below 10 % of VDD for a "1", above 90 % of VDD
       while RWL is high for a "0"), each value over the opposite one, the
       stored value checked on its own after the row is back at VCC, and the
       slowest of the six picked by ``benches/write_worst.tcl``.
     - ``tests/benches.test`` (stand-in cells just past each level),
       ``tests/write_worst.test``, ``write-paper-topology-fails``
   * - 15
     - With MN1's source on WWL, N1 may top out near N2 when RWL rises, and a
       WWL that falls too soon lets MN1 pull a half-written "1" back down.
       The write of "0" runs MN1 against MW.
     - medium
     - WWL stays high for one cycle after RWL rises, and a write that meets
       2.0 ns has N2 under 10 % of VDD by then. MW stays long (0.50/0.50 um).
       In a write of "0" N1 reaches 0.25 V at ff -40 C and 0.33 V at fs
       125 C, both at 1.32 V, against trip points of 0.72 and 0.70 V.
     - ``write_cell_mc`` (40 samples at ss and sf -40 C), met;
       ``write0_margin_mv`` of the write bench

Review of the periphery plan with the settled cell
--------------------------------------------------

The cell was settled with MN1's source on WWL and 1.50 um pull-ups, and the
periphery, block and bench sections of the plan were reviewed against it, with
ngspice runs on the extracted cell and drivers of the reviewer's own sizes.
Findings 19 and 20 came from runs made while judging the cell. The runs named
below are ``signoff run signoff/lcsram.toml`` at the commits given.

.. list-table:: Review of the periphery plan
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - Wake-to-read at SS 1.08 V -40 C with a 4/0.13 um RWL output stage
       took 1.83 ns, and the low-leakage output stages took 1.82 to 2.43 ns.
       The sense trip stays near VDD less the PMOS threshold, so the RBL
       capacitance is the lever.
     - high
     - The output PMOS stays at L = 0.13 um, 4.00 um in four fingers. On the
       extracted cross slice the wake takes 1.64 ns at ss -40 C, of which
       1.38 ns is the RBL discharge (commit f8748b0). The wake study of
       doc/periphery.md weighs the read device and the output stage.
     - ``wake_to_read``, met
   * - 17
     - Block standby at TT 27 C with drivers sized for the wake was 9.1 nW
       against the 1.0 nW stretch row.
     - medium
     - Block standby is budgeted per device and reported with its
       breakdown. The standby bench gives the periphery 21.8 nW at tt
       27 C, 69 % of it the WWL drivers, and cells that all store "0" add
       4.04 nW (doc/periphery.md, section "Standby power"). The whole
       block draws 25.23 nW with all cells storing "0", within 3 % of the
       sum of its parts (section "The whole block in standby"). The header
       on the WWL drivers that the plan allows is not drawn yet.
     - ``driver_standby``, ``column_standby``, ``periphery_standby``,
       ``cell_standby_column`` and ``block_standby`` (stretch);
       ``block-standby-against-parts`` in ``tests/cell_benches.test``;
       ``esktile:review:17`` in ``signoff/pending``
   * - 18
     - A "0" word written over a "1" word with RWL high draws 1.54 mA from
       the WWL driver at ff -40 C 1.32 V.
     - medium
     - The WWL driver and its Metal3 line are sized for 1.6 mA, and the
       isolation bench prints the far-cell WWL level in that case. The 16 um
       WWL driver holds the far cell at 1.19 V (90 %) at ff -40 C 1.32 V in
       the write bench, and at 1.187 V in the isolation bench, which writes
       that word with the other cells of the column at "1" and counts no
       error (doc/periphery.md, section "Isolation").
     - ``isolation`` (met) and ``wwl_level`` (stretch)
   * - 19
     - Standby ratio of a stored "0" on the extracted cell was 7.1x, because
       the long MW leaks from WBL into N1.
     - high
     - MW went to 0.70/0.30 um (doc/cell_sizing.md, section "Standby
       power"), which gives 8.48x and keeps every write and retention row
       (commit bde5a9a). WBL stays at VCC, and on the cross slice its clamp
       holds it at 300.0 mV under a column of "0" at tt 27 C, where a
       stored "0" then draws 15.77 pW against 15.8 pW in the leak bench.
     - ``standby_ratio``, met; ``cell_standby_column`` (stretch)
   * - 20
     - The write of "1" at SS -40 C over 200 mismatch samples, ideal
       word-line edges, took up to 1.87 ns, before the driver delay and the
       far-end WWL edge.
     - high
     - The block write row takes the specification's arc on the cross
       slice with the real drivers, and an own row runs 40 samples at ss and
       sf -40 C. With MW at 0.70/0.30 um the cell's worst of 80 samples is
       1.63 ns. With the real drivers the slowest write is 1.55 ns at ss
       -40 C, and 5 of the 40 ss samples of the write of "1" after a read
       miss 2.0 ns (worst 2.12 ns). On the slice whose idle rows have no WWL
       pull-up, which draws other samples from the same seeds, 1 of 40 misses
       (2.08 ns). A 0.80 um MW did not help and breaks the standby ratio
       (doc/periphery.md, section "Over mismatch").
     - ``write_time`` (met); ``write_time_mc`` misses and is listed in
       ``signoff/pending``

Review of the block, gating and CI plan
---------------------------------------

After the read, write, standby and isolation benches of the cross slice, the
plan gained the gated periphery, the whole block, the sequencer's phases and a
CI budget for what is still to come. Findings 21 to 25 came from one reviewer
with the requirements and the changed plan, who showed each case with small
schematic ngspice runs on the kit's models, and finding 21 was rerun on the
extracted cross slice. Findings 26 and 27 came from own runs on the cross
slice with a seed that CI never uses, 40 samples at ss -40 C 1.08 V. No limit
was eased.

.. list-table:: Review of the block, gating and CI plan
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - The far cell written "1" while the other 15 bits of the row are
       written "0", one cycle after a read, ss -40 C. Those cells' MN1 draw
       from WWL as they flip, WWL sags and the far cell's N1 with it. On the
       extracted slice the write took 1.61 ns after a read and 1.68 ns after
       a write, against 1.55 ns for a uniform word, and 3 of 40 samples passed
       2.0 ns. The write bench writes uniform words only.
     - high
     - The write bench writes the mixed word from each start (cases 6 to
       8), prints its figures apart and counts them in ``write_ns``. The
       mixed word after a write of the opposite word is the slowest write
       at ss and sf -40 C 1.08 V (1.684 and 0.930 ns nominal), so the
       mismatch deck runs it. ``write-mixed-plain`` builds that write a
       second way and agrees within 1 ps (doc/periphery.md, section "The
       mixed word").
     - ``write``, ``write_time_mc`` (listed as unmet in ``signoff/pending``),
       ``write-mixed-plain``
   * - 22
     - WBL drivers on the write header's rail. When WEN rises the header
       charges 16 WBLs and WWL at once, VDDW sags to 0.83 V under a 32 um
       header and the write of "1" after a read slows from 1.20 to 1.70 ns.
     - high
     - The WBL drivers stay on VDD. The header is not drawn yet.
     - ``write`` with the header; ``esktile:review:22`` in
       ``signoff/pending``
   * - 23
     - A read header switched by the OR of RWL_IN alone is off during every
       write, since the written row's RWL rises through the AOI from WR and
       WWL. RWL then peaked at 0.60 V and a written "0" never reached 90 %.
     - high
     - A read-path header is switched by the OR of RWL_IN and WEN. No read
       header is drawn yet.
     - ``write``, ``wake_to_read`` with the read-path variant;
       ``esktile:review:23`` in ``signoff/pending``
   * - 24
     - The header pair of the plan holds only 84.2 % of VDD at the far cell
       at ff -40 C 1.32 V against the 90 % rule, and the pairs that hold it
       draw 1.07 to 2.42 nA at tt 27 C.
     - medium
     - The header and output are sized against both cases and their standby
       current reported. The periphery's goal is at most 6 nW at tt 27 C.
     - gating study, ``standby``; ``esktile:review:24`` in
       ``signoff/pending``
   * - 25
     - The CI budget does not close: about 68 minutes in a slow run once the
       block's benches come, and the own tests, checks and KLayout LVS were
       left out of it.
     - medium
     - The present CI comes down first, with every corner point, sample and
       fault kept. The drv bench bisects at the same 5 mV resolution, the
       write benches run on a slice whose idle rows' WWL drivers have no
       pull-up and share transients, the holds of the standby and isolation
       benches and the wake take larger steps within the stated tolerance,
       the faults run the longest first and the own work runs beside the
       sign-off. Three clean-clone runs side by side at commit eb89bb4 took
       1226, 1225 and 1222 s on two cores each, against 23 minutes, and every row's worst
       figure is within the tolerance of the run at 42aa92e but for the two
       that the mixed word of finding 21 changed (doc/ci_budget.md).
     - ``doc/ci_budget.md``, three clean-clone runs, ``tools/compare_reports.py``
   * - 26
     - The wake over mismatch on the extracted slice: 1.47 to 1.99 ns,
       sigma 0.13 ns, so the mean plus three sigma is 2.08 ns, while the row
       is judged at the corners only.
     - high
     - An own row holds the mean plus three sigma of 40 samples at ss -40 C
       to 2.0 ns, with the read device's width as the first lever. Not built
       yet.
     - ``wake_to_read_mc``; ``esktile:review:26`` in ``signoff/pending``
   * - 27
     - The write tail over mismatch is the latch, not the drivers: an 8 um
       RWL output, four delay stages and a slower RWL on the write path were
       all worse. MN2 at 0.45 um with MN1 at 0.30 um narrowed the schematic
       slice's samples from 0.99 to 2.01 ns down to 0.91 to 1.64 ns. The
       leaf's latch contacts cap the pull-down at 0.30 um.
     - high
     - The latch becomes asymmetric, MN1 and MN2 sized apart in the dict and
       the leaf redrawn, chosen with MW against the write tail, retention
       and the standby ratio. Built: MN2 at 0.45/0.13 um with MN1 at
       0.30/0.13 um and MW at 0.70/0.30 um, chosen by
       ``studies/latch_study.sh`` at ef8cff8 (``doc/cell_sizing.md``,
       section "The asymmetric latch").
     - ``write_time_mc``, ``retention_mc``, ``standby_ratio``
