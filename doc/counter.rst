Counter block
=============

The counter is gusset's routed block, an 8-bit synchronous counter with enable,
an asynchronous active-low reset and a terminal-count output. Its next-state
logic, the module ``counter_next`` in ``rtl/counter.v``, is synthesised onto
gusset's low-Vt inv_1, inv_4, nand2_1 and a21oi_1 and sits in a
footer-gated region. The eight
register bits are the kit's sky130_fd_sc_hd__dfrtp_1 in always-on rows, clocked
through one sky130_fd_sc_hd__clkbuf_4. The block is small enough that this one
buffer takes the place of a clock tree. Every output of ``counter_next`` passes
a clamp0_1 before it reaches a register or the tc port. Each sleep control
port drives its pins through one gusset__buf_2 in an always-on row.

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
     - High clamps every gated output low. It drives sleep_buffer, whose
       output sleep_buf drives the SLEEP pin of all nine clamps.
   * - SLEEP_B
     - input
     - 1
     - Low opens the footer switches. It drives sleep_b_buffer, whose
       output sleep_b_buf drives the SLEEP_B pin of every footer. The
       floorplan places the footers and connects them to sleep_b_buf.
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

The two control buffers hold no state. The table gives what each drives.

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 45

   * - Instance
     - Cell
     - Input
     - Drives
   * - sleep_buffer
     - gusset__buf_2
     - SLEEP
     - sleep_buf, the SLEEP pin of clamp_next_0 to clamp_next_7 and
       clamp_tc
   * - sleep_b_buffer
     - gusset__buf_2
     - SLEEP_B
     - sleep_b_buf, the SLEEP_B pin of every footer

Operation
---------

After reset_n rises, the count advances on every rising clock edge on which
enable is high, and rolls over from 0xFF to 0x00. tc comes from the gated
logic through a clamp, so it follows count and enable within the same cycle.

The next section gives the order in which you put the block to sleep and
wake it. In sleep the clamps hold every D input low, so keep the clock stopped
for as long as SLEEP is high. A clock edge in sleep clears the count.

Sleep and wake
--------------

In sleep the footers cut the gated logic off from true ground, and
VGND_GATED floats. The register, the clamps and the clock buffer stay on true
rails, so the count survives. The clamps are what keep the floating logic away
from the register and the tc port, and so the order of the control ports
matters. The block expects the following sequence.

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - Step
     - Action
     - Effect
   * - 1
     - Stop the clock with clk low
     - The register holds its count.
   * - 2
     - Raise SLEEP
     - Every clamp drives its output low, so each D input is 0 and tc is 0.
   * - 3
     - Lower SLEEP_B
     - The footers open and VGND_GATED floats. The gated outputs are unknown,
       and the clamps block them.
   * - 4
     - Raise SLEEP_B
     - The footers close and pull VGND_GATED to VSS within the footer's wake
       time, and the gated logic settles on the held count.
   * - 5
     - Lower SLEEP once the gated logic has settled
     - The clamps pass the next count and tc again.
   * - 6
     - Start the clock
     - The count goes on from where it stopped.

Steps 1 to 3 put the block to sleep and steps 4 to 6 wake it. Keep at least
the footer's wake time, with SLEEP_B from sleep_b_buffer, plus the delay of
the longest path through the gated logic between steps 4 and 5. In sleep the
gated nodes float up towards VPWR, so the logic glitches until it settles. The
footer_x8 datasheet gives the wake time at each corner as the gated_x8 bench's
``wake_ns`` for an ideal 100 ps SLEEP_B edge at the pin. If you lower SLEEP
earlier, the clamps pass the unknown outputs of logic that has not settled to
the D inputs and to tc.

.. figure:: counter_sleep.svg
   :width: 100%

   The sleep and wake sequence, drawn by ``make counter-waves`` from the VCD of
   ``tests/cases/counter_gatesim_tb.v`` run on
   ``build/block/counter/counter_power.v``. The count stops at 0xFA, stays
   there through 100 ns of sleep, and then counts through 0xFF to 0x00 with tc
   high for the 0xFF cycle. The dashed line in the VGND_GATED trace is the
   floating virtual ground.

Power-aware models
~~~~~~~~~~~~~~~~~~

The gusset models in ``verilog/`` model the rails when you compile them with
USE_POWER_PINS defined, as the kit's models do. Without USE_POWER_PINS they
compute their function whatever the rails do.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Cell
     - Under USE_POWER_PINS
   * - inv_1, inv_4, nand2_1, a21oi_1
     - Y is X unless VPWR is 1 and VGND is 0. On the virtual ground of an
       open footer, VGND is z and Y is X.
   * - buf_2
     - X is A while VPWR is 1 and VGND is 0, and X otherwise.
   * - clamp0_1
     - X is A & !SLEEP while VPWR is 1 and VGND is 0, and X otherwise. With
       SLEEP high, X is 0 even when A is X or z.
   * - footer_x8
     - Drives VGND from VSS once SLEEP_B has been high for the wake time, and
       releases VGND to z as soon as SLEEP_B falls.
   * - slice_footer_x8
     - Z is X unless VPWR is 1 and VSS is 0, because the slice switches its own
       VGND.

The footer's wake time is ``FOOTER_WAKE_NS`` in ``gusset/cells/__init__.py``,
the slowest ``gated_x8.wake_ns`` over the corners of the sign-off run. The
model rounds it up to the picosecond. ``tests/test_gatesim.py`` holds the
value to the worst ``spec.footer_x8_wake`` of
``build/signoff/gusset/report.json``, and fails if the report or the figure
is missing.

Gate-level test
~~~~~~~~~~~~~~~

