* iq: quiescent current of sice_tile with the reverse-current detector disabled
* The bias outputs of the second release's blocks are loaded at their operating voltage and count in the sum.

Xdut vdd 0 en_rcd ibias_osc ibias_pg sice_tile
Vvdd vdd 0 {vdd}
Ven en_rcd 0 0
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
