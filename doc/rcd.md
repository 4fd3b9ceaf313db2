# Reverse-current detector (sice_rcd)

The detector ends every harvest. While the inductor current flows forward, the active low-side switch's drain sits a few millivolts below ground, and when the current reverses it rises through zero. sice_rcd passes that drain through an HV isolation switch to a two-stage comparator, sice_rcdcomp, whose output rcd_out is high while current flows forward and falls when the drain rises through the trip point. Both cells are described once in `demandbias/circuits/rcd.py`, and sice_tile places sice_rcd above sice_bias.

## Circuit

The comparator's input pair is PMOS, so its input common mode can sit at ground. mp_in_a takes the sensed node and mp_in_b has its gate at ground. The pair sits in its own n-well tied to the tail node, drawn as the common-centroid quad (ABBA over BAAB) with dummies and a guard ring. The tail current is sice_bias's ibias_rcd_tail branch (500 nA).

The NMOS mirror load (mn_load_a as the diode on mp_in_b's side, mn_load_b on mp_in_a's) is drawn as the interdigitated pair. Its output d1 drives the second stage, mn_stage, whose pull-up is sice_bias's ibias_rcd_load branch (500 nA) directly, so the second stage needs no bias of its own. An inverter turns the second stage into rcd_out at vdd levels. mn_swing, a diode from tail to d1, keeps mn_load_b out of deep triode while the sensed node is high.

Two more parts keep both stages near their switching points, so that each edge starts close to where it ends:

- mn_catch, a diode from d1 to the second stage's output (load), catches d1 about one threshold above load while mn_stage pulls load low. Without it d1 rises to the tail while the sensed node is below the trip point, and the next falling edge has to bring it back down across most of the supply.
- On SKY130 a stack of two NMOS diodes, switched by en, holds load at 1.2 to 1.3 V while mn_stage is off. Left to rise to vdd, load takes the load branch's cascode out of saturation. When mn_stage then pulls load down, the cascode's inner nodes discharge through it and pull sice_bias's nb down by up to 0.2 V, and with it the tail current, which fell from 500 to 260 nA in the middle of an edge (see SKY130 sizing). On SG13G2 a stack of two 1/1 um diodes held load below the inverter's threshold at ff_cold, so rcd_out never fell, and the delay and ramp rows hold without a stack there, so the SG13G2 stack has no devices.

r_offset, one high-value poly bar between the tail and mp_in_a's source, sets the designed trip point. Half the tail current through it lowers mp_in_a's gate drive by I R, so the comparator trips when the sensed node sits about I R below ground. At the kits' nominal sheet resistance that is 250 nA times 11.9 kOhm on SKY130 and 250 nA times 12.2 kOhm on SG13G2, both about -3 mV, and the second stage's threshold adds a systematic part. A resistor keeps the offset out of the matched pairs, which then stay exactly symmetric. After extraction the trip point lies between -3.25 and -5.25 mV on SKY130 and between -4.19 and -5.25 mV on SG13G2 over the three corners (see Results).

With en_rcd low the burst branches carry no current. mn_off then holds d1 at ground and mp_off holds the second stage's output at vdd, so rcd_out rests low. The clamp stack's switch is off and mn_catch is reverse biased, so nothing draws static current. The tile's iq row holds with the detector in place (see Results).

sice_rcd adds the parts that face the power stage:

- mn_iso_n and mn_iso_p, HV NMOS isolation switches from vln and vlp to the comparator input (sense). Their gates swing to vdd only, so sense never rises above vdd less an HV threshold while the drains fly to vmax.
- Two NOR gates choose the switch: sel_rcd low senses vln and high senses vlp, and with en_rcd low both switches are off.
- mn_pull, a weak NMOS, holds sense at ground while en_rcd is low.
- There is no separate input clamp. Sense follows the drain down to -0.80 V at ff_cold, and the input pair's oxide still sees at most 77% of its rating on SKY130 and 72% on SG13G2, because the pair's tail sits only 0.4 V (SG13G2) to 1.0 V (SKY130) above ground. The rcd_stress row checks this at every corner.

