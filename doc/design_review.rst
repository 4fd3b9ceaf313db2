Design review
=============

Before any design work, the plan of the SICE tile went to reviewers who had no part in writing it and who were given only the requirements and the plan. They worked concrete cases through it by hand and with small ngspice runs of stand-in circuits, and they reported only faults that they could show with a failing case. Every finding changed the plan, and none of them eased a requirement.

The table below keeps each finding with its fix and the test or run that covers it. Section numbers refer to "A 0.25-um HV-CMOS Synchronous Inversion and Charge Extraction Interface Circuit With a Single Inductor for Piezoelectric Energy Harvesting". A row whose covering test is not built yet stays open in signoff/pending under the rows named in its status, for each kit (spec:reverse_charge stands for sice_tile_sky130:spec:reverse_charge and its SG13G2 twin), so CI keeps printing it until that part lands.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 1
     - The state machine of section II.B got only d_pk, which is taken from abs(V_PZ), and rcd_out. It could only assume the sign of V_PZ by alternation. If the first extremum is negative, or one false d_pk arrives, the harvest closes the bridge pair that puts +V_OUT across L_S. The current then rises at 0.68 mA/us and about 1.5 uC is drawn out of C_OUT before the time-out ends it.
     - High
     - The tile gets a new output, vpz_pos. The state machine latches it at every d_pk and uses it to choose the bridge pair and sel_rcd.
     - System bench run with the piezo phase inverted. Icarus cases that start from either sign, and one with a false d_pk.
     - State machine and system bench, not built yet. Open as spec:gamma and spec:reverse_charge.
   * - 2
     - While the harvest charges the inductor, the isolation switch of section III.F holds the detector input about one threshold below vdd, so rcd_out is already low when the bridge closes. A harvest that stops on rcd_out low stops at once. The rcd_swapped fault then stops the harvest after 1 us with no reverse charge and goes uncaught.
     - High
     - The detector is enabled together with the harvest into the inductor and is armed after about 2 us. The harvest ends on the first falling edge of rcd_out after arming. The time-out is longer than the longest harvest from V_OUT = 0. A detector with swapped inputs never falls, so the time-out lets C_OUT discharge and the fault shows.
     - Icarus cases for both polarities of rcd_out. The rcd_swapped fault entry, which must fail reverse_charge under signoff.
     - The detector is drawn on both kits (design note of the reverse-current detector). The state machine and system bench are not built yet. Open as spec:reverse_charge and faults.
   * - 3
     - Reverse charge grows with the square of the turn-off lateness over 14 us, so the 1% limit leaves 1.4 us. Near zero current the sensed drain moves at only 2 to 7 mV/us. A comparator that meets the 10 mV delay row is then 1 to 3 us late on the ramp. An 8 mV offset adds 1 to 3.5 us, and sampling rcd_out on the 1 MHz clock adds up to 1 us. Together that is 3 to 10% reverse charge.
     - High
     - We budget the detector in current rather than voltage. The trip point is placed a few millivolts below ground and counts in the mean of the offset row. The sensed switch is sized to 10 to 30 Ohm at ff_cold to steepen the ramp. The falling edge of rcd_out acts on the bridge without passing through the clock, and the current left after an early trip freewheels.
     - The reverse_charge row at all three corners. A run outside CI with plus and minus 8 mV in series with the comparator input. A ramp form of the rcd_delay bench.
     - The detector's trip point is designed 3 to 5 mV below ground by a resistor under one input device. The ramp form of the delay bench is the project's row rcd_ramp, met on both kits after extraction together with rcd_delay (design note of the reverse-current detector). The offset row is met on both kits after extraction, with about half a millivolt to spare at ss_hot. The ramp row still misses at three crossings (brief:crossings rows). The system bench is not built yet. Open as spec:reverse_charge.
   * - 4
     - A 1 MHz clock is too coarse for the hand-over from S1 and S2 to the bridge. Switching both on the same tick overlaps them and shorts C_OUT through C_PZ, which gives 2.1% reverse charge (6.5% with 40 ns of overlap). A full 1 us of dead time sends the inductor current through the body diodes, which cuts the efficiency to 39 to 43% and pulls vlp to -0.7 V. With 20 ns of dead time the figures are 0.004% and 79%.
     - High
     - The gate-driver model of the bench gets a break-before-make of 20 to 50 ns now. The drivers drawn in the second release must keep it.
     - System bench with the dead time set to -50, 0, 20, 100, 300 and 1000 ns at ss_hot and ff_cold, printing reverse charge, efficiency and the lowest and highest vlp and vln.
     - System bench, not built yet. Open as spec:reverse_charge and spec:harvest_efficiency.
   * - 5
     - The high-side HV NMOS has no junction towards vout. If the bridge opens while L_S still carries current, the node flies up until the PMOS junction of S1 or S2 clamps it at vmax + 0.7 V. That is 5.7 to 6.2 V on SKY130 and 3.7 to 4.0 V on SG13G2, above the oxide rating of every off gate on the node.
     - Medium
     - After the detector trips, the high side opens and the other low-side switch closes. The current then freewheels through M5, M6 and R_DCR, and both switches open about 0.5 ms later.
     - The stress row. The peaks of vlp and vln at the three corners, including the time-out run of the rcd_swapped fault.
     - State machine, power stage (section III.A) and system bench, not built yet. Open as spec:stress.
   * - 6
     - A flip or a harvest drives the filter output onto its diode clamp, as low as -0.8 V at ff_cold. With the source of the input PMOS at vdd, that puts 2.76 V across an oxide rated 1.95 V, or 2.22 V across 1.65 V on SG13G2. During the dead time the detector input also sees -0.7 V through its isolation switch. signoff does not judge the voltage across a device, so none of its checks would catch this.
     - Medium
     - The comparator gates are kept within the rating of the control devices, by a tighter clamp or by a series resistor with a second clamp. A new binding row, stress, limits the largest oxide voltage on the power devices and on both comparators' inputs to 100% of the rating.
     - The stress row at the three corners.
     - The detector's input gates are held to the project's row rcd_stress, at most 77% of the rating on SKY130 and 72% on SG13G2 after extraction (design note of the reverse-current detector). The peak detector's comparator keeps its gates behind its own series resistors and NMOS clamps, and the project's row dyn_stress reads at most 70.4% on SKY130 and 70.7% on SG13G2 after extraction (design note of the peak detector). The filter and the system bench are not built yet. Open as spec:stress.
   * - 7
     - After a harvest, V_RECT cannot follow V_PZ below the threshold of the PMOS in the passive negative voltage converter (section III.B), so it decays slowly. The filter output then sits at -12 to -58 mV for about 2 ms. After a flip it recovers in 0.5 to 0.7 ms, and after reset nothing is blanked at all. A blanking time sized from the filter's time constant lets d_pk fire near V_PZ = 0. That wastes a flip, costs 28% of the output power and disturbs gamma.
     - Medium
     - A weak pull-down is placed on V_RECT. The state machine blanks d_pk for a programmable time after every pulse and after reset, longer than 8 bits of the 1 MHz timer can count. The system bench prints the number of d_pk events per SICE period, which must be n_BF + 1.
     - Icarus blanking cases. The system bench at ss_hot with high passives, printing every d_pk outside blanking.
     - State machine, peak detector and system bench, not built yet. Open as spec:gamma.
   * - 8
     - Harvesting into C_OUT at 0 V reaches only 40% efficiency and takes 62 us, which is longer than a time-out sized for V_OUT = 1.5 V. V_OUT also needs about 0.7 s of circuit time to settle.
     - Medium
     - The short form of the system bench presets C_OUT to the V_OUT of the analytic model. The time-out is sized from a harvest at V_OUT = 0 and is at least 250 us. The long form starts from 0 V and runs outside CI.
     - A long-form run from 0 V that prints the efficiency of each harvest and the number of time-outs.
     - System bench and analytic model, not built yet. Open as spec:harvest_efficiency.
   * - 9
     - Taken at the plan's own figures, CI needed at least 74 minutes on 2 cores. The 360 SKY130 mismatch runs each spend 5 to 7 s loading models, the mirror_double fault repeats 120 of them, and each kit has 9 system runs of up to 3 minutes.
     - High
     - The budget was recut to about 115 CPU minutes. Each mismatch bench is one DC sweep or one bisection per run, the short form of the system bench stays under 2 minutes a corner, both configurations run side by side, each fault copy rebuilds only its own kit, and CI prints the wall time of every step.
     - A timed run of .ci/run on 2 cores, with the seconds of each check taken from report.json.
     - .ci/run prints the wall time of each step. A run of the project as it stands, with the bias block and its fault on both kits, the detector with its offset, delay, ramp and stress rows on both kits, held to two cores, took 22 min 32 s (design note of the reverse-current detector, section CI time). The two-core timing of the full plan can only be taken once the later parts exist.
   * - 10
     - The system bench did not fit its budget. Stand-ins of 316 to 556 extracted devices ran at 17 to 35 s per ms of circuit time with the 80 kHz clock. One SICE period then takes 9 to 17 minutes a corner, and settling V_OUT takes hours.
     - High
     - The CI short form starts just before the last flip of a SICE period with C_OUT preset. It covers one flip, a half period and a harvest (about 4.5 ms), and it clocks the dynamic comparator only in windows of 0.6 ms around the predicted extrema.
     - ``signoff sim`` of the system bench at ss_hot in under 2 minutes, compared with one long-form run.
     - System bench, not built yet. Open with the system rows (spec:gamma, spec:vpz_peak, spec:stress, spec:reverse_charge and spec:harvest_efficiency).
   * - 11
     - On SG13G2 at ss_hot the plan allowed V_PZ to reach 3.0 V while vmax = vddh = 2.7 V. The off PMOS of S1 and S2 then conducts 1 to 21 uA against an I_PZ of 4.8 uA and clips the last peak.
     - Medium
     - The largest V_PZ was set equal to the lowest vddh, which is 2.7 V on SG13G2 and 4.5 V on SKY130, and the vpz_peak row took these limits before they were locked. Case 15 later lowered the SG13G2 stimulus to the lowest vgh, with the V_hat and I_PZ given there. The vpz_peak row keeps its locked limit of 2.7 V, which the lower stimulus meets with more margin.
     - The vpz_peak row.
     - SG13G2 kit, analytic model and system bench, not built yet. Open as sice_tile_sg13g2:spec:vpz_peak.

