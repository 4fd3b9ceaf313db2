# Reverse-current detector (sice_rcd)

The detector ends every harvest. While the inductor current flows forward, the active low-side switch's drain sits a few millivolts below ground, and when the current reverses it rises through zero. sice_rcd passes that drain through an HV isolation switch to a two-stage comparator, sice_rcdcomp, whose output rcd_out is high while current flows forward and falls when the drain rises through the trip point. Both cells are described once in `demandbias/circuits/rcd.py`, and sice_tile places sice_rcd above sice_bias.

## Circuit

The comparator's input pair is PMOS, so its input common mode can sit at ground. mp_in_a takes the sensed node and mp_in_b has its gate at ground. The pair sits in its own n-well tied to the tail node, drawn as the common-centroid quad (ABBA over BAAB) with dummies and a guard ring. The tail current is sice_bias's ibias_rcd_tail branch (500 nA).

The NMOS mirror load (mn_load_a as the diode on mp_in_b's side, mn_load_b on mp_in_a's) is drawn as the interdigitated pair. Its output d1 drives the second stage, mn_stage, whose pull-up is sice_bias's ibias_rcd_load branch (500 nA) directly, so the second stage needs no bias of its own. An inverter turns the second stage into rcd_out at vdd levels. mn_swing, a diode from tail to d1, keeps mn_load_b out of deep triode while the sensed node is high.

r_offset, one high-value poly bar between the tail and mp_in_a's source, sets the designed trip point. Half the tail current through it lowers mp_in_a's gate drive by I R, so the comparator trips when the sensed node sits about I R below ground. At the kits' nominal sheet resistance that is 250 nA times 11.9 kOhm on SKY130 and 250 nA times 12.2 kOhm on SG13G2, both about -3 mV. A resistor keeps the offset out of the matched pairs, which then stay exactly symmetric. On SG13G2 the trip point moves by 1.1 mV over the three corners after extraction (see Results).

With en_rcd low the burst branches carry no current. mn_off then holds d1 at ground and mp_off holds the second stage's output at vdd, so rcd_out rests low and nothing draws static current. The tile's iq row holds with the detector in place, at 213.5 to 222.7 nA on SG13G2 and 188.5 to 204.9 nA on SKY130 (the `make signoff` run of the Results section).

sice_rcd adds the parts that face the power stage:

- mn_iso_n and mn_iso_p, HV NMOS isolation switches from vln and vlp to the comparator input (sense). Their gates swing to vdd only, so sense never rises above vdd less an HV threshold while the drains fly to vmax.
- Two NOR gates choose the switch: sel_rcd low senses vln and high senses vlp, and with en_rcd low both switches are off.
- mn_pull, a weak NMOS, holds sense at ground while en_rcd is low.
- There is no separate clamp. On SG13G2 sense follows the drain down to -0.80 V, and the input pair's oxide still sees at most 72% of its rating, because the pair's tail sits only about 0.4 V above ground. The rcd_stress row checks this at every corner.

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
| mn_load_a, mn_load_b | 2 x (1/8) | 2 x (4/4) |
| r_offset | 0.69 x 4.1, xhigh_po | 0.5 x 4.5, rhigh |
| mn_stage | 0.5/1 | 4/1 |
| mn_swing | 0.42/1 | 0.3/10 |
| Output inverter, P and N | 1/0.5 and 0.5/0.5 | 1/0.5 and 0.5/0.5 |
| mn_iso_n, mn_iso_p | 4/0.5, nfet_g5v0d10v5 | 4/0.6, sg13_hv_nmos |
| mn_pull | 0.42/4 | 0.3/4 |

The SG13G2 sizes answer its small headroom. With the input at ground, the first SG13G2 sizing put the tail at only 0.33 V and the NMOS load's gate at 0.26 V, so mp_in_a had about 70 mV across it and sat at the edge of triode. The first stage's gain was then too low to hide the second stage's threshold, and the trip point moved from -4 to -22 mV when mn_stage changed length. A narrower, longer pair (W/L of 1 per side) lifts the tail to 0.37 to 0.40 V, and a wider load (W/L of 2 per side) lowers d2 to 0.16 to 0.19 V. mn_stage is sized to the load's current density at twice its current, so that d1 sits near d2 at the trip. Both matched pairs keep at least 16 um2 of gate per device for the offset row.