| Port (sice_rcd) | Dir | Function |
|---|---|---|
| vdd, vss | supply | Control supply and ground |
| vlp, vln | in | The two low-side drains (HV) |
| sel_rcd | in | 0 senses vln, 1 senses vlp |
| en_rcd | in | Burst enable; low turns both switches off and the comparator off |
| rcd_tail, rcd_load | in | sice_bias's burst branches, 500 nA each while en_rcd is high |
| rcd_out | out | High while current flows forward |

| Port (sice_rcdcomp) | Dir | Function |
|---|---|---|
| inp | in | Sensed node |
| tail, load | in | Tail current of the pair, pull-up current of the second stage |
| en | in | Enable |
| out | out | Comparator output at vdd levels |
| vdd, vss | supply | |

## Sizes

Sizes are in um, and a count is the fingers of each side.

| Device | SKY130 | SG13G2 |
|---|---|---|
| mp_in_a, mp_in_b | 4 x (4/4) | 4 x (2/8) |
| mn_load_a, mn_load_b | 2 x (4/8) | 2 x (4/4) |
| r_offset | 0.69 x 4.1, xhigh_po | 0.5 x 4.5, rhigh |
| mn_stage | 2/0.5 | 4/1 |
| mn_swing | 4/1 | 0.3/10 |
| mn_catch | 1/0.5 | 1/1 |
| Clamp stack on load | 2 x (2/0.5) and a 2/0.5 switch | none |
| Output inverter, P and N | 0.42/1 and 4/0.5 | 1/0.5 and 0.5/0.5 |
| mn_iso_n, mn_iso_p | 4/0.5, nfet_g5v0d10v5 | 4/0.6, sg13_hv_nmos |
| mn_pull | 0.42/4 | 0.3/4 |

The SG13G2 sizes answer its small headroom. With the input at ground, the first SG13G2 sizing put the tail at only 0.33 V and the NMOS load's gate at 0.26 V, so mp_in_a had about 70 mV across it and sat at the edge of triode. The first stage's gain was then too low to hide the second stage's threshold, and the trip point moved from -4 to -22 mV when mn_stage changed length. A narrower, longer pair (W/L of 1 per side) lifts the tail to 0.37 to 0.40 V, and a wider load (W/L of 2 per side) lowers d2 to 0.16 to 0.19 V. mn_stage is sized to the load's current density at twice its current, so that d1 sits near d2 at the trip. Both matched pairs keep at least 16 um2 of gate per device for the offset row.

mn_swing was first 0.3/1 um on SG13G2 as well. Run at the crossings, its leakage from tail into d1 at ff and 85 C moved the trip point to +45.5 mV at ff_hot_low and +8.6 mV at ff_rhigh, and rcd_delay read 1.05 us at ff_hot_low (`signoff sim signoff/sice_tile_sg13g2.toml rcd_delay rcd_ramp rcd_stress --corner CROSSINGS` on 2026-12-20, on the extracted netlist). At 0.3/10 um the schematic trips at +1.3 mV at ff_hot_low and -1.3 mV at ff_rhigh, and -4.2 to -5.3 mV at the specification's corners.

### SKY130 sizing

The first SKY130 sizes (mn_stage 0.5/1, mn_swing 0.42/1, loads 2 x (1/8), no catch or clamp) met rcd_delay on the schematic (0.37 us) but took 1.06 us on the rising edge after Magic's extraction (`signoff sim signoff/sice_tile_sky130.toml rcd_delay --corner tt` on 2026-12-20). The attempts since then were run on 2026-12-21 with `signoff sim` on the extracted netlists of working copies, each at tt, ss_hot and ff_cold.

| Attempt | Change | rcd_delay | late_7_us |
|---|---|---|---|
| 1 | first sizes | 1.06 us at tt | not run |
| 2 | mn_stage 2/0.5 and mn_swing 4/1 | 0.74 to 0.92 us | +0.90 to +1.10 us (r_offset 2 um) |
| 3 | clamp stack on load | 0.82 us at tt, falling edge | +0.81 us at tt |
| 4 | mn_catch | 0.38 us falling at tt (probe) | +0.03 us at tt (probe) |
| 5 | loads 2 x (4/8) for the offset row, parts reordered so that d1 and load join neighbours | 0.57 to 0.73 us | +0.18 to +0.29 us (r_offset 3 um) |
| 6 | r_offset back to 4.1 um | 0.56 to 0.72 us | -0.01 to +0.17 us |
| 7 | output inverter 4/0.5 N and 0.42/1 P | see Results | see Results |

