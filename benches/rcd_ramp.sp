* rcd_ramp: detector lag and trip level with the sensed node ramped through the trip point at 2 and 7 mV/us
* late_us is the time from the sensed node crossing 0 V, where the current in L_S reverses, to rcd_out falling.

* On the tile, so that the burst's routes from sice_bias to the detector are those that the tile draws
Xdut vdd 0 vdd ibias_osc ibias_pg vlp vln 0 rcd_out sice_tile
Vvdd vdd 0 {vdd}
Vosc ibias_osc 0 {v_osc_load}
Vpgen ibias_pg 0 {v_pgen_load}
Vhalf half 0 {vdd/2}
Vlp vlp 0 0
Cout rcd_out 0 10f

* -30 mV to +30 mV at 2 mV/us from 10 us, back to -30 mV, then the same at 7 mV/us from 60 us
Vln vln 0 dc 0 pwl(0 -0.03 10u -0.03 40u 0.03 45u 0.03 46u -0.03 60u -0.03 68.571u 0.03)

.nodeset v(xdut.xbias.pg)={vdd-pg_start_drop} v(xdut.xbias.nb)={nb_start}

* As in benches/rcd_offset.sp: a sweep point that needs gmin stepping can settle on the high-value poly model's false
* root, with deg near -8 kV and rcd_out low far below the trip point. A start near the pair's common source keeps it
* away.
.nodeset v(xdut.xrcd.xcomp.deg)={v_tail_load}

.control
* signoff's start-up file sets ngbehavior=hsa on SKY130, under which every sweep point starts cold and needs gmin
* stepping. Unset it after parsing, which keeps the mismatch draws, and source a small deck so that ngspice takes
* the setting up again; circuit 2 is then this bench's own.
unset ngbehavior
source benches/settings.sp
setcirc 2

* a coarse sweep, then a fine one about its crossing
dc vln -0.048 0.048 0.004
meas dc coarse find v(vln) when v(rcd_out)=v(half) fall=1
let low = coarse - 0.004
let high = coarse + 0.004
dc vln $&low $&high 0.0005
meas dc trip find v(vln) when v(rcd_out)=v(half) fall=1
let trip_mv = 1e3 * trip
echo "trip_mv = $&trip_mv"
set trip_value = "$&trip_mv"
reset
tran 20n 70u
meas tran slow when v(rcd_out)=v(half) fall=1 from=10u to=45u
meas tran fast when v(rcd_out)=v(half) fall=1 from=60u
meas tran level_slow find v(vln) at=slow
meas tran level_fast find v(vln) at=fast
let level_2_mv = 1e3 * level_slow
let level_7_mv = 1e3 * level_fast
let lag_2_us = (level_2_mv - ($trip_value)) / 2
let lag_7_us = (level_7_mv - ($trip_value)) / 7
let late_2_us = level_2_mv / 2
let late_7_us = level_7_mv / 7
echo "level_2_mv = $&level_2_mv"
echo "level_7_mv = $&level_7_mv"
echo "lag_2_us = $&lag_2_us"
echo "lag_7_us = $&lag_7_us"
echo "late_2_us = $&late_2_us"
echo "late_7_us = $&late_7_us"
.endc
.end
