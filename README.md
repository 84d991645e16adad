# gusset

gusset is a generated standard-cell library for power-gated low-threshold logic on SKY130. It follows the multi-threshold style of the paper Dual-Vth 0.25 um CMOS Cells and Macros for 1 V Low-power LSIs (Sections 2.1 and 2.2). Low-Vt logic sits on a virtual ground that a higher-Vt switch connects to true ground, the logic cells carry no substrate contact, and a separate tap cell ties the substrate to true ground. Every cell is drawn by a Python generator built on gdstk, from a table of the kit's design rules. Nothing is drawn by hand and nothing is copied from the kit.

The cells sit on the kit's unithd site and share rails with sky130_fd_sc_hd, so a block can take the kit's flip-flops and buffers in always-on rows and gusset's cells in the gated rows. An output clamp on the kit's thresholds holds each gated output low while its block sleeps.

## Set-up

You need the SKY130 PDK under `$PDK_ROOT`, Python 3.11, KLayout, Magic, Netgen, ngspice, Yosys, Icarus Verilog, OpenROAD and tclsh, a Python with the klayout module in `$PYTHON_EXE`, OpenROAD-flow-scripts in `$FLOW_HOME` for its KLayout technology and stream step, and the sign-off command `signoff`. Two commands do the rest on a fresh machine.

| Command | What it does |
|---|---|
| `make` | Creates `.venv`, installs the package, builds every cell and the footer's slice into `build/gds`, `build/lef`, `build/verilog` and `build/cells`, builds the FET test structures into `build/fet`, characterises every cell into `build/lib`, characterises the kit's reference cells into `build/kitref`, places and routes the counter block into `build/block`, writes its schematic, and times it beside the same logic on the kit's cells |
| `make test` | Runs `signoff run` on every configuration in `signoff/`, then the unit tests, some of which read the figures of that run, with `make mc SAMPLES=4` beside them, and prints the open items |

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every figure, cell, fault, study and view of the specification that is not met or built yet.

After you change a generator, `make views` copies the rebuilt LEF, Liberty, Verilog and slice schematics into `lef/`, `lib/`, `verilog/` and `cells/`, where sign-off holds them equal to a fresh build. The Verilog models take their delays from the committed `lib/gusset__tt_025C_1v80.lib`, so run `make views` twice after a change that moves the delays. After a full `make test`, `make datasheets` rewrites `doc/datasheets` from the committed Liberty and that run's report.

## Cells

All names carry the prefix `gusset__`. The footer uses nfet_01v8 at L = 0.18 um rather than 0.15 um, for a lower off current at a small cost in on-resistance. The low-Vt cells use nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um, which is the shortest length that the kit's models cover for pfet_01v8_lvt. The always-on cells use the kit's own devices, nfet_01v8 and pfet_01v8_hvt at L = 0.15 um, and are placed in always-on rows on true rails.

| Cell | Function | Devices (W in um) | Sites | Area (um2) | Why this size |
|---|---|---|---|---|---|
| inv_1 | Y = !A | nfet 0.42, pfet 0.65 | 4 | 5.00 | The nfet is the narrowest the models cover, and the pfet is the tallest single finger that the lvtn keep-out allows |
| nand2_1 | Y = !(A & B) | nfets 0.50 in series, pfets 0.65 in parallel | 5 | 6.26 | The series nfets are as wide as the channel's poly contacts allow, and the pfets match inv_1 |
| inv_4 | Y = !A | 4 fingers of nfet 0.42 and of pfet 0.65 | 8 | 10.01 | Four inv_1 fingers in parallel, as the kit's inv_4 is four of its own. Seven sites leave no room for the lvtn keep-out |
| a21oi_1 | Y = !((A1 & A2) \| B1) | one finger per input, nfets 0.50, pfets 0.67 | 7 | 8.76 | The widest single fingers that the implant band and the lvtn keep-out allow. Its worst edge, the output rising through two series pfets, has about half of inv_1's drive, where the target was near inv_1's |
| tap_vgnd | substrate and nwell tie of a footer-gated row | p-tap, n-tap | 1 | 1.25 | One licon column of each tap fits a single site |
| footer_x8 | VGND = VSS while SLEEP_B is high | 8 fingers of nfet_01v8, 4.59 each, at L = 0.18 um | 14, double height | 35.03 | The fingers run the full height of two rows under the middle rail, and eight of them hold the rated block of 192 inv_1 at 50 mV at every corner. Their 3.97 um of diffusion, with a tapped nwell column of nwell.1 at each side and difftap.9 to each column, needs 6.33 um, which rounds up to 14 sites |
| clamp0_1 | X = A & !SLEEP, always on | SLEEP inverter nfet 0.42, pfet 0.42; NAND nfets 0.65 in series, pfets 1.00 in parallel; output nfet 0.65, pfet 1.00 | 9 | 11.26 | The output stage matches the kit's X1 drive, and the NAND shares its diffusion and so its widths |
| buf_2 | X = A, always on | input inverter nfet 0.42, pfet 0.64; output nfets and pfets 2 fingers of 0.65 and 1.00 | 7 | 8.76 | The kit's buf_2 widths. The frame gives every gate of a segment one width, so the input and output stages are two segments, where the kit's notched diffusion fits 5 sites |
| fill_1 | fill of a gated row | none | 1 | 1.25 | The narrowest gap. The cell is narrower than nwell.1, so its nwell reaches 0.19 um past each side, as the tap's does |
| fill_2 | fill of a gated row | none | 2 | 2.50 | With these widths a gap takes at most one fill_1, fill_2 and fill_4 besides its fill_8 cells |
| fill_4 | fill of a gated row | none | 4 | 5.00 | With these widths a gap takes at most one fill_1, fill_2 and fill_4 besides its fill_8 cells |
| fill_8 | fill of a gated row | none | 8 | 10.01 | With these widths a gap takes at most one fill_1, fill_2 and fill_4 besides its fill_8 cells |