``tests/test_gatesim.py`` runs ``tests/cases/counter_gatesim_tb.v`` on the
routed netlist with power pins in Icarus Verilog, with the gusset models from
``verilog/`` and the kit's ``primitives.v`` and ``sky130_fd_sc_hd.v``,
compiled with FUNCTIONAL, USE_POWER_PINS and UNIT_DELAY set to ``#1``. The
testbench drives VDD to 1 and VSS to 0. It resets the counter at power-on,
counts to 0xFA, runs steps 1 to 6 with 100 ns of sleep and 5 ns between
steps 4 and 5, and counts through 0xFF to 0x00. It checks count and tc on both
sides of every clock edge and while asleep, and checks that VGND_GATED is z
in sleep and 0 after waking.

The test generates an X monitor for each netlist in its temporary folder. It
reads the netlist with ``gusset.netlist`` and the pin directions of the kit's
cells and gusset's cells from their LEF. It counts a cell as always-on when
its VPWR pin is on VDD and its true ground, VSS for a switch and VGND for
every other cell, is on VSS. The monitor watches every input of those cells
except the data input A of a clamp, and every bit of count and tc. From the
end of the power-on reset on, any X or z there fails the test, and the monitor
prints the instance, the pin and the time. A cell that you add on true rails
is watched without a change to the testbench. For
``build/block/counter/counter_power.v`` the test prints 38 watched inputs,
which are CLK, D and RESET_B of the eight flip-flops, A of the clock buffer
and of both sleep buffers, SLEEP of the nine clamps and SLEEP_B of the two
footers.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Case
     - Result that the test requires
   * - Clean run
     - The testbench passes and the monitor sees no X.
   * - SLEEP lowered 1 ps before the footer model closes
     - X at tc and at the D inputs
   * - SLEEP lowered 1 ps after the footer model closes
     - The testbench passes and the monitor sees no X.
   * - ``next_count[5]`` forced to X for 1 ns between clock edges
     - X at D of count_reg_5, at the time of the force
   * - ``tests/faults/footer_sleep_b_on_sleep.patch``
     - X at the D input of every flip-flop
   * - ``tests/faults/missing_d_clamp.patch``
     - X at D of count_reg_3

The fault ``footer_sleep_b_on_sleep`` ties the footers' SLEEP_B pins to the
SLEEP port's net in a copy of ``block/counter/floorplan.tcl``, and the test
runs the floorplan, placement and routing again in its temporary folder. The
test also requires the netlist's control check, described under Tests, to
refuse that routed netlist. The fault
``missing_d_clamp`` removes clamp_next_3 from a copy of the routed netlist and
feeds count_reg_3 straight from the gated logic. The testbench alone passes
this fault, because the clock is stopped while that D input is X. Only the
monitor catches it.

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
       gusset__inv_1, gusset__inv_4, gusset__nand2_1 and gusset__a21oi_1
   * - build/block/counter/counter_kit.v
     - The same gates on sky130_fd_sc_hd__inv_1, inv_4, nand2_1 and
       a21oi_1, for comparing timing with the kit's cells
   * - build/block/counter/synth.log
     - The Yosys log

The script lowers the RTL with ``synth -noabc``, keeping ``counter_next`` a
module of its own. It legalises the register to a flip-flop with an
active-low reset to 0 and maps it with ``dfflibmap`` on the kit's
tt_025C_1v80 Liberty. It then maps ``counter_next`` with abc onto the gusset
Liberty, ``lib/gusset__tt_025C_1v80.lib``. The clamps, the two sleep buffers
and the clock buffer stay as the RTL instantiates them, and the RTL marks
sleep_b_buffer keep, because the footers that load it only come with the
floorplan. The script then flattens the block, sizes the inverters, gives
each instance a plain name, and fails without writing a netlist if the
result holds a cell outside the eight types of the table below, a constant
or an assign. The block has no tie cells, so a constant means that the logic
has lost an input. It prints the cell counts at the end.

Mapping with abc
~~~~~~~~~~~~~~~~

abc reads the whole gusset Liberty, with every cell but the four logic cells
marked ``-dont_use``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Kept from abc
     - Why
   * - clamp0_1
     - abc ignores ``is_isolation_cell`` and would map AND-NOT logic onto it
   * - buf_2
     - An always-on cell, whose rails are true, so it never stands in the
       gated region
   * - footer_x8 and the other switches, tap_vgnd, the fills
     - They drive no logic

The script runs abc with its own script, ``strash; dch -f; map; topo``, and
not abc's default. With buf_2 kept out, the library holds no buffer, and
abc's default mapper ``&nf`` stops with a segmentation fault (Yosys reports
``ABC failed with status B``). So do abc's sizing commands ``upsize`` and
``dnsize``, which the ``-D`` and ``-constr`` options add. The ``map`` command
needs no buffer, and it maps onto inv_1, nand2_1 and a21oi_1. It picks no
inv_4, which has inv_1's function and a larger area, so the script sizes the
inverters itself after abc.

``size_inverters`` in ``block/counter/sizing.tcl`` makes every gusset__inv_1
that drives three or more input pins a gusset__inv_4. The threshold is
``strong_fanout`` in ``synth.tcl``.

The kit-cell netlist is the gusset netlist with each gated cell changed to
the kit's cell of the same name by ``chtype``. Both netlists therefore hold
the same gates with the same names, and the timing comparison below sets
cell against cell.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - counter.v
     - counter_kit.v
   * - inv_1
     - 12
     - 12
   * - inv_4
     - 3
     - 3
   * - nand2_1
     - 24
     - 24
   * - a21oi_1
     - 6
     - 6
   * - gusset__clamp0_1
     - 9
     - 9
   * - gusset__buf_2
     - 2
     - 2
   * - sky130_fd_sc_hd__dfrtp_1
     - 8
     - 8
   * - sky130_fd_sc_hd__clkbuf_4
     - 1
     - 1

In both netlists inv_1, inv_4, nand2_1 and a21oi_1 are gusset's cells in
``counter.v`` and the kit's in ``counter_kit.v``. Instances are named so that
you can place them by name.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Instances
     - Region
   * - next_inv_N, next_inv4_N, next_nand_N, next_aoi_N
     - The footer-gated region. next_inv4_N are the inv_4 cells and
       next_aoi_N the a21oi_1 cells.
   * - clamp_next_N, clamp_tc
     - Always on. clamp_next_N feeds count_reg_N.
   * - count_reg_N, clock_buffer, sleep_buffer, sleep_b_buffer
     - Always on

