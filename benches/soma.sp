soma and threshold bank alone
.include cells/soma.spice
.include cells/threshold_bank.spice
.include benches/bench_cells.spice

* supplies, one vddn a copy so that each energy stays apart, references on the input rail
vddna vddna 0 pwl(0 0 10u {vdd})
vddnb vddnb 0 pwl(0 0 10u {vdd})
vddnc vddnc 0 pwl(0 0 10u {vdd})
vddnd vddnd 0 pwl(0 0 10u {vdd})
vddne vddne 0 pwl(0 0 10u {vdd})
vrail rail 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})
rthr thr vddl 1k

* reset holds every membrane low until vddn is up and vk has settled
vreset reset_src 0 pwl(0 0 10u {vddl} 60u {vddl} 60.01u 0)
rreset reset_src reset 1k
creset reset 0 10f

* copy a: code 0, 0.5 nA from a mirror on vddn
vina feeda mema 0
xina feeda rail 0 input_source iin=0.5n tstart=100u tstop=1.1m
xsomaa mema outa outba vka ibiasa reset vddna 0 soma
xbanka mema vka 0 0 0 vddna 0 threshold_bank
xbiasa ibiasa rail 0 bias_source
caxona outa 0 2f

* MN_K probe: one unit on copy a's vk with its drain at the DC trip voltage
vprobe probe 0 {vdd/2}
xprobe_1 probe vka probe_1 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xprobe_2 probe_1 vka probe_2 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xprobe_3 probe_2 vka probe_3 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xprobe_4 probe_3 vka 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* copy b: code 0, zero input
xsomab memb outb outbb vkb ibb reset vddnb 0 soma
xbankb memb vkb 0 0 0 vddnb 0 threshold_bank
xbiasb ibb rail 0 bias_source
caxonb outb 0 2f

* copy c: code 7, 0.9 nA, the narrowest spike
vinc feedc memc 0
xinc feedc rail 0 input_source iin=0.9n tstart=100u tstop=1.1m
xsomac memc outc outbc vkc ibc reset vddnc 0 soma
xbankc memc vkc thr thr thr vddnc 0 threshold_bank
xbiasc ibc rail 0 bias_source
caxonc outc 0 2f

* copy d: code 0, 0.9 nA
vind feedd memd 0
xind feedd rail 0 input_source iin=0.9n tstart=100u tstop=1.1m
xsomad memd outd outbd vkd ibd reset vddnd 0 soma
xbankd memd vkd 0 0 0 vddnd 0 threshold_bank
xbiasd ibd rail 0 bias_source
caxond outd 0 2f

* copy e: code 7, zero input, for the rest level with every branch on
xsomae meme oute outbe vke ibe reset vddne 0 soma
xbanke meme vke thr thr thr vddne 0 threshold_bank
xbiase ibe rail 0 bias_source
caxone oute 0 2f

* copy f: DC trip voltage, mem swept in a DC analysis on a supply without a ramp
vddnf vddnf 0 {vdd}
vsweep memf 0 0
xsomaf memf outf outbf vkf ibf 0 vddnf 0 soma
xbankf memf vkf 0 0 0 vddnf 0 threshold_bank
xbiasf ibf rail 0 bias_source

* copy g: edge-free path, reset held high with mem at the DC trip voltage
vresetg resetg 0 pwl(0 0 10u {vddl})
vmemg probeg memg 0
vprobeg probeg 0 {vdd/2}
xsomag memg outg outbg vkg ibg resetg vddne 0 soma
xbankg memg vkg 0 0 0 vddne 0 threshold_bank
xbiasg ibg rail 0 bias_source

* copy h: bleed of the bootstrap, vk held at its peak level with out high
vmemh memh 0 {vdd}
vvkh vkh 0 {1.65*vdd}
xsomah memh outh outbh vkh ibh 0 vddne 0 soma
xbankh memh vkh 0 0 0 vddne 0 threshold_bank
xbiash ibh rail 0 bias_source

