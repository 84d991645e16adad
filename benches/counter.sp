* counter: bounce of the routed counter's footer-gated region through a rollover edge

* Prints bounce_mv, the highest rise of the virtual ground's wiring, and peak_ma, the current through the
* footers, over every clock edge and at the rollover edge. source_mv is the highest rise of a gated transistor's
* source, which adds its own cell's diffusion and contact drop to the bounce. settle_ns times the register's D
* inputs where a run has an edge before the rollover, and count_errors counts the readings of the count, before
* and after each edge, that come out wrong. benches/counter.py runs this deck twice in the run folder, with the
* register preloaded to 0x7E for two edges and to 0xFF for one, beside the corner's header and the extracted
* counter with a 0 V source in series with each footer finger.

.include header.spice
.include counter_split.spice
.include preload.spice

.param tedge = 100p
.param tfirst = 1n
.csparam first = {tfirst}
.csparam clock_edge = {tedge}
.csparam period = {clock_period}
.csparam supply = {vdd}

* true rails
vvdd vdd 0 {vdd}
vvss vss 0 0

* Count on every rising edge, awake and unclamped, out of reset
vclock clk 0 PULSE(0 {vdd} {tfirst} {tedge} {tedge} {clock_period/2-tedge} {clock_period})
vreset reset_n 0 {vdd}
venable enable 0 {vdd}
vsleep sleep 0 0
vsleepb sleep_b 0 {vdd}

* the routed counter, every output open
xcounter sleep sleep_b clk enable reset_n tc vdd vss count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7
+ counter

.control
* Run the preloaded number of clock edges, the last of which rolls the count over. Stop half a period after it,
* when the clock falls, since only the always-on register switches on the falling edge.
let stop = first + (edges - 0.5) * period
let rollover = first + (edges - 1) * period
let half = supply / 2
set stop = $&stop

save clk count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 tc xcounter.virtual_max xcounter.source_max
+ xcounter.footer_current xcounter.next_count_0 xcounter.next_count_1 xcounter.next_count_2
+ xcounter.next_count_3 xcounter.next_count_4 xcounter.next_count_5 xcounter.next_count_6
+ xcounter.next_count_7
tran 20p $stop

* Take the highest piece of the virtual ground's wiring, and the sum of the finger currents, over every edge and
* from the rollover edge on, and the highest transistor terminal on the virtual ground over every edge
meas tran virtual_max max v(xcounter.virtual_max) from=$&first to=$&stop
meas tran virtual_max_rollover max v(xcounter.virtual_max) from=$&rollover to=$&stop
meas tran source_max max v(xcounter.source_max) from=$&first to=$&stop
meas tran footer_peak max v(xcounter.footer_current) from=$&first to=$&stop
meas tran footer_peak_rollover max v(xcounter.footer_current) from=$&rollover to=$&stop
let bounce_mv = 1000 * virtual_max
let rollover_bounce_mv = 1000 * virtual_max_rollover
let source_mv = 1000 * source_max
let peak_ma = 1000 * footer_peak
let rollover_peak_ma = 1000 * footer_peak_rollover
print bounce_mv rollover_bounce_mv source_mv peak_ma rollover_peak_ma

* Time the register's D inputs from the clock port on an edge before the rollover, where every bit of the
* next count changes
if edges > 1
  let settle = 0
  let finish = first + period / 2
  foreach bit 0 1 2 3 4 5 6 7
    meas tran crossing when v(xcounter.next_count_$bit)=half cross=last from=$&first to=$&finish
    let delay = crossing - first - clock_edge / 2
    if delay > settle
      let settle = delay
    end
  end
  let settle_ns = 1e9 * settle
  print settle_ns
end

* Read the count back before the first edge and a quarter period after each edge
let errors = 0
let step = 0
while step <= edges
  if step = 0
    let at = first - 0.5n
  else
    let at = first + (step - 0.75) * period
  end
  let expected = start_count + step
  let expected = expected - 256 * floor(expected / 256)
  let read = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(count_$bit) at=$&at
    if level > half
      let read = read + weight
    end
    let weight = 2 * weight
  end
  if read <> expected
    let errors = errors + 1
    echo count after $&step edges reads $&read, not $&expected
  end
  let step = step + 1
end
let count_errors = errors
print count_errors
rusage totaltime
.endc

.end