Floorplan
---------

``make counter`` runs synthesis, then the OpenROAD scripts
``block/counter/floorplan.tcl``, ``place.tcl`` and ``route.tcl``, then
``block/counter/stream.py``. The block takes about 10 s on this machine. Each
step writes the tool's whole output to a log in ``build/block/counter/`` and
prints its own lines.

.. figure:: counter.png
   :width: 100%

   The routed counter, drawn by ``make counter-picture`` from
   ``build/block/counter.gds``. The footer-gated region is the four middle
   rows, with the two footers in its inner row pair. The always-on rows hold
   the flip-flops, the clamps, the clock buffer and the two sleep buffers, one
   row below the region and two above. The supply straps run down the margins at both sides.

The floorplan reads the kit's technology LEF
(``sky130_fd_sc_hd__nom.tlef``), the kit's cell LEF, ``lef/gusset_switch.lef``
and gusset's cell LEF. It makes seven unithd rows. Row 0 is unflipped, so the
rails at even row edges are ground rails and those at odd edges are VPWR
rails.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 54

   * - Row
     - Region
     - Ground rail
     - Cells placed there
   * - 6
     - Always on
     - VSS
     - Flip-flops and clamps
   * - 5
     - Always on
     - VSS
     - Flip-flops, clamps, the clock buffer and the sleep buffers
   * - 4
     - Footer-gated
     - VGND_GATED
     - Low-Vt logic and gusset fill
   * - 3
     - Footer-gated
     - VGND_GATED
     - Low-Vt logic, gusset fill and the upper half of each footer
   * - 2
     - Footer-gated
     - VGND_GATED
     - Low-Vt logic, gusset fill and the lower half of each footer
   * - 1
     - Footer-gated
     - VGND_GATED
     - Low-Vt logic and gusset fill
   * - 0
     - Always on
     - VSS
     - Flip-flops and clamps

The footer-gated region is the ODB region GATED, rows 1 to 4. Both of its
edges are VPWR rails, which are true supply on both sides. A footer needs the
virtual ground on its two outer rails, so the footers stand in the inner row
pair, rows 2 and 3, on short rows of the gusset_switch site. Their VGND rails
are the region's two ground rails, and so they feed all four rows. A region of
two rows has VPWR, VGND and VPWR rails and no place for a footer. The script
stops unless the region holds four rows.

The kit's cells, fill included, draw hvtp to their VPWR edge and so never
stand in the region. Every always-on row holds the kit's cells, clamp0_1 and
the kit's fill from end to end, and so carries hvtp along the region's edge.

Columns
~~~~~~~

Tap columns stand no more than 14 um apart, the kit's tap distance, from the
first site of each row to its last. Each column holds a gusset__tap_vgnd in
every gated row and a sky130_fd_sc_hd__tapvpwrvgnd_1 in every always-on row.
The footers stand on interior columns, with each footer's left edge two
sites to the left of its column, so that the taps above and below it meet its
met2 VSS join. The footer
itself holds an n-tap at each side and a p-tap, and so taps the rows that it
spans.

Straps and pins
~~~~~~~~~~~~~~~

The rails and straps are special wires that the floorplan draws itself.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Wire
     - Net
     - Where
   * - Every odd row edge
     - VDD
     - met1, 0.48 um, from the left strap to the core's right edge
   * - Rows 1 to 4, inner ground rails
     - VGND_GATED
     - met1, 0.48 um, across the core. It joins only the footers' VGND pins
       and the gated cells' rails.
   * - Always-on ground rails
     - VSS
     - met1, 0.48 um, from the core's left edge to the right strap
   * - Tap columns
     - VSS
     - met2 over the taps' VNB pins, the whole core height, with an M1M2_PR
       via on each VSS rail and on no other rail. In a footer column the
       strap stops at the footer, whose met2 VSS bars carry it between the
       taps above and below.
   * - Left margin strap
     - VDD
     - met2, 0.46 um, from the die's lower edge, with a via on each VDD rail
   * - Right margin strap
     - VSS
     - met2, 0.46 um, from the die's lower edge, with a via on each VSS rail

No rail in the region carries VSS. True ground reaches each footer and each
tap_vgnd only through its column's met2 strap. The VDD and VSS pins are the
lower ends of the margin straps on met2, and the signal pins are placed on
met2 and met3 along the die's edges.

Parameters
~~~~~~~~~~

``block/counter/config.tcl`` holds the floorplan's parameters.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Parameter
     - Value
     - Meaning
   * - rows_below, gated_rows, rows_above
     - 1, 4, 2
     - Always-on rows under the region, rows in it, and always-on rows over
       it. rows_below is odd, so that the region starts on a VPWR rail.
   * - footers
     - 2
     - Footer columns, the least count that holds the bounce bench under
       50 mV at every corner. The environment variable FOOTERS overrides it.
   * - rated_cells
     - 192
     - The footer_x8_rated_cells figure of ``signoff run
       signoff/gusset.toml``, whose least value comes at ff_100C_1v95
   * - tap_pitch
     - 14.0
     - Largest distance between tap columns, in um
   * - gated_utilisation
     - 0.55
     - Share of the gated rows that the logic may fill. The script widens
       the rows until both the logic and the always-on cells fit.
   * - margin_x, margin_y
     - 2.76, 2.72
     - Space between the die's edge and the rows, in um

The floorplan stops unless footers is at least the floor of
``block/counter/floor.tcl``, the gated cells divided by rated_cells and
rounded up. Every gated cell counts, because the footers' VGND rails feed all
four rows of the region. The floor is 1 for the counter's 49 gated cells.
The block has 2 footers, the count that the bounce bench below set, because
logic that flip-flops drive switches together on the clock edge and draws a
higher peak than the chains that rate the footer.

Place, route and stream
~~~~~~~~~~~~~~~~~~~~~~~~

