# Peak detector (sice_dyncomp)

The peak detector fires at every extremum of V_PZ. Its high-pass filter (5 pF and 20 MOhm) turns each extremum into a zero crossing about tau = 100 us later, and a clocked comparator, sice_dyncomp, compares the filter's output with ground at every rising edge of the 80 kHz clock. d_pk goes high once the filter output is below the trip point and holds each decision for one clock period. This note covers the comparator, which is described once in `demandbias/circuits/peak.py` and stands as its own cell on both kits. The converter, the filter and vpz_pos come next, and then sice_peak joins sice_tile.

## Circuit

The comparator is a double-tail latch with a PMOS input pair, because its inputs sit at ground. It draws no static current.

The first stage integrates. While clk is low, mn_reset_a and mn_reset_b hold xa and xb at ground. When clk rises, mp_tail, a long and narrow PMOS with its gate at ground, feeds the pair's common source cs, and each side of the pair charges its own node. The side whose gate is lower charges faster. The pair (mp_in_a on gp, mp_in_b on gn) sits in its own n-well tied to cs and is drawn as the common-centroid quad with dummies and a guard ring.

The second stage decides. oa and ob are precharged to vdd while clk is low. As xa and xb rise, mn_gate_a and mn_gate_b start to pull the cross-coupled inverters (mn_latch, mp_latch) down, and the side whose gate rose faster falls. The NMOS gate pair and both latch pairs are drawn as interdigitated pairs, each with dummies and a guard ring. oa and ob each drive one inverter (na, nb), so that everything behind loads and kicks both sides alike.

The decision ends the evaluation. The tail's gate is not (clk and not (na or nb)), so mp_tail turns off as soon as either inverter has switched. cs then stops about one |Vgs| above the inputs instead of rising to vdd, which keeps the input oxide well inside its rating (design review, case 22), and the tail's charge per decision stays small. Two NOR gates on na and nb hold the decision through the reset, and an inverter drives d_pk. na rises when gp is below gn, so d_pk is high once inp is below the trip point.

The inputs are protected and balanced:

- Each gate sits behind a short high-value poly resistor (r_series_a from inp to gp, r_series_b from ref to gn) with an NMOS second clamp on the gate side, one diode-connected towards ground and one with its gate at ground, so the gate stays within about one threshold of ground. In sice_peak the filter's own diode clamps hold inp near -0.85 V and vdd + 0.85 V during a flip or a harvest, and the series resistor and second clamp keep the gate inside the control devices' rating. We first drew the kit's junction diodes as these clamps, but ngspice stopped with "timestep too small" as soon as a diode was forward biased by more than about 0.1 V (a lone sky130_fd_pr__diode_pw2nd_05v5 behind 200 kOhm showed it, as did dantenna), so the clamps are NMOS. The diode primitive stays for the filter's own clamps.
- Each gate also carries a MIM capacitor to ground (c_gate_a, c_gate_b, about 0.6 pF). Every clock edge kicks the gates through the pair's gate capacitance as cs jumps. Without the capacitors most of that charge flows through the series resistors, and their mismatch turns it into offset. On SG13G2 a 0.6 pF gate capacitor took the spread at tt from 1.42 to 1.17 mV on the schematic and the ff_hot_low trip point from 13 to 5 mV.
- The reference input ref sees a replica of the filter's impedance, r_replica (20 MOhm of high-value poly) and c_replica (5 pF of MIM) to ground, so that each decision's kickback moves inp and ref alike (case 24).
- The designed trip point comes from the trim capacitors on xa and xb. c_trim_b has one MIM unit more than c_trim_a, so xb rises more slowly, and gp must sit a few millivolts above gn before both sides charge equally. The trip point is early by about tau times the filter output's slope at the first extremum (case 23).

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | Control supply and ground |
| inp | in | Filter output |
| clk | in | Comparator clock; reset while low, decision on the rising edge |
| d_pk | out | High once inp is below the trip point, held for one clock period |

## Sizes

Sizes are in um. A pair count is the fingers of each side, and a capacitor count its unit cells.

