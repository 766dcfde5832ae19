soma alone

.include cells/soma.spice
.include cells/threshold_bank.spice
.include benches/bench_cells.spice

* Tighten abstol and chgtol because the signal currents are picoamperes. The default
* abstol of 1 pA is as large as the signals and stalls the fast corner with
* 'timestep too small'.
.options abstol=1e-15 chgtol=1e-17

* supplies, one vddn a copy so that each energy stays apart
vddna vddna 0 pwl(0 0 10u {vdd})
vddnb vddnb 0 pwl(0 0 10u {vdd})
vddnc vddnc 0 pwl(0 0 10u {vdd})
vddnd vddnd 0 pwl(0 0 10u {vdd})
vrail rail 0 pwl(0 0 10u {vdd})
vbias biasrail 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})
rthr thr vddl 1k

* copy a: code 0, 0.5 nA
vina feeda mema 0
xina feeda rail 0 input_source iin=0.5n tstart=50u
xsomaa mema outa outba vka iba vddna 0 soma
xbanka mema vka 0 0 0 0 threshold_bank
xbiasa iba biasrail 0 bias_source
caxona outa 0 2f
caxonba outba 0 2f

* copy b: code 0, zero input
xsomab memb outb outbb vkb ibb vddnb 0 soma
xbankb memb vkb 0 0 0 0 threshold_bank
xbiasb ibb biasrail 0 bias_source
caxonb outb 0 2f
caxonbb outbb 0 2f

* copy c: code 7, 0.9 nA
vinc feedc memc 0
xinc feedc rail 0 input_source iin=0.9n tstart=50u
xsomac memc outc outbc vkc ibc vddnc 0 soma
xbankc memc vkc thr thr thr 0 threshold_bank
xbiasc ibc biasrail 0 bias_source
caxonc outc 0 2f
caxonbc outbc 0 2f

* copy d: code 0, 0.9 nA
vind feedd memd 0
xind feedd rail 0 input_source iin=0.9n tstart=50u
xsomad memd outd outbd vkd ibd vddnd 0 soma
xbankd memd vkd 0 0 0 0 threshold_bank
xbiasd ibd biasrail 0 bias_source
caxond outd 0 2f
caxonbd outbd 0 2f

.control
set num_threads=1
save v(vddna) v(mema) v(outa) v(xsomaa.sense) v(memb) v(outb) v(outc) v(outd) i(vddna) i(vddnb) i(vina) i(vinc) i(vind)
tran 0.2u 400u 0 1u

* rate, width and energy over ten whole periods at 0.5 nA
meas tran ta when v(outa)=0.135 rise=3
meas tran tb when v(outa)=0.135 rise=13
meas tran tfall when v(outa)=0.135 fall=3
meas tran supply avg i(vddna) from=ta to=tb
meas tran input avg i(vina) from=ta to=tb
meas tran vtrip find v(mema) when v(xsomaa.sense)=0.135 fall=3
let rate_khz = 10/(tb-ta)/1e3
let width_us = (tfall-ta)*1e6
let energy_fj = -supply*vecmax(v(vddna))*(tb-ta)/10*1e15
let input_na = input*1e9
let trip_mv = vtrip*1e3
print rate_khz
print width_us
print energy_fj
print input_na
print trip_mv

* rest at zero input
meas tran restsupply avg i(vddnb) from=300u to=400u
meas tran rest avg v(memb) from=300u to=400u
meas tran restpeak max v(outb) from=20u to=400u
let static_pa = -restsupply*1e12
let rest_margin_mv = (vtrip-rest)*1e3
let rest_out_mv = restpeak*1e3
print static_pa
print rest_out_mv
print rest_margin_mv

* code 7 width and code 0 rate at 0.9 nA
meas tran tc when v(outc)=0.135 rise=3
meas tran tcfall when v(outc)=0.135 fall=3
meas tran td1 when v(outd)=0.135 rise=3
meas tran td2 when v(outd)=0.135 rise=13
meas tran inputd avg i(vind) from=td1 to=td2
let width_c7_us = (tcfall-tc)*1e6
let rate_09_khz = 10/(td2-td1)/1e3
let input_09_na = inputd*1e9
print rate_09_khz
print input_09_na
print width_c7_us
.endc
.end