Attempt 2 left the rising edge slow in a way that neither stage explained. Probing the extracted tt run showed the tail current at 390 nA instead of 500 nA before the edge, falling to 258 nA during it, while the load branch's current rose to 3.5 uA and nb fell from 0.44 to 0.27 V. The load node had rested at vdd, which takes the load branch's cascode out of saturation, and the edge discharged its inner nodes into nb. The clamp stack of attempt 3 keeps load at 1.2 to 1.3 V and the tail at 498 nA, and cut the rising edge to 0.46 us. The falling edge then dominated, because d1 rests at the tail while the sensed node is below the trip point, and mn_catch (attempt 4) fixed that. The probes of attempts 4 and 7 edited the device lines of the extracted netlists directly, and attempt 7 was then built and run whole (Results).

The ramp row and the offset row pull the trip point in opposite directions on SKY130. The lag at 7 mV/us is 0.60 to 0.74 us, so the trip point must sit at least 3.2 mV below ground at ff_cold, where it is least negative. Attempt 6 does this with r_offset at 4.1 um. The offset row, however, asks for the mean less 3 sigma to stay above -8 mV. Previews on the schematic with 40 samples (`signoff sim ... rcd_offset --schematic --samples 40`, with the rcd_offset bench before it joined the configurations) gave a sigma of 1.66 mV with loads of 2 x (1/8), 1.46 mV with 2 x (2/8) and 1.28 mV with 2 x (4/8), so the loads carry about half the variance. With 2 x (4/8) and a 2 um r_offset the three corners reached -6.46 mV at worst, but that trip point misses the ramp row. The next issue has to lower the sigma or the lag further.

## Results

The figures below are after extraction (Magic on SKY130, klayout-pex on SG13G2), from `make signoff` on 2026-12-21 on the tree of commit 2974f2e, which ran both configurations side by side on seven cores in 5 min 31 s. SG13G2 ended SIGNOFF OPEN, with lock, drc, lvs, pex and faults passing on all four cells and only listed rows failing. SKY130 ended SIGNOFF FAIL only because the pending list of that tree still held its rcd_delay row, which the same commit removes. Both kits met iq, bias_mismatch, startup and the three detector rows. The rcd_delay and rcd_ramp benches find the trip point with a DC sweep in the same run, and rcd_delay steps the sensed node from 100 mV on one side of it to 10 mV on the other, in both directions.

| Row | Limit | SKY130 tt | ss_hot | ff_cold | SG13G2 tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| rcd_delay, slower edge | at most 1 us | 0.63 us | 0.78 us | 0.55 us | 0.51 us | 0.55 us | 0.47 us |
| Falling and rising edge | | 0.58, 0.63 us | 0.62, 0.78 us | 0.55, 0.51 us | 0.31, 0.51 us | 0.31, 0.55 us | 0.29, 0.47 us |
| Trip point (DC) | | -4.25 mV | -5.25 mV | -3.25 mV | -4.73 mV | -5.25 mV | -4.19 mV |
| rcd_ramp, late_7_us (own row) | at most 0.15 us | +0.032 us | -0.077 us | +0.134 us | -0.098 us | -0.230 us | -0.009 us |
| Lag at 2 and 7 mV/us | | 1.00, 0.64 us | 1.09, 0.67 us | 0.90, 0.60 us | 0.90, 0.58 us | 0.78, 0.52 us | 0.92, 0.59 us |
| rcd_stress (own row) | at most 100% | 71.8% | 67.2% | 76.6% | 67.5% | 66.6% | 67.2% |
| iq (tile) | at most 500 nA | 200.0 nA | 204.9 nA | 188.5 nA | 213.8 nA | 223.5 nA | 216.9 nA |