The floorplan places the footers, every tap and every always-on cell by hand
as FIRM. It packs the always-on cells into the rows nearest the region first,
the clock buffer and the two sleep buffers ahead of the rest and each clamp
just ahead of the flip-flop that it drives. The clock is one kit buffer with
no clock tree. The floorplan connects every footer's SLEEP_B pin to the
output of the one buf_2 whose input is the SLEEP_B port, and stops unless
exactly one buf_2 takes SLEEP_B. ``place.tcl`` places the gated logic, the
group of the region GATED, with global placement and detailed placement.
Timing-driven placement is left off because it fails with regions.
``route.tcl`` routes the signals on met1 to met4 and stops if any violation is
left. It then fills the gated rows with gusset__fill_8, fill_4, fill_2 and
fill_1 and the always-on rows with the kit's fill. filler_placement fills
every row, so the script fills all rows with gusset fill and removes what
lies outside the region, then fills all rows with the kit's fill and removes
what lies inside. It joins the gusset fill to the region before the last
``global_connect -force``, so that its VGND pin takes the virtual ground.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - File
     - Contents
   * - build/block/counter.odb, counter.def
     - The routed database and its DEF, with the REGIONS section
   * - build/block/counter.gds
     - The layout, streamed by KLayout with the merge step of
       ``$FLOW_HOME/util/def2stream.py`` from the kit's GDS and gusset's
       ``build/gds``, with regions left out
   * - build/block/counter/counter_power.v
     - The routed netlist with power pins
   * - build/block/counter/figures.txt
     - The block's figures below

Floorplan checks
~~~~~~~~~~~~~~~~

``make counter`` ends by checking the routed DEF with
``gusset/floorcheck.py``. You can run the script on its own::

   .venv/bin/python -m gusset floorcheck build/block/counter.def \
      --netlist build/block/counter/counter_power.v

It reads the DEF with the kit's technology LEF and cell LEF,
``lef/gusset_switch.lef`` and gusset's cell LEF, and makes two checks. With
``--netlist`` it also reads the routed netlist with power pins and makes the
control check of ``gusset.netlist``, which the Tests section describes, so
that a footer or clamp off its buffered port, or a sleep buffer outside the
always-on rows, fails the block.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Passes when
   * - Cells per footer
     - Each group of footers serves no more than rated_cells cells per
       footer. A footer feeds every row whose VGND rail lies under its VGND
       pin, where an N row has its VGND rail at its bottom edge and an FS row
       at its top. Footers whose rows meet form one group and share all of
       those rows. A cell counts when its LEF CLASS is plain CORE, which
       every logic cell has. Fill and taps hold no transistor and do not
       count. A low-Vt logic cell on a row that no footer feeds fails.
   * - Tap paths
     - Every gusset__tap_vgnd's VNB pin reaches the block's VSS pin through
       metal and vias alone. The path may use the VSS special wiring with
       its vias, the VSS pin's shape, and the LEF pin shapes of the cell
       pins that the VSS net joins. Shapes join where they overlap or share
       an edge on one layer, and through a cut that overlaps the routing
       layers on both of its sides.

The footers' own p-taps join VNB to VSS through the substrate, so LVS
cannot tell a tap column without its strap. The tap-path check is what finds
one, and it names each tap that is cut off.

The script takes rated_cells from ``block/counter/config.tcl``, so the
environment variable RATED_CELLS overrides it as it does for the floorplan.
``--rated-cells`` sets it for one run. The script prints each footer group
and the taps reached. It exits with status 1 and the reasons when a check
fails, and also when it can't read a statement of a section that it reads,
or finds a LEF file, macro, pin, via or section missing.

The table gives what the command above printed for the routed counter.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Footers
     - footer_2 and footer_3
   * - Rows that they feed
     - ROW_1 to ROW_4
   * - Cells on those rows
     - 45
   * - Cells per footer
     - 22.5
   * - Taps that reach VSS
     - 20 of 20

Bounce bench
------------

The logic of the gated region is fed straight from the register, so on a
clock edge every gate whose inputs move switches within a few gate delays of
the others. The chains of inv_1 that rate footer_x8 spread their current over
the clock period instead, so the cells-per-footer floor does not bound the
counter's bounce. The counter's own bench does. It runs the routed block,
extracted from its layout, through the two rollover edges at every corner of
the specification, and the footer count is the least that holds the bounce
under 50 mV at all of them.

You run it with the rest of sign-off, or alone while you work::

   signoff sim signoff/gusset.toml counter

``[[cell]] counter`` in ``signoff/gusset.toml`` lists the routed GDS as a
block. Its schematic is ``build/block/counter/counter.cdl``, which
``python -m gusset schematic`` writes from the routed netlist with power pins,
each kit cell and gusset cell by its own subcircuit. Sign-off extracts the
layout with parasitics "rc", so the resistance of the rails, the straps and
each cell's contacts is in the netlist, and matches it to that schematic.
``benches/counter.py`` then runs ``benches/counter.sp`` on the extracted
netlist. It puts a 0 V source in series with every footer finger, so that the
bench reads the footers' current apart from that of the always-on cells on
VSS, and it runs ngspice twice at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Run
     - Register at the start
     - Clock edges
   * - 7f
     - 0x7E
     - Two, into 0x7F, where every bit of the next count changes, and into
       0x80
   * - ff
     - 0xFF
     - One, into 0x00

