* ipg_bias start-up bench: settling of the gate lines and VSTARVE after a 1 us supply ramp
.param vsup={vdd}
Vss vss 0 0

* The supply, the reference and VREF ramp together. The operating point takes their
* DC values and gives each line's final value.
Vddb vddb 0 dc {vsup} pwl(0 0 1u {vsup})
Iref vddb ibias dc 20u pwl(0 0 1u 20u)
Vref vref 0 dc {0.4 * vsup} pwl(0 0 1u {0.4 * vsup})
Xbias vddb vss ibias vref vbp_big vbp_small vbn_big vbn_small vstarve ipg_bias

* KLU solves the extracted cell about three times faster than the default
* sparse solver, with the same figures.
.option klu

.control
op
let final_vbp_big = v(vbp_big)
let final_vbp_small = v(vbp_small)
let final_vbn_big = v(vbn_big)
let final_vbn_small = v(vbn_small)
let final_vstarve = v(vstarve)
set op_plot = $curplot

tran 20n 8u
let err_vbp_big = abs(v(vbp_big) - {$op_plot}.final_vbp_big)
let err_vbp_small = abs(v(vbp_small) - {$op_plot}.final_vbp_small)
let err_vbn_big = abs(v(vbn_big) - {$op_plot}.final_vbn_big)
let err_vbn_small = abs(v(vbn_small) - {$op_plot}.final_vbn_small)
let err_vstarve = abs(v(vstarve) - {$op_plot}.final_vstarve)

* last entry into the 1 mV band, and the distance at the end of the run
meas tran in_vbp_big when err_vbp_big=1m fall=LAST
meas tran in_vbp_small when err_vbp_small=1m fall=LAST
meas tran in_vbn_big when err_vbn_big=1m fall=LAST
meas tran in_vbn_small when err_vbn_small=1m fall=LAST
meas tran in_vstarve when err_vstarve=1m fall=LAST
meas tran end_vbp_big find err_vbp_big at=8u
meas tran end_vbp_small find err_vbp_small at=8u
meas tran end_vbn_big find err_vbn_big at=8u
meas tran end_vbn_small find err_vbn_small at=8u
meas tran end_vstarve find err_vstarve at=8u

* Settling counts from the end of the ramp. A line that is still outside the
* band when the run ends has not settled, and its figure is set to 1000.
let settle_vbp_big_us = max(in_vbp_big - 1u, 0) * 1e6
let settle_vbp_small_us = max(in_vbp_small - 1u, 0) * 1e6
let settle_vbn_big_us = max(in_vbn_big - 1u, 0) * 1e6
let settle_vbn_small_us = max(in_vbn_small - 1u, 0) * 1e6
let settle_vstarve_us = max(in_vstarve - 1u, 0) * 1e6
if end_vbp_big >= 1m
  let settle_vbp_big_us = 1000
end
if end_vbp_small >= 1m
  let settle_vbp_small_us = 1000
end
if end_vbn_big >= 1m
  let settle_vbn_big_us = 1000
end
if end_vbn_small >= 1m
  let settle_vbn_small_us = 1000
end
if end_vstarve >= 1m
  let settle_vstarve_us = 1000
end
let settle_us = max(max(max(settle_vbp_big_us, settle_vbp_small_us), max(settle_vbn_big_us, settle_vbn_small_us)), settle_vstarve_us)

* A measure that fails leaves its name undefined, so the sum is not made and
* nothing is printed.
let every_figure = settle_vbp_big_us + settle_vbp_small_us + settle_vbn_big_us + settle_vbn_small_us + settle_vstarve_us + settle_us
if every_figure eq every_figure
  print settle_vbp_big_us settle_vbp_small_us settle_vbn_big_us settle_vbn_small_us settle_vstarve_us settle_us
else
  echo bias_ramp: a measure failed so no figures are printed
  quit 1
end
.endc
.end