mn_swing was first 0.3/1 um on SG13G2 as well. Run at the crossings, its leakage from tail into d1 at ff and 85 C moved the trip point to +45.5 mV at ff_hot_low and +8.6 mV at ff_rhigh, and rcd_delay read 1.05 us at ff_hot_low (`signoff sim signoff/sice_tile_sg13g2.toml rcd_delay rcd_ramp rcd_stress --corner CROSSINGS` on 2026-12-20, on the extracted netlist). At 0.3/10 um the schematic trips at +1.3 mV at ff_hot_low and -1.3 mV at ff_rhigh, and -4.2 to -5.3 mV at the specification's corners.

## Results

The SG13G2 figures are after klayout-pex's extraction, from `make signoff` on commit 0848f0f on 2026-12-20, which ran both configurations side by side. Both ended SIGNOFF OPEN with lock, drc, lvs, pex and faults passing on all four cells, and on SG13G2 with these rows, iq and bias_mismatch met. The rcd_delay and rcd_ramp benches find the trip point with a DC sweep in the same run, and rcd_delay steps the sensed node from 100 mV on one side of it to 10 mV on the other, in both directions.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| rcd_delay, slower edge | at most 1 us | 0.48 us | 0.52 us | 0.44 us |
| Trip point (DC) | | -4.63 mV | -5.26 mV | -4.16 mV |
| rcd_ramp, late_7_us (own row) | at most 0.15 us | -0.076 us | -0.220 us | +0.030 us |
| Lag at 2 and 7 mV/us | | 0.82, 0.59 us | 0.73, 0.53 us | 0.89, 0.62 us |
| Trip level at 2 and 7 mV/us | | -3.00, -0.53 mV | -3.81, -1.54 mV | -2.39, +0.21 mV |
| rcd_stress (own row) | at most 100% | 72.4% | 71.5% | 71.5% |

A preview of the offset row on the SG13G2 schematic with the first mn_swing (0.3/1 um), `signoff sim` of rcd_delay at tt with 40 samples on 2026-12-20, gave trip points from -7.7 to -0.5 mV with a sigma of 1.82 mV, so 3 sigma is 5.5 mV against the 8 mV row. The next issue runs that row on the extracted netlist at three corners.

### Crossings on SG13G2

The crossings were run once outside CI with `signoff sim signoff/sice_tile_sg13g2.toml rcd_delay rcd_ramp rcd_stress --corner ss_cold,ff_hot_low,ff_rhigh,ss_rlow` on 2026-12-20, on the extracted netlists of commit 0848f0f.

| Corner | Trip point | rcd_delay | late_7_us | rcd_stress |
|---|---|---|---|---|
| ss_cold | -4.65 mV | 0.72 us | +0.099 us | 76.3% |
| ff_hot_low | +1.31 mV | 0.40 us | +0.611 us (missed) | 67.5% |
| ff_rhigh | -1.27 mV | 0.56 us | +0.507 us (missed) | 68.1% |
| ss_rlow | -6.09 mV | 0.42 us | -0.379 us | 76.7% |

rcd_delay and rcd_stress hold at every crossing, including ss_cold, where the burst is about half its typical value. The ramp row misses at the two fast crossings, because the trip point rises to -1.3 and +1.3 mV there, and the lag then lands the switch-off after zero current. The cause has not been split yet. The first stage's gain and the second stage's threshold both move with the process, and either moves the systematic part of the trip point. This is listed as open (signoff/pending, the SG13G2 crossings row), and the fix belongs with the offset row of the next issue, for example a second stage matched to the load in length or a designed offset that tracks the first stage.

SKY130 is drawn, LVS clean and placed in the tile, but it does not meet rcd_delay yet. After Magic's extraction the rising edge takes 1.06 us at tt (`signoff sim signoff/sice_tile_sky130.toml rcd_delay --corner tt`, 2026-12-20), against 0.37 us on the schematic, with the trip point at -4.25 mV. Its rcd benches are therefore not in the SKY130 configuration, and the rows stay open (signoff/pending). The same run also showed that every point of the bench's DC sweep needs gmin stepping on the extracted SKY130 netlist, so one run took about 6 minutes, which the CI budget cannot hold three times per bench. Both need work before the SKY130 rows go into CI.

