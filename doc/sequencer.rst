Test-mode sequencer
===================

molrodamp_ctrl (rtl/molrodamp_ctrl.sv) switches the test path in and out. When you raise test_en it grounds the 3 pF dummy through DUM first, connects Ctest to TEST through INJ after a break of a few cycles, and raises test_ready once the amplifier has had time to settle. When you drop test_en it drops test_ready and INJ together and releases the dummy after the same break. The dummy therefore always sits on RFIN before Ctest connects and until after Ctest is gone.

Ports
-----

==========  =========  =================================================================
port        direction  function
==========  =========  =================================================================
clk         input      clock, up to 50 MHz (timed at 20 ns)
rst_n       input      reset, active low, asserted asynchronously, released on a clock edge
test_en     input      test mode request, asynchronous, synchronised in two flops
dum         output     drives the test path's DUM (dummy grounded when high)
inj         output     drives the test path's INJ (Ctest on TEST when high)
test_ready  output     test-mode gain may be measured
==========  =========  =================================================================

Every output comes straight from a flop and is low in reset.

Parameters
----------

==============  =======  ================================================================
parameter       default  meaning
==============  =======  ================================================================
BREAK_CYCLES    4        cycles from dum rising to inj rising, and from inj falling to dum
                         falling (80 ns at 50 MHz)
SETTLE_CYCLES   150      cycles from inj rising to test_ready rising (3 us at 50 MHz)
==============  =======  ================================================================

Both must be at least 1. The counter is as wide as the larger of the two needs. SETTLE_CYCLES covers OUT's recovery after the dummy connects. The first entry after a supply ramp is the slowest, because DUM then grounds a plate that the ramp left charged and OUT runs up to about 1.4 V. The mode bench below runs that case on transistors at every corner, and the count leaves the margin that its row mode_ready prints.

Timing
------

With test_en changed between clock edges, dum rises on the third rising edge after test_en, inj BREAK_CYCLES edges later and test_ready SETTLE_CYCLES edges after inj. Leaving, test_ready and inj fall on the third edge after test_en falls and dum BREAK_CYCLES edges later. After reset releases, the first two edges release the internal reset, so a test_en that is already high raises dum on the fifth edge.

A change of test_en in the middle of a sequence always ends in the state that its last level asks for, by the same orders. A drop during the entry break or the settle count leaves through the exit break. A return during the exit break keeps dum high and runs the entry break again before inj rises, then the whole settle count.

Verification
------------

``tclsh scripts/logic.tcl`` compiles and runs two Icarus benches (``iverilog -g2012``) and prints ``failures`` and ``unknown_outputs``. It fails if a tool fails, a bench stops before its summary, or a summary line is missing, garbled or printed twice. signoff runs it as the bench logic, and the rows logic_bench and logic_reset require both counts to be 0.

=================================  ==================================================================
bench                              what it checks
=================================  ==================================================================
tb/molrodamp_ctrl_tb.sv            three sequencers (4 and 150 cycles, 1 and 1, 3 and 16): the delay
                                   from test_en, the exact break and settle counts both ways, pulses of
                                   test_en from 1 cycle to past the sequence, glitches between and
                                   across clock edges, returns during the exit break, reset asserted
                                   between edges in each of the five states, and 60 random levels.
                                   A monitor checks the orders on every cycle.
tb/molrodamp_ctrl_reset_tb.sv      reset asserted before the first clock edge with test_en unknown,
                                   then a whole sequence, reset in test mode and reset at a clock
                                   edge. Every output is sampled on both clock edges and each unknown
                                   or floating value is counted.
=================================  ==================================================================

The planted fault tests/faults/inj_with_dum.patch sends the sequencer from idle straight into the settle count, so inj rises with dum. The bench counts 188 failures with it, and signoff's fault entry requires logic_bench to fail. ``tclsh tests/run.tcl`` checks the script on that fault, on an output left out of reset (tests/cases/logic_inj_unreset.patch, 17 unknown outputs), on known counts in both orders and on broken benches. The reset test was run on the RTL only, not on the synthesised netlist.

Implementation
--------------