The SKY130 ramp row holds at ff_cold with 16 ns to spare, because the trip point is least negative there. The SKY130 bias extraction went from resistance and capacitance to capacitance only in the same commit. On the earlier layout, `signoff sim` of bias and iq at the three corners gave the same iq to the picoampere both ways and a worst bias_mismatch of -3.890% against -3.871%, so the bias rows do not depend on the wiring's resistance at these currents.

The input pair's and the load pair's gate-area centroids coincide exactly on both kits, read back from sice_rcdcomp as built at commit 2974f2e by a scratch script that reuses the extraction and centroid functions of `tests/test_pairs.py` (2026-12-21). A threshold gradient of 1 mV per 100 um therefore adds no offset at the pair's centroid. The pair's two rows lie 5.77 um apart on SKY130 and 10.18 um on SG13G2, so the same gradient would give 0.06 and 0.10 mV between rows, which the quad cancels.

### Offset over mismatch

The rcd_offset bench moves the sensed node from -18 to +6 mV in one DC sweep with the other input at ground, and prints the trip point with the designed offset included. Its 40 fixed-seed samples ran on the extracted netlists of commit 2974f2e with `signoff sim signoff/sice_tile_KIT.toml rcd_offset --samples 40` on 2026-12-21 (the bench was added to a working copy of the configurations). Neither kit meets the row yet.

| Corner | SKY130 mean | sigma | mean less and plus 3 sigma | SG13G2 mean | sigma | mean less and plus 3 sigma |
|---|---|---|---|---|---|---|
| tt | -4.22 mV | 1.36 mV | -8.28, -0.15 mV | -4.64 mV | 1.64 mV | -9.55, +0.27 mV |
| ss_hot | -5.03 mV | 1.39 mV | -9.20, -0.86 mV | -5.27 mV | 1.63 mV | -10.16, -0.37 mV |
| ff_cold | -3.54 mV | 1.48 mV | -7.97, +0.90 mV | -4.17 mV | 1.68 mV | -9.21, +0.87 mV |

The SG13G2 bench is in its configuration, so CI prints these figures against the listed row. On SKY130 every point of the sweep needs gmin stepping (see Open points), and the 40 runs at tt took 42 CPU minutes, so its 120 runs take about two CPU hours and are not in CI yet. They ran outside CI with the same command. SKY130 meets the row at ff_cold only, and by 0.03 mV. The mean is set by the ramp row, which needs the trip point at least 3 mV below ground at the corner where it is least negative, so the sigma must come down to about 1.2 mV on SKY130 and 1.0 mV on SG13G2. On SKY130 the previews above show the loads carrying about half the variance.

The offset row's crossings on SG13G2 ran once outside CI on the same extracted netlists, with `signoff sim signoff/sice_tile_sg13g2.toml rcd_offset --corner ss_cold,ff_hot_low,ff_rhigh,ss_rlow --samples 40` on 2026-12-21. They give mean less and plus 3 sigma of -9.06 and -0.17 mV at ss_cold, -3.86 and +7.92 mV at ff_hot_low, -6.30 and +3.91 mV at ff_rhigh, and -11.18 and -1.05 mV at ss_rlow, with sigmas of 1.48 to 1.96 mV. The mean moves from -6.1 to +2.0 mV over the crossings, which is the same drift of the systematic trip point that the ramp row shows there.

### Trip-point budget

`python -m demandbias.budget` turns each corner's mean, 3-sigma spread and 7 mV/us lag into the current left in L_S for a given R_sense, and into the range of R_sense that meets both bounds at every corner given. The earliest trip (mean less 3 sigma) leaves -V / R_sense of forward current, which must stay under (vmax - V_OUT) C_node / t_dead with 10 pF and 50 ns. The latest trip (mean plus 3 sigma) leaves that current less V_OUT / L_S times the lag and 0.1 us of logic and driver delay, and a reverse current must stay under V_OUT / L_S times 1.4 us, which gives 1% of reverse charge. The inputs are in `doc/rcd_trip_points.csv`. We take the lowest vddh for vmax and the V_OUT that gives the architecture's bounds (4.5 and 1.5 V on SKY130, 2.7 and 0.95 V on SG13G2), so that the end bound is 0.60 and 0.35 mA.

