* drift: reference current of sice_bias from -40 to 85 C, box method
* The core current is read at the vdd_core port, with every output at its operating voltage.

Xdut vdd 0 0 ibias_osc ibias_pg ibias_rcd_tail ibias_rcd_load vdd_core sice_bias
Vvdd vdd 0 {vdd}
Vcore vdd vdd_core 0
Vosc ibias_osc 0 {v_osc_load}
Vpgen ibias_pg 0 {v_pgen_load}
Vtail ibias_rcd_tail 0 {v_tail_load}
Vload ibias_rcd_load 0 {v_load_load}
.nodeset v(xdut.pg)={vdd-pg_start_drop} v(xdut.nb)={nb_start}

.control
dc temp -40 85 5
let core = i(vcore)
let high = vecmax(core)
let low = vecmin(core)
let middle = (high + low) / 2
let tc = 1e6 * (high - low) / (middle * 125)
let core_min_na = 1e9 * low
let core_max_na = 1e9 * high
echo "core_min_na = $&core_min_na"
echo "core_max_na = $&core_max_na"
echo "tc_ppm = $&tc"
.endc
.end
