# Reverse-current detector (sice_rcd)

The detector ends every harvest. While the inductor current flows forward, the active low-side switch's drain sits a few millivolts below ground, and when the current reverses it rises through zero. sice_rcd passes that drain through an HV isolation switch to a two-stage comparator, sice_rcdcomp, whose output rcd_out is high while current flows forward and falls when the drain rises through the trip point. Both cells are described once in `demandbias/circuits/rcd.py`, and sice_tile places sice_rcd above sice_bias, with the burst's two outputs running straight up between them (see Wiring in the tile).

## Circuit

The comparator's input pair is PMOS, so its input common mode can sit at ground. mp_in_a takes the sensed node and mp_in_b has its gate at ground. The pair sits in its own n-well tied to the tail node, drawn as the common-centroid quad (ABBA over BAAB) with dummies and a guard ring. The tail current is sice_bias's ibias_rcd_tail branch (500 nA).

The NMOS mirror load (mn_load_a as the diode on mp_in_b's side, mn_load_b on mp_in_a's) is drawn as the interdigitated pair. Its output d1 drives the second stage, mn_stage, whose pull-up is sice_bias's ibias_rcd_load branch (500 nA) directly, so the second stage needs no bias of its own. An inverter turns the second stage into rcd_out at vdd levels. mn_swing, a diode from tail to d1, keeps mn_load_b out of deep triode while the sensed node is high.

Two more parts keep both stages near their switching points, so that each edge starts close to where it ends:

- mn_catch, a diode from d1 to the second stage's output (load), catches d1 about one threshold above load while mn_stage pulls load low. Without it d1 rises to the tail while the sensed node is below the trip point, and the next falling edge has to bring it back down across most of the supply.
- On SKY130 a stack of two NMOS diodes, switched by en, holds load at 1.2 to 1.3 V while mn_stage is off. Left to rise to vdd, load takes the load branch's cascode out of saturation. When mn_stage then pulls load down, the cascode's inner nodes discharge through it and pull sice_bias's nb down by up to 0.2 V, and with it the tail current, which fell from 500 to 260 nA in the middle of an edge (see SKY130 sizing). On SG13G2 a stack of two 1/1 um diodes held load below the inverter's threshold at ff_cold, so rcd_out never fell, and the delay and ramp rows hold without a stack there, so the SG13G2 stack has no devices.

r_offset, one high-value poly bar between the tail and mp_in_a's source, sets the designed trip point. Half the tail current through it lowers mp_in_a's gate drive by I R, so the comparator trips when the sensed node sits about I R below ground. At the kits' nominal sheet resistance that is 250 nA times 9.6 kOhm on SKY130 and 250 nA times 11.7 kOhm on SG13G2, about -2.4 and -2.9 mV, and the second stage's threshold adds a systematic part. A resistor keeps the offset out of the matched pairs, which then stay exactly symmetric. After extraction the trip point lies between -2.75 and -4.25 mV on SKY130 and between -3.34 and -4.76 mV on SG13G2 over the three corners (see Results).

The bias reference sets its current with a resistor of the same kind, so I R is a fixed share of a PTAT voltage, and the trip point is about 1.5 times further below ground at ss_hot (85 C) than at ff_cold (-40 C) on SKY130, and 1.4 times on SG13G2. The ramp row binds at the cold corner, where the trip point is closest to ground, and the offset row at the hot one. That spread is what makes the two rows hard to meet together.

With en_rcd low the burst branches carry no current. mn_off then holds d1 at ground and mp_off holds the second stage's output at vdd, so rcd_out rests low. The clamp stack's switch is off and mn_catch is reverse biased, so nothing draws static current. The tile's iq row holds with the detector in place (see Results).

sice_rcd adds the parts that face the power stage:

- mn_iso_n and mn_iso_p, HV NMOS isolation switches from vln and vlp to the comparator input (sense). Their gates swing to vdd only, so sense never rises above vdd less an HV threshold while the drains fly to vmax.
- Two NOR gates choose the switch: sel_rcd low senses vln and high senses vlp, and with en_rcd low both switches are off.
- mn_pull, a weak NMOS, holds sense at ground while en_rcd is low.
- There is no separate input clamp. Sense follows the drain down to -0.80 V at ff_cold, and the input pair's oxide still sees at most 77% of its rating on SKY130 and 72% on SG13G2, because the pair's tail sits only 0.4 V (SG13G2) to 1.0 V (SKY130) above ground. The rcd_stress row checks this at every corner. While en_rcd is low and a drain sits on its body diode, however, the isolation switch on that side conducts from its drain and pulls sense below ground, so mn_pull's gate oxide then sees more than its rating. The rcd_stress row covers the input pair only.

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
| mp_in_a, mp_in_b | 8 x (5/3) | 4 x (4/8) |
| mn_load_a, mn_load_b | 2 x (4/8) | 2 x (4/10) |
| r_offset | 0.69 x 3.3, xhigh_po | 0.5 x 4.3, rhigh |
| mn_stage | 2/0.5 | 4/1 |
| mn_swing | 4/1 | 0.3/10 |
| mn_catch | 1/0.5 | 1/1 |
| Clamp stack on load | 2 x (2/0.5) and a 2/0.5 switch | none |
| Output inverter, P and N | 0.42/1 and 4/0.5 | 1/0.5 and 0.5/0.5 |
| mn_iso_n, mn_iso_p | 4/0.5, nfet_g5v0d10v5 | 4/0.6, sg13_hv_nmos |
| mn_pull | 0.42/4 | 0.3/4 |

The SG13G2 sizes answer its small headroom. With the input at ground, the first SG13G2 sizing put the tail at only 0.33 V and the NMOS load's gate at 0.26 V, so mp_in_a had about 70 mV across it and sat at the edge of triode. The first stage's gain was then too low to hide the second stage's threshold, and the trip point moved from -4 to -22 mV when mn_stage changed length. A narrower, longer pair lifted the tail to 0.37 to 0.40 V. The offset row later asked for more (see SG13G2 sizing for the offset row). With the present pair and load, the schematic's operating point at the trip puts 141 mV across mp_in_a against a saturation voltage of 91 mV at ff_cold, where the margin is smallest.

mn_swing was first 0.3/1 um on SG13G2 as well. Run at the crossings, its leakage from tail into d1 at ff and 85 C moved the trip point to +45.5 mV at ff_hot_low and +8.6 mV at ff_rhigh, and rcd_delay read 1.05 us at ff_hot_low (`signoff sim signoff/sice_tile_sg13g2.toml rcd_delay rcd_ramp rcd_stress --corner CROSSINGS` on 2026-12-20, on the extracted netlist). At 0.3/10 um the schematic tripped at +1.3 mV at ff_hot_low and -1.3 mV at ff_rhigh with the sizes of that day.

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

The ramp row and the offset row pull the trip point in opposite directions on SKY130. The lag at 7 mV/us is 0.60 to 0.74 us, so the trip point must sit at least 3.2 mV below ground at ff_cold, where it is least negative. Attempt 6 does this with r_offset at 4.1 um. The offset row, however, asks for the mean less 3 sigma to stay above -8 mV. Previews on the schematic with 40 samples (`signoff sim ... rcd_offset --schematic --samples 40`, with the rcd_offset bench before it joined the configurations) gave a sigma of 1.66 mV with loads of 2 x (1/8), 1.46 mV with 2 x (2/8) and 1.28 mV with 2 x (4/8), so the loads carry about half the variance. With 2 x (4/8) and a 2 um r_offset the three corners reached -6.46 mV at worst, but that trip point misses the ramp row.

The offset row was then taken up again, first by size alone. The runs below were made on 2026-12-21 with `signoff sim signoff/sice_tile_sky130.toml rcd_offset --samples 40` and `signoff sim signoff/sice_tile_sky130.toml rcd_delay rcd_ramp rcd_stress iq` on the extracted netlists of working copies, after the quiet tracks of the next section had been added but before the other wiring changes. Attempts 9 to 11 ran on the schematic's offset only, because their ramp already missed.

| Attempt | Change from attempt 7 | Offset mean less 3 sigma, tt, ss_hot, ff_cold | Sigma | late_7_us, ff_cold | rcd_delay |
|---|---|---|---|---|---|
| 8 | none, measured again | -8.11, -8.92, -7.16 mV | 1.34 to 1.37 mV | +0.083 us | 0.66 us |
| 9 | pair 4 x (8/8), loads 2 x (1/20) | schematic sigma 0.81 mV at tt | | +0.34 us | 0.84 us |
| 10 | pair 4 x (6/6), loads 2 x (1/20) | schematic sigma 0.93 mV at tt | | +0.28 us | 0.76 us |
| 11 | pair 4 x (8/4), loads 4 x (4/8) | schematic sigma 0.90 mV at tt | | +0.141 us | 0.91 us |
| 12 | pair 8 x (4/4) | -7.89, -8.74, -6.99 mV | 1.19 mV | +0.110 us | 0.82 us |
| 13 | as 12, loads 2 x (1.2/12), r_offset 4.25 um | ss_hot -8.75 mV | 1.23 to 1.29 mV | +0.132 us | 0.78 us |
| 14 | pair 8 x (5/3), r_offset 3.7 um | -7.77, -8.52, -6.97 mV | 1.19 mV | +0.136 us | 0.90 us |

