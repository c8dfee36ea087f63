Controller flow
===============

The controller and its select latch go through the kit's stock OpenROAD flow
as one block, ``rtl/brasense_logic.sv``, on sky130hd. ``flow/run_flow.sh``
starts from an empty ``build/flow``, runs the flow to the end with one thread
(``make -C $FLOW_HOME ... finish``) and reads its reports with
``flow/flow_report.py``. The bench ``flow`` in ``signoff/brasense.toml`` runs the
same script. A run takes about two minutes.

Settings
--------

- Corners ``slow fast`` with the kit's ``ss_100C_1v60`` and ``ff_n40C_1v95``
  views, the nearest to the column's 1.62 V at 85 C and 1.98 V at 0 C.
- A 5 % derate on every delay, early and late, in ``flow/brasense_logic.sdc``.
- ``HOLD_SLACK_MARGIN`` 0.1 ns, ``SKIP_CTS_REPAIR_TIMING`` with the repair
  after the tree in ``flow/post_cts.tcl``, so the port budgets follow the built
  tree.
- Port delays are counted from the mean clock arrival, each with its reason in
  the SDC. There are no false paths or multicycle paths.

The report parser takes the route violations from ``5_route_drc.rpt`` and
checks them against the router's last count in its log. It takes the worst
setup and hold slack of each corner from ``6_corner_slack.rpt``, written by
``flow/final_corners.tcl`` in the final report's session, and checks them
against the flow's own metrics. Any missing or unreadable section fails the
bench.

Falling clock edge
------------------

The select latch loads at the falling edge, which must come after DWLE falls
(2 ns into the cycle) and before WLE rises (4 ns). With the edge at 3 ns, as the
read bench first had it, the flow ended at -0.49 ns of setup slack at the slow
corner: the latch's set flops, clocked through an inverter, reach
``trim[4]``, ``dsel_t`` and ``dsel_c`` 1.4 ns to 1.8 ns after the clock. The
edge is now at 2 ns, in the SDC and in the read bench, and the latch's own
clock-to-output delay holds the old selects past DWLE's fall. The read bench
at tt still reads 32 of 32 bits with this clock.

Stock flow trap
---------------

After global routing, the flow's ``write_ref_sdc.tcl`` defines the clock again
from its period alone, which moved the falling edge to 10 ns for routing and
the final report. ``flow/post_global_route.tcl`` restores the clock line from
``4_cts.sdc`` before the stage's SDC is written.

Result
------

No route violation, worst setup slack 0.183 ns (slow) and worst hold slack
0.288 ns (fast), in the bench ``flow`` of the sign-off run at commit bde4c1d
and again in ``.ci/run`` at 982420d. The block then held 40 timing-repair
buffers and 5 clock buffers (``6_report.json`` of the run at bde4c1d).
