Logic flow and timing
=====================

The conversion control (``CYCLES_LOG2`` = 12) goes through the stock OpenROAD flow of the ihp-sg13g2 platform, from the RTL to a routed GDS.
flow/run_flow.py runs the flow's ``finish`` target in build/flow on two cores, then times the routed block at each corner and prints the figures of the flow bench.
The flow reads the RTL with its slang front end and takes the design settings from flow/config.mk and the constraints from flow/conversion_control.sdc.
The GDS, the ODB and the rest of build/flow are build output and are not committed.
``make layout/conversion_control.png`` draws the picture of the routed block for the datasheet.

Constraints
-----------

The block is timed at the fast mode's 1 MHz, the shorter of the two periods.
Hold checks do not depend on the period, so the low-power mode at 100 kHz needs no run of its own.
Every cell and net delay is derated by 0.95 early and 1.05 late, and the clock carries 0.2 ns of uncertainty.

.. list-table::
   :header-rows: 1

   * - ports
     - constraint
     - reason
   * - ``rst_n``, ``start``, ``fast_mode``
     - input delay 0 to 200 ns from the rising edge of ``clk``
     - the host launches on the rising edge and may take a fifth of the period
   * - ``code``, ``done``, ``busy``
     - output delay 0 to 200 ns
     - the host captures on the rising edge
   * - ``cmp``
     - input delay 0 to 300 ns
     - the comparator decides on the rising edge of phase 1, and the logic takes ``cmp`` on the falling edge
   * - ``run``, ``int_rst``, ``fast``, ``chop``
     - output delay 0 to 200 ns
     - the switch driver retimes them on the next phase 1
   * - ``bias_ok``
     - max delay 20 ns, no hold check
     - asynchronous, into a two-stage synchroniser
   * - every input, every output
     - driven by sg13g2_buf_4, loaded with 10 fF
     -

The release of ``rst_n`` is timed as a host input, with recovery and removal checks.
An asynchronous release does no harm either.
Until ``bias_sync`` rises, at least two edges after the release, the sequencer's next state is its reset state, so a register that leaves reset one edge late lands in the same state.

Flow settings
-------------

- Corners slow (1.08 V, 125 C) and fast (1.32 V, -40 C), both from the kit's own Liberty, so that the flow repairs against the views the figures are read from. Hold and setup are repaired with a margin of 0.1 ns.
- Core utilisation 40% and placement density 0.6.
- Clock tree with clusters of at most 8 sinks and a buffer distance of 100 um, because Liberty's fanout limit of 8 holds on the clock nets too.
- Routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the grid of the cells' pins, and a global-routing layer adjustment of 0.3.
- Fill with sg13g2_fill_1 and sg13g2_fill_2 only, without the platform's decap cells.
- Everything else is the platform's default, including its power grid and its OpenRCX rules.

Figures
-------

run_flow.py reads every figure from the flow's own outputs and fails on a missing file, key or line.

- ``violations`` is the detailed router's count of DRC violations plus the nets that break the antenna rule after routing. Both come from the route stage's metrics (``detailedroute__route__drc_errors`` and ``detailedroute__antenna__violating__nets``), and the violation count must agree with the markers in 5_route_drc.rpt.
- ``slack_slow_ns`` and ``slack_fast_ns`` are the lower of the worst setup and the worst hold slack at that corner. flow/timing.tcl reads one corner's Liberty, the routed 6_final.odb, the flow's 6_final.spef and the committed SDC into one OpenROAD session, with propagated clocks. Setup includes the recovery checks of ``rst_n`` and the max delay of ``bias_ok``, and hold includes the removal checks.

The flow extracts one set of parasitics, from the platform's nominal rules, and both corners use it.
The flow's own LVS target fails as installed, so no LVS is run on the routed block, and no DRC deck is run on its GDS beyond the detailed router's own checks.

Results
-------

One run of ``signoff sim signoff/gostherm.toml flow --corner tt`` gave the figures below.
It took 106 s of CPU and 86 s of wall time.

=========  ===================  ==========  =========  ===========
corner     worst setup          worst hold  slack      violations
=========  ===================  ==========  =========  ===========
slow       19.72 ns             0.534 ns    0.534 ns   0
fast       19.89 ns             0.105 ns    0.105 ns
=========  ===================  ==========  =========  ===========

The worst setup slack is the 20 ns bound on ``bias_ok``.
Apart from that bound, the least setup slack is 199.9 ns at both corners, on ``cmp`` into the register on the falling edge.
The hold slack at the fast corner sits at the repair margin, which is where the flow stops inserting hold buffers.
The flow's own final report, with both corners in one session, gives 19.72 ns of setup and 0.095 ns of hold slack, within 10 ps of the figures above.

The routed block is 144.8 um square with a core of 11,583 um2.
It holds 429 cells: 55 flip-flops, 15 clock buffers and 2 clock inverters, 138 buffers from timing repair (98 of them inserted for hold after the clock tree) and the logic, with 1,362 fill cells beside them.
The detailed router ended with no violation after three passes, and no net breaks the antenna rule.

The flow under a parallel make
------------------------------

In the fresh-clone CI run of fcc10ed, which starts the checks with ``make -j 3 check``, the flow stopped within a second with "No rule to make target ... 2_1_floorplan.sdc", and the three flow rows, which are not on the pending list, had no value.
The landing CI of 1550ec1 ended with the macro's configuration at SIGNOFF FAIL on its spec rows; the part of its output that reached us does not name the rows.
The outer make's ``MAKEFLAGS`` reached the stock flow's make through signoff and ``run_flow.py``, and ran it in parallel, which its stage rules do not allow ("Waiting for unfinished jobs" in its log).
Started from a recipe of a ``make -j 3``, the former ``run_flow.py`` stopped in the same way; with a made-up ``MAKEFLAGS`` whose jobserver did not exist it ran through, which is why runs outside CI did not show it.
``run_flow.py`` now drops ``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL`` from the flow's environment, and from the same ``make -j 3`` recipe the flow went through every stage with no routing violation and the slacks above (design run).
