* restart: the reference after a supply interruption, on the tile
* vdd rises from 0 V in 1 us with every node at 0 V and runs for 300 us, long enough for the reference to reach its
* operating point. It then falls to 0 V in 1 us, stays there for t_off (1, 2, 5 and 200 us, one run each) and
* returns in 1 us. The always-on outputs are loaded by resistors that set their operating voltage at the nominal
* 50 nA, so their loads collapse with the supply as a consumer's would. The detector stays disabled.
*
* The figure of each interruption is the time from the supply leaving 0 V until both ibias_osc and ibias_pg are
* back above half of the current that they carried just before the fall, for good (the last rising crossing). An
* output still below half at the end of the 1300 us after the return prints that length, which exceeds the bound.
* Each run goes 1 us past that end, so that the last point lies inside the run.
* restart_us is the latest over the interruptions. sense_left_*_v is the start-up's sense node as the supply leaves
* 0 V, the state that the interruption leaves to the kick.

Xdut vdd 0 en_rcd ibias_osc ibias_pg vlp vln sel_rcd rcd_out sice_tile
.param t_off=5u
Vvdd vdd 0 dc 0 pwl(0 0 1u {vdd} 300u {vdd} 301u 0 {301u+t_off} 0 {302u+t_off} {vdd})
Ven en_rcd 0 0
Vsel sel_rcd 0 0
Vlp vlp 0 0
Vln vln 0 0
Rosc ibias_osc 0 {r_osc_load}
Rpgen ibias_pg 0 {r_pgen_load}

.option method=gear

.control
let window = 1300e-6
let worst = 0
foreach off 1 2 5 200
  let t_off = $off * 1e-6
  alterparam t_off = $&t_off
  reset
  let t_back = 301e-6 + t_off
  let t_end = t_back + window
  let t_stop = t_end + 1e-6
  tran 0.5u $&t_stop 0 0.5u uic
  meas tran sense_left find v(xdut.xbias.sense) at=$&t_back
  echo "sense_left_{$off}_v = $&sense_left"
  foreach out ibias_osc ibias_pg
    meas tran before find v($out) at=299u
    if before < 0.1
      echo "error: $out carried $&before V before the fall, so the reference had not started"
      quit 1
    end
    let half = before / 2
    meas tran after find v($out) at=$&t_end
    let back = t_end
    if after > half
      meas tran back when v($out)=$&half rise=last from=$&t_back
    end
    let back_us = 1e6 * (back - t_back)
    echo "restart_{$off}_{$out}_us = $&back_us"
    if back_us > worst
      let worst = back_us
    end
  end
end
echo "restart_us = $&worst"
.endc
.end
