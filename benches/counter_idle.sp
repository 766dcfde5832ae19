tsuru-dendrite counter idle: synthesised netlist on sg13g2_stdcell transistors
.include build/rtl/spike_counter.spice

* supply ramp, then a reset pulse; clock stopped, window, shift and spike low
vvddl vddl 0 pwl(0 0 10u {vddl})
vrst_src rst_src 0 pwl(0 0 15u 0 15.01u {vddl} 20u {vddl} 20.01u 0 25u 0 25.01u {vddl})
vlow low_src 0 0
rclk low_src clk 1k
rwin low_src win 1k
rshift low_src shift 1k
rspike low_src spike 1k
rrst rst_src rst_n 1k
cclk clk 0 10f
cwin win 0 10f
cshift shift 0 10f
cspike spike 0 10f
crst rst_n 0 10f
csdo sdo 0 10f

xcounter clk rst_n spike win shift sdo vddl 0 spike_counter

.control
set num_threads=1
save i(vvddl) v(sdo)
tran 0.1u 200u
meas tran i_idle avg i(vvddl) from=100u to=200u
meas tran sdo_peak max v(sdo) from=30u to=200u
let idle_na = -i_idle * 1e9
echo "idle_na = $&idle_na"
echo "sdo_peak_v = $&sdo_peak"
.endc
.end
