Footer sizing
=============

This guide tells you how many low-Vt cells one footer_x8 serves and how far
apart to place footers in a footer-gated region. Its figures come from one
sweep of footer_x8's slice over 1 to 13 clocked chains at the four corners of
the specification, with a hand calculation beside each simulated bounce, from
a testbench built by hand from the circuit, and from runs over process
corners and mismatch. The
tables are written by ``make sizing`` and included from
``doc/sizing_tables.rst``, which names the runs that they come from.

The rated block
---------------

footer_x8 is rated on its slice, the test structure that ``gusset/slices.py``
builds and that sign-off extracts with its wire resistance. The footer stands
in the middle of a row pair whose outer rails are the virtual ground VGND and
whose middle rail is VPWR. Chains of 16 inv_1 fill the two rows on both sides
of it, each cell driving the next, and tap_vgnd columns stand at both ends of
each row segment and after every six inv_1. The last inv_1 of each chain
drives no load, and the rated figures hold for that workload only. Chain n
goes to quarter n mod 4 of the row pair, in the order lower left, lower right,
upper left and upper right, and in each quarter the first chain lies farthest
from the footer. The gated_x8 bench reads the virtual ground at the slice's
VGND label, in the first site of the lower rail, which is the point farthest
from the footer.

The workload is part of the specification. Every chain starts on the same
clock edge, and every cell toggles once in each clock period, which is 10 ns
at tt and ff and 17 ns at ss. The chains spread their current over the
period, so the peak ground current is 10 to 12 times its mean at
ss_100C_1v60. The rated block is the largest number of chains whose bounce
stays under 50 mV at every corner. It binds at ff_100C_1v95, where the
footer's channel resistance has risen with heat faster than the logic's peak
current has fallen.

.. include:: sizing_tables.rst
   :start-after: .. rated-begin
   :end-before: .. rated-end

The sweep reproduces the gated_x8 bench of the sign-off run. Its point at the
slice's 12 chains is the bench's rated block, and its point at 13 chains is
the bench's first trial with the probe chain. ``make sizing`` stops unless
both agree with the sign-off run to within 10 parts per million, and unless
each corner's largest count under 50 mV gives the bench's rated_cells.

Running the sweep
-----------------

Run the library's sign-off first, so that ``build/signoff/gusset`` holds a
whole run of today's design, and then run the sweep::

   signoff run signoff/gusset.toml
   make sizing

``make sizing`` runs two commands.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``signoff run signoff/study/sizing.toml --only spec``
     - Extracts the slice, footer_x8, inv_1 and tap_vgnd, and runs
       ``benches/sweep_x8.sp`` at every corner and chain count. It leaves
       ``build/signoff/sizing/spec/values.csv`` and a run folder for each
       point under ``spec/sweep_x8/``.
   * - ``python -m gusset sizing``
     - Reads that values.csv and the gated_x8 figures of
       ``build/signoff/gusset``, runs one footer finger at each corner for the
       hand calculation, and writes ``doc/sizing_tables.rst`` and
       ``doc/sizing_bounce.svg``.

The command fails without writing either file when values.csv is missing,
lacks a row at any corner and chain count, holds a value twice, or holds a
value that is not a number, a place that does not read, a chain count outside
the sweep or a unit other than the row's. It also fails when the sweep and the
sign-off run disagree as described above.

The ``make sizing`` run that wrote the tables took 24 minutes of wall time and
45 minutes of CPU time on two cores (``taskset -c 6,7``). The 52 ngspice runs
of the sweep took all of it but the script's 33 s. CI does not run it, because CI signs off only ``signoff/*.toml``.

The study configuration
~~~~~~~~~~~~~~~~~~~~~~~

``signoff/study/sizing.toml`` copies the four corners of
``signoff/gusset.limits.toml`` and adds the parameter chains to each.
``tests/test_sizing.py`` holds the copies equal to the specification in
process, vdd, temp, res, cap and clock_period. Four stretch rows read the
bench's figures with ``at = {chains = [1, 2, ..., 13]}``, which runs every
count at every corner, and the rows share their runs. The row
sweep_rated_bounce holds the bounce under 50 mV for every count up to the
slice's 12 chains, so that the run judges something and fails when the footer
no longer carries its rated block.

