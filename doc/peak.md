# Peak detector (sice_dyncomp)

The peak detector fires at every extremum of V_PZ. Its high-pass filter (5 pF and 20 MOhm) turns each extremum into a zero crossing about tau = 100 us later, and a clocked comparator, sice_dyncomp, compares the filter's output with ground at every rising edge of the 80 kHz clock. d_pk goes high once the filter output is below the trip point and holds each decision for one clock period. This note covers the comparator, which is described once in `demandbias/circuits/peak.py` and stands as its own cell on both kits. The converter, the filter and vpz_pos come next, and then sice_peak joins sice_tile.

## Circuit

The comparator is a double-tail latch with a PMOS input pair, because its inputs sit at ground. It draws no static current.

The first stage integrates. While clk is low, mn_reset_a and mn_reset_b hold xa and xb at ground. When clk rises, mp_tail, a long and narrow PMOS with its gate at ground, feeds the pair's common source cs, and each side of the pair charges its own node. The side whose gate is lower charges faster. The pair (mp_in_a on gp, mp_in_b on gn) sits in its own n-well tied to cs and is drawn as the common-centroid quad with dummies and a guard ring.

The second stage decides. oa and ob are precharged to vdd while clk is low. As xa and xb rise, mn_gate_a and mn_gate_b start to pull the cross-coupled inverters (mn_latch, mp_latch) down, and the side whose gate rose faster falls. The NMOS gate pair and both latch pairs are drawn as interdigitated pairs, each with dummies and a guard ring. oa and ob each drive one inverter (na, nb), so that everything behind loads and kicks both sides alike.

The decision ends the evaluation. The tail's gate is not (clk and not (na or nb)), so mp_tail turns off as soon as either inverter has switched. cs then stops about one |Vgs| above the inputs instead of rising to vdd, which keeps the input oxide well inside its rating (design review, case 22), and the tail's charge per decision stays small. Two NOR gates on na and nb hold the decision through the reset, and an inverter drives d_pk. na rises when gp is below gn, so d_pk is high once inp is below the trip point.

The inputs are protected and balanced:

- Each gate sits behind a short high-value poly resistor (r_series_a from inp to gp, r_series_b from ref to gn) with an NMOS second clamp on the gate side, one diode-connected towards ground and one with its gate at ground, so the gate stays within about one threshold of ground. In sice_peak the filter's own diode clamps hold inp near -0.85 V and vdd + 0.85 V during a flip or a harvest, and the series resistor and second clamp keep the gate inside the control devices' rating. We first drew the kit's junction diodes as these clamps, but ngspice stopped with "timestep too small" as soon as a diode was forward biased by more than about 0.1 V (a lone sky130_fd_pr__diode_pw2nd_05v5 behind 200 kOhm showed it, as did dantenna), so the clamps are NMOS. The diode primitive stays for the filter's own clamps.
- Each gate also carries a MIM capacitor to ground (c_gate_a, c_gate_b, about 0.6 pF). Every clock edge kicks the gates through the pair's gate capacitance as cs jumps. Without the capacitors most of that charge flows through the series resistors, and their mismatch turns it into offset. In a scratch run on the SG13G2 schematic, with 36 um series resistors and 0.3/10 clamps, a 0.6 pF gate capacitor took the spread at tt from 1.42 to 1.17 mV over 20 seeds and the ff_hot_low trip point from 13 to 5 mV.
- The reference input ref sees a replica of the filter's impedance, r_replica (20 MOhm of high-value poly) and c_replica (5 pF of MIM) to ground, so that each decision's kickback moves inp and ref alike (case 24).
- The designed trip point comes from the trim capacitors on xa and xb. c_trim_b has more MIM units than c_trim_a, so xb rises more slowly, and gp must sit a few millivolts above gn before both sides charge equally. The trip point is early by about tau times the filter output's slope at the first extremum (case 23). The unit counts are set on the extracted cells, because the routing adds unequal coupling to xa and xb (see Layout and the trim after extraction).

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

We therefore set the trim on the extracted netlists, one trim step at a time, with `signoff sim signoff/sice_tile_KIT.toml dyn_offset --corner tt,ss_hot,ff_cold --samples 0` on the working tree between commits 449e2f4 and 93c3f0b (2026-12-21):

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

## Benches