The bench preloads the register with ``.ic`` on the two nodes of each
sky130_fd_sc_hd__dfrtp_1 slave latch, a_1108_47 and a_1283_21, with the clock
low. A count from reset through all 256 edges had not finished after nine
minutes of one core at tt, and the two short runs take about two minutes of
one core at each corner. The clock
runs at the corner's clock_period with 100 ps edges, enable is high and the
block is awake. Each run stops half a period after its last edge, because
only the always-on register switches on the falling clock edge.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - bounce_mv
     - Highest rise above true ground of any piece of VGND_GATED's wiring,
       that is every node of the net that no transistor terminal touches,
       over both runs
   * - bounce_7f_mv, bounce_ff_mv
     - The same, from the rollover edge of each run to the end of the run
   * - source_mv
     - Highest rise of any gated transistor's source, which adds the drop
       across its own cell's diffusion and contacts to the bounce
   * - peak_ma, peak_7f_ma, peak_ff_ma
     - Peak of the summed footer finger currents, over both runs and from
       each rollover edge
   * - settle_ns
     - From the clk port crossing half supply on the edge into 0x7F to the
       last crossing of any register D input
   * - count_errors
     - Readings of the count, before the first edge and a quarter period
       after each edge, that differ from the count expected

Two rows of ``signoff/gusset.toml`` judge the bench at every corner.
counter_bounce holds bounce_mv under 50 mV, and counter_count holds
count_errors at 0, so a bench whose register did not take the preload, or a
block that miscounts after extraction, fails. The bounce is taken on the
wiring, as the gated_x8 bench takes it on its slice's VGND pin. A
transistor's own source sits behind its cell's licon and diffusion, a few
hundred ohms, and the drop across them is in the cell's characterised delay
whether its ground is virtual or true. source_mv gives it for reference.

Results
~~~~~~~

.. _bounce-table:

The table gives the figures of ``signoff run signoff/gusset.toml`` with the
two footers of ``block/counter/config.tcl``, beside the hand estimate of the
peak current.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Bounce into 0x80 (mV)
     - Bounce into 0x00 (mV)
     - Source rise (mV)
     - Peak into 0x80 (mA)
     - Hand estimate into 0x80 (mA)
     - Peak into 0x00 (mA)
     - Hand estimate into 0x00 (mA)
   * - tt_025C_1v80
     - 21.1
     - 23.0
     - 58.4
     - 0.71
     - 1.09
     - 0.78
     - 1.17
   * - ss_100C_1v60
     - 14.6
     - 16.0
     - 35.7
     - 0.40
     - 0.56
     - 0.45
     - 0.60
   * - ff_n40C_1v95
     - 28.1
     - 30.4
     - 84.5
     - 1.10
     - 1.80
     - 1.21
     - 1.94
   * - ff_100C_1v95
     - 28.8
     - 31.4
     - 73.6
     - 0.92
     - 1.27
     - 1.02
     - 1.37

The bounce binds at ff_100C_1v95, where the footers' channel resistance has
risen with heat. The register read back correctly before and after every
edge at every corner.

The hand estimate counts the cells that switch on the edge. A unit-delay run
of the gated netlist from one count to the next, in which every inv_1,
inv_4, nand2_1 and a21oi_1 takes one step and glitches count, finds the step
in which most outputs fall. Over all 256 edges the two rollover edges have the
busiest steps, 9 falling outputs into 0x80 and 10 into 0x00, and the next is
8, into 0xC0 and 0x40. Each falling cell of that step discharges its load, its
fanout's pin capacitance from Liberty and its wire from the OpenRCX SPEF of
``make counter-timing``, by the supply over its full-swing fall time. That
time is the Liberty fall_transition, which runs from 20% to 80% of the
swing, over 0.6, with the cell's own rising output edge into the same load
as its input edge. The estimate takes every cell of the step as falling at
once, and the bench's peak came to between 0.61 and 0.75 of it, because the
cells of one step fall up to a gate delay apart.

Footer count
~~~~~~~~~~~~

The count is the least that holds counter_bounce at every corner. The row
for two footers is the sign-off run above. The rows for one and three footers
were made on the earlier netlist of 25 inv_1 and 24 nand2_1, before inv_4,
a21oi_1 and buf_2 joined the block, with ``FOOTERS=1`` and ``FOOTERS=3`` set
for ``make counter``, followed by ``signoff sim signoff/gusset.toml counter``.
On the present netlist, one footer bounced 35.8, 26.1, 45.1 and 49.3 mV at
the four corners in the sign-off run's copy that plants one footer with eight
fingers. That holds the row, but within 0.7 mV at ff_100C_1v95, less than
three times the 0.26 mV sigma that ``make mc SAMPLES=4`` gave the footer's
slice there, so the block keeps two footers.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 16 16

   * - Footers
     - tt_025C_1v80 (mV)
     - ss_100C_1v60 (mV)
     - ff_n40C_1v95 (mV)
     - ff_100C_1v95 (mV)
     - Die width (um)
     - counter_bounce
   * - 1, earlier netlist
     - 40.0
     - 28.9
     - 51.2
     - 59.3
     - 60.26
     - Fails at both fast corners
   * - 2
     - 23.0
     - 16.0
     - 30.4
     - 31.4
     - 73.14
     - Met
   * - 3, earlier netlist
     - 17.9
     - 12.1
     - 24.7
     - 26.6
     - 73.14
     - Met

A second footer halves the channel resistance but not the bounce, because
part of it is the rails and straps between the gated cells and the footer
columns. The fault ``counter_weak_footer`` of ``signoff/gusset.toml``
plants one footer drawn with four fingers in a copy of the project, builds
the cells, places and routes the block again, and counter_bounce must fail
there.

The clock edge and the register
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

settle_ns is a second measure of the carry chain that ``make
counter-timing`` times. On the edge into 0x7F the register's D inputs settled
2.784 ns after the clk port at tt_025C_1v80 and 4.409 ns at ss_100C_1v60,
against OpenSTA's arrival at D of 2.389 and 4.007 ns on the worst path, from
count_reg_0 to count_reg_7. The bench includes the footers and the bounce,
which OpenSTA does not see. At ss the two agree within 10%. At tt the bench
is 16.5% later, past the 15% that ``tests/test_counter_bounce.py`` allows, and
that case is a listed miss. On the earlier netlist of inv_1 and nand2_1 the
two agreed within 6% at both corners, and the cause of the gap on the present
netlist has not been found.

Timing
------