The sweep bench
~~~~~~~~~~~~~~~

``benches/sweep_x8.sp`` runs the bounce transient of ``benches/gated_x8.sp``
as that bench defines it, with the footer on, over two clock periods after
the first edge at 1 ns, and measures the same way. It clocks the first chains
of the slice and holds the rest with their inputs low. A count of 13 also
clocks the probe chain, a chain of 16 inv_1 on a supply of its own that joins
the slice's VGND pin through 1 mOhm, as in the rated-count search of
gated_x8. Any other count prints no figure, which fails every row.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - bounce_mv
     - Highest rise of v(vgnd) above true ground from 1 ns to the end of the run
   * - ground_peak_ma
     - Peak of the current in the slice's VSS source. VSS is also the slice's
       substrate, and for the rated block at ss_100C_1v60 this peak lies 3.0%
       below the footer's own current.
   * - ground_mean_ua
     - Mean of the same current over the run
   * - peak_ratio
     - ground_peak_ma over ground_mean_ua

Bounce against cells per footer
-------------------------------

.. figure:: sizing_bounce.svg
   :width: 100%

   Bounce of the slice's virtual ground against the inv_1 cells that one
   footer_x8 serves, drawn by ``make sizing`` from the sweep's values.csv.

The bounce grows close to linearly with the cells per footer. The steps at
5 and 9 chains come from the chains that join the lower-left quarter, whose
current flows along the rail past the VGND label, and the step at 13 chains
from the probe chain, which joins the rail at the label itself.

Hand calculation
~~~~~~~~~~~~~~~~

The hand bounce of each point is its peak ground current times the footer's
resistance from the VGND label to VSS. The parts come from
``gusset/handcalc.py``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - How it is worked out
   * - Channel
     - One finger at its drawn width and length, with the gate at vdd and
       10 mV on the drain, in an ngspice operating point at the corner,
       divided by the eight fingers
   * - Licons, mcons and vias
     - Counted on the footer's drawing, each cut carrying an equal part of
       its column's current, with the rule table's resistance per cut
   * - li1 stripes and met1 straps
     - Each a strip that its cuts feed and drain, from the drawing and the
       rule table's sheet resistance
   * - Rail
     - The lower VGND rail between the footer's left side and the label, for
       the chains that run

The wiring parts take the rule table's resistance in the variant that the
slice was extracted with, which the style line of its Magic extraction names.
The rail part depends on the chain count. Each running chain carries an equal
part of the peak current, spread evenly over its 16 cells, and a lower-left
cell adds the rail from its centre to the footer's side. Chains in the other
quarters share no rail with the label's path, and the probe chain adds the
whole stretch. ``handcalc.rail_resistance`` takes the running chains as
``clocked`` and the probe chains as ``probe_chains``. Without them it gives
the even spread of the whole slice that ``tests/test_gated.py`` uses.

.. include:: sizing_tables.rst
   :start-after: .. parts-begin
   :end-before: .. parts-end

The sum of the footer's parts lies below gated_x8's footer_ron_ohm, which
measures footer_x8 alone with 50 mV across it on its extracted netlist, and
so the hand bounce reads below the simulated one at most points.

.. include:: sizing_tables.rst
   :start-after: .. sweep-begin
   :end-before: .. sweep-end

Peak-current rating
-------------------

The chains rate footer_x8 for a workload whose peak is 10 to 12 times its
mean. Logic fed straight from flip-flops puts its whole peak on the clock
edge, so for such logic you rate the footer by the peak ground current that
it carries at 50 mV of bounce. Against the peak current the sweep's bounce is
close to a line.

Where the sweep crosses 50 mV at a corner, the rating is read between the two
chain counts on either side of the crossing. Elsewhere it is extrapolated
along the least-squares line through the points from 7 chains up, where the
rail's share has settled near that of the whole slice. The table gives the
line at each corner, and its largest miss of a fitted point.