| Part | SKY130 | SG13G2 |
|---|---|---|
| mp_in_a, mp_in_b (quad, body at cs) | 4 x (5/2) | 4 x (4/2) |
| mp_tail | 0.42/12 | 0.3/4 |
| mn_gate_a, mn_gate_b | 2 x (2/0.5) | 2 x (2/0.5) |
| mn_latch, mp_latch | 2 x (1/0.5) each | 2 x (1/0.5) each |
| Reset, precharge and logic | 0.42/0.15 | 0.3/0.13 |
| Second clamps (NMOS) | 1/0.5 | 0.78/0.78 |
| r_series_a, r_series_b | 0.35 x 10, xhigh_po (57 kOhm) | 0.5 x 4, rhigh (11 kOhm) |
| r_replica | 28 bars of 0.35 x 125, xhigh_po (20 MOhm) | 20 bars of 0.5 x 367.5, rhigh (20 MOhm) |
| c_replica | 4 units of 25 x 25, cap_mim_m3_1 (5 pF) | 4 units of 29 x 29, cap_cmim (5 pF) |
| c_gate_a, c_gate_b | 17 x 17 | 20 x 20 |
| c_trim_a, c_trim_b | 13 and 18 units of 2 x 2 | 11 and 32 units of 1.6 x 1.6 |

## Layout and the trim after extraction

The cell is one row of parts from left to right: the replica capacitor and resistor, the reference's series resistor and gate capacitor, the input quad, the input's gate capacitor and series resistor, the two trim arrays, the three interdigitated pairs, and the NMOS and PMOS clusters. The channel router keeps a free track on either side of inp, ref, gp, gn, xa and xb. drc and lvs pass on both kits, on SKY130 with Magic and on SG13G2 with Magic and with the kit's KLayout deck.

The trim capacitors were first sized on the schematic, where one unit more on xb gave +3.6 mV on SKY130 with 13 and 14 units. After extraction the trip point moved by about -11 mV on SKY130 and -13 mV on SG13G2. The extracted netlists show why. The routed wiring couples xa and xb unequally to the nets that switch as the evaluation starts, most of all to clk_b, which falls as the reset lets go: 19.5 fF to xa against 11.1 fF to xb on SKY130, and 38.5 against 20.5 fF on SG13G2. xb also couples to oa (8.5 fF on SKY130, 18 fF on SG13G2) where xa does not. Dropping the wiring capacitance of xa and xb from the SKY130 netlist at ss_hot moved the trip point from -6.3 to +1.3 mV, and dropping that of gp and gn moved it to -1.3 mV (both without mismatch).

We therefore set the trim on the extracted netlists, with signoff sim at the three corners and no mismatch, one trim step at a time:

| Trim (a, b) | tt | ss_hot | ff_cold |
|---|---|---|---|
| SKY130, 13 and 17, no gate capacitors | -1.37 | +0.82 | -4.57 |
| SKY130, 13 and 19, no gate capacitors | +1.91 | +4.80 | -2.07 |
| SKY130, 13 and 19 | +2.38 | +5.12 | -1.21 |
| SKY130, 13 and 18 (drawn) | +0.82 | +3.16 | -2.38 |
| SG13G2, 11 and 12 | -11.06 | -13.16 | -10.59 |
| SG13G2, 11 and 17 | -7.23 | -8.16 | -7.46 |
| SG13G2, 11 and 29 | +0.27 | +1.60 | -1.21 |
| SG13G2, 11 and 33 | +2.70 | +4.65 | +0.82 |
| SG13G2, 11 and 32 (drawn) | +2.15 | +3.95 | +0.35 |

Trip points in mV. The coupling's share changes with the corner, so no trim centres all three. On SKY130 the spread between ss_hot and ff_cold is 5.5 mV, and 13 and 18 units put the middle of the three corners near +0.4 mV, which leaves about 2 mV on either side of the offset row. The designed early trip of +3.6 mV is then reached only at ss_hot, and at ff_cold the comparator fires about 2.4 mV late. On SG13G2 the spread is 3.6 mV and the designed +1.9 mV holds at tt.

A layout whose xa and xb routes see the same neighbours would need no such trim. That is the next step for this cell (see Open points).