``tclsh flow/flow.tcl`` runs the stock OpenROAD flow on sky130hd (flow/config.mk, flow/molrodamp_ctrl.sdc) with two threads, under build/flow only. It times the slow Liberty corner (ss, 100 C, 1.60 V) and the fast one (ff, -40 C, 1.95 V), which lie outside the chip's 1.75 to 1.85 V and 0 to 70 C on both sides. The SDC sets a 20 ns clock, 4 ns of input and output delay and a derate of 5 % (0.95 early, 1.05 late). A hook at the end of the final report (flow/corners.tcl) writes the worst setup and hold slack of each corner with the routed parasitics, because the stock report gives only the worst over both. The slack includes the recovery and removal checks of the asynchronous resets.

``tclsh flow/flow.tcl -reports FOLDER`` reads the three reports from a folder without running the flow, and ``tclsh tests/run.tcl`` checks that reader on known figures with the corners in both orders, on uneven derates and on reports that are missing, garbled or doubled.

The figures below come from ``signoff sim signoff/molrodamp.toml flow --corner tt --samples 0`` on the routed layout.

====================================  =======  ============
figure                                limit    routed
====================================  =======  ============
derate (%)                            min 5    5
setup slack, slow (ns)                min 0    14.414
hold slack, slow (ns)                 min 0    0.310
setup slack, fast (ns)                min 0    15.470
hold slack, fast (ns)                 min 0    0.149
violations after detailed routing     max 0    0
====================================  =======  ============

Synthesis maps the sequencer to 80 cells (861 um2), 20 of them flops, and the flow places it in an 80 x 80 um die. The flow took about 60 s. Its ``make lvs`` is not run, and no DRC or LVS of the sequencer's layout is judged.

Co-simulation
-------------

``make cosim`` compiles the sequencer for ngspice's d_cosim with Icarus into build/cosim/molrodamp_ctrl_cosim.vvp. The wrapper tb/molrodamp_ctrl_cosim.sv carries the ports as one input vector and one output vector, and the first node of each vector in the SPICE instance is its top bit. In a deck that signoff runs, name the file from $ROOT:

The mode bench below uses these lines with the bridges' threshold at half the corner's supply.

.. code-block:: text

    aadc [test_en rst_n clk] [test_en_d rst_n_d clk_d] to_logic
    actrl [test_en_d rst_n_d clk_d] [ready_d inj_d dum_d] sequencer
    adac [ready_d inj_d dum_d] [test_ready inj dum] to_volts
    .model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
    .model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/molrodamp_ctrl_cosim.vvp"] delay=1p
    .model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

The bridge's high level takes the corner's supply ({vdd}), and DUM and INJ should be fed from dum and inj through the same 100 ohm as in the bench fixture. signoff copies the compiled file into each run's folder, so ``make cosim`` must have run before ``signoff run``, which ``make test`` does. At the operating point the bridges' outputs are low, as in reset.

The smoke deck tb/cosim_smoke.sp drives the sequencer from a 50 MHz clock, a reset released at 100 ns and test_en from 300 ns to 4 us. Run it from the project's root with ``ngspice -b tb/cosim_smoke.sp`` after ``make cosim``. It printed dum rising at 345.9 ns, inj at 425.9 ns and test_ready at 3425.9 ns, then test_ready and inj falling together at 4045.9 ns and dum at 4125.8 ns, which is a break of 4 cycles each way and a settle count of 150.

Mode bench
----------

benches/mode.sp runs the whole amplifier on transistors, with the core extracted, and the sequencer in d_cosim. A 50 MHz clock comes from a pulse source with 0.5 ns edges through 50 ohm, and the bridges switch at half the corner's supply. The supply ramps from zero in 1 us with the antenna open, reset is released at 1 us and test_en rises at 1.2 us. TEST carries 20 mV at 207 MHz from 4.6 us, and test_en falls at 5 us. A second amplifier in the same run, with its own supply, antenna and load and in normal mode, gives the antenna-path gain, because ngspice restarts the co-simulation at every analysis and Icarus cannot run twice. scripts/mode.tcl reads both and prints the margin from OUT settling within 1 mV to test_ready (ready_margin_us), the test ratio from a window of 29 cycles that starts 150 ns after the tone (ratio), and OUT's step and recovery after the exit (exit_step_mv, exit_settle_us). The rows mode_ready (at least 0 us) and mode_ratio (0.9 to 1.1) hold the first two at every corner, and the planted fault tests/faults/short_settle_count.patch (15 cycles, a count sized for a 5 MHz clock) must make mode_ready fail.

