# Bias block (sice_bias)

sice_bias holds the nanoampere current reference of the tile and the mirrored distribution that feeds the other blocks. It is described once in `demandbias/circuits/bias.py`, and the netlist, layout and matching intent of both kits come from that description. The design sections describe SKY130, the results and crossings give both kits side by side, and the section SG13G2 gives what differs on that kit.

## Reference

The reference is a beta multiplier with its NMOS pair in weak inversion. mn_ref (2 units, diode at nb) and mn_ratio (16 units, source on nr) carry equal currents, because the two core PMOS branches are equal. The ratio K = 8 then sets the voltage across r_ref:

I R = Ut ln K

The slope factor drops out because mn_ratio's body sits at ground, so its source rise counts in full. With R at the kit's nominal 2 kOhm per square (12 bars of 0.69 x 35.3 um, 1.23 MOhm) this gives 43.8 nA per core branch at 27 C. The schematic gives 50.0 nA at tt, 14% more, mostly because the model's bars measure about 9% above the nominal sheet value. `tests/test_reference.py` runs this comparison and holds the ratio between 0.75 and 1.33, which is tight enough to catch a factor of 2. The current is PTAT, so the drift stretch row is not expected to be met.

The start-up has no static path once the core runs. While no current flows and sense is low, the kick inverter drives mn_kick on, and mn_kick pulls pg low. Once the core runs, mp_sense (a weak copy of the mirror) lifts sense to vdd against four long NMOS diodes. The kick gate then sits at 0 V exactly, so mn_kick carries only its off-state leakage. An earlier design with diodes from pg to nb failed to start at ss, -40 C, 1.62 V, because about 50 pF of mirror gate held pg near vdd and the diodes stopped conducting before the mirrors turned on.

