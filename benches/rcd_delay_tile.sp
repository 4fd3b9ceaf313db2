* rcd_delay_tile: benches/rcd_delay.sp on the tile, whose routes carry the burst from sice_bias to the detector
* The locked rcd_delay row is held on sice_rcd, so this deck repeats that bench with the tile in place of the two
* cells; below the instance and nodeset lines the two decks are the same.

Xdut vdd 0 vdd ibias_osc ibias_pg vlp vln 0 rcd_out sice_tile
Vvdd vdd 0 {vdd}
Vosc ibias_osc 0 {v_osc_load}
Vpgen ibias_pg 0 {v_pgen_load}
Vhalf half 0 {vdd/2}
Vlp vlp 0 0

* sel_rcd low senses vln: forward current first, then it reverses, then forward again
.param vtrip=0
Vln vln 0 dc 0 pwl(0 {vtrip-0.1} 10u {vtrip-0.1} 10.001u {vtrip+0.01} 20u {vtrip+0.01}
+ 20.001u {vtrip+0.1} 30u {vtrip+0.1} 30.001u {vtrip-0.01} 40u {vtrip-0.01})

* the logic that rcd_out drives
Cout rcd_out 0 10f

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
alterparam vtrip = $&trip
reset
tran 20n 40u
meas tran falls when v(rcd_out)=v(half) fall=1 from=10u
meas tran rises when v(rcd_out)=v(half) rise=1 from=30u
let fall_us = 1e6 * (falls - 10e-6)
let rise_us = 1e6 * (rises - 30e-6)
let delay = fall_us
if rise_us > fall_us
  let delay = rise_us
end
echo "fall_us = $&fall_us"
echo "rise_us = $&rise_us"
echo "delay_us = $&delay"
.endc
.end