.. include:: sizing_tables.rst
   :start-after: .. rating-begin
   :end-before: .. rating-end

The least rating binds at the corner where the footer's channel is most
resistive, which need not be the corner that binds the chains. Size a block
against the least rating when it must hold at every corner. The rating is
taken on the ground current of the slice, whose rail length it includes.

The counter's own bounce bench (``doc/counter.rst``) meets the same limit on a
real block. In the sign-off run its two footers drew 1.27 mA into 0x00 at
ff_100C_1v95 and bounced 35.1 mV. That peak lies above one footer_x8's rating
at that corner, and the counter's run with one footer bounced 59.3 mV there.

Footer pitch
------------

A block's region repeats the slice's footer with more rows around it, so the
cells that one footer serves spread along a shorter stretch of each row. The
figures below keep the rated block's cells per footer, with the inv_1 cells
and tap columns laid as in the slice, and come from the cell widths in
``gusset.sizing.region``. Rows count from 1 at the bottom of the region, and
row edges from 0.

A footer-gated region starts and ends on VPWR rails, so its VGND rails lie on
the odd row edges. A footer needs VGND on both outer rails and VPWR in the
middle, so it stands in a row pair whose lower edge is a VGND rail, and each
of its two VGND rails feeds the rows on both sides of it.

Four rows
   The footers stand in rows 2 and 3. Their rails, at edges 1 and 3, feed all
   four rows, so a footer serves its cells in half the slice's pitch.

Six rows
   The VGND rails lie at edges 1, 3 and 5. A footer in rows 2 and 3 feeds the
   rails at 1 and 3, and one in rows 4 and 5 the rails at 3 and 5, so the rail
   at edge 1 is fed only from rows 2 and 3 and the rail at edge 5 only from
   rows 4 and 5. Stand a footer in both pairs, one above the other in the same
   column, so that one met2 VSS strap serves both. Each column then holds two
   footers and feeds six rows, and its pitch is two thirds of the slice's.

Two rows
   A region of two rows has VPWR, VGND and VPWR rails, so no footer can
   stand in it. A footer-gated region holds four rows or more.

.. include:: sizing_tables.rst
   :start-after: .. pitch-begin
   :end-before: .. pitch-end

The VGND rail per footer is half the slice's in both regions. The rail's
share of the bounce grows with the distance from a footer's side to halfway
to the next footer and with the part of the footer's current that one rail
carries. In four rows each rail carries half of a footer's current over half
the slice's distance. In six rows the rails at edges 1 and 5 carry two thirds
of their footer's current, because each feeds two of the three rows that the
footer serves, over two thirds of the slice's distance, so their share stays
close to the slice's. The figures are hand figures for cells spread evenly
along the rail.

A rating holds for the rail length of the slice that made it. In four rows
the rail's share is about half the slice's, so the rating errs on the safe
side. In six rows it stays near the slice's, so keep the rated block's cells
per footer there and let the block's own bounce bench decide.

Hand-built testbench
--------------------

``benches/hand/gated_x8.sp`` runs the same rated block as gated_x8 without
the layout. ``python -m gusset hand-bench`` (``make hand-bench``) writes it
from the hand-written schematics in ``cells/``, the rule table in
``rules/sky130.toml`` and the slice's arrangement in ``gusset/slices.py``,
and copies the stimulus and the control section of ``benches/gated_x8.sp``,
so that every figure is measured the same way. Its subcircuits carry names of
their own (hand__inv_1, hand__footer_x8 and hand__slice_footer_x8), so
sign-off simulates them as written.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - How the generator works it out
   * - Junctions
     - ad, as, pd and ps of every transistor from its drawn width and the
       source and drain extents that the licon size, the licon to gate
       spacing and the diffusion's enclosure of licon give. The perimeters
       count the gate edge, because the kit's models set permod = 1.
   * - Wiring capacitance
     - The li1, met1 and gate poly of each node, from its wire lengths and
       the kit's capacitance per area and per edge, which the rule table
       reads from the extract section of Magic's technology file
   * - Footer resistance
     - Licons, li1 stripes, mcons, met1 straps and vias of every finger from
       the rule table's nominal sheet and contact resistances, the values
       that sign-off extracts with
   * - Rails
     - Resistor ladders along both VGND rails and the VPWR rail, with each
       cell hung at its source column, so that the bench reads the virtual
       ground at the slice's VGND label

