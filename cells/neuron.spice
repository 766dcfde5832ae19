* tsuru-dendrite neuron

.subckt neuron in ibias den_a den_b den_c test_i test_o spike_l thr0 thr1 thr2
+ wa0 wa1 wa2 wb0 wb1 wb2 wc0 wc1 wc2 sel_a sel_b sel_c reset vddn vddl vss

* soma and threshold trim
xsoma in out out_b vk ibias reset vddn vss soma
xbank in vk thr0 thr1 thr2 vddn vss threshold_bank

* axon and level shifter
xaxon out spike spike_b vp hold ibias vddn vss axon
xshift spike spike_b spike_l vddl vss level_shifter

* dendrites
xden_a vp wa0 wa1 wa2 array_a vddn vss dendrite
xden_b vp wb0 wb1 wb2 array_b vddn vss dendrite
xden_c vp wc0 wc1 wc2 array_c vddn vss dendrite

* test access
xmux array_a array_b array_c den_a den_b den_c vp test_i test_o sel_a sel_b sel_c hold
+ vddn vddl vss test_mux

.ends neuron