The areas are the `area_um2` figures of `signoff run signoff/gusset.toml`. The kit's sky130_fd_sc_hd__inv_1 and nand2_1 are 3 sites each (3.75 um2), its inv_4 is 5 sites (6.26 um2), its a21oi_1 and buf_2 are 4 sites (5.00 um2), and its sky130_fd_sc_hd__lpflow_inputiso0p_1, which has the clamp's function, is 6 sites (7.51 um2).

### Beside the kit

The table sets each logic cell beside the kit's nearest cell at tt_025C_1v80. The delay is the worse of the rising and falling output over every arc, at a 53.1 ps input transition. gusset's delays come from `lib/gusset__tt_025C_1v80.lib`, which `python -m gusset characterise` wrote from the netlists of `signoff extract signoff/gusset.toml`. The kit's come from its `sky130_fd_sc_hd__tt_025C_1v80.lib`. `tests/test_readme.py` holds the table to both files.

| Cell | Area (um2) | Delay into 2 fF (ps) | Delay into 10 fF (ps) | Kit cell | Kit area (um2) | Kit delay into 2 fF (ps) | Kit delay into 10 fF (ps) |
|---|---|---|---|---|---|---|---|
| inv_1 | 5.00 | 53.6 | 128.4 | sky130_fd_sc_hd__inv_1 | 3.75 | 47.5 | 93.0 |
| nand2_1 | 6.26 | 72.9 | 159.3 | sky130_fd_sc_hd__nand2_1 | 3.75 | 59.6 | 109.5 |
| inv_4 | 10.01 | 38.5 | 58.6 | sky130_fd_sc_hd__inv_4 | 6.26 | 40.4 | 56.4 |
| a21oi_1 | 8.76 | 154.1 | 295.2 | sky130_fd_sc_hd__a21oi_1 | 5.00 | 126.8 | 241.0 |
| clamp0_1 | 11.26 | 208.0 | 270.6 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 7.51 | 178.7 | 232.1 |
| buf_2 | 8.76 | 128.5 | 152.1 | sky130_fd_sc_hd__buf_2 | 5.00 | 114.2 | 137.0 |

At 1.8 V the low-Vt cells are slower than the kit's. Their gates are 0.35 um long against the kit's 0.15 um, which adds input and drain capacitance that the lower threshold does not repay at full supply. Each cell's datasheet in `doc/datasheets` gives the same comparison at every corner, with slews, energy and leakage.

### Pins

| Cell | Inputs | Output | Supplies |
|---|---|---|---|
| inv_1 | A | Y | VPWR, VGND (met1 rails), VPB (nwell), VNB (substrate) |
| nand2_1 | A, B | Y | VPWR, VGND, VPB, VNB |
| inv_4 | A | Y | VPWR, VGND, VPB, VNB |
| a21oi_1 | A1, A2, B1 | Y | VPWR, VGND, VPB, VNB |
| tap_vgnd | | | VPWR, VGND (met1 rails), VNB (met2, the full cell height) |
| clamp0_1 | A, SLEEP | X | VPWR, VGND, VPB, VNB |
| buf_2 | A | X | VPWR, VGND, VPB, VNB |
| footer_x8 | SLEEP_B | | VGND (both outer met1 rails), VPWR (middle met1 rail, which ties the nwell columns), VSS (met2 bars, on no rail) |
| fill_1, fill_2, fill_4, fill_8 | | | VPWR, VGND (met1 rails), VPB (nwell), VNB (substrate) |

Signal pins are on li1. VPWR and VGND are the rails of the row, which in a footer-gated row are the true supply and the virtual ground. tap_vgnd joins the substrate to its VNB pin and never to the VGND rail. Its VNB pin runs on met2 through the whole cell, so a column of taps forms one strap, which the block ties to true ground.

## Layout conventions

Every low-Vt cell keeps its lvtn 0.38 um inside its sides and its VPWR edge (lvtn.9), because the kit draws hvtp to the edges of its cells. lvtn also stays 0.19 um above the VGND edge, so that two gated rows that share a VGND rail never bring their lvtn closer than lvtn.2. The nwell edge, the implant bands and the rails follow the kit's unithd cells so that the rows abut.