.csparam supply_n={vdd}
.control
set num_threads=1
save v(vddna) v(mema) v(outa) v(vka) v(ibiasa) i(vprobe) i(vddna) i(vina)
+ v(memb) i(vddnb) v(outc) i(vddnc) v(outd) i(vind) v(meme) v(memf) v(xsomaf.sense) i(vmemg) i(vvkh)
* DC trip of the sensing inverter
dc vsweep 0 $&supply_n 1m
let half = 0.5*supply_n
meas dc tripdc find v(memf) when v(xsomaf.sense)=half fall=1
set tripv = "$&tripdc"
alter vprobe dc = $&tripdc
alter vprobeg dc = $&tripdc

tran 0.2u 1.2m 0 1u
let half = 0.5*vecmax(v(vddna))

* rate, width, energy and reset depth over five periods at 0.5 nA, code 0
meas tran ta when v(outa)=half rise=2 from=100u
meas tran tb when v(outa)=half rise=7 from=100u
meas tran tfall when v(outa)=half fall=2 from=100u
meas tran supply avg i(vddna) from=ta to=tb
meas tran input avg i(vina) from=ta to=tb
meas tran memlow min v(mema) from=tfall to=tb
meas tran vkpeak max v(vka) from=ta to=tb
meas tran vkmin min v(vka) from=ta to=tb
let vk_minus_out = (v(vka)-v(outa))*(v(outa) gt half)
meas tran vkover max vk_minus_out from=ta to=tb
meas tran sinkpeak min i(vprobe) from=ta to=tb
meas tran ibias_high max v(ibiasa) from=ta to=tb
meas tran ibias_low min v(ibiasa) from=ta to=tb
let rate_khz = 5/(tb-ta)/1e3
let width_us = (tfall-ta)*1e6
let energy_fj = -supply*vecmax(v(vddna))*(tb-ta)/5*1e15
let input_na = input*1e9
let trip_mv = $tripv * 1e3
let reset_depth_pct = 100*memlow/ $tripv
let vk_over_out_mv = vkover*1e3
let sink_peak_na = -sinkpeak*1e9
let vk_above_vddn_mv = 1e3*(vkpeak-vecmax(v(vddna)))
let vk_min_mv = 1e3*vkmin
let ibias_swing_mv = 1e3*(ibias_high-ibias_low)
print rate_khz width_us energy_fj input_na trip_mv reset_depth_pct vk_over_out_mv sink_peak_na
print vk_above_vddn_mv vk_min_mv ibias_swing_mv

* rest at zero input, codes 0 and 7
meas tran restsupply avg i(vddnb) from=0.9m to=1.1m
meas tran rest0 avg v(memb) from=0.9m to=1.1m
meas tran rest7 avg v(meme) from=0.9m to=1.1m
let static_pa = -restsupply*1e12
let rest_margin_mv = ($tripv - rest0)*1e3
let rest_margin7_mv = ($tripv - rest7)*1e3
print static_pa rest_margin_mv rest_margin7_mv

* code 7 width and code 0 rate at 0.9 nA
meas tran tc when v(outc)=half rise=2 from=100u
meas tran tcfall when v(outc)=half fall=2 from=100u
meas tran tc2 when v(outc)=half rise=7 from=100u
meas tran supplyc avg i(vddnc) from=tc to=tc2
meas tran td1 when v(outd)=half rise=2 from=100u
meas tran td2 when v(outd)=half rise=7 from=100u
meas tran inputd avg i(vind) from=td1 to=td2
let width_c7_us = (tcfall-tc)*1e6
let q_spike_c7_fc = -supplyc*(tc2-tc)/5*1e15
let q_spike_fc = -supply*(tb-ta)/5*1e15
let rate_09_khz = 5/(td2-td1)/1e3
let input_09_na = inputd*1e9
print width_c7_us q_spike_fc q_spike_c7_fc rate_09_khz input_09_na

* edge-free path: sink of the reset stack with mem at the probe level
meas tran resetsink avg i(vmemg) from=0.9m to=1.1m
let reset_sink_na = resetsink*1e9
meas tran bleed avg i(vvkh) from=0.9m to=1.1m
let bleed_pa = -bleed*1e12
print reset_sink_na bleed_pa
.endc
.end