``signoff run signoff/gusset.toml`` runs the hand-built bench as hand_x8 at
tt_025C_1v80, ss_100C_1v60 and ff_100C_1v95, beside gated_x8 on the
extracted slice. ``tests/test_hand_bench.py`` reads both benches' run logs
from that run and fails where a figure of the hand-built bench lies outside
0.75 to 1.25 times the extracted one. The table comes from the sign-off run
that ``python -m gusset agreement`` names at its head.

.. include:: agreement_tables.rst
   :start-after: .. agreement-begin
   :end-before: .. agreement-end

The bounce and the sleep current agree within 4%. The wake time reads 16% to
20% short and the mean current 6% to 9% short, because the extracted nets
carry capacitance that per-area and per-edge values can't see. An extracted
chain net holds 0.87 fF of wiring, 0.20 fF of it to the neighbouring chain's
net, where the hand-built net holds about 0.38 fF in the cells plus its met1
wire.

Sleep current from single devices
---------------------------------

In sleep the virtual ground floats up until the current into it from the
supply matches the current out of it. That current leaves by two ways only,
through the footer's channels and through the reverse-biased n+ diffusions of
the gated devices into the grounded substrate. The single-device figure adds
both, from one ngspice run of single devices at each corner.

* The footer's channels are its total width times one off finger's current
  per um, with the settled virtual ground across it.
* Every inv_1 nfet has its source on the virtual ground. Half the nfet drains
  sit near the supply and half near the virtual ground, in either input
  state, because a chain has an even number of cells.
* The footer's drains sit on the virtual ground.

The junction currents take the hand-built bench's ad, as, pd and ps and the
kit's current per area, per edge and per gate edge, which probe devices of
100 um2 and 100 um read in the same run. ``tests/test_gated.py`` holds the
sum within 30% of gated_x8's sleep_na at each corner.

.. include:: agreement_tables.rst
   :start-after: .. sleep-begin
   :end-before: .. sleep-end

At ss_100C_1v60 and ff_100C_1v95 the gated junctions leak as much as the
footer's channels, so the footer's channel current alone would read half the
sleep current there. The bench solves every analysis at a gmin of 1e-17 S. At
the sign-off options' 1e-15 S, gmin across the slice's junctions passed
0.78 pA at ff_n40C_1v95, twelve times the slice's own sleep current.

Process corners
---------------

``make corners`` runs the gated_x8 bench on the extracted slice at the five
process corners of the kit's models (tt, ss, ff, sf and fs), each at -40, 25
and 100 C and at 1.60, 1.80 and 1.95 V. Each point takes the clock period of
its nearest corner of the specification, 17 ns for ss and 10 ns for the
others, and every simulation runs at a gmin of 1e-17 S. ``doc/corners.rst``
gives every figure at all 45 points with the worst case of each. In that run
the bounce was worst at ff, 100 C and 1.95 V, the corner of the
specification that binds, at 46.27 mV, and the rated block of 192 cells held
at every point.

gating_ratio passed 0.01 at six points, all at sf and at -40 or 25 C, with at
most 0.043 at sf, -40 C and 1.95 V. There the slice draws between 0.08 and
26 pA in sleep. At a cold corner the footer's channel leaks almost nothing,
and the gated n+ junctions still leak a small, fixed current into the
substrate that no footer can cut, so the ratio grows as the current with the
switch on falls. Judge those points by the absolute sleep current, which the
page gives beside the ratio.

Mismatch
--------