``make counter-timing`` gives the least clock period of the routed counter
at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, beside that of the same
logic on the kit's cells. The period covers the register-to-register paths. Each starts at the
rising edge on the clk port, passes clock_buffer to the CLK pin of a
count_reg, and runs from its Q output through the next-state logic and a
clamp to the D input of a count_reg, where that flip-flop's setup time
applies. The I/O paths are not constrained. The figures leave out the paths
from reset_n and enable and the paths to count and tc, so they do not say
how early enable must settle before a clock edge or when tc is valid after
one.

You run it with::

   make counter-timing

It builds the routed counter and the kit-cell counter first if they are
not built, and then times both blocks. With two cores (``taskset -c 0,1``)
on this machine the whole target took 18 s from a routed counter. To time one routed
database, run the script with the database and an output folder::

   TIMING_DB=build/block/counter_kit.odb TIMING_DIR=build/block/counter_kit \
      openroad -exit -no_init block/counter/timing.tcl

Without the two variables the script times ``build/block/counter.odb`` into
``build/block/counter/``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 28 18

   * - Block
     - Corner
     - Least clock period (ns)
     - Worst path
     - Arrival at D (ns)
   * - Counter
     - tt_025C_1v80
     - 2.280
     - count_reg_0/Q to count_reg_7/D
     - 2.389
   * - Counter
     - ss_100C_1v60
     - 3.841
     - count_reg_0/Q to count_reg_7/D
     - 4.007
   * - Counter
     - ff_n40C_1v95
     - 1.520
     - count_reg_0/Q to count_reg_7/D
     - 1.600
   * - Kit-cell counter
     - tt_025C_1v80
     - 1.508
     - count_reg_0/Q to count_reg_7/D
     - 1.565
   * - Kit-cell counter
     - ss_100C_1v60
     - 2.955
     - count_reg_0/Q to count_reg_7/D
     - 3.106
   * - Kit-cell counter
     - ff_n40C_1v95
     - 0.997
     - count_reg_0/Q to count_reg_7/D
     - 1.038

The figures are those that ``make counter-timing`` wrote to
``build/block/counter/timing.txt`` and
``build/block/counter_kit/timing.txt``. The arrival is the time from the
clock edge at the clk port to the data at the endpoint's D pin, and it holds
clock_buffer's delay. At every corner the worst path of both blocks is the
carry chain from bit 0 to bit 7, through the same instances. The gusset
counter needs the longer period, because gusset's low-Vt cells at L = 0.35 um
are slower than the kit's at 1.8 V (the README's cell table gives each
cell's delay beside the kit's).

The new cells shortened the period of the gusset counter by 26% at tt, 26%
at ss and 26% at ff_n40C_1v95, and that of the kit-cell counter by 18%, 21%
and 17%. The figures come from ``taskset -c 2-5 make all`` on the merged
branch, which rebuilt the library, synthesised, placed and routed both
blocks and timed them.

Before the core cells
~~~~~~~~~~~~~~~~~~~~~

Before inv_4, a21oi_1 and buf_2 joined the block, its next-state logic was
25 inv_1 and 24 nand2_1, mapped by ``abc -g NAND`` and a techmap, and SLEEP
and SLEEP_B drove the clamps and footers with no buffer. The table gives
that block's figures, which ``taskset -c 6,7 make counter counter-timing``
wrote at commit ea743ee, the first commit that times ff_n40C_1v95.

.. list-table::
   :header-rows: 1
   :widths: 30 18 14 20 18

   * - Block before the core cells
     - Corner
     - Least clock period (ns)
     - Worst path
     - Arrival at D (ns)
   * - Counter on inv_1 and nand2_1
     - tt_025C_1v80
     - 3.079
     - count_reg_0/Q to count_reg_7/D
     - 3.144
   * - Counter on inv_1 and nand2_1
     - ss_100C_1v60
     - 5.204
     - count_reg_0/Q to count_reg_7/D
     - 5.242
   * - Counter on inv_1 and nand2_1
     - ff_n40C_1v95
     - 2.061
     - count_reg_0/Q to count_reg_7/D
     - 2.108
   * - Kit-cell counter on inv_1 and nand2_1
     - tt_025C_1v80
     - 1.842
     - count_reg_0/Q to count_reg_7/D
     - 1.940
   * - Kit-cell counter on inv_1 and nand2_1
     - ss_100C_1v60
     - 3.743
     - count_reg_0/Q to count_reg_7/D
     - 3.767
   * - Kit-cell counter on inv_1 and nand2_1
     - ff_n40C_1v95
     - 1.206
     - count_reg_0/Q to count_reg_7/D
     - 1.278

Kit-cell counter
~~~~~~~~~~~~~~~~

``make counter-kit`` places and routes ``build/block/counter/counter_kit.v``
with ``block/counter_kit/flow.tcl`` into ``build/block/counter_kit.odb`` and
``counter_kit.def``. The block is a comparison only, and it has no GDS and
no sign-off. The script reads the libraries through
``block/counter/common.tcl`` and makes plain unithd rows sized for 50%
utilisation, with no gated region, so every cell stands on true rails.
OpenROAD's ``tapcell`` places the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 with
a distance of 14 um, as the kit's platform does. The taps form a
checkerboard. The bottom and top rows hold a tap every 13.8 um, and each row
between them holds one every 27.6 um, set 13.8 um along from the taps of the
rows above and below. A row shares its n-well with the row across its VPWR
rail and its substrate with the row across its ground rail, so the taps of
both serve it. pdngen draws met1 followpins and met4 straps. Global and
detailed placement place the cells, the router routes them on met1 to met4
and the script stops if any violation is left, and the kit's fill fills the
rows. The script prints the core and the tap count to
``build/block/counter_kit/flow.log``, which for this build gave a core of
52.90 by 16.32 um in six rows with 12 taps.

Extraction and constraints
~~~~~~~~~~~~~~~~~~~~~~~~~~

``block/counter/timing.tcl`` runs in OpenROAD. It extracts the routed nets
with OpenRCX from ``$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules`` and
writes them as SPEF. That file is the only OpenRCX rules file that the
kit's platform gives, and it holds one process corner. The script uses it at
every corner, so the ss and ff figures have the same wire resistance and
capacitance as those at tt.

