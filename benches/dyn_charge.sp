* dyn_charge: supply charge per decision of the peak detector comparator, clock at 80 kHz
* Three whole clock periods after the first are summed; inp sits below the trip point, so d_pk stays high.

Xdut vdd 0 inp clk d_pk sice_dyncomp
Vvdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2u 20n 20n 6.23u 12.5u)

* the filter's impedance, as in dyn_offset
Vtrial trial 0 -0.01
Xfilter trial inp 0 filter_impedance

.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}
.option method=gear

.control
tran 10n 52u
meas tran supply integ i(vvdd) from=14.5u to=52u
let charge_fc = -1e15 * supply / 3
echo "charge_fc = $&charge_fc"
.endc
.end