The kit draws hvtp along the whole VPWR edge of each cell, and a low-Vt cell can't. Keep kit cells, kit fill cells included, out of gated row pairs, and fill the gaps of a gated row pair with fill_1, fill_2, fill_4 and fill_8. They draw the rails, the nwell and the implant bands of a row cell and nothing else, so they carry no hvtp and no lvtn. Where a gated region meets an always-on region, the boundary falls on a VPWR rail whose always-on row is filled from end to end with cells that carry hvtp. If a kit cell and a gusset low-Vt cell sit diagonally across a VPWR rail from another such pair, the two kit cells' hvtp meet at a corner and break hvtp.1. The abutment check of `signoff run signoff/gusset.toml` lays every pair of cells in every flip, on both sites and beside the kit's cells, through the kit's KLayout deck and Magic. Since the fills joined the library, that check's array also sets clamp0_1 and kit cells diagonally across a VPWR rail from gated cells, which no block holds, and reports hvtp.1 and hvtp.2 there. `tests/test_abutment.py` lays the rows that a block can hold through the kit's KLayout deck, and the deck finds no marker of any rule in them. They are gated row pairs of every gated cell in every pair and mirror, a gated row under an always-on row of kit cells and clamp0_1, and always-on rows alone. The test also lays a fill_1 alone, which is clean, and one whose nwell stops 10 nm short of nwell.1, which the deck reports.

An always-on cell draws hvtp from 1.25 um up to its VPWR edge and out to both sides, as the kit's cells do, so it abuts them in an always-on row with no break in hvtp. Its gates are 0.15 um long, so each poly contact sits on a poly pad that encloses it by licon.8. Where a cell's diffusion graph has no single path, as in clamp0_1, each row is cut into segments of separate diffusion at the same places in both rows, difftap.3 apart.

## Footer switch

footer_x8 joins a footer-gated region's virtual ground to true ground while SLEEP_B is high. It is a double-height cell on its own site, gusset_switch (0.46 by 5.44 um, in `lef/gusset_switch.lef`), and stands in a row pair whose lower row is unflipped, so that its outer rails are the two VGND rails and its middle rail is VPWR. Eight nfet_01v8 fingers run the full height of the cell under the middle rail. At each side a column of nwell, 0.84 um wide (nwell.1), covers the band that the rows' nwell covers about the middle rail and reaches the cell edge. Each column holds an n-tap that an mcon ties to the VPWR rail. A neighbour's nwell therefore joins a tapped well, and a row cell beside a footer sits in tapped nwell whatever stands on its other side. The fingers keep 0.34 um (difftap.9) from both columns, and the cell is as many sites wide as that takes.

Every source and drain stripe is strapped on met1 with mcons along its length. The straps break under the VPWR rail. The drain straps run onto the VGND rails, and the source straps rise through vias to met2 bars, which form the VSS pin and are joined at both ends and under the middle rail. The joins along the outer edges end where a tap_vgnd's VNB strap starts and stops in its site, so a tap above or below the footer meets a join across the strap's whole width or not at all. True ground reaches the footer only on met2, through a strap that the block runs down each footer column, and never on a shared rail. The gates meet in a poly bar along the bottom whose li1 runs up between the left column's n-tap and the first stripe as the SLEEP_B pin. The p-tap stands below the right column, 0.13 um clear of its nwell (difftap.11), and joins the last source stripe, so only true ground ever contacts the substrate. nsdm runs along both sides from end to end, so a neighbour's implant bands meet the same implant wherever they change type.

| Pin | Layer | Use |
|---|---|---|
| SLEEP_B | li1 | Switch control, high to connect the virtual ground |
| VGND | met1, both outer rails | The virtual ground of the rows above and below |
| VPWR | met1, middle rail | The true supply of the row pair, which passes through and ties the nwell columns |
| VSS | met2 | True ground |

### Rated slice and the gated_x8 bench

`gusset/slices.py` builds gusset__slice_footer_x8, the footer's rated block as a real row pair. footer_x8 stands in the middle, 12 chains of 16 inv_1 share the four quarters around it, and a tap_vgnd column stands at both ends of each quarter and after every 6 inv_1. Each stage drives the next over met1, and a met2 strap along the middle rail joins every tap column's VNB to the footer's VSS. The slice is 191.36 by 5.44 um. Sign-off lists it as a block with a schematic that the generator writes from the circuit (`cells/gusset__slice_footer_x8.cdl`) and extracts it flat with wire resistance, as it does the footer. Its Verilog model passes each chain's input to its output while SLEEP_B is high, and sign-off's logic check drives the slice through five input vectors with SLEEP_B high and the virtual ground left to the footer.

