# Bias block (sice_bias)

sice_bias holds the nanoampere current reference of the tile and the mirrored distribution that feeds the other blocks. It is described once in `demandbias/circuits/bias.py`, and the netlist, layout and matching intent all come from that description.

## Reference

The reference is a beta multiplier with its NMOS pair in weak inversion. mn_ref (2 units, diode at nb) and mn_ratio (16 units, source on nr) carry equal currents, because the two core PMOS branches are equal. The ratio K = 8 then sets the voltage across r_ref:

I R = Ut ln K

The slope factor drops out because mn_ratio's body sits at ground, so its source rise counts in full. With R at the kit's nominal 2 kOhm per square (12 bars of 0.69 x 35.3 um, 1.23 MOhm) this gives 43.8 nA per core branch at 27 C. The schematic gives 50.0 nA at tt, 14% more, mostly because the model's bars measure about 9% above the nominal sheet value. `tests/test_reference.py` runs this comparison and holds the ratio between 0.75 and 1.33, which is tight enough to catch a factor of 2. The current is PTAT, so the drift stretch row is not expected to be met.

The start-up has no static path once the core runs. While no current flows, the node sense sits at 0 V, the kick inverter drives mn_kick on, and mn_kick pulls pg low. Once the core runs, mp_sense (a weak copy of the mirror) lifts sense to vdd against four long NMOS diodes. The kick gate then sits at 0 V exactly, and mn_kick leaks at most 7 pA (ff, 85 C, 1.98 V, schematic). An earlier design with diodes from pg to nb failed to start at ss, -40 C, 1.62 V, because about 50 pF of mirror gate held pg near vdd and the diodes stopped conducting before the mirrors turned on. The kick does not depend on a threshold margin, so it starts in under 10 us at every corner we ran.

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

The array is one unit-finger mirror of 48 fingers plus a dummy finger at each end. The mirror devices form the lower row and the cascodes the upper row, with an n-tap bar between them, so that no p-diffusion lies more than 15 um from a tap (the kit's latch-up rule). Each finger's two halves are joined in metal 1 across the bar. The row order mirrors about its centre, so every branch's gate-area centroid lies on the row's centre. mn_ref and mn_ratio form a second common-centroid row inside a p-tap ring. The start-up, the enable inverter and the burst switches sit in two plain clusters, one per well, and r_ref is a string of bars joined at alternate ends in li. Every pin drops in metal 1 to one metal-2 track per net in the channels above and below the rows.

## Results

Figures after Magic's RC extraction, from `signoff run signoff/sice_tile_sky130.toml` on 2026-12-20:

| Row | Limit | tt | ss_hot | ff_cold | Smallest margin |
|---|---|---|---|---|---|
| iq (sice_tile, en_rcd low) | at most 500 nA | 200.0 nA | 204.7 nA | 188.4 nA | 295 nA (59%) |

DRC (KLayout full deck and Magic's full rules), LVS and RC extraction pass for sice_bias and sice_tile in the same run.
