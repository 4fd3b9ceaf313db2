* bias: branch currents of the sice_bias distribution with every output at its operating voltage
* The post script turns them into each branch's error against its nominal ratio to the reference.

Xdut vdd 0 vdd ibias_osc ibias_pg ibias_rcd_tail ibias_rcd_load vdd_core sice_bias
Vvdd vdd 0 {vdd}
Vcore vdd vdd_core 0
Vosc ibias_osc 0 {v_osc_load}
Vpgen ibias_pg 0 {v_pgen_load}
Vtail ibias_rcd_tail 0 {v_tail_load}
Vload ibias_rcd_load 0 {v_load_load}

* ngspice's first Newton steps found a false point at -0.9 V on pg in one mismatch sample, so we start it near
* the operating point. The post script still refuses a core current far from the design value.
.nodeset v(xdut.pg)={vdd-pg_start_drop} v(xdut.nb)={nb_start}

.control
op
let core_na = 1e9 * i(vcore)
let osc_na = 1e9 * i(vosc)
let pgen_na = 1e9 * i(vpgen)
let tail_na = 1e9 * i(vtail)
let load_na = 1e9 * i(vload)
echo "core_na = $&core_na"
echo "osc_na = $&osc_na"
echo "pgen_na = $&pgen_na"
echo "tail_na = $&tail_na"
echo "load_na = $&load_na"
.endc
.end