``make mc`` runs ``benches/mismatch_x8.sp``, the rated block's bounce and
wake transients and the sleep operating points of gated_x8 without the
rated-count search, in mismatch samples with fixed seeds at tt_025C_1v80,
ss_100C_1v60 and ff_100C_1v95. Its configuration asks for 200 samples at each
corner, as many as finish in about two hours on eight cores, and
``doc/mismatch.rst`` will hold that run's page. That run has not been made
yet. The only mismatch figures so far come from ``make mc SAMPLES=4``, four
samples at each corner, which CI also runs.

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - Corner
     - Figure
     - Mean
     - Sigma
     - Worst sample
     - Mean plus 3 sigma
   * - tt_025C_1v80
     - Bounce (mV)
     - 32.75
     - 0.116
     - 32.87
     - 33.1
   * - ss_100C_1v60
     - Bounce (mV)
     - 25.15
     - 0.16
     - 25.37
     - 25.63
   * - ff_100C_1v95
     - Bounce (mV)
     - 46.18
     - 0.26
     - 46.52
     - 46.96
   * - ff_100C_1v95
     - Wake (ns)
     - 0.1302
     - 0.000453
     - 0.1309
     - 0.1316
   * - ff_100C_1v95
     - Sleep (nA)
     - 1.37
     - 0.0163
     - 1.388
     - 1.419

The bounce moves by a sigma of about 0.5% at every corner, and the rated
block held 50 mV at its worst sample. The mismatch bench solves at the
specification's gmin of 1e-15 S, so its sleep current at tt reads about 6%
above gated_x8's.

One rating
----------

footer_x8 is rated for the least over the corners and the worst mismatch
sample: 12 chains, 192 inv_1, bound at ff_100C_1v95. For logic fed straight
from flip-flops, rate it by its least peak current at 50 mV, 0.963 mA at
ss_100C_1v60, and let the block's own bounce bench decide.

Tests
-----

``tests/test_sizing.py`` tests the study's script on the small cases in
``tests/cases/sizing/``, which hold two corners and three chain counts.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - What it does
   * - Corners
     - The corners of ``signoff/study/sizing.toml`` equal those of
       ``signoff/gusset.limits.toml`` in process, vdd, temp, res, cap and
       clock_period. The stretch rows sweep 1 to 13 chains, and the one row
       with a limit runs 1 to the slice's 12.
   * - Reading the sweep
     - A whole case reads. A missing file, a chain count missing at a
       corner, a value that is not a number, a place that does not read, a
       value given twice, a wrong unit and a fractional chain count must
       fail, and so must the command, which then writes nothing.
   * - Rated block
     - The least holding count and the corner with the highest bounce at it,
       with the corners in both orders and their bounces both ways round. A
       count 1 ulp under 50 mV holds and 50 mV fails, and a sweep that never
       fails or fails at one chain is refused.
   * - Peak-current rating
     - A last point 1 nV above 50 mV is read between counts and one 1 nV
       below is extrapolated, both at the line's 1.2 mA. A line that falls, a
       line of equal currents and a line of one point are refused. The least
       rating is taken with the corners in both orders.
   * - Hand bounce and rail
     - The hand bounce of a point, the rail of one clocked chain against its
       cells' distances, the probe chain against the whole stretch, every
       chain against the even spread within 1%, and refusals of chains that
       the slice does not hold, of no running chain and of a quarter that
       lacks a cell.
   * - Footer pitch
     - Four rows at half the slice's pitch and six rows at two thirds, both
       at half the slice's rail per footer, and regions of 2, 3 and 5 rows
       refused.
   * - Sign-off run
     - The sweep against a case of the sign-off run, with bounces just inside
       and just outside 10 parts per million, a changed rated_cells, and a
       missing figure, log or next_mv that must fail.
   * - Guide
     - The plot of the case, and that this guide includes every table of
       ``doc/sizing_tables.rst``.
   * - Hand-built bench
     - The committed deck equals a fresh one from the generator, carries
       junctions on every transistor and the bench's control section, and
       matches the drawn cells' junctions and the built slice's arrangement.
       The comparison reads both run logs of the sign-off run, accepts a
       ratio of exactly 0.75 and 1.25 and refuses one 0.0001 past either, and
       refuses a missing, repeated or garbled figure and a missing run log.
   * - Single-device sleep figure
     - The parts against made-up probe currents, gate-edge and area currents
       just inside and past the probes' resolution, garbled probe output, and
       the sum against sleep_na within 30% at all four corners
