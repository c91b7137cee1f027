Controller through the stock OpenROAD flow
==========================================

The controller stillock_ctrl (sequencer, band search, lock detector, drift
tracking and register block) runs on clk_ref, the 50 MHz reference. The PFD
and pump enables and the first sample of fb_half are taken on the falling
edge. flow/flow.py takes rtl/ through the stock OpenROAD-flow-scripts flow
of the sky130hd platform to a routed block, with flow/config.mk and the
constraints in flow/stillock_ctrl.sdc, and prints the worst setup and hold
slack over the slow and fast corners and the violations left by the
detailed router. The specification asks for no negative slack at either
corner with a 5% derate and for no violation.

1. Settings
-----------

The flow settings that differ from the platform's defaults are listed in
the following table.

======================== ======================= ===========================================
Setting                  Value                   Reason
======================== ======================= ===========================================
SYNTH_HDL_FRONTEND       slang                   the RTL uses enums, always_ff and an
                                                 automatic task, and Yosys 0.69 carries the
                                                 slang reader
CORNERS                  slow fast               repair and timing see both ends
SLOW_LIB_FILES           ss_100C_1v60            slow process, 100 C, below 1.71 V
FAST_LIB_FILES           ff_n40C_1v95            fast process, -40 C, above 1.89 V
CORE_UTILIZATION         35%                     42.5% after repair and tap cells, routes
                                                 clean
PLACE_DENSITY            0.55                    near the final utilization
HOLD_SLACK_MARGIN        0.1 ns                  hold repair leaves room past the
                                                 uncertainty
SETUP_SLACK_MARGIN       0.1 ns                  setup repair aims above zero
TNS_END_PERCENT          100                     every failing endpoint is repaired
NUM_CORES                2                       the machine is shared with simulations
TMPDIR                   fresh folder under      Yosys's abc hangs under a long TMPDIR
                         /tmp
======================== ======================= ===========================================

The kit has no Liberty at 1.71 or 1.89 V, so the corners are taken at
1.60 and 1.95 V, past both ends of the supply range. They are also the
sign-off tool's default slow and fast corners for sky130hd.
Synthesis maps to the platform's typical Liberty (tt_025C_1v80). abc ran
in about 3 s under the short TMPDIR, so SYNTH_ARGS keeps its default and
-noabc is not used. The flow's own LVS target fails as installed and is not
run.

The constraints are listed in the following table. Port delays count from
the ideal edge of clk_ref.

================================ ===================== ==================================
Constraint                       Value                 Applies to
================================ ===================== ==================================
Clock period                     20 ns                 clk_ref
Clock uncertainty                0.2 ns setup, 0.1 ns  clk_ref
                                 hold
Clock transition before CTS      0.15 ns               clk_ref
Derate                           0.95 early, 1.05      every cell and net
                                 late
Input delay                      0 to 6 ns             reg_addr, reg_wdata, reg_we
Output delay                     0 to 6 ns             every output
Driving cell                     sky130_fd_sc_hd__     every input
                                 buf_2
Load                             10 fF                 every output
Maximum delay, no hold check     10 ns                 standby, ref_fast, fb_fast,
                                                       vctrl_hi, vctrl_lo
Clock period                     8 ns                  fb_half, asynchronous to
                                                       clk_ref
False path                       none timed            rst_n
================================ ===================== ==================================

The analog flags are asynchronous to clk_ref and enter through two-flop
synchronisers, so they are held to half a period instead of a cycle check.
fb_half clocks the band search's feedback count, and its 8 ns period lies
above the divider chain's highest clock at every corner (Band search
neighbour by feedback count). rst_n asserts at once and is
released through the reset synchroniser, whose output is timed as data into
every asynchronous reset pin, with recovery and removal checks.

2. Results
----------

The run is ``signoff sim signoff/stillock.toml flow`` at commit 901b2d7.
It took 7 minutes 40 s of wall time and 11 minutes 40 s of CPU. Global
routing took 103 s, most of it in pin access, and detailed routing 253 s.
The figures of that run are given in the following table.

================= ========= ======= ====================
Figure            Result    Limit   Corner of the worst
================= ========= ======= ====================
setup_slack_ns    1.285     min 0   slow
hold_slack_ns     0.105     min 0   fast
route_violations  0         max 0
================= ========= ======= ====================

The slack at each corner is given in the following table. It was read in a
separate OpenROAD session on the final database, SDC and parasitics of the
same run, which flow/flow.py does not repeat.

========= ============== =============
Corner    Setup (ns)     Hold (ns)
========= ============== =============
slow      1.29           0.54
fast      2.88           0.10
========= ============== =============

The worst setup path runs from the falling-edge flop of pump_en to its
port: half a period, less the clock latency and the 6 ns output delay. It
is what sets the setup figure, and register-to-register paths have far
more room. The worst hold slack is the 0.1 ns margin that hold repair
aimed for, at the fast corner.

The cells of the routed block, without the 2781 filler cells, are listed in
the following table.

================================ ====== =============
Class                            Count  Area (um2)
================================ ====== =============
Sequential                       208    5220
Multi-input combinational        674    4936
Inverter                         95     357
Timing repair buffer             102    886
Clock buffer                     34     659
Clock inverter                   11     129
Tap                              390    488
Total                            1514   12675
================================ ====== =============

The die is 176.38 um square (31110 um2). Yosys gave 10643 um2 of cells
before placement, 49% of it in flip-flops.

With the band search's feedback count on fb_half, a development run of the
same bench, made before the change was committed, routed 1802 cells
(14896 um2) with no violation in 4.2 minutes, at a worst setup slack of
1.245 ns (slow, pump_en as before) and a worst hold slack of 0.103 ns
(fast, in the count's falling-edge gate synchroniser). The worst fb_half
path, the falling-edge counter's carry chain, has 1.70 ns of setup slack at
the slow corner.

3. Failures
-----------

The flow routed cleanly at the first floorplan. The detailed router
started with 367 violations and cleared them in its sixth iteration. The
script was also run with ``env -i`` and HOME=/nonexistent, and gave the
same figures in 8.7 minutes.

The first ``.ci/run`` with the flow failed it at once, with "No rule to
make target 2_1_floorplan.sdc". CI reaches the script through ``make
check``, whose ``-j2`` and jobserver pass to every make below it in
MAKEFLAGS, and the stock flow's make then started the floorplan before
synthesis had written its files. Setting MAKEFLAGS to -j2 reproduced it.
The script now removes MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES from
the flow's environment, so the flow's make runs serially and its tools take
NUM_CORES. The next whole run met the three rows with the same figures.
Beside that sign-off run the flow took 18 minutes to reach detailed
routing, so the bench's limit was raised from 30 to 60 minutes.

The flow's GDS is not checked by Magic or netgen, because the models
configuration judges no layout of the logic. No flow output is committed.
