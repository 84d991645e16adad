* gusset__inv_1 at one grid point: delays, output slews, internal energy and leakage

* The run sets vdd, slew (input 20% to 80% time, s) and load (F) as parameters.
.include gusset__inv_1.spice

* Edge start, integration window and full ramp
.param start=1n window=5n ramp={slew/0.6}

* Output falling, A rising
vfall_supply fall_supply 0 {vdd}
vfall_input fall_a 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
xfall fall_a 0 0 fall_supply fall_supply fall_y gusset__inv_1
cfall fall_y 0 {load}

* Output rising, A falling
vrise_supply rise_supply 0 {vdd}
vrise_input rise_a 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0)
xrise rise_a 0 0 rise_supply rise_supply rise_y gusset__inv_1
crise rise_y 0 {load}

.tran 0.5p {start+window}

* Delays and output slews, s
.meas tran fall_delay trig v(fall_a) val={vdd/2} rise=1 targ v(fall_y) val={vdd/2} fall=1
.meas tran rise_delay trig v(rise_a) val={vdd/2} fall=1 targ v(rise_y) val={vdd/2} rise=1
.meas tran fall_slew trig v(fall_y) val={0.8*vdd} fall=1 targ v(fall_y) val={0.2*vdd} fall=1
.meas tran rise_slew trig v(rise_y) val={0.2*vdd} rise=1 targ v(rise_y) val={0.8*vdd} rise=1

* Static supply current before the edge, amperes, negative out of the source
.meas tran not_a_current avg i(vfall_supply) from={0.2*start} to={0.9*start}
.meas tran a_current avg i(vrise_supply) from={0.2*start} to={0.9*start}

* Supply charge over the edge and its window, C
.meas tran fall_charge integ i(vfall_supply) from={start} to={start+window}
.meas tran rise_charge integ i(vrise_supply) from={start} to={start+window}

* Charge that each input source delivers over its edge, C
.meas tran rise_input_charge integ i(vfall_input) from={start} to={start+window}
.meas tran fall_input_charge integ i(vrise_input) from={start} to={start+window}

* Liberty units: ns, pJ, nW and pF
* Subtract from each edge the static current of the state that follows it, which the other copy holds
* before its own edge.
.meas tran cell_fall param='fall_delay*1e9'
.meas tran cell_rise param='rise_delay*1e9'
.meas tran fall_transition param='fall_slew*1e9'
.meas tran rise_transition param='rise_slew*1e9'
.meas tran leakage_a param='-vdd*a_current*1e9'
.meas tran leakage_not_a param='-vdd*not_a_current*1e9'
.meas tran fall_power param='-vdd*(fall_charge - a_current*window)*1e12'
.meas tran rise_power param='(-vdd*(rise_charge - not_a_current*window) - load*vdd*vdd)*1e12'
.meas tran rise_capacitance param='-rise_input_charge/vdd*1e12'
.meas tran fall_capacitance param='fall_input_charge/vdd*1e12'

.end
