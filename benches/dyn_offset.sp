* dyn_offset: the peak detector comparator's trip point, its designed offset included
* A bisection of short transients, each one decision from an operating point with the input settled at the trial level.

Xdut vdd 0 inp clk d_pk sice_dyncomp
Vvdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vclk clk 0 pulse(0 {vdd} 50n 20n 20n 6.23u 12.5u)

* the filter's impedance, drawn from the kit's resistor and capacitor as the reference's replica is
Vtrial trial 0 0
Xfilter trial inp 0 filter_impedance

* d_pk starts low, so that only a decision below the trip point moves it
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

* Trapezoidal steps of 10 ns moved the trip by 0.2 mV against 1 ns; Gear at 10 ns agrees with 1 ns within 0.02 mV.
* The gates' MIM capacitors sit behind the kit's 55 mOhm plate resistance, and at the default abstol two of
* 120 SG13G2 runs stopped with the time step too small on gn; 1e-14 A lets them through.
.option method=gear abstol=1e-14

.control
let low = -0.02
let high = 0.02

* the bracket's ends must decide either way, or the trip point lies outside it
alter vtrial dc = low
tran 10n 4u
let result = v(d_pk)[length(time) - 1] - v(half)[0]
set below = "$&result"
destroy all
alter vtrial dc = high
tran 10n 4u
let result = v(d_pk)[length(time) - 1] - v(half)[0]
set above = "$&result"
destroy all
if $below < 0
  echo "error: d_pk is low with the input at the bracket's lower end"
  quit 1
end
if $above > 0
  echo "error: d_pk is high with the input at the bracket's upper end"
  quit 1
end

* every result leaves its plot, so that the bracket's vectors stay in the constant plot
let step = 0
while step < 9
  let trial = (low + high) / 2
  alter vtrial dc = trial
  tran 10n 4u
  let result = v(d_pk)[length(time) - 1] - v(half)[0]
  set decided = "$&result"
  let result = v(xdut.na)[length(time) - 1] + v(xdut.nb)[length(time) - 1] - v(half)[0]
  set finished = "$&result"
  destroy all
  if $finished < 0
    echo "error: the comparator has not decided by the end of the transient"
    quit 1
  end
  if $decided > 0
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
