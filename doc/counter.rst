Counter block
=============

The counter is gusset's routed block, an 8-bit synchronous counter with enable,
an asynchronous active-low reset and a terminal-count output. Its next-state
logic, the module ``counter_next`` in ``rtl/counter.v``, is synthesised onto
gusset's low-Vt inv_1 and nand2_1 and sits in a footer-gated region. The eight
register bits are the kit's sky130_fd_sc_hd__dfrtp_1 in always-on rows, clocked
through one sky130_fd_sc_hd__clkbuf_4. The block is small enough that this one
buffer takes the place of a clock tree. Every output of ``counter_next`` passes
a clamp0_1 before it reaches a register or the tc port.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 70

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - Clock. The register loads on the rising edge.
   * - reset_n
     - input
     - 1
     - Asynchronous reset, active low. It clears count at once, without a
       clock edge.
   * - enable
     - input
     - 1
     - While enable is high, count rises by one at each rising clock edge.
       While it is low, count holds.
   * - SLEEP
     - input
     - 1
     - High clamps every gated output low. It drives the SLEEP pin of all
       nine clamps.
   * - SLEEP_B
     - input
     - 1
     - Low opens the footer switches. The footers are placed by the
       floorplan, so no cell of the synthesised netlist loads this port.
   * - count
     - output
     - 8
     - The register's value, bit 0 the least significant
   * - tc
     - output
     - 1
     - Terminal count. High while enable is high and count is 0xFF, which is
       the cycle whose clock edge rolls the count over to 0x00. tc includes
       enable so that it can enable a following counter. It is low in sleep.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 20 30 15 35

   * - Instances
     - Cell
     - Reset value
     - Input
   * - count_reg_0 to count_reg_7
     - sky130_fd_sc_hd__dfrtp_1
     - 0x00
     - D from clamp_next_0 to clamp_next_7, CLK from clock_buffer, RESET_B
       from reset_n

Operation
---------

After reset_n rises, the count advances on every rising clock edge on which
enable is high, and rolls over from 0xFF to 0x00. tc comes from the gated
logic through a clamp, so it follows count and enable within the same cycle.

To put the block to sleep, stop the clock, raise SLEEP, and then lower
SLEEP_B. To wake it, raise SLEEP_B, wait until the virtual ground has settled,
lower SLEEP, and then start the clock again. In sleep the clamps hold every D
input low, so keep the clock stopped for as long as SLEEP is high. A clock
edge in sleep clears the count. The register keeps its count through sleep,
because it sits on true rails.

Synthesis
---------

``make synth`` runs ``yosys -c block/counter/synth.tcl``, which writes two
netlists and a log. You can also run the script from any directory. Set
COUNTER_NETLIST and COUNTER_KIT_NETLIST to write the netlists elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - build/block/counter/counter.v
     - The netlist for place and route, with the next-state logic on
       gusset__inv_1 and gusset__nand2_1
   * - build/block/counter/counter_kit.v
     - The same logic on sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__nand2_1,
       for comparing timing with the kit's cells
   * - build/block/counter/synth.log
     - The Yosys log

The script lowers the RTL with ``synth -noabc``, keeping ``counter_next`` a
module of its own. It legalises the register to a flip-flop with an
active-low reset to 0 and maps it with ``dfflibmap`` on the kit's
tt_025C_1v80 Liberty. It then maps ``counter_next`` with ``abc -g NAND`` onto
NAND and NOT gates, and turns those into cells with the techmap
``block/counter/nand_map.v``, which maps onto the kit's cells when KIT is
defined. The clamps and the clock buffer stay as the RTL instantiates them.
The script then flattens the block, gives each instance a plain name, and
fails without writing a netlist if the result holds a cell outside the five
types of the table below, a constant or an assign. The block has no tie
cells, so a constant means that the logic has lost an input. It prints the
cell counts at the end.

abc is not given the gusset Liberty. It refuses a library of two cells, and
it treats clamp0_1 as an ordinary AND-NOT gate, because it ignores
``is_isolation_cell``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - counter.v
     - counter_kit.v
   * - inv_1
     - 25
     - 25
   * - nand2_1
     - 24
     - 24
   * - gusset__clamp0_1
     - 9
     - 9
   * - sky130_fd_sc_hd__dfrtp_1
     - 8
     - 8
   * - sky130_fd_sc_hd__clkbuf_4
     - 1
     - 1

In both netlists inv_1 and nand2_1 are gusset's cells in ``counter.v`` and the
kit's in ``counter_kit.v``. Instances are named so that you can place them by
name.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Instances
     - Region
   * - next_inv_N, next_nand_N
     - The footer-gated region
   * - clamp_next_N, clamp_tc
     - Always on. clamp_next_N feeds count_reg_N.
   * - count_reg_N, clock_buffer
     - Always on

Tests
-----

``tests/test_counter.py`` synthesises the block into a temporary folder and
runs the following checks. ``tests/test_netlist.py`` tests the netlist reader
and checks of ``gusset/netlist.py`` on small netlists, each with one fault.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - What it does
   * - Testbench
     - ``tests/cases/counter_tb.v`` resets the counter, counts with enable
       toggling, holds with enable low, checks tc at 0xFF with enable low and
       high, sleeps with the clock stopped, rolls over to 0x00, and resets
       between clock edges. It runs in Icarus Verilog on the RTL and on both
       netlists, with the committed gusset models and the simple kit models
       of ``tests/cases/kit_cells.v``.
   * - Equivalence
     - ``gusset.netlist.counter_next_verilog`` cuts the gated cells out of a
       netlist, following each count bit's register and clamp back to the
       gated net. Yosys then proves the cut equal to the RTL ``counter_next``
       with a miter and ``sat -prove``.
   * - Netlist
     - Only the five cell types, each with exactly its pins, no assign, no
       constant, one driver on every net, every gated net that reaches an
       always-on input or a block output through a clamp, and every clamp's
       SLEEP on the SLEEP port. The reader refuses a missing or garbled
       netlist.
   * - Ports
     - The ports in the RTL's order, SLEEP_B with no load, and OpenROAD
       reading all 67 instances and SLEEP_B as a block terminal.

Two deliberate test bugs in ``tests/faults/`` must fail.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - What the patch plants
     - Must fail
   * - counter_next_rewired
     - next_nand_0 reads count[1] instead of enable, in a copy of
       ``counter.v``
     - The equivalence check and the testbench on the netlist
   * - counter_tc_tied_low
     - tc tied low in a copy of ``rtl/counter.v``
     - The synthesis script, on the constant at clamp_tc
