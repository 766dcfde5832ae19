mirror: dendrite A codes 0 to 7 in test mode

.include cells/axon.spice
.include cells/dendrite.spice
.include cells/test_mux.spice
.include benches/bench_cells.spice

* supplies, VDDL first
vvddl vddl 0 pwl(0 0 10u {vddl})
vvddn vddn 0 pwl(0 0 10u 0 20u {vdd})

* test mode: sel_a high through the select line impedance
vsel_a sel_a_src 0 pwl(0 0 10u {vddl})
rsel_a sel_a_src sel_a 1k
rsel_b sel_b 0 1k
rsel_c sel_c 0 1k

* dendrite A code lines, one code every 60 us from 600 us
vwa0 wa0_src 0 pwl(0 0 660.00u 0 660.01u {vddl} 720.00u {vddl} 720.01u 0 780.00u 0 780.01u {vddl} 840.00u {vddl} 840.01u 0 900.00u 0 900.01u {vddl} 960.00u {vddl} 960.01u 0 1020.00u 0 1020.01u {vddl})
vwa1 wa1_src 0 pwl(0 0 720.00u 0 720.01u {vddl} 840.00u {vddl} 840.01u 0 960.00u 0 960.01u {vddl})
vwa2 wa2_src 0 pwl(0 0 840.00u 0 840.01u {vddl})
rwa0 wa0_src wa0 1k
rwa1 wa1_src wa1 1k
rwa2 wa2_src wa2 1k

* B and C at code 0
rwb0 wb0 0 1k
rwb1 wb1 0 1k
rwb2 wb2 0 1k
rwc0 wc0 0 1k
rwc1 wc1 0 1k
rwc2 wc2 0 1k

* axon with its input tied off, its reference from a replica of the soma's
xaxon 0 spike spike_b vp hold ibias vddn 0 axon
xbias ibias vddn 0 bias_source
xreplica_1 ibias ibias replica_1 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xreplica_2 replica_1 ibias replica_2 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xreplica_3 replica_2 ibias replica_3 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xreplica_4 replica_3 ibias 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cls_spike spike 0 2f
cls_spike_b spike_b 0 2f

* dendrites and test mux
xden_a vp wa0 wa1 wa2 a_in vddn 0 dendrite
xden_b vp wb0 wb1 wb2 b_in vddn 0 dendrite
xden_c vp wc0 wc1 wc2 c_in vddn 0 dendrite
xmux a_in b_in c_in den_a den_b den_c vp test_i test_o sel_a sel_b sel_c hold vddn vddl 0 test_mux

* resting next-stage membranes on the den ports
vden_a den_a 0 0
vden_b den_b 0 0
vden_c den_c 0 0

* tester: 0.5 nA sunk from test_i behind 1 pF of pin, test_o held at 0.1 V
ctest_i test_i 0 1p
vmeter_i test_i test_i_sink 0
isink test_i_sink 0 0.5n
vtest_o test_o 0 0.1

.control
set num_threads=1
save vp i(vtest_o) i(vmeter_i)
tran 1u 1080u

* average each code over the last 30 us of its 60 us slot
meas tran code_0 avg i(vtest_o) from=630u to=660u
meas tran code_1 avg i(vtest_o) from=690u to=720u
meas tran code_2 avg i(vtest_o) from=750u to=780u
meas tran code_3 avg i(vtest_o) from=810u to=840u
meas tran code_4 avg i(vtest_o) from=870u to=900u
meas tran code_5 avg i(vtest_o) from=930u to=960u
meas tran code_6 avg i(vtest_o) from=990u to=1020u
meas tran code_7 avg i(vtest_o) from=1050u to=1080u
meas tran test_i_a avg i(vmeter_i) from=630u to=1080u
meas tran vp_mean avg v(vp) from=630u to=1080u

* hand the eight currents and the test_i meter to the post script
echo "code_a $&code_0 $&code_1 $&code_2 $&code_3 $&code_4 $&code_5 $&code_6 $&code_7" > mirror_codes.txt
echo "test_i_meter $&test_i_a" >> mirror_codes.txt
.endc
.end
