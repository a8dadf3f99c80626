Design review
=============

The plan of Wastile was reviewed before any cell was drawn. This table keeps each finding with the
failing case, its severity, the fix in the design and the test or run that covers it. Where the part
that covers a finding is not built yet, the entry says so, and the finding stays on signoff/pending
under the row named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Series stacks of the unit source on the unary gate line carry 8.7 % (2 deep) to 16.5 % (16
       deep) less than their share at tt, because the upper devices see body effect. The binary
       section then sums to 13.3 LSB, and every 16-code carry steps 2.7 LSB (DNL 1.3 to 2.2 LSB).
     - Each stack depth gets its own gate line from a diode-connected replica of the same stack
       carrying exactly its share of the reference.
     - The fix holds on the schematic. `make sizing` (doc/sizing.md) simulates the unit and the 2-,
       4-, 8- and 16-deep stacks, each on its own gate line from its replica, at all 20 corner
       points, and every weight is within 1 % of its share of full scale. The bias block's test
       structure bias_check (signoff/bias.toml, doc/bias.md) measures each stack against its
       absolute share on the extracted layout. With the amplifier that holds the reference's drain at
       VB4, the worst stack is -0.31 % off and the unary source +0.58 % (signoff/bias.toml rows unary
       and stack, within 1 % at the 20 points). The rows dac8:spec:inl_nominal and
       dac8:spec:dnl_nominal will cover it on the extracted converter.
   * - R2
     - high
     - A 6.4:1 reference built from series units overshoots full scale by 16 to 26 % and pushes the
       supply to 1.45 mA at 125 C.
     - IREF feeds a reference of 5 copy units, and 32, 16, 8, 4 and 2 parallel copy units feed the
       replicas, so every ratio is a count of parallel devices.
     - The fix holds on the schematic with copy units of pfet_01v8_lvt W = 16 um, L = 4 um: the
       sizing study gives full scale within 5 % of 1.02 mA at all 20 corner points (-3.1 % to
       +2.2 %) and a bias current of 130 to 137 uA (doc/sizing.md). The drawn bias block cascodes
       its copies and holds the reference's drain at VB4 with an amplifier, and the extracted
       bias_check holds full scale within +0.06 % to +0.54 % with a bias current of 135.7 to
       136.6 uA (signoff/bias.toml rows full_scale and supply, doc/bias.md). The
       rows dac8:spec:full_scale and dac8:spec:supply will cover it on the extracted converter. See
       B1, B3 and B4 below.
   * - R3
     - high
     - A metal bridge between OUTP and OUTN makes sign-off refuse extraction, so the fault ends in
       an error rather than a catch. A resistive short only scales the output and passes.
     - The output short is a bridge from the OUTP rail to one unary cell's tail node, and the SFDR
       post-processor floors every bin so that it reports a finite figure for any readable record.
     - Not built yet. The fault output_short (dac8:faults) and the post-processor's tests come with
       the converter.
   * - R4
     - medium
     - "On when row r+1 is full" turns nothing on at code 64, so code 63 gives 63 LSB and code 64
       gives 0.
     - A cell is on when T[r+1] or (T[r] and C[c]), with T[r] = (m div 4 >= r) and
       C[c] = (m mod 4 > c).
     - Not built yet. The truth-table test of the decoder against the Verilog model and the row
       dac8:spec:monotonic will cover it.
   * - R5
     - medium
     - The tiler accepts 225 sizes, and a short list of signed-off sizes left out odd rows with even
       columns.
     - CI signs off every size in {2, 3, 15, 16} squared plus 4 x 4, 8 x 8 and the cascode 4 x 4,
       and `make all-sizes` covers all 225 before a release.
     - The array configuration (signoff/array.toml) lists those 19 cells, and CI runs DRC, LVS and
       extraction on each. `make all-sizes` is not built yet (release:all-sizes).
   * - R6
     - medium
     - The ideal 8-bit limit moves by 2 dB with the tone's phase, so it cannot expose a spur read a
       factor of 2 low. settle_ns holds a few hundred ps of latch delay, so a wrong clock edge
       cannot be seen against the output time constant alone.
     - SFDR is compared within 1 dB with the same FFT on the record rebuilt from the linearity
       bench's DC levels, and settle_ns with the latch crossing plus the output time constant.
     - Settling: `make dac8-study` compares settle_ns at tt, 27 C, 1.2 V with the latest latch
       crossing of the same run plus 250 ohm times the larger extracted output capacitance times
       ln(peak error / 0.5 LSB), within 30 % (doc/dac8_methods.md), and
       tests/python/test_dac8_step.py holds the settling code to synthetic waveforms with known
       settling times referenced to each CLK edge, where the other edge must give a different
       answer. SFDR is not built yet (study:dynamic-hand).
   * - R7
     - high
     - The locked rows imply about 610 ngspice runs, so CI takes about 100 minutes on 2 cores.
     - No fix inside the specification. Each issue that adds a bench reports its seconds per run.
     - Open (ci:two-core-time). .ci/run prints its wall time and core count. The gradient bench
       took 23 to 134 s a run in three CI runs against the 15 s budgeted (doc/array.md), because the kit expands
       every source finger of the extracted array into its own bin models. On dac8 (`signoff run
       signoff/dac8.toml`, runs of 593e2f9 to eeb4de7 on 8 cores) DRC took 40 to 47 s, LVS 20 to 27 s and
       the extraction with wire resistance 150 to 162 s; the extracted netlist holds about 387,000
       resistors. A step run took 309 to 616 s with seven or eight runs at a time (`--only spec` at
       eeb4de7), against the 2 minutes budgeted and the 25 s of the plan, because each Newton
       iteration of the reduced netlist still costs about 30 ms and a run takes about 10,000. On the
       whole extraction one run took more than 73 minutes (doc/dac8.md, Benches).