OpenSTA then reads one pair of Liberty files for each corner and the same
SPEF for all three.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Kit Liberty
     - gusset Liberty
   * - tt_025C_1v80
     - sky130_fd_sc_hd__tt_025C_1v80.lib
     - lib/gusset__tt_025C_1v80.lib
   * - ss_100C_1v60
     - sky130_fd_sc_hd__ss_100C_1v60.lib
     - lib/gusset__ss_100C_1v60.lib
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - lib/gusset__ff_n40C_1v95.lib

The kit's files are those under
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``. The clock is a 10 ns
clock on the clk port, propagated through clock_buffer. The script sets no
input transition, so the clk port switches in zero time. SLEEP is held low
with ``set_case_analysis``, which OpenSTA carries through sleep_buffer, so the
block is awake and the clamps pass their A input. SLEEP_B reaches only the
footers, through sleep_b_buffer, and the footers have no timing arc.

The least period at a corner is the 10 ns period less the worst setup slack
of the register-to-register paths there, and so it does not depend on the
10 ns. The script compares the slowest corner's period with OpenSTA's own
least period of the clock, and stops if they differ by more than 1 ps. It
also stops unless every driver has its parasitics. The one driver that it
lets through without them is a port or cell output whose net reaches no other
pin, such as sleep_b_buffer/X in the kit-cell counter, which has no footers.

gusset's Liberty holds the gated cells on ideal rails, and OpenSTA does not
see VGND_GATED. The figures therefore leave out the footers' resistance and
the bounce of the virtual ground.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - File
     - Contents
   * - timing.txt
     - The figures, one name and value a line, after a first line that says
       what generated them
   * - timing.rpt
     - The worst path at each corner, as ``report_checks`` prints it with the
       clock expanded
   * - counter.spef, counter_kit.spef
     - The extracted parasitics
   * - timing.log
     - OpenROAD's whole output

The files lie in ``build/block/counter/`` for the counter and in
``build/block/counter_kit/`` for the kit-cell counter, which also holds
``flow.log`` from its place and route.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - period_ns_tt, period_ns_ss, period_ns_ff
     - Least clock period in ns
   * - arrival_ns_tt, arrival_ns_ss, arrival_ns_ff
     - Arrival of the worst path's data at its D pin, in ns from the clock
       edge at the clk port
   * - startpoint_tt, startpoint_ss, startpoint_ff
     - The Q pin that launches the worst path
   * - endpoint_tt, endpoint_ss, endpoint_ff
     - The D pin that ends it

``gusset.timing.read`` reads a timing file. It fails on a missing file, a
first line that does not say what generated the file, a line that is not a
known name and one value, a figure given twice or missing, a pin that is
not an instance and a pin name, and a time that is not positive.
``tests/test_timing.py`` tests each of those refusals, with a time of zero,
one picosecond below it and one above. It runs the script again on both
routed databases and requires the figures of the build, and requires the
table above to give them. It also requires the script to fail without
leaving a timing file when the database is missing or is not a database,
when FLOW_HOME is not set, and when a copy of the routed counter has lost the
wire from next_inv_9/Y, which then has no parasitics.

Area and footers
----------------

The table gives the figures that ``make counter`` wrote to
``build/block/counter/figures.txt``.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Die
     - 73.14 by 24.48 um, 1790.5 um2
   * - Core, seven rows
     - 1287.5 um2
   * - Gated logic, inv_1, inv_4, nand2_1 and a21oi_1
     - 45 cells, 292.8 um2
   * - Footers
     - 2 footer_x8, 70.1 um2
   * - Footer area over gated logic area
     - 23.9%
   * - Gated cells per footer
     - 22.5
   * - tap_vgnd
     - 20 cells, 25.0 um2
   * - Always-on cells, without taps and fill
     - 20 cells, 326.6 um2

The footers cost about a quarter of the gated logic's area, against 3.6% in the
rated slice, where one footer serves 192 inv_1. A block this small pays for
its switches. The bounce bench set the count at two, twice the floor of the
rated block, because the whole region switches on one clock edge.

Sign-off
--------

``[routed]`` in ``signoff/gusset.toml`` names ``build/block/counter.odb`` and
``build/block/counter.gds``. The routed check of ``signoff run
signoff/gusset.toml`` finds every row cell of the library used as now drawn,
matches 487 devices in LVS, and finds no violation in Magic or the kit's
KLayout deck. LVS tells VGND_GATED from VSS. The fault
``virtual_ground_on_true_ground`` puts a via from each tap column's strap onto
the virtual-ground rails that it crosses, and the routed check must fail it in
LVS.

The same configuration lists the routed counter as the block ``counter``,
which the drc, lvs and pex checks take like a cell, and whose bounce bench the
rows counter_bounce and counter_count judge at every corner. The block has no
LEF of its own, which sign-off notes. The fault ``counter_weak_footer`` must
fail counter_bounce.

Sign-off cannot tell whether the block sleeps and wakes in the right order,
how many cells each footer serves, or whether a tap column has lost its strap.
The gate-level test and the floorplan checks above cover those.

Building the next block
-----------------------

Keep these rules when you lay out another footer-gated block.

* Give the region four rows, or more rows in pairs, and start and end it on
  VPWR rails. Stand the footers in row pairs whose lower row is unflipped.
* Count every row that a footer's VGND rails feed when you size the footers.
* Put no kit cell, kit fill included, in a gated row, and fill every gap
  there with gusset fill.
* Fill every always-on row that borders the region from end to end with
  cells that carry hvtp.
* Run a met2 strap to VSS down every tap column and every footer column, and
  put vias only on rails of the strap's own net.