`benches/gated_x8.sp` runs the slice with every chain started by one clock edge of 100 ps and every cell toggling once per clock period, with the chain outputs Z0 to Z11 left open. The period is the corner's clock_period parameter in the specification, 17 ns at ss_100C_1v60 and 10 ns at the other corners, so that the slower chains at ss still peak at ten times their average current. The bench reads it through `.csparam`, and each run holds two periods. It reads the virtual ground at the far end of the lower rail, where the rise is highest. It then tries one chain more on the same rail to give the rated count. Where the block itself exceeds 50 mV, it holds chains idle instead, from the count that a bounce in proportion to the chains would allow, until it finds the largest count that holds. The wake run starts from the operating point with the switch off. It counts the whole run as the wake time unless the virtual ground starts at its sleep level and ends below a tenth of the supply. The sleep figures are operating points with SLEEP_B low, averaged over both input states. The kit's figure comes from one sky130_fd_sc_hd__inv_1 in each input state on true rails in the same deck, scaled to the slice's 192 cells, because ngspice drops an instance multiplier inside the kit's device subcircuits, and 448 idle copies doubled the time of every transient on the earlier slice of 224 cells. The deck also measures footer_x8 alone, switched on with 50 mV across it and switched off with the full supply across it.

The table gives the figures of `signoff run signoff/gusset.toml` on the extracted slice. The peak ratio is judged at ss only. Its values at the other corners, the bounce with a 13th chain and the figures of footer_x8 alone come from the bench's run logs of the same run. The bench takes the peak ratio from the current of the true ground source. The slice's VSS is also its substrate, so that current carries the substrate's share as well as the switch's. `tests/test_gated.py` puts a 0 V source between VGND and each footer finger of the same run's extracted slice and runs the same workload at ss_100C_1v60. There the ground current has the same mean as the switch's own and a peak 3.0% lower, so the switch's ratio is 11.84 against the table's 11.49, and the test holds it to the row's limits. The same split of the other corners' decks, run once outside the tests, gave a ground peak 3.0% lower at tt_025C_1v80, 1.5% at ff_n40C_1v95 and 0.8% at ff_100C_1v95.

The in-rush figure comes from the same ground current, and on waking it reads well below the switch's own peak, because the substrate draws current from VSS while the n+ junctions on the virtual ground discharge. At tt_025C_1v80 the split slice gives 7.12 mA through the footer's fingers against the table's 4.28 mA, and the split of the other corners gave 5.17, 9.11 and 7.98 mA against 2.70, 6.47 and 5.66 mA. All of them stay under the row's 20 mA, but the bench does not yet read the row's figure, and `tests/test_gated.py` holds that case at tt as a strict xfail.

| Figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 | Limit |
|---|---|---|---|---|---|
| Bounce of the virtual ground, 12 chains (mV) | 32.82 | 25.28 | 40.18 | 46.27 | at most 50 |
| Bounce with a 13th chain (mV) | 36.81 | 27.51 | 44.01 | 51.74 | |
| Peak over average ground current | 10.74 | 11.49 | 15.76 | 7.78 | 10 to 12 at ss |
| Rated inv_1 cells | at least 208 | at least 208 | at least 208 | 192 | at least 32 |
| Wake time, SLEEP_B from an ideal 100 ps ramp at the pin (ns) | 0.093 | 0.107 | 0.082 | 0.130 | at most 5 |
| Peak current into VSS on waking, same edge (mA) | 4.28 | 2.70 | 6.47 | 5.66 | at most 20 |
| Sleep current of the slice (nA) | 0.00855 | 0.764 | 0.000065 | 1.38 | |
| Sleep over switched-on current | 3.6e-5 | 1.2e-3 | 6.9e-7 | 2.7e-5 | at most 0.01 |
| Sleep over 192 kit inv_1 | 0.055 | 1.23 | 0.00014 | 0.062 | at most 1, a stretch limit |
| footer_x8 alone, on-resistance with 50 mV across it (ohm) | 37.5 | 51.2 | 28.7 | 40.6 | |
| footer_x8 alone, off current with the full supply across it (pA) | 9.84 | 402 | 0.074 | 1077 | |

A slower SLEEP_B edge, such as that of the buf_2 that drives a block's footers, lengthens the wake time.

The bounce binds at ff_100C_1v95. There the footer's channel resistance is highest against the logic's peak current, and a 13th chain takes the bounce past 50 mV, so the rated block is 12 chains, 192 inv_1. footer_x8 keeps its eight fingers and is rated for fewer cells, rather than growing its channel to hold the 224 cells that it held at the three other corners. Its name then keeps saying what it is, and a block that needs more cells per footer column takes footer_x16. The footer's 35.03 um2 is 3.6% of the 960.92 um2 of the 192 inv_1 it serves, and 3.5% once the slice's 36 tap_vgnd cells are counted in. The bench's search stops one chain past the slice, so at the other corners the rated count is only known to be at least 208. At ss_100C_1v60 the virtual ground floats to 1.38 V in sleep, and the low-Vt n+ diffusions leak into the grounded substrate as much again as the footer's channel, so the slice draws slightly more than the kit's inverters there.