About 45 more variants of the buffer, catch, stage, swing, pair, load and resistor were screened at ff_cold and ss_hot without mismatch, and none changed the picture. Every size that lowered the sigma added capacitance at d1 or d2 and with it lag, which the ramp row then took back through a more negative trip point. The PTAT spread of the trip point turns this into a hard limit: lengthening r_offset moves the trip point 0.80 mV/um at ff_cold and 1.20 mV/um at ss_hot, so every millivolt that the ramp row asks for at ff_cold costs 1.5 mV at ss_hot. Edits of a copy of the extracted ff_cold netlist showed where the lag came from. Each femtofarad between d1 and load cost about 30 ns, each femtofarad from d1 to ground about 1 ns, and each on d2 about 0.1 ns. So the wiring, not the sizes, was the lever, and the changes of the next section took attempt 14 from +0.136 to +0.042 us at ff_cold. r_offset then went down to 3.3 um, which is attempt 15 and the present design (Results).


### SG13G2 sizing for the offset row

On SG13G2 the load carried almost all the variance. With the mismatch of one device group switched off at a time (schematic, tt, the row's 40 seeds), the sigma fell from 1.74 to 0.41 mV without the load's mismatch and only to 1.67 mV without the pair's. The load ran in weak inversion at a gm/I of about 28 while the pair ran at about 19, so the load's threshold spread reached the input multiplied by about 1.5. A larger load at the same W/L lowered the sigma but dropped d2 to 0.126 V at ss_hot, which skewed the mirror and moved the trip point to -6.8 mV there. A lower W/L at the kit's longest gate (10 um) does both jobs: it lifts d2 to 0.18 to 0.20 V, next to d1, and lowers the load's gm/I. The wider pair raises the pair's gm/I to about 22 and lowers the tail by about 30 mV, which cuts mn_swing's leakage into d1 at the fast, hot crossing.

The runs were made on 2026-12-21 with `signoff sim signoff/sice_tile_sg13g2.toml rcd_offset --samples 40` and `signoff sim signoff/sice_tile_sg13g2.toml rcd_delay rcd_ramp` after `python -m demandbias.pex --kit sg13g2 sice_rcdcomp sice_rcd`, on working copies with the quiet tracks but before the other wiring changes.

| Attempt | Change from the first offset run | Offset mean less 3 sigma, tt, ss_hot, ff_cold | Sigma | late_7_us, ff_cold | rcd_delay |
|---|---|---|---|---|---|
| 0 | none (offset from the first run, before the quiet tracks) | -9.55, -10.16, -9.21 mV | 1.62 to 1.67 mV | -0.052 us | 0.48 us |
| 1 | loads 2 x (8/8) | -7.90, -9.20, -7.18 mV | 0.81 mV | -0.079 us | 0.64 us |
| 2 | loads 2 x (4/10) | -6.81, -6.89, -6.78 mV | 0.94 to 1.04 mV | +0.089 us | 0.60 us |
| 3 | as 2, r_offset 5.0 um | -7.30, -7.48, -7.13 mV | 0.94 to 1.02 mV | +0.032 us | 0.61 us |
| 4 | as 2, pair 4 x (4/8) | -6.85, -7.57, -6.21 mV | 0.87 to 0.89 mV | +0.046 us | 0.63 us |
| 5 | as 4, r_offset 4.3 um | -6.25, -6.87, -5.65 mV | 0.69 to 0.74 mV | +0.068 us | 0.63 us |

Attempt 3 met every row at the specification's corners, but its trip point at ff_hot_low rose to +5.0 mV, which is why the pair was widened. Attempt 5 is the present design. The sigma of 40 samples depends on the order in which the devices draw their mismatch, so it moves when the layout changes: with the device lines of one extracted netlist put in four other orders, a scratch copy of the bench gave -6.70 to -7.56 mV at ss_hot, 200 samples of it gave a sigma of 0.754 mV, and the present layout reads 0.82 mV on the row's 40 (Results).

## Wiring of the first stage

After extraction the lag at 7 mV/us was twice the schematic's (0.58 against 0.27 us on SKY130). Most of it came from d1's wiring, and above all from its coupling to load, the second stage's output, which the second stage's gain multiplies. Removing the 7.6 fF between d1 and load from a copy of the extracted netlist cut the lag from 0.64 to 0.41 us, and removing all of d1's wiring cut it to 0.29 us. Four changes to the channel router and the comparator's description now keep that coupling small, on both kits and in every block that the router draws:

- A block can name quiet nets (d1 and load here). Their tracks keep an empty track to either side, and so do their bridge columns.
- A net with pins in both channels takes its bridge column in the gap between rows that adds the least track, and that gap widens to hold it, instead of every bridge sitting past the last row. d1, d2 and inp now bridge next to the pair.
- mn_stage, mn_out and mp_out have their source and drain named the other way round, so that each one's output leaves the cluster downwards while its gate leaves upwards. The device is symmetric and the netlist is the same circuit.
- mn_swing has its source and drain exchanged for the same reason, so that d1 has no pin in the lower channel outside the pair.

Taken in that order on the SKY130 sizes of attempt 14, the changes moved late_7_us at ff_cold from +0.136 to +0.111, +0.080 and +0.042 us, and the coupling from d1 to load from 5.7 to 4.3, 3.5 and 1.8 fF (`signoff sim signoff/sice_tile_sky130.toml rcd_ramp rcd_delay` and `signoff extract signoff/sice_tile_sky130.toml sice_rcd` on working copies, 2026-12-21). `tests/test_rcd.py` checks the free tracks beside the quiet nets.

## Wiring in the tile

sice_tile stacks sice_rcd above sice_bias. Nets that both blocks carry join in lower-metal columns left of both, except the burst's two outputs, rcd_tail and rcd_load. These run straight up from sice_bias's channel to the detector's tracks, and the tile moves the detector right until it stands just left of their two columns (`straight` in the tile's description, drawn by `join_straight` in `demandbias/layout/compose.py`). rcd_load is the comparator's high-impedance second stage and rcd_tail the common source of its input pair. The burst's ports lie about 360 um from the tile's left edge, so out to the joining columns the two nets would run side by side in neighbouring upper-metal tracks for that length. In Magic's extraction of the tile as now drawn (SKY130, the rcd_delay_tile run of Results), rcd_load carries 30.0 fF, of which 1.2 fF is to rcd_tail and 1.8 fF to d1.

