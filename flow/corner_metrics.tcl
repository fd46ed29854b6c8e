# The flow's own slack metrics are the worst over both corners, and its power
# metric holds whichever corner was reported last. Each corner is recorded apart.
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  utl::metric_float "timing__setup__ws__corner:$corner" [sta::worst_slack -max -corner $corner]
  utl::metric_float "timing__hold__ws__corner:$corner" [sta::worst_slack -min -corner $corner]
  utl::metric_float "power__total__corner:$corner" [lindex [sta::design_power $scene] 3]
}