`tests/test_gated.py` reads the same run and holds three figures to hand calculations from `gusset/handcalc.py`. The bounce at ss is within 30% of the peak ground current times the resistance of the footer's channel, contacts and straps and of the rail to the far end, 23.68 against 25.28 mV. The footer alone is within 30% of the same parts without the rail, 32.15 against 37.46 ohm at tt and 45.40 against 51.19 ohm at ss. The sleep current lies within 30% of the footer's channels and the gated n+ junctions, each from one-device runs at the virtual ground's settled level, at every corner (`doc/sizing.rst` gives the parts). The footer's channels alone give half the slice's 0.764 nA at ss, and that case stands as a strict xfail. The bench solves every analysis at a gmin of 1e-17 S, because at the sign-off options' 1e-15 S gmin outweighed the slice's sleep current at ff_n40C_1v95.

### Planted faults

Each fault is a patch in `tests/faults/` that sign-off applies to a copy of the project, rebuilds and checks. A run of `signoff run signoff/gusset.toml` must see every one fail where the table says.

| Fault | What the patch plants | Must fail |
|---|---|---|
| missing_source_contact | No licons in the inner source column 2 of any FET of four or more fingers | LVS of footer_x8 |
| tap_vnb_on_virtual_rail | An li1 tie from tap_vgnd's p-tap to the VGND rail | LVS of the slice, and footer_x8_sleep_leak |
| footer_half_fingers | footer_x8 drawn with four fingers | footer_x8_bounce |
| a21oi_inputs_swapped | a21oi_1 drawn with its A1 and B1 inputs exchanged | LVS of a21oi_1, and the logic check of a21oi_1 (two entries) |

The tap fault's second entry is not caught. The tie joins the slice's VGND and VSS ports on the substrate's net, and signoff then refuses to extract the slice, so footer_x8_sleep_leak gets no value. `signoff/pending` lists it as a 'tool:' row, and `tests/test_gated.py` stands in. It ties VGND to VSS on the clean extracted slice and reads gating_ratio 1.0, against 3.85e-5 without the tie, at tt.

## Output clamp

clamp0_1 drives X = A & !SLEEP. Place one in an always-on row on every gated output that reaches an always-on cell or a block output, and assert SLEEP before the gated region's switch opens. Its first stage is a NAND of A and the inverted SLEEP, with the series nfet on sb next to the NAND's output. In sleep that nfet is off and stands off the whole supply, so an A that floats at any level draws no crossbar current, and X is held low.

The clamp bench, `benches/clamp.sp`, asserts SLEEP and reads the supply current with A at half supply from an operating point, and the output level with A at ground, half and full supply. The table gives the figures of `signoff run signoff/gusset.toml` on the extracted layout.

| Corner | Sleep current with A at half supply (pA) | Highest output in sleep (% of supply) |
|---|---|---|
| tt_025C_1v80 | 3.9 | 1.2e-7 |
| ss_100C_1v60 | 9.3 | 3.9e-7 |
| ff_n40C_1v95 | 9.6 | 2.3e-7 |
| ff_100C_1v95 | 280 | 1.4e-5 |

The limits are 10 nA and 10%. The sleep current is highest at fast and hot, where it still lies 36 times inside its limit. At tt and ff_n40C_1v95 the off pfet_01v8_hvt devices of the SLEEP inverter and the output stage carry nearly all of the sleep current. At ss_100C_1v60 the reverse-biased drains of n1, sb and X leak as much again as the channels. `tests/test_clamp.py` holds the ss figure to one-device runs of the three off devices, each given its drain's area and perimeter as drawn.

## Characterisation

`python -m gusset characterise` writes `build/lib/gusset__CORNER.lib` for tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, the corners of the specification. It simulates the netlist that `signoff extract signoff/gusset.toml CELL` writes to `build/extracted`, with the kit's combined models, at gmin and abstol of 1e-15. Each cell's tables lie on its nearest kit cell's index values at the same corner, seven input transitions by seven loads, and use the kit's thresholds.

| Figure | How it is measured |
|---|---|
| Delay (cell_rise, cell_fall) | From the input crossing 50% of the supply to the output crossing 50%, for an ideal straight ramp into a capacitor to ground. The table's input transition is the ramp's 20% to 80% time. |
| Slew (rise_transition, fall_transition) | The output's 20% to 80% time |
| Side state | Every state of the other inputs in which the arc moves the output. Each table point takes the slowest. |
| Internal energy (rise_power, fall_power) | Energy that the cell's own VPWR and VPB source delivers over the edge's window, less C times the supply squared where the output rises, and less the leakage of the input state that the edge settles into, taken at that state's operating point, over the whole window. The sum of rise and fall is the cell's own switching energy. |
| Pin capacitance | Charge that the input's source delivers over each edge at the third transition and load, over the supply, the largest over side states |
| Leakage | Supply power at the operating point in each input state, and cell_leakage_power their mean |