## Results

The figures below are after extraction (Magic on SKY130, klayout-pex on SG13G2), from `make all` and `make signoff` on 2026-12-21 on the tree of commit d7d8b9d, which built both kits, extracted the SG13G2 cells and ran both configurations side by side on six cores in 8 min 59 s. Both ended SIGNOFF OPEN, with lock, drc, lvs, pex and faults passing on all four cells and only listed rows failing. Both kits met iq, bias_mismatch, startup and the four detector rows. The rcd_delay and rcd_ramp benches find the trip point with a DC sweep in the same run, and rcd_delay steps the sensed node from 100 mV on one side of it to 10 mV on the other, in both directions. rcd_delay, rcd_offset and rcd_stress hold sice_bias and sice_rcd side by side, as the locked rcd_delay row asks, so they leave out the tile's wiring between the two. rcd_ramp and rcd_delay_tile hold the extracted sice_tile, whose routes carry the burst from sice_bias to the detector (see Wiring in the tile); their figures come from `signoff run signoff/sice_tile_sky130.toml` and `signoff sim signoff/sice_tile_sg13g2.toml rcd_delay_tile rcd_ramp` on 2026-12-22, on the tile as it is now drawn.

| Row | Limit | SKY130 tt | ss_hot | ff_cold | SG13G2 tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| rcd_offset, mean less and plus 3 sigma | within 8 mV | -6.97, -0.63 mV | -7.62, -1.27 mV | -6.22, +0.05 mV | -6.62, -1.77 mV | -7.35, -2.45 mV | -5.99, -1.07 mV |
| Mean and sigma of the offset | | -3.80, 1.06 mV | -4.44, 1.06 mV | -3.09, 1.04 mV | -4.20, 0.81 mV | -4.90, 0.82 mV | -3.53, 0.82 mV |
| rcd_delay, slower edge | at most 1 us | 0.56 us | 0.71 us | 0.53 us | 0.51 us | 0.58 us | 0.44 us |
| Falling and rising edge | | 0.56, 0.56 us | 0.58, 0.71 us | 0.53, 0.45 us | 0.34, 0.51 us | 0.34, 0.58 us | 0.31, 0.44 us |
| Trip point (DC, no mismatch) | | -3.75 mV | -4.25 mV | -2.75 mV | -4.18 mV | -4.76 mV | -3.34 mV |
| rcd_delay_tile, slower edge (own row, on the tile) | at most 1 us | 0.58 us | 0.71 us | 0.54 us | 0.51 us | 0.58 us | 0.44 us |
| Falling and rising edge, on the tile | | 0.56, 0.58 us | 0.60, 0.71 us | 0.54, 0.45 us | 0.34, 0.51 us | 0.35, 0.58 us | 0.31, 0.44 us |
| Trip point on the tile (DC, no mismatch) | | -3.25 mV | -4.25 mV | -2.75 mV | -4.18 mV | -4.76 mV | -3.34 mV |
| rcd_ramp, late_7_us (own row, on the tile) | at most 0.15 us | +0.021 us | -0.072 us | +0.109 us | -0.099 us | -0.225 us | +0.007 us |
| Lag at 2 and 7 mV/us, on the tile | | 0.68, 0.49 us | 0.82, 0.53 us | 0.77, 0.50 us | 0.77, 0.50 us | 0.66, 0.45 us | 0.71, 0.48 us |
| rcd_stress (own row) | at most 100% | 71.6% | 66.8% | 76.4% | 67.0% | 65.9% | 66.7% |
| iq (tile) | at most 500 nA | 200.0 nA | 204.9 nA | 188.5 nA | 213.8 nA | 223.5 nA | 216.9 nA |

