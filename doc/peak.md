# Peak detector (sice_dyncomp)

The peak detector fires at every extremum of V_PZ. Its high-pass filter (5 pF and 20 MOhm) turns each extremum into a zero crossing about tau = 100 us later, and a clocked comparator, sice_dyncomp, compares the filter's output with ground at every rising edge of the 80 kHz clock. d_pk goes high once the filter output is below the trip point and holds each decision for one clock period. This note covers the comparator, which is described once in `demandbias/circuits/peak.py` and stands as its own cell on both kits. The converter, the filter and vpz_pos come next, and then sice_peak joins sice_tile.

## Circuit

The comparator is a double-tail latch with a PMOS input pair, because its inputs sit at ground. It draws no static current.

The first stage integrates. While clk is low, mn_reset_a and mn_reset_b hold xa and xb at ground. When clk rises, mp_tail, a long and narrow PMOS with its gate at ground, feeds the pair's common source cs, and each side of the pair charges its own node. The side whose gate is lower charges faster. The pair (mp_in_a on gp, mp_in_b on gn) sits in its own n-well tied to cs and is drawn as the common-centroid quad with dummies and a guard ring.

The second stage decides. oa and ob are precharged to vdd while clk is low. As xa and xb rise, mn_gate_a and mn_gate_b start to pull the cross-coupled inverters (mn_latch, mp_latch) down, and the side whose gate rose faster falls. The NMOS gate pair and both latch pairs are drawn as interdigitated pairs, each with dummies and a guard ring. oa and ob each drive one inverter (na, nb), so that everything behind loads and kicks both sides alike.

The decision ends the evaluation. The tail's gate is not (clk and not (na or nb)), so mp_tail turns off as soon as either inverter has switched. cs then stops about one |Vgs| above the inputs instead of rising to vdd, which keeps the input oxide well inside its rating (design review, case 22), and the tail's charge per decision stays small. Two NOR gates on na and nb hold the decision through the reset, and an inverter drives d_pk. na rises when gp is below gn, so d_pk is high once inp is below the trip point.

The inputs are protected and balanced:

- Each gate sits behind a short high-value poly resistor (r_series_a from inp to gp, r_series_b from ref to gn) with an NMOS second clamp on the gate side, one diode-connected towards ground and one with its gate at ground. In sice_peak the filter's own diode clamps hold inp near -0.85 V and vdd + 0.85 V during a flip or a harvest, and the series resistor and second clamp keep the gate inside the control devices' rating.
- The reference input ref sees a replica of the filter's impedance, r_replica (20 MOhm of high-value poly) and c_replica (5 pF of MIM) to ground, so that each decision's kickback moves inp and ref alike (case 24).
- The designed trip point comes from the trim capacitors on xa and xb. c_trim_b has one MIM unit more than c_trim_a, so xb rises more slowly, and gp must sit a few millivolts above gn before both sides charge equally. The trip point is early by about tau times the filter output's slope at the first extremum (case 23).

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | Control supply and ground |
| inp | in | Filter output |
| clk | in | Comparator clock; reset while low, decision on the rising edge |
| d_pk | out | High once inp is below the trip point, held for one clock period |
