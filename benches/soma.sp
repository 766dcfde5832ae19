soma and threshold bank alone, firing copies
.include cells/soma.spice
.include cells/threshold_bank.spice
.include benches/bench_cells.spice

* supplies, one vddn a copy so that each energy stays apart, references on the input rail
vddna vddna 0 pwl(0 0 10u {vdd})
vddnc vddnc 0 pwl(0 0 10u {vdd})
vddnd vddnd 0 pwl(0 0 10u {vdd})
vrail rail 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})
rthr thr vddl 1k

* reset holds every membrane low until vddn is up and vk has settled
vreset reset_src 0 pwl(0 0 10u {vddl} 60u {vddl} 60.01u 0)
rreset reset_src reset 1k
creset reset 0 10f

* copy a: code 0, 0.5 nA from a mirror on vddn
vina feeda mema 0
xina feeda rail 0 input_source iin=0.5n tstart=100u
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

* copy c: code 7, 0.9 nA, the narrowest spike
vinc feedc memc 0
xinc feedc rail 0 input_source iin=0.9n tstart=100u
xsomac memc outc outbc vkc ibc reset vddnc 0 soma
xbankc memc vkc thr thr thr vddnc 0 threshold_bank
xbiasc ibc rail 0 bias_source
caxonc outc 0 2f

* copy d: code 0, 0.9 nA
vind feedd memd 0
xind feedd rail 0 input_source iin=0.9n tstart=100u
xsomad memd outd outbd vkd ibd reset vddnd 0 soma
xbankd memd vkd 0 0 0 vddnd 0 threshold_bank
xbiasd ibd rail 0 bias_source
caxond outd 0 2f

* copy f: DC trip voltage, mem swept in a DC analysis on a supply without a ramp
vddnf vddnf 0 {vdd}
vsweep memf 0 0
xsomaf memf outf outbf vkf ibf 0 vddnf 0 soma
xbankf memf vkf 0 0 0 vddnf 0 threshold_bank
xbiasf ibf rail 0 bias_source

.csparam supply_n={vdd}
.control
set num_threads=1
save v(vddna) v(mema) v(outa) v(vka) v(ibiasa) i(vprobe) i(vddna) i(vina)
+ v(outc) i(vddnc) v(outd) i(vind) v(memf) v(xsomaf.sense)

* DC trip of the sensing inverter
dc vsweep 0 $&supply_n 1m
let half = 0.5*supply_n
meas dc tripdc find v(memf) when v(xsomaf.sense)=half fall=1
set tripv = "$&tripdc"

* Reset the circuit before the transient, since a time halt set after the sweep reads
* the sweep's last value as the present time and is dropped.
reset
alter vprobe dc = $tripv

* counts that time the run
* They go in the constant plot, which the transient's plot can read.
setplot const
let half = 0.5*supply_n
* The first spike of a copy settles it, and the next five periods are measured.
let spikes_needed = 7
let input_start = 100u
let gap = 0.5m

* hold the transient at the input start and take the levels there
stop when time > $&input_start
tran 0.2u 10m 0 1u
foreach copy a c d
  let trace = v(out$copy)
  let high_$copy = trace[length(trace)-1] gt half
  let spikes_$copy = 0
  let last_$copy = input_start
end

* Halt at every edge of the three outputs. A copy that still needs spikes and
* fires none for a gap ends the run.
let done = 0
while done eq 0
  let now = time[length(time)-1]
  foreach copy a c d
    let trace = v(out$copy)
    let level = trace[length(trace)-1] gt half
    if level gt high_$copy
      let spikes_$copy = spikes_$copy + 1
      let last_$copy = now
    end
    let high_$copy = level
  end

  let done = 1
  let limit = 1
  foreach copy a c d
    if spikes_$copy lt spikes_needed
      let done = 0
      let candidate = last_$copy + gap
      if candidate lt limit
        let limit = candidate
      end
    end
  end

  if done eq 0
    if now ge limit
      echo "error: a copy fired no spike in the $&gap s before $&now s, with $&spikes_a, $&spikes_c and $&spikes_d spikes of copies a, c and d, so the run stops at its cap"
      quit 1
    end
    delete all
    foreach copy a c d
      if high_$copy eq 1
        stop when v(out$copy) < $&half
      else
        stop when v(out$copy) > $&half
      end
    end
    stop when time > $&limit
    resume
  end
end
echo "soma: $&spikes_needed spikes of every firing copy by $&now s"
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
.endc
.end