One ngspice run holds one row of the grid and one group of its loads, with every arc in every side state side by side as separate copies of the cell, each on its own supply source. The kit cell's tables size each run. Its window holds the input ramp and 2.5 times the kit cell's delay plus three slews, and its largest time step is a sixth of the kit cell's fastest output slew. A run is made again with a longer window if any output has not settled within 1% of its rail, or with a finer step if any output edge spans fewer than four steps. Runs have their own folders under `build/characterise`, one ngspice thread each and a fixed seed, and `--jobs` sets how many run at once (by default, the cores that the process may use). On one core of this machine, with `taskset -c 7 python -m gusset characterise --jobs 1`, the four corners of the five cells took 94 s, from under 1 s for footer_x8 at a corner to 17 s for clamp0_1 at ss_100C_1v60.

footer_x8 has no timing arc. Its Liberty gives the SLEEP_B capacitance, `switch_cell_type`, and a VGND pg_pin of type internal_ground whose `switch_function` is `!SLEEP_B` and `pg_function` is VSS. clamp0_1 is marked `is_isolation_cell`, with SLEEP as its enable pin and A as its data pin. Every cell gives its pg_pin groups. tap_vgnd and the fills give their area and rails only.

Each `verilog/CELL.v` carries a specify block whose rise and fall delays are the typical Liberty's at its third transition and third load (53.1 ps and about 3.5 fF).

### Checks of the characteriser

Sign-off simulates the tables again in its arcs check, and it passes at every corner for every cell with arcs. `tests/test_second_sim.py` runs `tests/cases/second_sim/inv_1_tt.sp`, a deck written apart from the characteriser with ngspice's own measures. At 53.1 ps and 3.57 fF it reads a falling delay of 65.36 ps against the Liberty's 65.35 ps, a rising delay of 68.36 against 68.40 ps, a rising energy of 7.70 fJ against 7.71 fJ, a leakage with A high of 4.484 nW against 4.484 nW, and a capacitance of A on its rising edge of 2.941 fF against 2.941 fF.

`tests/test_energy.py` simulates inv_1, nand2_1 and clamp0_1 again at tt_025C_1v80 and ss_100C_1v60, in decks that it writes apart from the characteriser and reads with ngspice's own measures. It runs every arc in the side state that its table uses, at the largest load with the fastest and the slowest input edge, over a window three times the characteriser's, and takes the static draw from an operating point of the settled state. The 40 rise_power and fall_power entries of `build/lib` agree with it within 10% or 1 fJ, whichever is larger. The largest difference is 0.47 fJ (3.2%), on clamp0_1's falling output from A at ss_100C_1v60 and 10 ps.

`gusset.liberty.check_energy` fails a gusset Liberty file that holds an internal energy below -10 fJ, or an entry that lies more than 5 fJ above every neighbour in its row and column, or more than 5 fJ below every one. Small negative energies near -2 fJ on falling outputs are real. They are the charge that the input edge couples back into the supply, and the kit's tables show them too. `tests/test_energy_tables.py` runs the check on every committed `lib/gusset__*.lib`.

`signoff/kitref.toml` holds the same characteriser to the kit's own tables on sky130_fd_sc_hd__inv_1 and nand2_1 at tt_025C_1v80 and ss_100C_1v60. `make` characterises both from the kit's SPICE netlist into `build/kitref`, and `signoff run signoff/kitref.toml` compares them. The median difference from the kit's tables is 8.9% at tt and 18.7% at ss, against sign-off's bar of 25% for the kit's netlists without parasitics. The same comparison on the netlists that `signoff extract` writes with capacitance, which sign-off bars at 10%, gave 9.1% at tt and 16.7% at ss in a run of a copy of the configuration with `parasitics = "c"`, so it would fail at ss. At ss the kit's tables are about 20% slower than ngspice on falling outputs and faster on rising ones, while sign-off's own simulation of the characterised ss tables agrees with them within 0.5%. The offset lies between the kit's ss tables and its combined models, not in the characteriser.

## Datasheets

`doc/datasheets/CELL.rst` gives each cell's function, pins, area, and its delay, slew, energy and leakage at every corner beside the kit's nearest cell, with a plot of delay against load at tt (`CELL.svg`). `python -m gusset datasheets` writes them from `lib/`, the kit's Liberty and `build/signoff/gusset/report.json`, and each figure names the file or run it comes from. The footer's page gives the gated_x8 bench's figures from the same report. The kit has no power switch and its Liberty has no tap or fill cell, so those pages have no kit column.

## Counter block