### The ramp row

Finding 3 of the design review gives 1.4 us of lateness in all at 1% reverse charge. With R_sense at 10 Ohm the sensed node ramps at 7 mV/us near zero current. The late edge of an offset of up to 8 mV (the rcd_offset row) then costs 8 / 7 = 1.14 us, and we allow 0.1 us for the logic and the driver, which leaves 0.15 us for the detector's own lateness on the ramp at its mean trip point. late_7_us is measured from the sensed node crossing 0 V (where the current reverses) to rcd_out falling, so the designed trip point below ground counts in it. A negative figure means that the detector fires ahead of zero current, which is the design's intent, so the bench lists the figure in as_printed. The 2 mV/us figures are printed only, since a ramp that slow means an R_sense of about 3 Ohm, below the range that the power stage will use.

### Hand checks

`tests/test_rcd_hand.py` runs two checks on the comparator's schematic at tt with seed 5, fed 500 nA into tail and into load.

- The trip point from the DC sweep agrees with a slow transient ramp (0.1 mV/us) within 0.7 mV, and it must lie between -8 and -1 mV. A swapped sense or a doubled trip point falls outside.
- The rising delay at 10 mV overdrive is compared with C1 dV / (gm Vod), where gm is the first stage's transconductance into d1 held at its trip voltage, C1 is d1's capacitance from its impedance at 2 MHz, and dV is d1's swing from its rest (100 mV above the trip) to its value at the trip. gm Vod is the least current that charges d1 on that swing, so the estimate is an upper bound, and the test holds the simulated delay to 0.35 to 0.75 of it. That window is narrower than a factor of 2 about both kits' figures, so a doubled or halved C1 or gm falls outside it. In a run of the same decks on 2026-12-20 this gave 0.37 us by hand against 0.18 us simulated on SG13G2 (gm 4.3 uS, C1 98 fF, ratio 0.49), and 0.20 us against 0.13 us on SKY130 (gm 4.1 uS, C1 22 fF, ratio 0.67). With the first mn_swing (0.3/1 um) the SG13G2 ratio was 0.61; the weaker clamp lets d1 rest lower, so more of its swing is charged by more than gm Vod.

## Open points

- SKY130 misses rcd_delay after extraction (1.06 us at tt), and its benches are too slow in the DC sweep. Its ramp and stress rows are not in its configuration yet.
- rcd_offset over mismatch is the next issue, on both kits.
- SG13G2 misses the ramp row at the ff_hot_low and ff_rhigh crossings (see Crossings on SG13G2). The SKY130 detector's crossings have not been run.
- The burst ranges from about 0.5 to 1.9 uA over the SG13G2 crossings (see the bias block's design note), and the delay row has not been run at the low end.

## CI time

A whole `.ci/run` of both kits on a clean clone of commit 2595f99, with an empty HOME and held to two cores with `taskset -c 0,1`, took 27 min 16 s on 2026-12-20. The steps took 30 s for the Python environment, 48 s to install klayout-pex, 210 s to build both kits and extract the four SG13G2 cells, and 1348 s for `make test`, of which pytest took 243 s.

| Check | SKY130 | SG13G2 |
|---|---|---|
| drc | 38 s | 59 s |
| lvs | 43 s | 53 s |
| pex | 59 s | 53 s |
| spec | 819 s | 432 s |
| faults (mirror_double) | 243 s | 358 s |

Against the bias block's run (20 min 6 s), the build grew by 93 s, mostly klayout-pex on the two detector cells and the larger tile, and SG13G2's spec check grew by 267 s with its nine detector runs. SKY130's spec check grew by 233 s although it runs no detector bench, because it shares the two cores with SG13G2's checks for longer and its iq bench now simulates the detector in the tile. The run stays inside the hour, with about 33 minutes left for the SKY130 detector rows, the offset rows and the blocks still to come.