| Bench | What it does | Figure |
|---|---|---|
| benches/dyn_offset.sp | A bisection of short transients in one run. Each trial starts from an operating point with inp settled at the trial level through the filter's impedance, lets one clock edge decide, and reads d_pk 4 us later. The bracket is -20 to +20 mV, and both ends must decide either way. Nine halvings leave 0.08 mV. A trial whose comparator has not decided fails the run. | offset_mv, the trial level at which d_pk turns, the designed offset included |
| benches/dyn_stress.sp | inp driven straight to -0.85 V and then to vdd + 0.85 V, three clock periods each, with the clock running | stress_pct, the largest voltage from either gate to cs, to its drain or to ground over the 1.95 V (SKY130) or 1.65 V (SG13G2) rating |
| benches/dyn_charge.sp | Three clock periods at 80 kHz with inp 10 mV below ground | charge_fc, the supply charge per decision |

The benches drive inp through `filter_impedance`, a subcircuit that the build writes into each kit's bench parameters from the same resistor and capacitor as the replica. An ideal 5 pF in its place moved the SKY130 trip point by up to 1.5 mV against the replica's MIM at the capacitor corners, because each decision kicks both inputs by 14 to 20 mV.

dyn_stress drives inp from a stiff source rather than through 20 MOhm. In sice_peak the filter's diode clamps hold the node, and a stiff source puts the most current through the series resistor into the second clamp.

## Results

After extraction (Magic on SKY130, klayout-pex on SG13G2), with the trims as drawn. The offset rows are 40 fixed-seed samples a corner from `signoff sim signoff/sice_tile_KIT.toml dyn_offset --corner tt,ss_hot,ff_cold --samples 40` with the trims of commit 93c3f0b, 2026-12-21; mean, sigma and mean plus and minus 3 sigma are in mV.

| Row | Corner | SKY130 | SG13G2 | Limit |
|---|---|---|---|---|
| dyn_offset | tt | +0.87, 1.58, -3.89 to +5.62 | +2.02, 0.81, -0.42 to +4.46 | within -10 and +10 |
| dyn_offset | ss_hot | +3.11, 1.64, -1.79 to +8.02 | +3.83, 1.05, +0.66 to +6.99 | within -10 and +10 |
| dyn_offset | ff_cold | -2.53, 1.57, -7.24 to +2.18 | +0.27, 0.75, -1.97 to +2.50 | within -10 and +10 |
| dyn_stress | tt | 67.0% | 68.9% | at most 100% |
| dyn_stress | ss_hot | 62.8% | 70.7% | at most 100% |
| dyn_stress | ff_cold | 70.4% | 67.8% | at most 100% |
| charge per decision | tt, ss_hot, ff_cold | 2301, 2066, 2553 fC | 2538, 2355, 2808 fC | printed |

Both kits' offset figures were run again with the bench as committed (commit 4a9c32b), which added abstol=1e-14 for SG13G2, and SKY130 read the same to the last digit. The stress and charge figures are from `signoff sim ... dyn_stress dyn_charge` on the same tree.

With the input on its low clamp the gate reaches -0.65 V on SKY130 and -0.62 V on SG13G2, and on its high clamp +1.03 V and +1.03 V. On SKY130 cs rises to at most 1.20 V (ff_cold), on SG13G2 to 0.51 V.

The charge per decision after extraction is five times the schematic's (429 fC on SKY130 and 238 fC on SG13G2 at tt). At 80 kHz 2.3 pC is 184 nA while the clock runs, which the state machine limits to the first 300 us after each pulse and the time around each extremum. We have not yet traced which nets take the extracted share.

## Hand checks

tests/test_dyncomp_hand.py runs dyn_charge on the schematic at tt, measures the swing of every inner net over one clock period, and takes each moving net's capacitance from the imaginary part of its admittance at 1 MHz in reset. The inputs and the replica are left out, since the kick that moves them gives its charge back in reset. In a run of `pytest -s tests/test_dyncomp_hand.py` on commit 93c3f0b (2026-12-21) the supply charge is 428.5 fC against 371.3 fC from capacitance times swing on SKY130, and 237.9 against 155.4 fC on SG13G2, both inside the factor of 2 that the test allows.