Second review
-------------

A second reading of the plan raised four cases. Each was checked with the shortest run that could
show it, where a built part allowed one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix
     - Status
   * - 1
     - The pin table calls IREF an input with 10 uA flowing into the bias block, while the bias
       section draws 10 uA out of the pin through a pfet diode. A user who pushes 10 uA into IREF
       lifts the pin above the supply and turns every copy off.
     - The converter's pin table, symbol and datasheet will say that the user sinks 10 uA out of
       IREF to VSS, with the pin near 0.6 V.
     - Holds. benches/review/iref_polarity.sp (tt, 27 C, 1.2 V, pfet_01v8_lvt W = 2 um L = 1 um)
       gives a pin voltage of 1.874 V and a copy current of 0.6 pA with the current pushed in, and
       0.580 V and 1.994 uA (2 uA intended) with it drawn out. The converter is not built yet, so
       the rule stands in the converter's design note and in the reason of dac8:spec:full_scale.
   * - 2
     - D[3:0] reach their latches with no logic in between, so a register faster than the clock
       buffer can pass the new binary bits while the latches are still open, and the output dips
       to 112 LSB for about 5 ns on the 127 to 128 step.
     - The converter will state the earliest and latest change of D against the CLK edges, delay
       D[3:0] if needed, and run the step and dynamic benches at both limits.
     - Not built yet. The rule stands in the converter's design note and in the reasons of
       dac8:spec:settling and dac8:spec:sfdr.
   * - 3
     - One settled sample a period cannot see a cell that switches late, which costs about 45 dBc
       at the major carry while the settled samples still give the static figure.
     - sfdr_dbc will come from the continuous differential waveform, resampled over the whole
       coherent record with bins up to 50 MHz. The settled-sample figure stays only as the static
       cross-check.
     - Not built yet. The rule stands in the converter's design note and in the reason of
       dac8:spec:sfdr.
   * - 4
     - The gradient bench adds tile currents in software in the map's order, so a tiler that wired
       SWP[i] to the wrong tiles would still pass centroid_ratio. LVS cannot see it, because every
       tile is the same.
     - `make check-order` traces every SWP[i] and SWN[i] pin through the built GDS to the gates it
       drives and fails when the tile differs from the map file or P and N are exchanged. The
       gradient bench will take the order from the pins.
     - Fixed for the arrays by the order check and its planted fault swapped_switch_tracks. The
       gradient bench names each tile by its tail net in the extracted netlist and takes the order
       from the map. `make gradient-study` drives the pins of the extracted array_16x16 in both
       orders at tt and compares the output current with the ammeters (doc/gradient.md), which ties
       the ammeter names to the pins, while the order check ties the pins to the tiles' positions.
       The bench in CI does not drive the pins itself. The position check of the converter's unary
       sources is not built yet, and stands in the reason of dac8:lvs:*.

Observations from the runs
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - ID
     - Observation
     - Consequence
   * - B1
     - A diode of pfet_01v8 (W = 2 um, L = 1 um, five in parallel) needs a source-gate voltage of
       1.13 V to carry 10 uA at tt and 27 C, which leaves nothing at a 1.08 V supply.
       pfet_01v8_lvt of the same size needs 0.58 V.
     - The copy units of the bias block must be pfet_01v8_lvt. The sizing study sizes them (B3).
   * - B2
     - Under a linear gradient along the rows, the worst centroid INL is the error of one tile,
       about (C - 1)/2 tile steps, while raster order gives about C squared over 8. For 2 x 2 the
       worst centroid INL over the three directions equals the worst raster INL (ratio 1.0), and
       4 x 4 gives 0.33 (`tclsh tcl/order_study.tcl`, one unit of error per tile step, see
       doc/order_study.md).
     - The specification measures centroid_ratio on array_16x16 only, where the study gives
       0.028 over the three directions and 0.234 along the rows alone. The datasheet will state
       that arrays of 6 columns or fewer do not halve the INL of a gradient along their rows.
       The gradient bench on the extracted array_16x16 gives 0.0147 at all 20 corner points
       (doc/array.md). It spreads 2 mV across the active area in each direction, so its diagonal
       gradient is weaker per tile than the study's, and the worst raster INL comes from the
       gradient across the rows.
   * - B3
     - Copy units of pfet_01v8_lvt W = 2 um, L = 1 um sit at the supply minus their replica's gate
       voltage while the diode sits at the IREF pin, and their output conductance puts full scale
       11 % low at ss, 1.08 V, -40 C. Their mismatch, 32 of them behind the unary replica, takes the
       INL and DNL yields to about 70 % (doc/sizing.md). Longer copies of W/L = 2 are still too close
       to the edge of saturation at fs, 1.08 V, 125 C, where the deeper replicas' higher gate
       voltages leave their copies less source-drain voltage: W = 8 um, L = 4 um puts the 16-deep
       stack 1.2 % below its share.
     - The copy unit is W = 16 um, L = 4 um, the smallest of the study's candidates that keeps every
       weight within 1 % and full scale within 5 % at every point with a yield margin of at least
       1.25. The IREF pin then sits between 0.25 V and 1.01 V over the corners (doc/converter.md).
   * - B4
     - The unit source of L = 2.5 um leaves a yield margin of only about 1.1 at sf, 1.08 V, -40 C,
       where gm/Id is about 11.7 per volt rather than the 10 of an overdrive of 0.2 V.
     - The unit source is now L = 3 um (four fingers of W = 8 um), which gives the margin of at least
       1.25 with 140 mV of headroom above the source's Vdsat at ss, 1.08 V, -40 C. The tile is 2 um
       wider.
   * - B5
     - An instance with m = 4 draws one random threshold for all four of its fingers, so a
       mismatch run on the leaf netlists shows the deviation of one finger, twice that of the drawn
       source.
     - Mismatch runs use the extracted netlists, where every finger is its own device, and the
       sizing study draws every finger as its own instance.