| Kit | Corners given | Earliest trip | Least R_sense | At 10 or 16 Ohm, earliest and latest | At 20 or 30 Ohm |
|---|---|---|---|---|---|
| SKY130 | tt, ss_hot, ff_cold | -9.20 mV at ss_hot | 15.3 Ohm | +0.92 mA, -0.44 mA at 10 Ohm (ss_hot) | +0.46 mA, -0.48 mA at 20 Ohm (ss_hot) |
| SG13G2 | tt, ss_hot, ff_cold | -10.16 mV at ss_hot | 29.0 Ohm | +0.64 mA, -0.24 mA at 16 Ohm (ss_hot) | +0.34 mA, -0.26 mA at 30 Ohm (ss_hot) |

A negative latest figure is reverse current, and in both kits it stays under the 1% bound (0.96 and 0.61 mA), because the lag and the logic delay are shorter than the 1.4 us that the bound allows. The late side therefore sets no upper limit on R_sense here, and the efficiency row will. The early side asks for at least 15.3 Ohm on SKY130 and 29 Ohm on SG13G2, both at ss_hot. Case 18 of the design review asked for at least 16 Ohm on SG13G2, with an 8 mV spread. Both figures fall as the offset row is met.

### Crossings

The crossings were run once outside CI on the extracted netlists of commit 2974f2e, with `signoff sim signoff/sice_tile_KIT.toml rcd_delay rcd_ramp rcd_stress --corner ss_cold,ff_hot_low,ff_rhigh,ss_rlow` for each kit on 2026-12-21.

| Corner | SKY130 trip | rcd_delay | late_7_us | rcd_stress | SG13G2 trip | rcd_delay | late_7_us | rcd_stress |
|---|---|---|---|---|---|---|---|---|
| ss_cold | -3.25 mV | 0.92 us | +0.269 us (missed) | 78.1% | -4.75 mV | 0.77 us | -0.033 us | 71.8% |
| ff_hot_low | -4.75 mV | 0.50 us | -0.174 us | 66.0% | +2.18 mV | 0.42 us | +0.722 us (missed) | 62.8% |
| ff_rhigh | -4.25 mV | 0.66 us | +0.102 us | 70.2% | -1.23 mV | 0.60 us | +0.527 us (missed) | 63.4% |
| ss_rlow | -4.25 mV | 0.62 us | -0.032 us | 73.5% | -6.24 mV | 0.44 us | -0.407 us | 71.8% |

rcd_delay and rcd_stress hold at every crossing on both kits, including ss_cold, where the burst is about half its typical value. The ramp row misses where the trip point is least negative: at ss_cold on SKY130, and at the two fast crossings on SG13G2, where the trip point rises to -1.2 and +2.2 mV. The first stage's gain and the second stage's threshold both move with the process, and either moves the systematic part of the trip point. These misses are listed under the crossings rows of signoff/pending, and they belong with the offset work of the next issue, since both ask for a trip point that moves less over corners. With the first mn_swing (0.3/1 um) on SG13G2, the trip point at ff_hot_low was +45.5 mV (2026-12-20), which is why that device is now 0.3/10 um.

### The ramp row

Finding 3 of the design review gives 1.4 us of lateness in all at 1% reverse charge. With R_sense at 10 Ohm the sensed node ramps at 7 mV/us near zero current. The late edge of an offset of up to 8 mV (the rcd_offset row) then costs 8 / 7 = 1.14 us, and we allow 0.1 us for the logic and the driver, which leaves 0.15 us for the detector's own lateness on the ramp at its mean trip point. late_7_us is measured from the sensed node crossing 0 V (where the current reverses) to rcd_out falling, so the designed trip point below ground counts in it. A negative figure means that the detector fires ahead of zero current, which is the design's intent, so the bench lists the figure in as_printed. The 2 mV/us figures are printed only, since a ramp that slow means an R_sense of about 3 Ohm, below the range that the power stage will use.

### Hand checks

`tests/test_rcd_hand.py` runs two checks on the comparator's schematic at tt with seed 5, fed 500 nA into tail and into load.