tests/test_captotal.py compares klayout-pex's capacitance of sice_dyncomp with Magic's. signoff's own pex check reads Magic's total, which counts each sidewall coupling twice (oa to ob 337.1 against 170.0 fF) and puts charge on floating nodes of the replica's resistor string. On the drawn cell klayout-pex's 2908 fF is 0.52 of Magic's 5546 fF, just over the check's bound of one half; an earlier layout with the replica in 50 bars read 0.42 and failed it. Without the floating nodes and with Magic's coupling halved the two agree within 2% (2962 fF).

## Kickback and the settled run

The short bisection holds only where a long run of the same seed that has settled agrees with it within 1 mV (case 24). tests/test_dyn_offset_bench.py checks this at seed 7 and tt on the extracted cells. It runs 600 us with the clock going and the input held 1 mV below and 1 mV above the bisection's trip point, and a 5 mV/ms ramp. On both kits the run 1 mV above the trip point still ends with d_pk high, so both checks are listed as misses.

The figures in this section come from scratch runs of the test's settled deck on the extracted SG13G2 cell of commit 93c3f0b (2026-12-21). With the clock stopped the inputs do not move over 600 us. With it running, on SG13G2 at trip + 1 mV, inp falls from +2.33 to -2.04 mV and ref from 0 to -2.64 mV, so their difference falls from 2.33 to 0.60 mV, below the trip point. inp is pumped about 1.7 times as hard as ref, which matches the wiring: gp couples 15.5 fF to xa and 23.5 fF to cs on SKY130, gn only 6.2 and 17.8 fF to xb and cs, and SG13G2 shows the same pattern. The same run with reltol=1e-4, trtol=1 and chgtol=1e-16 drifted alike, so the pumping is not the solver's charge error. Making the gate capacitors four times larger took the difference's fall from 1.7 to 1.3 mV, and taking out the diode-connected clamps changed little.

On schematics the same checks agree, though on sizes that are not drawn here. On SG13G2, with a 0.3/7 tail, latch gates of 4 um and 24 and 25 trim units, the bisection read +0.66 mV at seed 7 and tt, 600 us runs decided below at every edge 1 mV under it and above at every edge 1 mV over it, and a ramp with 10 ns steps crossed 0.05 mV from it. On SKY130, with an output latch that passes the decision on at clk's fall (a variant not drawn here) and tight tolerances, the bisection read +3.79 mV, the settled runs agreed and the ramp read +4.30 mV. Symmetric routes for xa, xb, gp and gn are therefore the fix to try first.

## Sizing records

The first SKY130 circuit used the kit's diodes as the second clamps and a NAND stop and output latch; ngspice stopped at the first decision. The records below are condensed from the designers' notes of 2026-12-21.

| Step | Change | Result (schematic unless said) |
|---|---|---|
| 1 | NMOS clamps, pair 4 x (5/2), series 57 kOhm | one decision in 0.9 s instead of minutes; trip above +20 mV, because the NAND stop and latch loaded oa and ob unequally |
| 2 | One inverter on each of oa and ob, NOR stop and NOR output latch, tail 0.42/12 | trip follows the trim as about 56 mV times one unit over the xa load |
| 3 | SKY130 trim 13 and 14 units | +3.56, +2.86, +3.74 mV nominal; 40 samples, sigma 1.37 to 1.48 mV |
| 4 | SG13G2 series resistors from 36 to 4 um | sigma from 2.65 to about 1.4 mV; the kick at gp and gn through mismatched series resistors set the spread |
| 5 | Gate capacitors of 0.6 pF (SG13G2 scratch run, 36 um series resistors) | sigma 1.42 to 1.17 mV at tt over 20 seeds, ff_hot_low trip from 13 to 5 mV |
| 6 | First extraction | trip -7.5 (tt) on SKY130 and -11 mV on SG13G2; ss_hot decisions took 1.3 us, past the 0.9 us trial, so trials now last 4 us |
| 7 | Trims set on the extracted cells | the tables above |

## Crossing corners

The project's crossing corners were run once outside CI on the extracted cells, with 40 samples for dyn_offset, on the tree of commit 4a9c32b:

```
signoff sim signoff/sice_tile_KIT.toml dyn_stress --corner ss_cold,ff_hot_low,ff_rhigh,ss_rlow
signoff sim signoff/sice_tile_KIT.toml dyn_offset --corner ss_cold,ff_hot_low,ff_rhigh,ss_rlow --samples 40
```