Review of the strip repair
--------------------------

The repair registers D on the rising CLK edge. One reviewer read it against the plan, the strip's
note, its bench and the converter's rows. The findings R8 to R11 are covered in the strip as drawn.
R12 belongs to the strip's supply current: its bench and rows are built, and both rows are still
missed (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R8
     - high
     - With a register, no DC operating point is combinational from D to the switches, so a plain
       operating point reads a register state that Newton's method picked, possibly mid-supply.
     - The static benches hold the register's outputs and slave nodes with ideal sources, one
       ngspice load for all codes, with ``alter`` and one operating point for each code. The first
       method set the same nodes through ``.ic`` with ``alterparam`` and ``reset`` and read the
       first point of a one-step transient; it gives the same levels (`make strip-step-study`)
       at about six times the cost. ``.nodeset`` with ``op`` was tried before both and lost the
       state whenever ngspice fell back on gmin stepping.
     - The truth row at the 20 points (signoff/strip.toml), which compares every switch state and
       every register output with the Verilog table. The method's cost is in doc/converter.md.
   * - R9
     - high
     - After the register, a change made after rising edge k is switched at falling edge k, but a
       bench that pairs it with the next falling edge reads every change a period late.
     - The latency is stated once (doc/strip.md). The timing bench times each change from its
       capturing edge, negative times allowed, pairs it with the falling edge after that edge,
       opens with a loading period and ends a period after the last capturing edge.
     - The code row at the 20 points, and tests of the pairing on synthetic records in which the
       switches move one period late and one period early, which must fail
       (tests/python/test_strip_bench.py).
   * - R10
     - high
     - At ss, 1.08 V, -40 C the register and the decoders use most of the high phase, so a clock
       of less than 50 % duty or a slower register eats the slack, and a setup search on code
       errors alone accepts it.
     - The datasheet states the least CLK high and low times. The timing bench runs at the least
       stated high time, and a setup, hold or high time passes the characterisation only when
       code_errors is 0 and the skew and clk_to_switch rows are met.
     - `make characterise-strip` (doc/strip_timing.md) and the rows skew and clk_to_switch at the
       20 points.
   * - R11
     - medium
     - The register launches on the rising edge while the latches close only after the clock
       buffer, so a binary bit, which passes no decoder, can reach an open latch at the fast point.
     - The register is clocked from the buffered clock CKB, the same line that closes the latches,
       so a new code leaves the register only after the latches have closed. The binary delays
       are cut to two inverters, which give the latch its two inputs.
     - `make characterise-strip` reports the hold margin at ff, 1.32 V, -40 C, and the timing
       bench counts every crossing and every excursion of a pair while CLK is high, so a partial
       leak fails the code row.
   * - R12
     - medium
     - An ideal CLK source at the pin supplies the charge of the clock buffer's input from outside
       the strip's supply, so a larger buffer lowers idd as measured while it raises the current
       that the converter draws. At fs, 1.32 V, 125 C the strip already draws more than the 242 uA
       that the converter's supply row leaves it.
     - The timing bench drives CLK through the fixed inverter of benches/strip_clock_driver.spice,
       powered from the bench's VDD, and idd includes it. The rows idd (at most 150 uA, the
       strip's target) and idd_budget (at most 242 uA) run at the 20 points. doc/strip.md states
       the CLK pin's input capacitance from `make characterise-strip`.
     - The rows idd and idd_budget of signoff/strip.limits.toml at the 20 points. Both are missed
       and stay on signoff/pending with their worst figure; doc/strip.md gives the attempts and
       the split of idd into leakage and switching (`make strip-power`).
