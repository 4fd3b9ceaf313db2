* dyn_stress: largest voltage across the peak detector comparator's input gate oxide, as a share of its rating
* The filter output sits on its clamp during a flip or a harvest, so inp is driven straight to each clamp level.

Xdut vdd 0 inp clk d_pk sice_dyncomp
Vvdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2u 20n 20n 6.23u 12.5u)
Vrating rating 0 {control_rating}

* one junction drop below ground, then one above vdd, each for three clock periods
Vinp inp 0 pwl(0 0 10u 0 10.1u -0.85 50u -0.85 50.1u 0 60u 0 60.1u {vdd+0.85} 100u {vdd+0.85} 100.1u 0 110u 0)

.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.control
tran 10n 110u
let gate_source_a = abs(v(xdut.gp) - v(xdut.cs))
let gate_drain_a = abs(v(xdut.gp) - v(xdut.xa))
let gate_source_b = abs(v(xdut.gn) - v(xdut.cs))
let gate_drain_b = abs(v(xdut.gn) - v(xdut.xb))
let clamp_a = abs(v(xdut.gp))
let clamp_b = abs(v(xdut.gn))
let worst = vecmax(gate_source_a)
if vecmax(gate_drain_a) > worst
  let worst = vecmax(gate_drain_a)
end
if vecmax(gate_source_b) > worst
  let worst = vecmax(gate_source_b)
end
if vecmax(gate_drain_b) > worst
  let worst = vecmax(gate_drain_b)
end
if vecmax(clamp_a) > worst
  let worst = vecmax(clamp_a)
end
if vecmax(clamp_b) > worst
  let worst = vecmax(clamp_b)
end
let gate_low = vecmin(v(xdut.gp))
let gate_high = vecmax(v(xdut.gp))
let source_high = vecmax(v(xdut.cs))
let stress = 100 * worst / v(rating)[0]
echo "gate_low_v = $&gate_low"
echo "gate_high_v = $&gate_high"
echo "source_high_v = $&source_high"
echo "oxide_v = $&worst"
echo "stress_pct = $&stress"
.endc
.end