The reviewers also recomputed four budgets and found no failing case in them. These are the quiescent current (HV PMOS body leakage is about 1.2 nA per mm of width at ss_hot), the mismatch area behind the 6% row (30 to 120 um2 per unit at ff_cold), the piezo current scaling, and the 48 Ohm limit on the two transmission gates. The quiescent current is measured by the iq bench, and the mismatch area is that of the sice_bias current reference and distribution. Both exist on SKY130. The piezo scaling comes with the analytic model and the gate limit with the power stage, and neither is built yet.

Later reviews
-------------

Cases 12 to 21 came from two later readings of the plan, the second of which checked the fixes of the first with small ngspice runs. Every case changed the plan, and none of them eased a requirement.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 12
     - Vibration stops with C_OUT charged to 1.5 V. With the filter resting at 0 V, a dynamic-comparator offset of one sign inside the 10 mV row asserts d_pk at every clock. The state machine then flips and harvests with V_PZ near zero. The bridge closes with no forward current, rcd_out is already low when arming ends, and C_OUT empties through L_S in about 74 us, well before the 250 us time-out. Because no system run starts from rest, no row sees it.
     - High
     - d_pk counts only after it has been seen low since blanking ended. A fall of rcd_out that follows a rise seen since S1 and S2 opened ends the harvest, even during arming. Swapped inputs never give that sequence, and the rcd_swapped fault still drains C_OUT through the time-out.
     - Icarus cases with d_pk resting high and low after blanking, with a harvest whose current ends during arming, and with a harvest that has no forward current. An idle run of the system bench at tt with the comparator resting high, judged by the project row idle_charge.
     - State machine and system bench, not built yet. Open as brief:case:idle_harvest. Also raised as case 1 of the issue "Cases from a second review of the plan".
   * - 13
     - The plan asked that the inductor never be left without a path, yet it put 20 to 50 ns of break-before-make at the hand-over. About 10 mA then flows into the rising inductor node while S1, S2 and the NMOS high side are all off. With about 10 pF the node rises 1 V/ns until the PMOS junction of S1 or S2 clamps it at vmax + 0.7 V. That is 6.2 V on a 5.5 V oxide at ff_cold (113%) and 3.7 V on a 3.3 V oxide on SG13G2 (112%), and it injects substrate current at every harvest. No resizing helps, because the switching order causes it.
     - High
     - The high side of the chosen pair closes 20 to 50 ns before S1 and S2 open, and the low side closes 20 to 50 ns after they open. The low-side junction carries the current in between.
     - The stress row taken on the raw transient, with steps of at most 1 ns around gate edges. The hand-over swept over the allowed dead times at ss_hot and ff_cold, printing the lowest and highest vlp and vln.
     - Power stage and the ordered driver models of the bench, not built yet. Open as brief:case:handover_order. Also raised as case 2 of the issue "Cases from a second review of the plan".
   * - 14
     - The short form began just before the last flip and clocked the comparator only within 0.6 ms of the predicted extrema. An SG13G2 tile that misses the first extremum after a harvest, where V_PZ is only about 0.7 V, never harvests again. A filter tail that outlasts blanking gives a false d_pk 2 to 3 ms after a pulse, while the clock is stopped. Both tiles would pass every row, because the d_pk count was only printed.
     - High
     - Each corner gets a second short run, recovery, which goes from a harvest through the first flip after it. In both runs the clock runs everywhere outside blanking. The project row peak_events fails any missing or extra d_pk.
     - The recovery run at three corners on each kit. peak_events in both runs.
     - System bench, not built yet. Open as brief:case:peak_events. Also raised as case 3 of the issue "Cases from a second review of the plan".
   * - 15
     - At ff_cold vddh equals the oxide rating (5.5 V on SKY130, 3.3 V on SG13G2), and the plan drove the power gates to vddh. During a harvest the drain of the active low-side switch sits near -0.1 V (10 mA in 10 Ohm), so its gate oxide sees 5.6 V (102%). The off PMOS of the transmission gate on that node sees the same, and during the hand-over of case 13 the gates see vddh + 0.85 V. No switch size removes this drop, because the detector needs it.
     - High
     - The power gates swing to vgh, the lower of vddh and the oxide rating less 1.0 V (one junction drop and 0.15 V of margin). vgh is 4.5 V on SKY130 and 2.3 V on SG13G2, and vmax stays at vddh. The largest V_PZ is now the lowest vgh, which lowers the SG13G2 stimulus to V_hat 0.655 V and I_PZ 3.70 uA.
     - The stress row at three corners. The bench parameters come from the Python model, whose tests check them against the ratings.
     - Driver models and system bench, not built yet. Open as brief:case:gate_high_level. Also raised as case 4 of the issue "Cases from a second review of the plan".
   * - 16
     - This case came up while fixing case 13. At the end of a harvest the high side opens 20 to 50 ns before the second low side closes. After an early trip the current left in L_S charges the node through that gap. At 1 mA, 10 pF and 50 ns the node rises 5 V above V_OUT, past vmax.
     - Medium
     - The earliest trip of the detector (the designed trip point plus the 3-sigma offset, divided by the resistance of the sensed switch) must leave less than (vmax - V_OUT) C_node / t_dead. That is about 0.6 mA on SKY130 and 0.35 mA on SG13G2.
     - The run with -8 mV in series with the detector input, printing the peak of the node at the end of the harvest. The stress row.
     - The detector's earliest trip after extraction is -7.62 mV on SKY130 and -7.35 mV on SG13G2, both at ss_hot, and the trip-point budget asks for at least 12.7 and 21.0 Ohm of R_sense (design note of the reverse-current detector). The offset row is met on both kits. The power stage and system bench are not built. Open as brief:case:harvest_end_leftover.
   * - 17
     - A flip ends with S1 and S2 opening while the bridge is off, after a whole number of microseconds of W. Current left in L_S drives the node up to the PMOS junction clamp. With C_PZ at 14 nF, W = 17 and W = 18 both give 6.14 V (112% of 5.5 V at ff_cold). On SG13G2 an error of 0.4 to 0.6 us gives 3.9 V (119%). The passives of Table I pass only because W = 18 ends 0.08 us before the current crosses zero.
     - High
     - W is rounded up to let the current reverse first. The low-side switch of the grounded terminal closes 20 to 50 ns before S1 and S2 open, the other low-side switch 20 to 50 ns after, and both open once the current has died away. A stand-in circuit with this order kept the nodes between -0.66 and 2.89 V, with V_PZ within 1.5% of an ideal flip.
     - The project row x_cpz_low_stress, which is a last-flip run with C_PZ at 14 nF at ff_cold. The stress row.
     - State machine, power stage and system bench, not built yet. Open as brief:case:flip_end_order.
   * - 18
     - With R_sense at 10 Ohm, the low end of the range in case 3, an 8 mV offset leaves 0.8 mA at the earliest trip. That is above the bound of case 16 on SG13G2 at ff_cold, and the node then clamps near 4.0 V (121% of 3.3 V). On SKY130 10 Ohm meets the bound with no margin.
     - High
     - R_sense is sized for each kit from both sides. The earliest trip at ff_cold bounds it from below, and the late-trip budget and the efficiency row at ss_hot bound it from above. On SG13G2 it is at least 16 Ohm.
     - The run with -8 mV in series with the detector input, printing the peak of the node at the end of the harvest. The stress and harvest_efficiency rows.
     - The detector's earliest trip after extraction is -7.62 mV on SKY130 and -7.35 mV on SG13G2, both at ss_hot, and the trip-point budget asks for at least 12.7 and 21.0 Ohm of R_sense (design note of the reverse-current detector). The offset row is met on both kits. The power stage and system bench are not built. Open as brief:case:harvest_end_leftover.
   * - 19
     - With clk stopped through blanking, the comparator is held in reset for the first 100 us or so after a harvest, while the filter output sits on its clamp. The stress row then passes whether or not the clamp keeps the input gate within its rating. Without that protection the gate sees 2.78 V on a 1.95 V oxide (143%).
     - Medium
     - The clock runs for the first 300 us after every pulse and then stops until blanking ends.
     - The stress row, taken over the input gates of both comparators.
     - The comparator's row dyn_stress drives its input onto both clamp levels with the clock running, at most 70.7% after extraction (design note of the peak detector). The state machine's clock after each pulse and the system bench are not built yet. Open as brief:case:clock_after_pulse.
   * - 20
     - The two system faults reran the benches of their rows at all three corners. That costs 12 CPU minutes per fault and kit, 48 minutes in all, which the budget did not hold, and it brought CI to about 80 minutes on two cores.
     - High
     - Each system fault names a project row that holds the same figure to the same limit at one corner (ss_hot for gates_shrunk, tt for rcd_swapped), and it costs one last-flip run. The CI budget now includes them.
     - The two-core CI time, read step by step.
     - Planted faults and system bench, not built yet. Open as brief:case:system_fault_budget.
   * - 21
     - The recovery run began after the harvest, with V_RECT and the filter output near 0 V. The 2 ms filter tail that a harvest leaves never formed, and a blanking time of only 1 ms passed peak_events in both runs.
     - Medium
     - The recovery run starts about 50 us before a harvest pulse, with the state machine preset to harvest.
     - peak_events in the recovery run at three corners on each kit.
     - System bench, not built yet. Open as brief:case:peak_events.

