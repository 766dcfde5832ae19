* soma and bank on a slow vddn ramp, shared by the 5 ms and 50 ms decks

* vddn ramps over t_ramp, the input rail within 10 us, so 0.5 nA is present from the start
vddn vddn 0 pwl(0 0 {t_ramp} {vdd} {t_ramp+0.6m} {vdd})
vrail rail 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})

* reset holds mem low until 0.1 ms after the ramp, then the window lasts 0.5 ms
vreset reset_src 0 pwl(0 0 10u {vddl} {t_ramp+0.1m} {vddl} {t_ramp+0.1m+10n} 0)
rreset reset_src reset 1k
creset reset 0 10f

* soma and bank at code 0, 0.5 nA input
vin feed mem 0
xin feed rail 0 input_source iin=0.5n
xsoma mem out out_b vk ibias reset vddn 0 soma
xbank mem vk 0 0 0 vddn 0 threshold_bank
xbias ibias vddn 0 bias_source
caxon out 0 2f

.csparam stop={t_ramp+0.6m}
.csparam window={t_ramp+0.1m}
.control
set num_threads=1
save v(out) v(vddn) i(vin)
tran 0.5u $&stop 0 2u
meas tran input avg i(vin) from=$&window to=$&stop
let input_na = input*1e9
print input_na
wrdata soma_ramp.txt v(out) v(vddn)
.endc
