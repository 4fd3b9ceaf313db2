* dyn_offset: the peak detector comparator's trip point, its designed offset included
* A bisection of short clocked transients inside one run. Each transient starts from an operating point with the
* input settled at the trial level through the filter's impedance, runs two clock edges, and reads d_pk after the
* second decision; d_pk high means the input is below the trip point.

Xdut vdd 0 inp clk d_pk sice_dyncomp
Vvdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2u 20n 20n 6.23u 12.5u)

* the filter's impedance: 20 MOhm from the trial level and 5 pF to ground, as the reference's replica inside
Vtrial trial 0 0
Rfilter trial inp 20meg
Cfilter inp 0 5p

.control
let low = -0.02
let high = 0.02
let half = {vdd} / 2

* the bracket's ends must decide either way, or the trip point lies outside it
alter vtrial dc = low
tran 20n 20u
let below = v(d_pk)[length(v(d_pk)) - 1]
alter vtrial dc = high
tran 20n 20u
let above = v(d_pk)[length(v(d_pk)) - 1]
if below < half
  echo "error: d_pk is low with the input at the bracket's lower end"
  quit 1
end
if above > half
  echo "error: d_pk is high with the input at the bracket's upper end"
  quit 1
end

let step = 0
while step < 12
  let trial = (low + high) / 2
  alter vtrial dc = trial
  tran 20n 20u
  if v(d_pk)[length(v(d_pk)) - 1] > half
    let low = trial
  else
    let high = trial
  end
  let step = step + 1
end
let offset_mv = 1e3 * (low + high) / 2
echo "offset_mv = $&offset_mv"
.endc
.end
