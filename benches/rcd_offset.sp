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

* The sweep's first point starts cold, and in one SKY130 mismatch sample its gmin stepping settled on the poly model's
* false root that the next paragraph describes (deg at -9 kV, rcd_out low at -18 mV). A start near the pair's common
* source keeps it away.
.nodeset v(xdut.xcomp.deg)={v_tail_load}

* The kit's high-value poly model lowers its resistance with the voltage across it and turns negative past some
* tens of volts, so a Newton step that wanders can settle on a root with r_offset's node at kilovolts. A short
* iteration limit per sweep point stops such a step, and ngspice then solves that point again by stepping gmin.
.option itl2=20

.control
* signoff's start-up file sets ngbehavior=hsa on SKY130, under which every sweep point starts cold and needs gmin
* stepping. Unset it after parsing, which keeps the mismatch draws, and source a small deck so that ngspice takes
* the setting up again; circuit 2 is then this bench's own.
unset ngbehavior
source benches/settings.sp
setcirc 2
dc vln -0.018 0.006 0.00025
* a fall in the sweep's first or last millivolt means that a point settled off the circuit's own solution, so the
* measure is kept clear of the ends and fails there instead of printing that point
meas dc trip find v(vln) when v(rcd_out)=v(half) fall=1 from=-0.017 to=0.005
let offset_mv = 1e3 * trip
echo "offset_mv = $&offset_mv"
.endc
.end