* Keep always-on cells clear of the strap columns. OpenROAD flags a kit cell
  with met1 pins under a met2 strap.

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
     - Only the eight cell types, each with exactly its pins, no assign, no
       constant, one driver on every net, every gated net that reaches an
       always-on input or a block output through a clamp, and every control
       pin on its port or on one buf_2 from it, as the next table gives.
       The reader refuses a missing or garbled netlist.
   * - Ports
     - The ports in the RTL's order, SLEEP and SLEEP_B each loaded by their
       buffer's A pin alone, sleep_buf on the nine clamps' SLEEP pins and
       sleep_b_buf on nothing before the floorplan, and OpenROAD reading
       every instance and SLEEP_B as a block terminal with one load.
   * - Sizing
     - ``size_inverters`` on a small module leaves an inverter that drives
       two pins an inv_1 and makes one that drives three an inv_4, makes
       both inv_4 with a threshold of two, and refuses a missing module
       and a threshold that is not a positive count. The synthesised
       netlist holds all four logic cells.

The control check, ``gusset.netlist.control_faults``, follows each control
pin back to its port. The table gives the pins that each port controls.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Port
     - Pins
   * - SLEEP
     - SLEEP of every clamp0_1
   * - SLEEP_B
     - SLEEP_B of every footer_x8
   * - HEADER_SLEEP
     - SLEEP of every header_x8, for the header-gated region

A pin may sit on its port, or on the output of one buf_2 whose A pin is that
port. ``tests/test_netlist.py`` holds a case for each shape in the next
table. The check refuses two buffers in series because each control should
reach its pins one buffer delay after its port moves, so that the order in
which you move the ports is the order in which the pins see them.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Shape
     - Result
   * - Clamps on a buf_2 from SLEEP, footers on a buf_2 from SLEEP_B, a
       header on a buf_2 from HEADER_SLEEP
     - Accepted
   * - Clamps straight on SLEEP, footers straight on SLEEP_B
     - Accepted
   * - A buf_2 whose VPWR is VDD and VGND is VSS
     - Accepted
   * - A clamp on the SLEEP_B port, a footer on the SLEEP port
     - Refused, another port
   * - A clamp on a gated net, or on an inverter's output
     - Refused, not a buf_2
   * - A buf_2 fed from enable, or from the other control port
     - Refused, the buffer's input is not the port
   * - Two buf_2 in series
     - Refused
   * - A buf_2 whose VGND is VGND_GATED
     - Refused, not in an always-on row
   * - The SLEEP buffer also driving a gated cell, or the footers
     - Refused, the buffer drives other pins
   * - A clamp on a net that nothing drives
     - Refused
   * - Footers without a SLEEP_B input port
     - Refused

The synthesised netlist has no footers, so its SLEEP_B path is checked on the
routed netlist. ``make counter`` runs ``python -m gusset floorcheck`` with
``--netlist build/block/counter/counter_power.v``, which adds the control
check to the floorplan checks.

``tests/test_floorplan.py`` checks the floorplan and the routed block.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - What it does
   * - Footer floor
     - ``footer_floor`` at and one cell past each multiple of the rated
       block, and refusing a count that is not a whole number. The
       floorplan stops with 0 footers and runs with 1. With one footer and
       RATED_CELLS set one cell short of the synthesised netlist's gated
       cells, it stops, and with all of them it runs.
   * - Rated block
     - rated_cells in ``config.tcl`` equals footer_x8_rated_cells in the
       report of the same CI's ``signoff run signoff/gusset.toml``.
   * - Placement
     - ``gusset.block.misplaced`` reads the routed DEF and finds no kit cell
       clamp or buf_2 in the region and no low-Vt cell, gusset fill,
       tap_vgnd or footer outside it. Cases in ``tests/cases/counter/``
       plant one cell of each kind on the wrong side, a buf_2 in a gated row
       and an a21oi_1 in an always-on row among them, and a case with buf_2
       in an always-on row and a21oi_1 and inv_4 in the region must pass. A
       missing, unplaced or miscounted DEF must fail.
   * - Footers and taps
     - The region is four rows high, every footer stands unflipped on its
       second row, there are as many footers as config.tcl says, and every
       row holds a tap, or a footer, in every column, with no two columns
       more than 14 um apart.
   * - Floorplan checks
     - The routed DEF passes ``gusset.floorcheck``, and fails with a rating
       one cell a footer below its load while it passes at its load. The
       command with ``--netlist`` passes the routed netlist, fails a copy
       with one footer on the SLEEP port and fails a missing netlist. Cases written by
       ``tests/cases/counter/write_blocks.py`` hold a block at its rating and
       one cell past it, two footer regions loaded unequally in both orders,
       a gated cell on a row that no footer feeds, and a cut strap, whose
       taps the check must name. A copy of the routed DEF with one tap
       column's strap removed must fail, and a missing or garbled DEF or LEF
       must fail.

``tests/test_counter_bounce.py`` tests the bounce bench's parts on small
cases and holds the sign-off run's figures to the hand figures.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - What it does
   * - Probes
     - On a small extracted netlist, a source on each footer finger and the
       three probes before ``.ends``, with the wiring and the transistor
       terminals of VGND_GATED told apart. A wrong finger count, a virtual
       ground without transistors and a netlist without the counter or
       ``.ends`` must fail.
   * - Runs
     - The preload of 0x7E, and refusals of a count past eight bits and of a
       run without edges. The figures of a run, and refusals of an ngspice
       error, a failed measure, a missing, repeated or unreadable figure,
       and settle_ns in a run of one edge. The worst of both runs is taken
       with the larger run first and second.
   * - Hand estimate
     - The busiest unit-delay step of small chains, a loop that must fail,
       the SPEF reader and its refusals, and one falling inv_1 worked out
       from its Liberty tables by hand. On the routed counter, the bench's
       peak on each rollover edge lies between 0.5 and 1.0 of the hand
       estimate at every corner.
   * - Static timing
     - settle_ns lies within 15% of OpenSTA's arrival at D at tt and ss.
   * - Guide
     - The bounce table above gives the run's figures and hand estimates.

Two deliberate test bugs in ``tests/faults/`` must fail the netlist tests. The
two that the gate-level test must fail are in its own section above.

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
