* -----------------------------------------------------------------------------
* model_pnp.sp  PNP unit law against current and temperature
* -----------------------------------------------------------------------------
* Law of Q1 alone, fed in log steps of emitter current. The Q2 units'
* emitters sit on VSS, so only Q1 conducts.
vlog  log_current 0 0
blaw  0 ea_law i = pow(10, v(log_current))
xlaw  ea_law 0 0 pnp_array

.control
set num_threads=1

* Law over the box-method grid, then at the corner's temperature
dc vlog -8 -4.3 0.05 temp -40 125 5
wrdata pnp_grid.txt v(ea_law)
dc vlog -8 -4.3 0.05 temp $&corner_temp $&corner_temp 1
wrdata pnp_corner.txt v(ea_law)
.endc
