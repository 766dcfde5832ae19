soma and threshold bank alone, copies at rest
.include cells/soma.spice
.include cells/threshold_bank.spice
.include benches/bench_cells.spice

* supplies, one vddn a copy so that each energy stays apart, references on the input rail
vddnb vddnb 0 pwl(0 0 10u {vdd})
vddne vddne 0 pwl(0 0 10u {vdd})
vrail rail 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})
rthr thr vddl 1k

* reset holds every membrane low until vddn is up and vk has settled
vreset reset_src 0 pwl(0 0 10u {vddl} 60u {vddl} 60.01u 0)
rreset reset_src reset 1k
creset reset 0 10f

* copy b: code 0, zero input
xsomab memb outb outbb vkb ibb reset vddnb 0 soma
xbankb memb vkb 0 0 0 vddnb 0 threshold_bank
xbiasb ibb rail 0 bias_source
caxonb outb 0 2f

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
save v(memb) i(vddnb) v(meme) v(memf) v(xsomaf.sense) i(vmemg) i(vvkh)

* DC trip of the sensing inverter
dc vsweep 0 $&supply_n 1m
let half = 0.5*supply_n
meas dc tripdc find v(memf) when v(xsomaf.sense)=half fall=1
set tripv = "$&tripdc"
alter vprobeg dc = $&tripdc

* No copy fires, so a fixed run covers the settle of vk (about 0.5 ms at slow after
* vddn is up) and the 0.2 ms that is averaged.
tran 0.2u 1.1m 0 1u
let trip_mv = $tripv * 1e3
print trip_mv

* rest at zero input, codes 0 and 7
meas tran restsupply avg i(vddnb) from=0.9m to=1.1m
meas tran rest0 avg v(memb) from=0.9m to=1.1m
meas tran rest7 avg v(meme) from=0.9m to=1.1m
let static_pa = -restsupply*1e12
let rest_margin_mv = ($tripv - rest0)*1e3
let rest_margin7_mv = ($tripv - rest7)*1e3
print static_pa rest_margin_mv rest_margin7_mv

* edge-free path: sink of the reset stack with mem at the probe level
meas tran resetsink avg i(vmemg) from=0.9m to=1.1m
let reset_sink_na = resetsink*1e9
meas tran bleed avg i(vvkh) from=0.9m to=1.1m
let bleed_pa = -bleed*1e12
print reset_sink_na bleed_pa
.endc
.end
