soma on a 5 ms vddn ramp
.include cells/soma.spice
.include cells/threshold_bank.spice
.include benches/bench_cells.spice
.param t_ramp=5m
.include benches/soma_ramp_body.spice
.end