| Row | Corner | SKY130 | SG13G2 |
|---|---|---|---|
| dyn_stress | ss_cold | 70.4% | 63.4% |
| dyn_stress | ff_hot_low | 61.4% | 73.3% |
| dyn_stress | ff_rhigh | 65.0% | 62.5% |
| dyn_stress | ss_rlow | 69.2% | 78.3% |
| dyn_offset | ss_cold | +1.24, 1.52, -3.33 to +5.81 | +2.48, 0.59, +0.70 to +4.26 |
| dyn_offset | ff_hot_low | -0.02, 1.72, -5.18 to +5.14 | -5.19, 5.39, -21.35 to +10.97 (missed) |
| dyn_offset | ff_rhigh | +2.25, 1.62, -2.62 to +7.13 | +3.89, 1.56, -0.78 to +8.57 |
| dyn_offset | ss_rlow | -0.72, 1.59, -5.51 to +4.06 | +1.12, 0.69, -0.94 to +3.18 |

dyn_offset is mean, sigma and mean plus and minus 3 sigma in mV. On SG13G2 at ff_hot_low (ff at 85 C with vdd at 1.08 V) the spread is seven times that of the other corners, and single samples read as low as -16.4 mV. In scratch runs on the SG13G2 schematic the NMOS clamps leaked enough at ff and 85 C to load the 20 MOhm nodes, which is the likely cause, since their leakage and its mismatch then set part of the trip point. Clamps of longer gates are the next thing to try.

## CI time

CI ran `.ci/run` on a clean clone of commit 38b0318 (2026-12-21, empty HOME) on six cores, while helpers used the other two. It was green in 48 min 7 s, with 141.6 CPU minutes of user time:

| Step | Seconds | Plan's line |
|---|---|---|
| build, both kits and klayout-pex | 328 | 5 CPU minutes for install and build |
| make test, of which | 2558 | |
| pytest (412 passed, 6 listed misses) | 1337 | 8 CPU minutes with the LVS and klayout-pex steps |
| signoff SKY130 spec | 1142 | 55 CPU minutes for all of SKY130's spec |
| signoff SG13G2 spec | 726 | 35 CPU minutes for SG13G2 in all |
| signoff SKY130 faults, SG13G2 faults | 34, 276 | 10 CPU minutes on SKY130 |

Two steps outgrow their lines. The SKY130 offset runs, at about 21 CPU s each, take about 42 CPU minutes, four times the line of 10. pytest now takes 22 minutes on one core, because tests/test_dyn_offset_bench.py runs two 600 us settled runs and a 1.1 ms ramp on each extracted cell, and tests/test_dyncomp_hand.py three transients a kit. At this rate CI on two cores would take well over an hour. A two-core run of commit bee62ca was started but had not finished when this note was written; its build took 265 s.

## Open points

- Kickback pumping: the settled run and the ramp disagree with the bisection by more than 1 mV on both extracted cells (case 24, listed misses in tests/test_dyn_offset_bench.py).
- The trims compensate unequal wiring coupling of xa and xb, mostly to clk_b and oa. Routes that give xa and xb, and gp and gn, the same neighbours would make the trim a design value again and shrink the corner spread, which now puts SKY130's ff_cold trip 2.5 mV late.
- The NMOS clamps leak at zero bias, so the gate sees only part of the filter level: 0.87 of it at tt and 0.72 at ss_hot on the SG13G2 schematic. The trip figures include this, but it lowers the filter's effective resistance, which peak_lag will show.
- The charge per decision after extraction is about five times the schematic's, and its cause is not traced.
- On SG13G2 the bench's 10 ns Gear steps read the schematic's trip point up to several mV off against 1 ns steps where the latch resolves slowly; a latch with 4 um gates agreed within 0.18 mV in a scratch run. The drawn cell keeps the 0.5 um latch, and the bench's step was not checked against 1 ns on the extracted cells.
- SG13G2's dyn_offset misses at the crossing ff_hot_low (see Crossing corners).
- The SKY130 offset runs take about 21 CPU s each, so the 120 of them take about 42 CPU minutes against the plan's line of 10, and the SG13G2 runs about 10 CPU s each. The bench's trials last 4 us because the extracted SKY130 cell decides 1.3 us after the edge at ss_hot, and nine halvings follow two bracket checks. Shorter trials need a faster first stage, which the next layout should bring.
