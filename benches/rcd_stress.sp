* rcd_stress: largest voltage across the comparator's input gate oxide, as a share of the control devices' rating
* The sensed node sits one junction drop below ground during a hand-over, and rises to vmax in a flip.

Xbias vdd 0 vdd ibias_osc ibias_pg rcd_tail rcd_load vdd sice_bias
Xdut vdd 0 vlp vln 0 vdd rcd_tail rcd_load rcd_out sice_rcd
Vvdd vdd 0 {vdd}
Vosc ibias_osc 0 {v_osc_load}
Vpgen ibias_pg 0 {v_pgen_load}
Vrating rating 0 {control_rating}

* sensed drain: -0.85 V, then vmax with 10 ns edges, then back below ground; the other drain flies with it
Vln vln 0 pwl(0 0 5u 0 5.01u -0.85 15u -0.85 15.01u {vddh} 25u {vddh} 25.01u -0.85 35u -0.85 35.01u 0 40u 0)
Vlp vlp 0 pwl(0 0 15u 0 15.01u {vddh} 25u {vddh} 25.01u 0 40u 0)

.nodeset v(xbias.pg)={vdd-pg_start_drop} v(xbias.nb)={nb_start}

.control
tran 5n 40u
let gate_source = abs(v(xdut.sense) - v(xdut.xcomp.deg))
let gate_drain = abs(v(xdut.sense) - v(xdut.xcomp.d1))
let gate_well = abs(v(xdut.sense) - v(rcd_tail))
let ground_source = abs(v(rcd_tail))
let ground_drain = abs(v(xdut.xcomp.d2))
let worst = vecmax(gate_source)
if vecmax(gate_drain) > worst
  let worst = vecmax(gate_drain)
end
if vecmax(gate_well) > worst
  let worst = vecmax(gate_well)
end
if vecmax(ground_source) > worst
  let worst = vecmax(ground_source)
end
if vecmax(ground_drain) > worst
  let worst = vecmax(ground_drain)
end
let sense_low = vecmin(v(xdut.sense))
let sense_high = vecmax(v(xdut.sense))
let stress = 100 * worst / v(rating)[0]
echo "sense_low_v = $&sense_low"
echo "sense_high_v = $&sense_high"
echo "oxide_v = $&worst"
echo "stress_pct = $&stress"
.endc
.end