The counter is an 8-bit counter whose next-state logic runs on inv_1, inv_4, nand2_1 and a21oi_1 in a footer-gated region, behind a clamp0_1 on each of its nine outputs, with the kit's sky130_fd_sc_hd__dfrtp_1 as its register. Its SLEEP and SLEEP_B ports each drive their pins through one buf_2 in an always-on row. `make counter` synthesises it, places and routes it with OpenROAD in a region of four gated rows between always-on rows, fills the gated rows with gusset's fill and the always-on rows with the kit's, and streams `build/block/counter.gds` with KLayout. Sign-off's routed check holds that block to the kit's DRC and to LVS, and finds every row cell of the library in it. `doc/counter.rst` gives its ports, its sleep sequence, the synthesis steps, the floorplan with a picture of the routed layout, its area and footers, and the tests. `make counter` ends with `python -m gusset floorcheck`, which reads the routed DEF and fails unless each footer serves no more than its rated cells and every tap_vgnd reaches the VSS pin through metal. `tests/test_gatesim.py` runs the routed netlist with power pins in Icarus Verilog through a count, a sleep and a wake, with models that drive X while a cell's rails are not at true levels, and fails on any X at an always-on input or a block output. The deliberate test bugs `tests/faults/counter_next_rewired.patch` and `counter_tc_tied_low.patch` are planted by `tests/test_counter.py`, `footer_sleep_b_on_sleep.patch` and `missing_d_clamp.patch` by `tests/test_gatesim.py`, and `virtual_ground_on_true_ground.patch` and `counter_weak_footer.patch` by sign-off.

Sign-off also extracts the routed counter as the block `counter`, and its bounce bench, `benches/counter.py` with `benches/counter.sp`, runs the extracted netlist through the 0x7F to 0x80 and 0xFF to 0x00 edges at every corner. The rows counter_bounce and counter_count of `signoff/gusset.toml` hold the virtual ground's wiring under 50 mV and the count right after every edge, and the bench set the footer count at two, the least that holds. `make counter-timing` extracts the routed counter with OpenRCX and times it with OpenSTA at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, beside the same logic placed and routed on the kit's inv_1, inv_4, nand2_1 and a21oi_1. Its figure is the least clock period of the register-to-register paths, and the I/O paths are not constrained. `doc/counter.rst` gives the bounce, the peak current beside its hand estimate, the footer count and the clock periods.

## Footer sizing study

`doc/sizing.rst` tells you how many low-Vt cells one footer_x8 serves, what peak current it carries at 50 mV, and how far apart to place footers in a region of four or six rows. Its figures come from the commands below, each of which calls sign-off on a study configuration in `signoff/study/`. CI's loop takes only `signoff/*.toml`, so it runs none of these configurations, apart from `make mc SAMPLES=4`, which `make test` runs beside the unit tests to keep the path working. The full mismatch run, 200 samples at each corner, has not been made yet, and `signoff/pending` lists it.

| Command | What it runs | What it writes |
|---|---|---|
| `make sizing` | `signoff/study/sizing.toml`: `benches/sweep_x8.sp` on the extracted slice with 1 to 13 chains clocked at the four corners of the specification | `doc/sizing_tables.rst`, `doc/sizing_bounce.svg` |
| `make corners` | `signoff/study/corners.toml`: `benches/gated_x8.sp` at the five process corners, at -40, 25 and 100 C and at 1.60, 1.80 and 1.95 V | `doc/corners.rst` |
| `make mc` | `signoff/study/mismatch.toml`: `benches/mismatch_x8.sp`, the rated block's bounce and wake transients and sleep operating points, in mismatch samples at tt_025C_1v80, ss_100C_1v60 and ff_100C_1v95 | `doc/mismatch.rst`, or `build/study/mismatch.rst` with `SAMPLES=N` |
| `make hand-bench` | `python -m gusset hand-bench` | `benches/hand/gated_x8.sp` |
| `python -m gusset agreement` | one-device runs beside the last `signoff run signoff/gusset.toml` | `doc/agreement_tables.rst` |

The hand-built testbench, `benches/hand/gated_x8.sp`, is written from the schematics, the rule table and the slice's arrangement, never from the layout. Sign-off runs it as hand_x8 at tt_025C_1v80, ss_100C_1v60 and ff_100C_1v95 beside gated_x8, and `tests/test_hand_bench.py` fails where its bounce, wake time, sleep current or mean ground current lies more than 25% from the extracted bench's in the same run.

## How the generator is built