The SKY130 offset figures come instead from the `make signoff` run of 2026-12-22 that the design note of the bias block names, with the sense reset's present sizes. The bench instantiates sice_bias ahead of sice_rcd, so the reset's devices and their order in the extracted netlist decide which mismatch draw each detector device takes. Without mismatch (`signoff sim` of rcd_offset with `--samples 0`, that day) the bench gives -3.625, -4.375 and -2.875 mV, within one sweep step of the trip points in the table. The offset row binds at ss_hot on both kits, with 0.38 mV to spare on SKY130 and 0.65 mV on SG13G2. The same commands on the same circuits an hour earlier gave SG13G2 figures that differ from these by up to 0.05 mV, after klayout-pex had extracted the cells again, so its extraction is not repeatable to the last digit. The SKY130 figures were identical. The SKY130 ramp row binds at ff_cold with 41 ns to spare. SG13G2 has 143 ns there, which is left in hand for its fast crossings (see Crossings). On the tile the SKY130 ramp row reads 22 to 24 ns later than on the two cells side by side (-0.003, -0.095 and +0.087 us in a run of the same day), and SG13G2 3 to 4 ns later than the figures of 2026-12-21 on its two cells. The SKY130 trip points of the delay bench's sweep snap to its 0.5 mV steps, so its tt figure on the tile, a step above the cells' figure, moves by less than that step.

### Offset over mismatch

The rcd_offset bench moves the sensed node from -18 to +6 mV in one DC sweep with the other input at ground, and prints the trip point with the designed offset included. The row holds the mean plus and minus 3 sigma of 40 fixed-seed samples to 8 mV at each corner, and both kits now meet it (Results). Each SKY130 run takes about 4 CPU seconds, so both kits' 240 runs are in CI.

Four things in the bench keep a run honest:

- signoff's start-up file sets `ngbehavior=hsa` on SKY130. Under it ngspice solves every point of a DC sweep afresh, which here needed gmin stepping at every point and took 33 to 48 CPU seconds a run. The bench unsets the setting after the netlist has been read and sources `benches/settings.sp`, so that ngspice takes the change up, and then returns to its own circuit (`setcirc 2`). The mismatch draws are made while the netlist is read, so they stay those of the hs reading. Within one reading both ways give the same trip point, to the sweep's step, on the sample that we compared, and continuation from point to point cut the run to about 3 s. The behaviour is undocumented, so `tests/test_rcd_offset_bench.py` checks that the sweep still needs no more than five gmin steppings and that, without the remedy, ngspice still starts nearly every point cold. The same three lines sit in rcd_delay and rcd_ramp.
- The kit's xhigh_po model lowers its resistance with the voltage across it and turns negative past a few tens of volts. In one SKY130 sample at ff_cold a Newton step from one sweep point to the next settled on a root with r_offset's inner node at -9.7 kV, where the comparator no longer follows its input, and the bench printed -17.6 mV. `.option itl2=20` stops such a step, and ngspice then solves that point again by stepping gmin, which found the real solution (-3.9 mV) in that sample.
- The sweep's first point starts cold, with gmin stepping. In one SKY130 sample at tt that stepping settled on the same kind of root, with deg at -9.0 kV and rcd_out low from the first point, so the measure found no fall and the run failed. A nodeset of deg at the tail branch's bench voltage now starts that point near the circuit's own solution, and the sample reads -2.62 mV, as a sweep from -60 mV gives without the nodeset. rcd_ramp and rcd_delay_tile, whose coarse sweeps met the same root at SKY130 tt with deg near -8 kV, carry the same nodeset.
- The measure looks for the fall only between -17 and +5 mV. A fall at the sweep's ends means that a point settled off the circuit's own solution, and the run then fails instead of printing that point.