- The trip point from the DC sweep agrees with a slow transient ramp (0.1 mV/us) within 0.7 mV, and it must lie between -8 and -1 mV. A swapped sense or a doubled trip point falls outside.
- The rising delay at 10 mV overdrive is compared with C1 dV / (gm Vod), where gm is the first stage's transconductance into d1 held at its trip voltage, C1 is d1's capacitance from its impedance at 2 MHz, and dV is d1's swing from its rest (100 mV above the trip) to its value at the trip. gm Vod is the least current that charges d1 on that swing, so the estimate is an upper bound, and the test holds the simulated delay to 0.35 to 0.75 of it. That window is narrower than a factor of 2 about the figures it was set on, so a doubled or halved C1 or gm falls outside it. With the sizes of commit 2974f2e, a scratch run of the same decks on 2026-12-21 gave 0.42 us by hand against 0.20 us simulated on SG13G2 (gm 4.3 uS, C1 111 fF, ratio 0.47). SKY130 gave 0.23 us against 0.19 us (gm 4.1 uS, C1 46 fF, ratio 0.82), outside the window, so the SKY130 case is a listed miss in the test (xfail, not strict). Before the output inverter was resized, C1 read 70 fF and the ratio 0.51.

`tests/test_rcd_offset_bench.py` runs the rcd_offset bench itself on the schematics of sice_bias and sice_rcd at tt with mismatch and seed 7, and compares its trip point with a transient ramp of the same deck at 0.1 mV/us. A scratch run of the same decks on 2026-12-21 gave -4.375 mV by the sweep and -4.151 mV by the ramp on SKY130, and -5.887 and -5.830 mV on SG13G2. The test holds them within 0.8 mV and rejects a swapped sense or a doubled trip point, and a sweep that misses the trip point must fail. It runs on the schematics, not on the extracted netlists that the row uses.

## Open points

- rcd_offset misses on both kits (see Offset over mismatch), and the SKY130 bench runs outside CI.
- On the extracted netlists the DC sweeps still need gmin stepping at many points. On SKY130 it comes from mn_catch and the clamp stack together (either alone converges on the schematic) and from the extracted comparator itself. It costs about a second a point now that the bias is extracted as capacitance only, which the offset row's 120 sweeps a kit must still be sized against.
- The ramp row misses at ss_cold on SKY130 and at ff_hot_low and ff_rhigh on SG13G2 (see Crossings).
- The burst ranges from about 0.5 to 1.9 uA over the SG13G2 crossings (see the bias block's design note), and the delay row has not been run at the low end apart from the crossings above.

## CI time

A whole `.ci/run` of both kits on a clean clone of commit b0d2904, with an empty HOME and held to two cores with `taskset -c 0,1`, took 25 min 3 s on 2026-12-21. The steps took 30 s for the Python environment, 51 s to install klayout-pex, 250 s to build both kits and extract the four SG13G2 cells, and 1172 s for `make test`, of which pytest took 396 s. Both configurations run side by side in `make test`, so the figures below are wall times that share the two cores. The run of commit bd2a9c4 the same day, before the SG13G2 offset bench and its test, took 21 min 13 s, with pytest at 236 s and SG13G2's spec step at 376 s.

| Check | SKY130 | SG13G2 |
|---|---|---|
| drc | 37 s | 52 s |
| lvs | 10 s | 42 s |
| pex | 42 s | 42 s |
| spec | 476 s | 504 s |
| faults (mirror_double) | 110 s | 233 s |

Against the plan's budget table, the build and pytest together took about 11 minutes of wall time, against 13 CPU minutes in their lines. Their CPU time was not measured. SKY130's spec step, with the detector's nine runs now in it, took 8 minutes while sharing the cores, against 55 CPU minutes that must also hold the offset rows, the dynamic comparator and the system bench. SG13G2's spec step grew by 128 s with the 120 offset runs. SKY130's faults step fell from 243 s (commit 2595f99) to 110 s, because sice_bias is now extracted as capacitance only. No step has outgrown its line yet. The step that will is SKY130's offset row, whose 120 runs took about two CPU hours outside CI (see Offset over mismatch), so the gmin stepping on SKY130 must be solved before that row goes into CI.

