soma on a slow supply ramp

.include cells/soma.spice
.include cells/threshold_bank.spice
.include benches/bench_cells.spice

* Tighten abstol and chgtol because the signal currents are picoamperes. The default
* abstol of 1 pA is as large as the signals and stalls the fast corner with
* 'timestep too small'.
.options abstol=1e-15 chgtol=1e-17

* vddn ramps over 5 ms, the input rail within 10 us
vddn vddn 0 pwl(0 0 5m {vdd} 5.5m {vdd})
vrail rail 0 pwl(0 0 10u {vdd})
vbias biasrail 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})

* soma and bank at code 0, 0.5 nA input
vin feed mem 0
xin feed rail 0 input_source iin=0.5n
xsoma mem out out_b vk ibias vddn 0 soma
xbank mem vk 0 0 0 0 threshold_bank
xbias ibias vddn 0 bias_source
caxon out 0 2f
caxonb out_b 0 2f

.control
set num_threads=1
save v(out) v(vddn) i(vin)
tran 0.5u 5.5m 0 2u
meas tran input avg i(vin) from=5m to=5.5m
let input_na = input*1e9
print input_na
wrdata soma_ramp.txt v(out) v(vddn)
.endc
.end