### Trip-point budget

`python -m demandbias.budget` turns each corner's mean, 3-sigma spread and 7 mV/us lag into the current left in L_S for a given R_sense, and into the range of R_sense that meets both bounds at every corner given. The earliest trip (mean less 3 sigma) leaves -V / R_sense of forward current, which must stay under (vmax - V_OUT) C_node / t_dead with 10 pF and 50 ns. The latest trip (mean plus 3 sigma) leaves that current less V_OUT / L_S times the lag and 0.1 us of logic and driver delay, and a reverse current must stay under V_OUT / L_S times 1.4 us, which gives 1% of reverse charge. The inputs are in `doc/rcd_trip_points.csv`, copied from the runs of Results. We take the lowest vddh for vmax and the V_OUT that gives the architecture's bounds (4.5 and 1.5 V on SKY130, 2.7 and 0.95 V on SG13G2), so that the end bound is 0.60 and 0.35 mA.

| Kit | Corners given | Earliest trip | Least R_sense | At 10 or 16 Ohm, earliest and latest | At 20 or 30 Ohm |
|---|---|---|---|---|---|
| SKY130 | tt, ss_hot, ff_cold | -7.62 mV at ss_hot | 12.7 Ohm | +0.76 mA, -0.29 mA at 10 Ohm (ss_hot) | +0.38 mA, -0.35 mA at 20 Ohm (ss_hot) |
| SG13G2 | tt, ss_hot, ff_cold | -7.35 mV at ss_hot | 21.0 Ohm | +0.46 mA, -0.09 mA at 16 Ohm (ss_hot) | +0.25 mA, -0.16 mA at 30 Ohm (ss_hot) |

A negative latest figure is reverse current, and in both kits it stays under the 1% bound (0.96 and 0.61 mA), because the lag and the logic delay are shorter than the 1.4 us that the bound allows. The late side therefore sets no upper limit on R_sense here, and the efficiency row will. The early side asks for at least 12.7 Ohm on SKY130 and 21.0 Ohm on SG13G2, both at ss_hot (the first offset run asked for 15.3 and 29 Ohm). As a check by hand, 7.62 mV over 0.60 mA is 12.7 Ohm and 7.35 mV over 0.35 mA is 21.0 Ohm. The power stage will redo this budget with each node's extracted capacitance and its own vmax per corner.

### Crossings

The crossings were run once outside CI on the extracted netlists of a working copy whose circuits are those of commit f3aeed2 and of Results, with `signoff sim signoff/sice_tile_KIT.toml rcd_offset --corner ss_cold,ff_hot_low,ff_rhigh,ss_rlow --samples 40` and `signoff sim signoff/sice_tile_KIT.toml rcd_delay rcd_ramp rcd_stress --corner ss_cold,ff_hot_low,ff_rhigh,ss_rlow` for each kit on 2026-12-21. The SKY130 offset columns come instead from the same rcd_offset command on 2026-12-22, with the sense reset's present sizes (see Results); at ss_rlow one of its 40 samples gave no value (see Open points), so that column holds the other 39; the SKY130 delay, ramp and stress figures on the two cells did not move in a run of the same day. The columns on the tile come from `signoff sim signoff/sice_tile_KIT.toml rcd_delay_tile rcd_ramp --corner ss_cold,ff_hot_low,ff_rhigh,ss_rlow` on 2026-12-22, on the tile as it is now drawn.

