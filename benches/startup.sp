* startup: power-up of sice_bias from zero current, supply ramped in 10 us
* Every node starts at 0 V, so the reference has to leave its zero-current state by itself. The figure is the
* time until the core current first reaches half of its operating-point value.

Xdut vdd 0 0 ibias_osc ibias_pg ibias_rcd_tail ibias_rcd_load vdd_core sice_bias
Vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vcore vdd vdd_core 0
Vosc ibias_osc 0 {v_osc_load}
Vpgen ibias_pg 0 {v_pgen_load}
Vtail ibias_rcd_tail 0 {v_tail_load}
Vload ibias_rcd_load 0 {v_load_load}

* the operating point only sets the target; with uic the transient still starts from 0 V on every node
.nodeset v(xdut.pg)={vdd-pg_start_drop} v(xdut.nb)={nb_start}

* ngspice's first Newton steps overflowed in the poly resistor's voltage term in one ff_cold mismatch sample, so
* the operating point goes straight to gmin stepping
.option noopiter

.control
op
let core_op_na = 1e9 * i(vcore)
echo "core_op_na = $&core_op_na"
let half = core_op_na / 2
set half = "$&half"
tran 1u 500u uic
let core = 1e9 * i(vcore)
meas tran settle when core=$half rise=1
let startup_us = 1e6 * settle
echo "startup_us = $&startup_us"
.endc
.end