The kick fires only if sense is below the kick inverter's threshold when the supply comes up. The four long diodes pass almost nothing at a few hundred millivolts, so they cannot empty sense while the supply is off. Without help, mp_sense's drain junction to its well leaves sense at 0.3 to 0.4 V, and the returning supply lifts it above the threshold through the routes beside it (on SKY130, 20 fF to en_rcd_b and 18 fF to kick in Magic's extraction of the tile). On SKY130 a reset therefore empties sense while the supply is off:

- hold is the n-well of mp_hold and mp_detect. mp_hold, a PMOS diode of 1/0.5 um, charges it towards vdd, and mn_hold_cap (6/6 um of NMOS gate) keeps it while vdd is off.
- Once vdd falls below hold by a PMOS threshold, mp_detect (2/0.15 um) lifts reset to hold, and mn_clear (1/0.5 um) pulls sense to 0 V. reset stays up until the returning supply passes an NMOS threshold, when mn_release takes it back to 0 V.
- While vdd is up, mp_detect's gate is above its source, so hold and reset carry only leakage, and mn_clear is off.

The sizes are set by slow and cold, where the PMOS threshold is highest. There the diode's current falls off steeply below its threshold, so hold creeps up slowly after power-up: in the extracted tile at ss_cold it sits at 1.13 V, 0.49 V below vdd, 300 us after power-up. The falling supply pulls it down to 0.97 V through the routes, and the wide, short mp_detect still lifts reset to that level by the time vdd reaches 0 V, well above mn_clear's threshold. At tt hold sits at 1.45 V and reset reaches 1.06 V. These levels come from a copy of benches/restart.sp that also prints hold and reset, run outside the repository with `signoff sim` on the extracted tile on 2026-12-22. The same deck with 0.1 us supply edges, also outside the repository, found sense at 0 V after 0.2, 0.5 and 1 us at 0 V at ss_cold, and the reference running again after each. The kit's model matters here: with the source area and perimeter (as, ps) that the extraction gives it, the lone diode passes 1.4 pA at 0.42 V of gate drive at ss and -40 C, against 46 nA with none, as the schematic netlist gives it (a DC run of the one device outside the repository, 2026-12-22). Only the extracted netlist therefore shows the level of hold.

The kick thus finds sense near 0 V after every interruption that was run, from 1 us at 0 V upwards (see Results and Crossings), as at the first power-up. On SG13G2 sense is already within 11 mV of 0 V when the supply returns, at every corner that we ran, so that kit has no reset. The project row restart holds the start-up to this on both kits (see Results).

## Distribution

Every output is a count of identical PMOS unit fingers in one common-centroid array. A unit is a 6/20 um mirror device with a 6/0.6 um cascode on top. The cascode gates sit on nb, which keeps each mirror drain at nb plus one cascode Vsg whatever the output voltage does. At zero current nb is 0 V, so the cascodes never block the start-up. The two core branches draw from the port vdd_core, which the tile ties to vdd, so that a bench can read the reference current directly.

| Branch | Port | Units | Nominal current | Load in the benches |
|---|---|---|---|---|
| core_a, core_b | vdd_core | 2 + 2 | 50 nA each | (mn_ref, mn_ratio) |
| osc | ibias_osc | 2 | 50 nA | 0.5 V |
| pgen | ibias_pg | 2 | 50 nA | 0.5 V |
| tail | ibias_rcd_tail | 20 | 500 nA | 0.8 V |
| load | ibias_rcd_load | 20 | 500 nA | vdd/2 |

The tail and load branches form the reverse-current detector's 1 uA burst. Each passes through a PMOS series switch (4/0.5 um) whose gate is the inverted en_rcd, so with en_rcd low they carry no current. The osc and pgen branches feed the second release's ring oscillator and pulse generator and are always on.

## Layout

The array is one unit-finger mirror of 48 fingers plus a dummy finger at each end. The mirror devices form the lower row and the cascodes the upper row, with an n-tap bar between them, so that no p-diffusion lies more than 15 um from a tap (the kit's latch-up rule). Each finger's two halves are joined in metal 1 across the bar. The row order mirrors about its centre, so every branch's gate-area centroid lies on the row's centre. mn_ref and mn_ratio form a second common-centroid row inside a p-tap ring. The start-up, the enable inverter and the burst switches sit in two plain clusters, one per well. On SKY130 mp_hold and mp_detect sit in a third cluster, in an n-well of their own whose tap ring is hold, and the reset's NMOS devices join the NMOS cluster. r_ref is a string of bars joined at alternate ends in li. Every pin drops in metal 1 to one metal-2 track per net in the channels above and below the rows.

## Results

Every figure below is after extraction, by Magic (RC) on SKY130 and by klayout-pex (capacitance only) on SG13G2. The specification's corners come from `make signoff` on 2026-12-22, which ran `signoff run signoff/sice_tile_sky130.toml` and `signoff run signoff/sice_tile_sg13g2.toml` side by side on this 8-core machine, on the block with the sense reset's present sizes. SG13G2 ended SIGNOFF OPEN. SKY130 ended SIGNOFF FAIL only because the pending row of x_ss_cold_restart had nothing left to hold, and that row was then removed. On both kits lock, drc, lvs, pex, faults and the rows below passed. The SG13G2 corners are tt at 1.2 V and 27 C, ss_hot at 1.08 V and 85 C, and ff_cold at 1.32 V and -40 C.

**iq** (sice_tile with en_rcd low, at most 500 nA)

| Kit | tt | ss_hot | ff_cold | Smallest margin |
|---|---|---|---|---|
| SKY130 | 200.0 nA | 204.9 nA | 188.5 nA | 295 nA |
| SG13G2 | 213.8 nA | 223.5 nA | 216.9 nA | 277 nA |

**bias_mismatch** (within 6%, mean and 3 sigma of 40 fixed-seed samples)

The figure of a sample is the signed error of the branch farthest from its nominal share of the reference unit, which is I(vdd_core) / 4. The last columns count how often each branch was the worst one, and give the spread of the core current (both core branches together).

| Kit | Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Smallest margin | Worst branch (osc / pgen / tail / load) | Core current |
|---|---|---|---|---|---|---|---|---|
| SKY130 | tt | -0.24% | 0.94% | -3.05% | +2.57% | 2.95% | 17 / 11 / 7 / 5 | 97.5 to 103.4 nA |
| SKY130 | ss_hot | -0.16% | 0.82% | -2.62% | +2.31% | 3.38% | 17 / 10 / 8 / 5 | 100.1 to 105.3 nA |
| SKY130 | ff_cold | -0.30% | 1.18% | -3.84% | +3.24% | 2.16% | 17 / 11 / 7 / 5 | 91.4 to 98.2 nA |
| SG13G2 | tt | +0.27% | 0.89% | -2.40% | +2.94% | 3.06% | 16 / 13 / 8 / 3 | 95.8 to 105.3 nA |
| SG13G2 | ss_hot | +0.44% | 0.74% | -1.78% | +2.65% | 3.35% | 17 / 17 / 3 / 3 | 102.3 to 111.0 nA |
| SG13G2 | ff_cold | +0.43% | 1.12% | -2.93% | +3.80% | 2.20% | 16 / 14 / 5 / 5 | 87.6 to 98.7 nA |

The worst branch is one of the two-unit branches in 27 to 34 of the 40 samples on either kit, as their smaller gate area predicts. The nominal netlist without mismatch puts every SKY130 output within 0.02% of its share (`signoff sim` of the bias bench at tt and ff_cold with `--samples 0`, 2026-12-22), so the systematic part is small. The SKY130 sample means, -0.29 to +0.02% per output, are thus mostly the draws' own spread: with 40 samples the mean of an output is known to within about 0.08 to 0.17% (one sigma), and the draws fall on other devices whenever the extraction orders its devices differently. On SG13G2 the outputs' means lie +0.09 to +0.30% above their shares; no run without mismatch was made there. Both kits leave at least 2.1% of margin, at ff_cold in each case. In weak inversion a threshold mismatch gives a current error of dVt / (n Ut), so the spread grows as Ut falls. On both kits the sigma at ff_cold (-40 C) is 1.25 to 1.26 times the one at tt, close to the ratio of Ut between 27 C and -40 C, which is 1.29. The SG13G2 figures rest on the kit's own matching coefficients in its mismatch model cards, because the process specification publishes none.

**startup** (the project's own row, at most 1000 us)

The figure is the time from the start of a supply ramp, with every node at 0 V, until the core current first reaches half its operating point. After a fast supply ramp the always-on branches first overshoot far above their operating current and settle to it much later than this figure, so the figure is not the time after which the bias is ready.

| Kit | tt | ss_hot | ff_cold | Smallest margin |
|---|---|---|---|---|
| SKY130 | 6.1 us | 6.0 us | 6.5 us | 993 us |
| SG13G2 | 5.0 us | 5.9 us | 4.3 us | 994 us |

SKY130 also keeps the row x_ss_cold_startup in CI, at 8.5 us in the same run (see Crossings).

**restart** (the project's own row on the tile, at most 1000 us)

The bench powers the extracted sice_tile up, lets the reference run for 300 us, takes vdd to 0 V in 1 us, keeps it there for 1, 2, 5 or 200 us (one run each), and returns it in 1 us. osc and pgen are loaded by resistors that set their bench voltage at 50 nA, so the loads collapse with the supply. The figure is the time from the supply leaving 0 V until both outputs stay above half of their current before the fall, the latest over the four interruptions. The bench also prints sense as the supply leaves 0 V.

| Kit | tt | ss_hot | ff_cold | sense as the supply returns |
|---|---|---|---|---|
| SKY130 | 0.90 us | 0.97 us | 0.86 us | within 0.08 mV of 0 V |
| SG13G2 | 0.76 us | 0.87 us | 0.65 us | within 2.2 mV of 0 V |

Both kits restart within about the supply's own 1 us return. As with startup, the outputs overshoot above their earlier current on the way, so the figure says when the reference runs again, not when the bias is ready. SKY130 also keeps the row x_ss_cold_restart in CI, at 1.11 us in the same run (see Crossings).

**ref_drift** (stretch, at most 500 ppm/C, gates nothing)

| Kit | tt | ss_hot | ff_cold |
|---|---|---|---|
| SKY130 | 3298 ppm/C | 3354 ppm/C | 3248 ppm/C |
| SG13G2 | 5709 ppm/C | 5720 ppm/C | 5796 ppm/C |

The reference is PTAT by design, and on SG13G2 the rhigh string adds a negative temperature coefficient (see Hazards on SG13G2), so this row is missed on both kits and stays on the pending list.

### Planted fault

The mirror_double fault (tests/faults/mirror_double.patch) gives osc twice its fingers in the description, so the layout, the netlist and the extraction all carry it. The same patch runs in both configurations, and bias_mismatch catches it in the same runs at every corner. It reads +95 to +104% on SKY130 and +97 to +105% on SG13G2. On SG13G2 the fault's copy rebuilds with `make pex`, so klayout-pex extracts the faulty layout again.

### Hand check

`tests/test_branch_hand.py` checks the figure against a second simulation on both kits. It extracts sice_bias as the sign-off does (`signoff extract` on SKY130, `python -m demandbias.pex` on SG13G2), runs the bias bench and a plain `.op` of the same netlist at seed 3 and tt, and recomputes the worst branch error by hand from the listing's source currents. The two agree within 0.1 percentage point, and a swapped sign or a doubled ratio would not. In a run of the same decks on 2026-12-20 the worst branch was tail on both kits, at +0.404% on SKY130 and +0.699% on SG13G2 in the bench and in the listing alike.

## Crossings

The crossings were run once outside CI with `signoff sim signoff/sice_tile_KIT.toml BENCH --corner CORNER`, for the bias (with `--samples 40`), iq and startup benches, on the extracted netlists: on SG13G2 on 2026-12-20, and on SKY130 on 2026-12-22 with the sense reset's present sizes (`signoff sim signoff/sice_tile_sky130.toml bias iq startup --corner ss_cold,ff_hot_low,ff_rhigh,ss_rlow --samples 40`). The corners are each kit's own, in its configuration. The passives column gives the resistor and capacitor corner.

| Kit | Corner | Process, temperature, vdd, passives | iq | bias_mismatch (mean - 3 sigma, mean + 3 sigma) | startup |
|---|---|---|---|---|---|
| SKY130 | ss_cold | ss, -40 C, 1.62 V, high | 133.8 nA | -3.91%, +3.27% | 8.5 us |
| SKY130 | ff_hot_low | ff, 85 C, 1.62 V, low | 280.1 nA | -2.59%, +2.20% | 5.9 us |
| SKY130 | ff_rhigh | ff, 27 C, 1.8 V, high | 173.6 nA | -3.07%, +2.59% | 6.3 us |
| SKY130 | ss_rlow | ss, 27 C, 1.8 V, low | 236.1 nA | -3.03%, +2.55% | 6.3 us |
| SG13G2 | ss_cold | ss, -40 C, 1.08 V, wcs | 102.4 nA | -3.88%, +3.52% | 6.6 us |
| SG13G2 | ff_hot_low | ff, 85 C, 1.08 V, bcs | 416.4 nA | -1.37%, +2.53% | 6.4 us |
| SG13G2 | ff_rhigh | ff, 27 C, 1.2 V, wcs | 194.8 nA | -2.45%, +3.08% | 4.2 us |
| SG13G2 | ss_rlow | ss, 27 C, 1.2 V, bcs | 269.0 nA | -2.48%, +2.73% | 5.9 us |

Every row holds at every crossing, and the reference starts from zero current at each. On SKY130, ss_cold is where the first start-up failed (see Design history), so it keeps the row x_ss_cold_startup in CI. On SG13G2, iq is highest at ff_hot_low, where the eight always-on units carry about 49 nA each and leakage adds about 27 nA, which leaves 84 nA to the limit. The SG13G2 core current spans 48 to 54 nA at ss_cold and 184 to 196 nA at ff_hot_low over the 40 samples, so the detector's 1 uA burst ranges from about 0.5 to 1.9 uA over the crossings. The detector's delay row has to hold at the low end of that range.

The start-up was also run over mismatch on SKY130, outside CI: the same SKY130 command gave every one of the 40 samples a start, in 5.6 to 7.1 us at ff_hot_low, ff_rhigh and ss_rlow and in 8.4 to 9.5 us at ss_cold. The bench goes straight to gmin stepping for its operating point (which sets its target current), because ngspice's first Newton steps overflowed in the poly resistor's voltage term in one ff_cold sample of an earlier run.

The restart row was run at the crossings on 2026-12-22, with the bench's four interruptions. On SG13G2 the run was `signoff sim signoff/sice_tile_sg13g2.toml restart --corner ss_cold,ff_hot_low,ff_rhigh,ss_rlow,tt,ss_hot,ff_cold --samples 0`, whose figures at its own corners are those of Results. On SKY130 the figure at ss_cold is that of the row x_ss_cold_restart in the run of Results, and the other crossings ran with `signoff sim signoff/sice_tile_sky130.toml restart --corner ff_hot_low,ff_rhigh,ss_rlow --samples 0` on the same layout.

| Kit | ss_cold | ff_hot_low | ff_rhigh | ss_rlow | sense as the supply returns |
|---|---|---|---|---|---|
| SKY130 | 1.11 us | 0.94 us | 0.88 us | 0.92 us | within 0.08 mV of 0 V |
| SG13G2 | 0.80 us | 0.71 us | 0.69 us | 0.80 us | within 11 mV of 0 V |

ss_cold is where the reset's margin is least on SKY130 (see Reference), so it keeps the row x_ss_cold_restart in CI.

## SG13G2

The SG13G2 block has the same branches, ratios and floorplan as on SKY130, with sizes of its own for vdd 1.2 V (1.08 to 1.32 V). The sizes came from a schematic sizing study over all seven corners, run outside the repository with the kit's models. Its decks were not kept, so its figures in this section are marked as such.

| Part | SKY130 | SG13G2 | Why it differs |
|---|---|---|---|
| Mirror unit, W/L | 6/20 um | 6/10 um | The kit's LV models hold only up to L = 10 um. In weak inversion a 6/10 um unit still holds its branch within 1% of its ratio. |
| Cascode, W/L | 6/0.6 um | 6/0.13 um | Length changes neither headroom nor matching here. The short cascode halves the gate leakage of the switched-off burst cascodes into nb (see Hazards). |
| mn_ref, mn_ratio unit | 4/4 um | 1/4 um | Long SG13G2 NMOS have a very low threshold, so the narrower pair lifts nb to 0.17 to 0.25 V and keeps mn_ref's drain voltage at hot corners. |
| r_ref | 12 bars of 0.69 x 35.3 um, xhigh_po | 12 bars of 0.5 x 36 um, rhigh | rhigh is 1.36 kOhm per square and at least 0.5 um wide. |
| Start-up sense stack | 4 x 1/20 um | 5 x 0.3/0.13 um | A long NMOS stack clamped sense at 0.6 V, so the kick never let go. Minimum length gives the highest threshold. The study used 0.15 um, but the primitive draws no finger narrower than a contact in its diffusion. |
| mp_sense | 1/20 um | 1/2 um | It must hold sense within about 20 mV of vdd against the stack's leakage at ff and 85 C. |
| Kick inverter, P and N | 4/0.5 and 1/1 um | 2/0.5 and 1/8 um | The long NMOS gate is the capacitance that holds sense low while the supply ramps. |
| mn_kick, enable inverter | 2/0.5, 0.84 and 0.42/0.5 um | 0.3/0.13, 0.6 and 0.3/0.13 um | Minimum length leaks least at ff and 85 C (0.4 nA against 25 nA for a 2/0.5 um kick). |
| Sense reset | mp_hold 1/0.5, mp_detect 2/0.15, mn_release 0.42/1, mn_clear 1/0.5, mn_hold_cap 6/6 um | none | SG13G2's sense is already within 11 mV of 0 V when the supply returns (see Results). |

At 1.2 V the unit carries about 25 nA at tt, so the burst is 1 uA as on SKY130. The bench loads differ because the SG13G2 consumers will sit lower: osc and pgen at 0.3 V (an NMOS diode at two units), tail at 0.5 V (the source of a PMOS pair whose gates are at 0 V), and load at vdd/2. In the sizing study every branch held 1% of its ratio from 0 V up to 0.94 V at ss_hot and 1.08 V.

The reference current follows the same equation. At the kit's nominal 1.36 kOhm per square the string is 1.18 MOhm and Ut ln K / R gives 45.8 nA per core branch at 27 C. The schematic at tt gives 51.2 nA with the burst off, 12% more, because the model's bars read about 19% above the nominal sheet value (the model takes 0.08 um off the drawn width), which DIBL in mn_ratio partly offsets. `tests/test_reference.py` runs this comparison on both kits.

### Layout on SG13G2

The primitives keep their shape. SG13G2 has no local interconnect, so the metal stack moves up by one: Metal1 lands on the contacts, Metal2 carries the pads, drops and straps, and Metal3 the channel tracks. Three rules of the kit changed details of the drawing. The pSD of neighbouring PMOS fingers would stand closer than pSD.b, so each finger's pSD fills its whole pitch and they merge. The 0.144 um2 area rule of Metal2 makes the source and drain pads of a narrow finger wider than its diffusion, so the gate contact moves out until its pad and drop clear them. The 0.13 um cascodes leave no room for a gate strap between their source and drain pads, so each cascode gate drops to the channel on its own. The rhigh string is one GatPoly bar per segment with one contact row at each head, 0.2 um from the salicide block, which is the least and the most that Rhi.d allows, and PolyRes covers each body exactly, because the kit's LVS deck takes l from it.

Each cell is extracted by klayout-pex with its 2.5D engine, capacitance only. The branches carry nanoamperes, so wire resistance moves no node by more than microvolts. A trial of the RC form (`python -m demandbias.pex --kit sg13g2 --mode rc`, on an earlier sizing of the block, 2026-12-20) took 231 s and 58,000 elements for sice_bias alone. The capacitance-only form takes under a minute a cell, and signoff's pex check in the run of the Results tables reads 887 fF of wiring for sice_bias. Both cells are clean in the kit's full KLayout DRC deck (density aside), in signoff's LVS and in the kit's KLayout LVS deck. The KLayout deck extracts no transistor whose four terminals are on one net, so the copy of the schematic that it reads leaves out the two rail-tied dummies of the mn_ref and mn_ratio row, as netgen does.

The extraction is checked two ways. `tests/test_pex_hand.py` draws a Metal1 track of 2 x 200 um over field oxide and extracts it with the same call as the tile. The SG13G2 Process Specification gives 37 aF/um2 of Metal1 to substrate (section 2.17) and the thicknesses of the field oxide, the first dielectric and Metal1 (section 2.16). It gives no fringe figure, so we take the edge term of Sakurai and Tamaru's closed form for a line over a plane, 44 aF/um per edge at that height and thickness. By hand the track holds 32.6 fF, and klayout-pex gives 30.0 fF, a ratio of 0.92. The test holds the ratio between 0.8 and 1.25. The process spreads the area figure by 16% either side, while doubling or halving either term on this track moves the ratio past 1.35 or below 0.71.

We also compared each cell's total with Magic's, with `python -m demandbias.captotal --kit sg13g2 --magic DIR sice_bias sice_tile` on 2026-12-20. DIR held Magic's netlists from `signoff extract signoff/magic_sg13g2.toml CELL --to DIR`. That configuration names no extracted netlist, because with one signoff hands back our own. klayout-pex gives 887.0 fF for sice_bias and 884.1 fF for sice_tile, against 1477.8 fF and 1468.7 fF from Magic, a ratio of 0.60. Of the 591 fF that Magic adds in sice_bias, 249 fF lie between pg and vdd, because the kit's Magic rules count the 2882 um2 of PMOS gate on pg at the poly-over-well figure of 87.4 aF/um2, and the transistor model already carries that capacitance. Another 264 fF is coupling between nets, which this Magic release (8.3.629) gives at about twice klayout-pex's value. klayout-pex's own version check for Magic says why: releases before 8.3.679 count each sidewall against the full coefficient of the tech file, which doubles it. Two parallel Metal1 tracks of 200 um at 0.5 um spacing read 12.8 fF in Magic and 6.5 fF in klayout-pex. A further 59 fF sits on the floating nodes that Magic makes of the rhigh bodies. On the single track both tools read 30.0 fF, since both use the kit's own 35.0 aF/um2 and 39.6 aF/um.

### Hazards on SG13G2

- At ss_cold the minimum-length sense stack passes femtoamperes, less than mp_sense's off-state leakage, so sense is not defined at DC in the zero-current state. Start-up relies on the kick inverter's NMOS gate holding sense low while the supply ramps. It started for ramps of 1 us, 10 us, 100 us and 1 ms in the sizing study, and in CI the start-up bench runs the 10 us ramp on the extracted netlist.
- The switched-off burst cascodes have their gates on nb and their channels at vdd, so gate current through the thin oxide flows into nb. With en_rcd low the reference rose by 1.6% at tt and up to 6.4% at ff_rhigh in the sizing study, and osc and pgen move with it. The bias bench measures with the burst on, so the matching row does not see this. A burst switch on the source side would remove it, at the cost of a series device in every matched branch.
- Long SG13G2 NMOS in weak inversion show strong DIBL. The core current moves from 84 to 88 nA between 1.08 and 1.32 V in the sizing study.
- klayout-pex's LVS pairs tail_sw and load_sw of sice_tile from an ambiguous group of nets, so the tile's extracted netlist gives each of the two names the other's wire (163.8 and 162.6 fF). The two nets are symmetric, so no figure changes, but a probe of either one inside the tile reads the other.
- rhigh has a temperature coefficient of about -2300 ppm/K in the kit's model, which adds to the PTAT slope, so the drift stretch row reads over 5700 ppm/C.

## Design history

Attempts 1 and 2 were schematic sizing studies run outside the repository; their decks were not kept, and their figures are quoted only to show why the design changed. Attempts 3 and 4 used the repository's benches.

| Attempt | Change | Outcome |
|---|---|---|
| 1 | Cascode gates on a separate bias pc (a weak PMOS diode fed by an NMOS copy of nb); two NMOS diodes from pg to nb as start-up | Mismatch met in a schematic sizing study (ff_cold -2.9%, +3.4%), but no start-up at ss, -40 C, 1.62 V: pc sat near vdd at zero current and held every cascode off |
| 2 | Cascode gates on nb, which removes pc and its 50 nA branch | In a second schematic study, mismatch unchanged, headroom met everywhere, still no start at ss_cold. The diode chain would have to pass nA at 0.3 to 0.5 V there and under 1.4 nA at 0.65 V at ff, 85 C, 1.98 V, and no chain does both |
| 3 | Self-disabling kick start-up | Starts everywhere in the schematic. After extraction, the first kick inverter (strong NMOS, threshold near 0.45 V) did not start at tt, because sense coupled up to 0.6 V during the supply ramp and switched the kick off before the core ran |
| 4 | Balanced kick inverter (PMOS 4/0.5, NMOS 1/1), threshold near vdd/2 | Starts at all seven corners in 6 to 15 us after extraction |

Two layout and bench problems came up on the way. The first array drew each unit as one strip with both gates, about 41 um long at that time, which broke the kit's latch-up rule (p-diffusion within 15 um of an n-tap) in its middle, so the mirror and cascode rows are now separate with a tap bar between them. At ff_rhigh one mismatch sample of the bias bench converged to a false operating point with pg at -0.9 V and 9 uA in the core; with a nodeset near the operating point the same sample converges to 86 nA. The bench now carries that nodeset, and the post script refuses a unit current outside 5 to 100 nA, so a false point fails its run instead of passing as a number.

## CI time

A whole `.ci/run` of both kits on a clean clone of commit 98c0a92, with an empty HOME and held to two cores with `taskset -c 0,1`, took 20 min 6 s on 2026-12-20. The steps took 31 s for the Python environment, 47 s to install klayout-pex, 117 s to build both kits and extract the SG13G2 cells, and 1011 s for `make test`. Within that, pytest took 147 s, the kit's KLayout LVS deck about 20 s, and the two `signoff run`s then ran side by side on the two cores. The table gives each check's wall time from that run.

| Check | SKY130 | SG13G2 |
|---|---|---|
| drc | 26 s | 48 s |
| lvs | 6 s | 7 s |
| pex | 42 s | 6 s (reads klayout-pex's netlists from the build step) |
| spec | 586 s | 165 s |
| faults (mirror_double) | 260 s | 239 s |

The SG13G2 spec check grew from 65 s to 165 s with its 120 mismatch runs, and its fault copy rebuilds the kit and runs klayout-pex again before repeating them. SKY130's spec check took 380 s in the two-core run of the previous step and 586 s here, because it now shares the two cores with SG13G2's mismatch runs for longer. The `make signoff` run of the Results section (2026-12-22), on eight cores, took 11 min 33 s of wall time and 79 CPU minutes for both kits and every block that they now hold; SKY130's spec check took 677 s of it.

The restart bench runs four transients of about 1.6 ms on the RC-extracted tile at each corner, and on SKY130 at four corners (the rows restart and x_ss_cold_restart). One SKY130 corner takes about 5 CPU minutes: `signoff sim signoff/sice_tile_sky130.toml restart --corner ss_cold` took 5 min 5 s on 2026-12-22, and the three other crossings 14 min 17 s of CPU together. The restart rows thus take about 20 CPU minutes of SKY130's spec check. SG13G2's restart runs at all seven of its corners took 3 min 12 s of CPU.

The architecture's budget table gives 55 CPU minutes to SKY130's spec check, 10 to its faults and 35 to all of SG13G2's checks and faults, 115 in all for a run of 60 minutes on two cores. The run of the Results section took 79 of those 115 CPU minutes, with the peak detector's other parts, the power stage and the system bench still to come, so the budget will not hold as the blocks stand (the peak detector's design note, CI time, gives the run that is over it).
