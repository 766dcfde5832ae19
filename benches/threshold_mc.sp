threshold bank with its code stepped: one soma copy, for mismatch samples

.include cells/soma.spice
.include cells/threshold_bank.spice
.include benches/bench_cells.spice

* The threshold bench measures each code on its own copy, so under mismatch its eight
* thresholds come from eight neurons. Here one copy steps through codes 0 to 7 with its
* membrane held at 0.3 VDDN, below the trip at every sample, and the sink that holds it
* there is read at each code. A threshold is the input that this sink balances at the
* trip, so a code step whose sink falls is a step whose threshold falls.

* supplies ramp from 0 V
vddn vddn 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})

* reset holds the membrane low until vddn is up
vreset reset_src 0 pwl(0 0 10u {vddl} 60u {vddl} 60.01u 0)
rreset reset_src reset 1k
creset reset 0 10f

* code lines through 1 kOhm with 10 ns edges: code 0 until 0.4 ms, then 200 us a code, bit 0 fastest
vthr0 thr0_src 0 pulse(0 {vddl} 0.4m 10n 10n {0.2m-10n} 0.4m)
vthr1 thr1_src 0 pulse(0 {vddl} 0.6m 10n 10n {0.4m-10n} 0.8m)
vthr2 thr2_src 0 pulse(0 {vddl} 1.0m 10n 10n {0.8m-10n} 1.6m)
rthr0 thr0_src thr0 1k
rthr1 thr1_src thr1 1k
rthr2 thr2_src thr2 1k
cthr0 thr0 0 10f
cthr1 thr1 0 10f
cthr2 thr2 0 10f

* membrane held at 0.3 VDDN; i(vheld) is the sink of the bank and MN_K there
vheld held 0 pwl(0 0 10u {0.3*vdd})
vmeter held mem 0
xsoma mem out out_b vk ibias reset vddn 0 soma
xbank mem vk thr0 thr1 thr2 vddn 0 threshold_bank
xbias ibias vddn 0 bias_source
caxon out 0 2f
caxonb out_b 0 2f

.control
set num_threads=1
tran 1u 1.8m 0 2u
* mean sink over the last 100 us of each code's 200 us
meas tran s0 avg i(vmeter) from=0.3m to=0.4m
meas tran s1 avg i(vmeter) from=0.5m to=0.6m
meas tran s2 avg i(vmeter) from=0.7m to=0.8m
meas tran s3 avg i(vmeter) from=0.9m to=1.0m
meas tran s4 avg i(vmeter) from=1.1m to=1.2m
meas tran s5 avg i(vmeter) from=1.3m to=1.4m
meas tran s6 avg i(vmeter) from=1.5m to=1.6m
meas tran s7 avg i(vmeter) from=1.7m to=1.8m
meas tran outmax max v(out) from=0.3m to=1.8m
let sink0_pa = s0*1e12
let sink7_pa = s7*1e12
let rises = (s1 gt s0) + (s2 gt s1) + (s3 gt s2) + (s4 gt s3) + (s5 gt s4) + (s6 gt s5) + (s7 gt s6)
let monotonic = rises eq 7
* the soma must not fire while held, or vk is lifted and the sink is not the rest one
let out_high_mv = outmax*1e3
print sink0_pa sink7_pa rises monotonic out_high_mv
.endc
.end
