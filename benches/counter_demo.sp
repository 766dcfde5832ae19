tsuru-dendrite counter demo: level shifter into the co-simulated RTL counter
.include cells/level_shifter.spice
.include benches/counter_cosim.spice
.model counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/spike_counter.vvp"]

* supplies ramp from 0 V, logic first
vvddl vddl 0 pwl(0 0 10u {vddl})
vvddn vddn 0 pwl(0 0 20u 0 30u {vdd})

* thirteen inverted spike pulses at VDDN, 2 us wide, 5 us apart, from 45 us
vpulse_b pulse_b 0 pulse({vdd} 0 45u 20n 20n 2u 5u 13)

* axon-like output stages, spike_b one stage after spike
xdrv_bp spike pulse_b vddn vddn sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xdrv_bn spike pulse_b 0 0 sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xdrv_cp spike_b spike vddn vddn sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xdrv_cn spike_b spike 0 0 sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
cwire_spike spike 0 1f
cwire_spike_b spike_b 0 1f

xshift spike spike_b spike_l vddl 0 level_shifter
cwire_spike_l spike_l 0 5f

* tester lines through 1 kOhm with 10 ns edges: 2 MHz clock, reset pulse,
* window from 40.1 us to 110.1 us, shift from the falling clock edge at 112.75 us
* Reset is pulsed once VDDL is up, because the RTL flops reset on a falling
* edge of rst_n and the bridge starts the line low without one.
vclk_src clk_src 0 pulse(0 {vddl} 0 10n 10n 240n 500n)
vrst_src rst_src 0 pwl(0 0 15u 0 15.01u {vddl} 20u {vddl} 20.01u 0 35u 0 35.01u {vddl})
vwin_src win_src 0 pwl(0 0 40.1u 0 40.11u {vddl} 110.1u {vddl} 110.11u 0)
vshift_src shift_src 0 pwl(0 0 112.75u 0 112.76u {vddl} 119.75u {vddl} 119.76u 0)
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rwin win_src win 1k
rshift shift_src shift 1k
cclk clk 0 10f
crst rst_n 0 10f
cwin win 0 10f
cshift shift 0 10f

xcounter clk rst_n spike_l win shift sdo vddl 0 counter_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(spike) v(clk) v(win) v(shift) v(sdo) v(vddl) v(vddn)
tran 5n 122u
wrdata counter_demo.data v(spike) v(clk) v(win) v(shift) v(sdo) v(vddl) v(vddn)
.endc
.end
