* rcd_offset: the detector's trip point, its designed offset included, with the burst bias running
* One DC sweep moves the sensed node through ground while the comparator's other input sits at ground; the trip is
* where rcd_out falls through half the supply, interpolated between two points 0.25 mV apart. The range holds
* about six sigma on either side of the kits' mean trip points.

Xbias vdd 0 vdd ibias_osc ibias_pg rcd_tail rcd_load vdd sice_bias
Xdut vdd 0 vlp vln 0 vdd rcd_tail rcd_load rcd_out sice_rcd
Vvdd vdd 0 {vdd}
Vosc ibias_osc 0 {v_osc_load}
Vpgen ibias_pg 0 {v_pgen_load}
Vhalf half 0 {vdd/2}
Vlp vlp 0 0
Vln vln 0 0

.nodeset v(xbias.pg)={vdd-pg_start_drop} v(xbias.nb)={nb_start}

.control
dc vln -0.018 0.006 0.00025
meas dc trip find v(vln) when v(rcd_out)=v(half) fall=1
let offset_mv = 1e3 * trip
echo "offset_mv = $&offset_mv"
.endc
.end