| Part | Purpose |
|---|---|
| `rules/sky130.toml` | Every dimension the generators use, keyed by the kit's rule name, with the deck statement it is read from, and the sheet and contact resistances of Magic's extraction |
| `rules/model_bins.toml` | The model bins of each FET, written by `tools/model_bins.py` from the kit's models |
| `gusset/rules.py` | Reads both tables and refuses a missing file, rule or value |
| `gusset/primitives/fet.py` | A fingered FET of any of the five devices, which refuses a size that breaks a width rule or lies outside the model bins |
| `gusset/primitives/tap.py`, `via.py` | Tap strips, a guard ring around any rectangle, and a via stack from li1 to met3 |
| `gusset/route.py` | The channel router: left-edge track assignment with vertical constraints, and met1 hops where two nets cross |
| `gusset/cell.py`, `gusset/cells/` | The row frame, the logic cell frame (`logic.py`) with its low-Vt and always-on forms, and one module per cell family |
| `gusset/views/` | LEF, Verilog, Liberty and datasheet writers |
| `gusset/characterise/` | The characteriser: arcs from each cell's function, run plans and decks, waveform measurements, and the runs with their worker pool |
| `gusset/liberty.py` | A Liberty reader, for the kit's tables, the Verilog delays and the datasheets, and the check of the internal energy tables |
| `gusset/slices.py` | The rated slices of the switches, with their layout, LEF and schematic |
| `gusset/rows.py` | Rows of placed cells for `tests/test_abutment.py`, with the run of the kit's KLayout deck on them |
| `gusset/matrix.py` | The FET test structures that `python -m gusset fets` writes to `build/fet` |
| `gusset/handcalc.py` | The footer's hand resistance and off current, from its drawing, one-device runs and the sheet and contact resistances of the rule table |
| `gusset/spice.py`, `gusset/kit.py` | Run the project's own ngspice decks on the kit's models, read their figures and sign-off's `spec/values.csv`, and find the kit's files |
| `gusset/handbench.py`, `benches/hand/gated_x8.sp` | The generator of the hand-built gated_x8 testbench, and the deck it writes |
| `gusset/agreement.py` | The comparison of the hand-built and extracted benches, and the tables of that comparison and of the single-device sleep figure |
| `gusset/sizing.py`, `benches/sweep_x8.sp` | The sizing sweep's tables, plot, hand bounce, peak-current rating and footer pitch, and its bench |
| `gusset/study.py`, `gusset/study_tables.py` | The reader of a study run's `spec/values.csv`, and the corner and mismatch pages |
| `signoff/study/` | The study configurations of `make sizing`, `make corners` and `make mc`, which CI's loop does not take |
| `cells/*.cdl` | Schematics, written from the circuit and never from the layout |
| `benches/` | The testbenches that sign-off runs on extracted netlists |
| `signoff/gusset.toml` | The library's sign-off configuration, which includes the locked specification `signoff/gusset.limits.toml` |
| `signoff/fet.toml` | The sign-off configuration of the FET test structures, with their schematics in `tests/cases/fet` |
| `signoff/kitref.toml` | The characteriser held to the kit's own tables |
| `lib/` | The Liberty of each corner, which sign-off holds equal to a fresh characterisation |
| `tests/faults/` | Deliberate test bugs, each a patch that sign-off or a test plants in a copy of the project and must catch |
| `rtl/counter.v`, `block/counter/synth.tcl`, `block/counter/nand_map.v` | The counter's RTL, its Yosys script and the gate map onto inv_1 and nand2_1 |
| `gusset/netlist.py` | A reader of flat gate-level netlists, the counter's netlist checks, and the writer of a routed block's schematic |
| `block/counter/*.tcl` | The counter's floorplan, placement and routing in OpenROAD, and its parameters |
| `block/counter/stream.py`, `block/counter/picture.py` | The counter's GDS stream and the picture in its guide, in KLayout |
| `gusset/block.py` | A reader of the routed DEF and of the block's figures, and the check that every cell stands on its side of the gated region |
| `gusset/floorcheck.py` | The routed block's checks of the cells per footer and of a metal path from every tap to VSS |
| `block/counter/waves.py` | The sleep and wake picture in the counter's guide, drawn from the gate-level test's VCD |
| `benches/counter.py`, `gusset/bounce.py` | The counter's bounce bench runner, its probes of the extracted netlist, and the hand estimate of its peak current |
| `block/counter/timing.tcl`, `block/counter_kit/flow.tcl`, `gusset/timing.py` | The counters' extraction and timing with OpenRCX and OpenSTA, the kit-cell counter's place and route, and the reader of their figures |

`python -m gusset build` writes the layout, LEF and Verilog of every cell, the switch site's LEF, and each slice's layout, LEF and schematic. Each simulation that sign-off runs sets gmin and abstol to 1e-15, because ngspice's default gmin adds more current to a reverse-biased junction than the sleep currents that the library is judged on. The gated benches lower gmin to 1e-17 S in their own control section, because at ff_n40C_1v95 even 1e-15 S outweighed the slice's sleep current.

## FET test structures

The fingered FET under every cell is signed off on its own in `signoff/fet.toml`. It lists one test cell for each of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt with 1, 2, 4 and 8 fingers, each finger 0.42 um wide at the least length that the kit's models cover for the device. Each cell taps its body, straps its sources and drains on met1, and labels D, G, S and B. Two more cells carry a 1-finger nfet_01v8 whose drain reaches its pin only through the via stack to met3, and a 4-finger nfet_01v8 whose body is a p guard ring.

The bench `benches/fet_matrix.sp` holds the saturated drain current of N fingers to N times that of one finger, between 0.9 and 1.1. In `signoff run signoff/fet.toml` the ratio ran from 0.937 (pfet_01v8, 8 fingers, ff_n40C_1v95) to 0.998, falling with the finger count through the shared diffusion and contact resistance. The fault `tests/faults/missing_source_contact.patch` leaves out the licons of one inner source, and both the LVS of the 4-finger nfet_01v8 cell and the finger scaling must catch it.

The design review of the plan, its findings and what covers each are in `doc/design_review.rst`.