Cases 22 to 26 came from a reading of the peak detector's and power stage's plans before either block was started, with hand calculations and small ngspice stand-ins on the kits' models. Each case changed the plan and the work orders of those blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 22
     - Once a PMOS-input dynamic comparator decides, its common source is switched to vdd, so an input gate at ground carries the whole supply: 1.98 V at SKY130 ff_cold, 101.5% of the 1.95 V rating, with no clamp involved. With the filter resting on its -0.85 V clamp the oxide sees 2.83 V (145%) on SKY130 and 2.17 V (132% of 1.65 V) on SG13G2. The series resistor of the clamp had been planned with the filter, after the comparator's own stress row.
     - High
     - The input pair is fed from a current-limited tail that keeps its common source about one threshold above the input, and the decision ends the evaluation. The series resistor and the second clamp belong to sice_dyncomp.
     - The project row dyn_stress with the input on either clamp at three corners. The locked stress row in the system bench.
     - sice_dyncomp's tail stops at the decision, and its common source rises to at most 1.2 V on SKY130 and 0.5 V on SG13G2 with the input on either clamp. dyn_stress reads 62.8 to 70.4% on SKY130 and 67.8 to 70.7% on SG13G2 after extraction (design note of the peak detector). The locked stress row needs the system bench. Open as brief:case:dyn_input_oxide.
   * - 23
     - The filter crosses zero tau = 100 us after each extremum, and in operation the extremum's AC amplitude is V_hat / 2. A lateness bound of 185 us left the first SG13G2 extremum only about 1.35 mV of late offset, and a 10 mV offset there is 651 us late and costs 5.9% of V_hat. A bench that drove plus and minus V_hat doubled the slope and hid this.
     - High
     - The project row peak_lag drives the piezo from V_PZ = 0 with the kit's I_PZ, so the first extremum has its real curvature. Its bound is 265 us, where cos(omega t) is 0.98 and 1% of V_hat is lost. The comparator's mean trip point is placed early by about tau times the slope. A run outside CI puts the mean and 3-sigma offset in series.
     - The project row peak_lag at three corners, and the run outside CI with the offset in series.
     - The comparator's trip point is set early with trim capacitors on the extracted cells. Its mean is +0.9, +3.1 and -2.5 mV on SKY130 and +2.0, +3.8 and +0.3 mV on SG13G2 at tt, ss_hot and ff_cold, so SKY130 fires late at ff_cold (design note of the peak detector). peak_lag and the run with the offset in series are not built. Open as brief:case:first_peak_lag.
   * - 24
     - Every decision kicks charge into the 20 MOhm filter node. In a stand-in, a node held at 30 mV settled at 24 mV after 94 clock periods, so a bisection of transients shorter than 5 tau (0.5 ms) misreads the trip point by about 6 mV. A settled bisection through the filter costs about 35 CPU s a sample, or 70 CPU minutes a kit.
     - High
     - The reference input sees a replica of the filter's impedance, so that kickback is common-mode, and the bench drives both inputs through their impedances. A short bisection counts only where a long settled run of the same seed agrees within 1 mV, which is checked at one seed. Its cost gets its own line in the budget.
     - The block's test comparing the short bisection with a settled run. The CI time of each step.
     - The replica is drawn in sice_dyncomp, and the benches drive inp through the same kit resistor and capacitor. On the extracted cells a settled 600 us run at seed 7 still disagrees with the short bisection by more than 1 mV, because each decision pumps both inputs negative and their difference towards the winning side (design note of the peak detector). tests/test_dyn_offset_bench.py lists both agreement checks as misses. Open as brief:case:kickback_replica.
   * - 25
     - A transmission gate is weakest in mid-swing, not near ground. At ss_hot a stand-in read 16 times its near-ground resistance at 1.35 V on SG13G2 (4.4 times at 3.25 V on SKY130). Gates sized to 17.6 Ohm near ground gave gamma 0.746 on SG13G2, under the 0.75 limit. The planned second method, the loop resistance from gamma set against the DC figure within a factor of 2, read 49 Ohm against 17.6 Ohm on a correct circuit.
     - High
     - The gates are sized for gamma itself, aiming at 0.85 at ss_hot (about 0.74 mm of NMOS and 2.2 mm of PMOS per gate on SG13G2 in the stand-in). The second method integrates the flip in Python from each gate's DC resistance over the range of its terminals.
     - The project row flip_gamma at three corners, and the test comparing the integrated flip with the transient.
     - Power stage, not built yet. Open as brief:case:gate_midswing.
   * - 26
     - The bound at the end of a harvest assumed 10 pF on the node, but the drawn node holds only 0.8 to 1.6 pF. At SG13G2 ss_hot with V_OUT at 0.75 V, R_sense at 29 Ohm and the earliest trip at -10.16 mV, 0.14 mA is left when the high side opens. In 50 ns on 2.5 pF the node then climbs 2.8 V to the vmax + 0.7 V clamp, which is 103% of the off S2 NMOS's 3.3 V.
     - Medium
     - The budget takes each node's extracted capacitance, R_sense and vmax for each corner, and subtracts the fall of the current over the detector's lag and the logic. The dead time at the end of the harvest is 10 to 20 ns.
     - The budget function's tests. The run with -8 mV in series, printing the node's peak at the end of the harvest. The stress row.
     - Power stage and system bench, not built yet. Open as brief:case:harvest_end_node_c.

Faults found in drawn blocks after their sign-off runs, each with its fix and the row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - Block
     - Failing case and fix
     - Row
   * - sice_bias, SKY130
     - After 5 or 200 us at 0 V the reference stayed off: sense kept 0.3 to 0.4 V, then rose past the kick's threshold. A reset now empties sense while the supply is off.
     - restart, both kits
   * - sice_tile, SKY130
     - rcd_load ran 360 um beside rcd_tail to the joining columns, 44 fF between them; the delay read 1.12 us at ss_cold. Both nets now run straight up into the detector.
     - rcd_delay_tile, x_ss_cold_rcd_delay, rcd_ramp
   * - sice_bias, SKY130
     - After 1 or 2 us at 0 V at ss_cold the reference stayed off: mp_hold (0.42/2 um) charged hold too little for mp_detect to lift reset in time. mp_hold and mp_detect are now shorter, mp_detect wider.
     - restart, x_ss_cold_restart