| Corner | SKY130 offset, mean less and plus 3 sigma | trip | rcd_delay | on the tile | late_7_us, on the tile | rcd_stress | SG13G2 offset, mean less and plus 3 sigma | trip | rcd_delay | on the tile | late_7_us, on the tile | rcd_stress |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | -6.27, +0.19 mV | -2.75 mV | 0.77 us | 0.78 us | +0.225 us (missed) | 78.0% | -6.39, -1.54 mV | -3.76 mV | 0.65 us | 0.66 us | -0.023 us | 71.4% |
| ff_hot_low | -7.46, -1.28 mV | -4.25 mV | 0.44 us | 0.45 us | -0.161 us | 65.6% | -2.52, +3.11 mV | +0.47 mV | 0.45 us | 0.45 us | +0.450 us (missed) | 61.8% |
| ff_rhigh | -6.99, -0.52 mV | -3.75 mV | 0.63 us | 0.63 us | +0.069 us | 70.0% | -5.00, +0.18 mV | -2.27 mV | 0.56 us | 0.57 us | +0.276 us (missed) | 63.0% |
| ss_rlow | -7.06, -0.62 mV (39 samples) | -3.75 mV | 0.54 us | 0.56 us | -0.029 us | 73.3% | -7.42, -2.47 mV | -4.76 mV | 0.47 us | 0.47 us | -0.292 us | 71.1% |

The offset row, rcd_delay (on the cells and on the tile) and rcd_stress hold at every crossing on both kits, including ss_cold, where the burst is about half its typical value. The ramp row misses where the trip point sits closest to ground: at ss_cold on SKY130, and at the two fast crossings on SG13G2. On SG13G2 the trip point at ff_hot_low rises above ground, where mn_swing's leakage into d1 is largest (see Sizes). All three misses are smaller than in the first offset run (+0.269, +0.722 and +0.527 us), and they stay listed under the crossings rows of signoff/pending. Moving the SKY130 trip point down by the 0.36 mV that ss_cold lacks would cost about 0.55 mV of the 0.38 mV that the offset row has left at ss_hot, so a trip point that moves less over temperature is what would mend them. With the first mn_swing (0.3/1 um) on SG13G2, the trip point at ff_hot_low was +45.5 mV (2026-12-20), which is why that device is now 0.3/10 um.

### The ramp row

Finding 3 of the design review gives 1.4 us of lateness in all at 1% reverse charge. With R_sense at 10 Ohm the sensed node ramps at 7 mV/us near zero current. The late edge of an offset of up to 8 mV (the rcd_offset row) then costs 8 / 7 = 1.14 us, and we allow 0.1 us for the logic and the driver, which leaves 0.15 us for the detector's own lateness on the ramp at its mean trip point. late_7_us is measured from the sensed node crossing 0 V (where the current reverses) to rcd_out falling, so the designed trip point below ground counts in it. A negative figure means that the detector fires ahead of zero current, which is the design's intent, so the bench lists the figure in as_printed. The 2 mV/us figures are printed only, since a ramp that slow means an R_sense of about 3 Ohm, below the range that the power stage will use.

### Hand checks

`tests/test_rcd_hand.py` runs two checks on the comparator's schematic at tt with seed 5, fed 500 nA into tail and into load.

- The trip point from the DC sweep agrees with a slow transient ramp (0.1 mV/us) within 0.7 mV, and it must lie between -8 and -1 mV. A swapped sense or a doubled trip point falls outside.
- The rising delay at 10 mV overdrive is compared with C1 dV / (gm Vod), where gm is the first stage's transconductance into d1 held at its trip voltage, C1 is d1's capacitance from its impedance at 2 MHz, and dV is d1's swing from its rest (100 mV above the trip) to its value at the trip. gm Vod is the least current that charges d1 on that swing, so the estimate bounds the first stage's part of the delay, and the test holds the simulated delay to 0.35 to 0.75 of it. That window is narrower than a factor of 2 about the figures it was set on, so a doubled or halved C1 or gm falls outside it. With the present sizes both kits fall outside it, and both cases are listed misses in the test (xfail, not strict). On SKY130 the simulated edge takes 0.262 us against an estimate of 0.223 us (gm 4.22 uS, C1 36.9 fF, ratio 1.17), so the estimate, which leaves the second stage out, is no longer an upper bound there. On SG13G2 it takes 0.323 us against 0.413 us (ratio 0.78). These figures come from the test's own assertion messages on 2026-12-21.

