* iq: quiescent current of sice_tile with the reverse-current detector disabled
* The bias outputs of the second release's blocks are loaded at their operating voltage and count in the sum.

Xdut vdd 0 en_rcd ibias_osc ibias_pg vlp vln sel_rcd rcd_out sice_tile
Vvdd vdd 0 {vdd}
Ven en_rcd 0 0
Vsel sel_rcd 0 0

* the bridge is open between harvests, so both sensed drains rest at ground
Vlp vlp 0 0
Vln vln 0 0
Vosc ibias_osc 0 {v_osc_load}
Vpgen ibias_pg 0 {v_pgen_load}

* start ngspice near the reference's operating point, as the bias bench does
.nodeset v(xdut.xbias.pg)={vdd-pg_start_drop} v(xdut.xbias.nb)={nb_start}

.control
op
let iq = -1e9 * i(vvdd)
echo "iq_na = $&iq"
.endc
.end