`tests/test_rcd_offset_bench.py` runs the rcd_offset bench itself on the extracted sice_bias and sice_rcd (Magic's netlist from `signoff extract` on SKY130, klayout-pex's on SG13G2) at tt with mismatch and seed 7, under the same start-up settings as signoff, and compares its trip point with a transient ramp of the same deck at 0.1 mV/us. A scratch run of the same decks on 2026-12-22, with the bias block's sense reset drawn, gave -2.125 mV by the sweep and -1.862 mV by the ramp on SKY130, and -4.625 and -4.472 mV on SG13G2. The test holds them within 0.8 mV and rejects a swapped sense or a doubled trip point. It also checks that the sweep needs at most five gmin steppings (three on SKY130 and none on SG13G2 in that run), that SKY130 without the remedy still starts nearly every point cold, and that a sweep that misses the trip point fails.

`tests/test_pairs.py` draws sice_rcdcomp as built, reads its fingers back through KLayout's own extraction, and checks that the input pair's and the load pair's gate-area centroids coincide exactly on both kits. A threshold gradient of 1 mV per 100 um therefore adds no offset at the centroids.

## Open points

- The ramp row misses at ss_cold on SKY130 and at ff_hot_low and ff_rhigh on SG13G2 (see Crossings). The trip point's PTAT spread is the cause on SKY130.
- The offset row's margin at ss_hot is 0.38 mV on SKY130 and 0.65 mV on SG13G2. The mean and sigma of 40 samples move with the order in which the devices draw their mismatch: the five devices that the bias block's reset added ahead of the detector moved the SKY130 mean by 0.44 to 0.47 mV and its sigma by 6 to 8%, and resizing them moved it again by up to 0.03 mV. A change to either block can move the row by that much.
- In the SKY130 crossing run of rcd_offset at ss_rlow, sample 32 gave no value. Its sweep's first point came out with pg at 1.16 V, nb at 0.17 V and sense at 1.43 V, and the second point settled on a false root of the bias core with pg at -0.75 V, where rcd_out stays low over the whole sweep, so the bench's measure found no trip and the run failed as it should. The same deck with `itl2` at 10 or 100 in place of 20 finds the bias core's real point (pg 0.76 V, nb 0.47 V). The bench keeps 20, which the whole set of CI samples was run with; the sample stays a listed miss of the crossing run, which is outside CI.
- On the tile the SKY130 ramp row has 41 ns left at ff_cold.
- While en_rcd is low and a drain sits on its body diode, sense is pulled below ground through that side's isolation switch, and mn_pull's gate oxide sees more than its rating (see Circuit). No row covers it.
- Both delay hand checks are listed misses (see Hand checks).
- The burst ranges from about 0.5 to 1.9 uA over the SG13G2 crossings (see the bias block's design note), and the delay row has not been run at the low end apart from the crossings above.

## CI time

A whole `.ci/run` of both kits on a clean clone of commit d7d8b9d, with an empty HOME and held to two cores with `taskset -c 0,1`, took 22 min 32 s on 2026-12-21. Its build step (`make`, which now also makes both Python environments) took 217 s, and `make test` took 1135 s, of which pytest took 366 s. Both configurations run side by side in `make test`, so the figures below are wall times that share the two cores. The run of commit b0d2904, before this issue's work, took 25 min 3 s, with SKY130's offset bench outside CI.

| Check | SKY130 | SG13G2 |
|---|---|---|
| drc | 33 s | 47 s |
| lvs | 9 s | 13 s |
| pex | 44 s | 13 s |
| spec | 654 s | 490 s |
| faults (mirror_double) | 84 s | 230 s |

SKY130's spec step grew from 476 to 654 s while taking in its 120 offset runs, which the remedy of Offset over mismatch brought from about two CPU hours to about 4 CPU seconds a run. Against the plan's budget table, the SKY130 spec line holds 55 CPU minutes for 360 mismatch runs and the system bench, and the 120 offset runs now take about 8 of them. pytest took 366 s against 396 s in the earlier run, although the offset bench's test now extracts and runs on the extracted netlists. No step has outgrown its line.

Since 2026-12-22 rcd_ramp and rcd_delay_tile run on the tile, which SKY130 extracts with resistance, and rcd_delay_tile also runs at ss_cold. On SKY130 the two benches at tt, ss_hot, ff_cold and ss_cold took 3 min 40 s of wall time and 18.3 CPU minutes in one `signoff sim` of that day, on the tile as now drawn. `signoff run signoff/sice_tile_sky130.toml` on eight cores took 8 min 23 s and 54.7 CPU minutes that day, against 7 min 4 s and 43.0 CPU minutes earlier the same day with these benches on the cells and without the ss_cold row. Together with the peak detector's comparator (doc/peak.md, CI time), this leaves CI over the plan's budget.
