* ideal integrate-and-fire cells with known thresholds

* Each copy's threshold is its sink current between 0.1 V and the trip: 38.5 pA in the
* soma, 25, 60 and 140 pA in the bank's three branches, and 1.5 pA of off-branch leakage,
* so codes 0 to 7 give 40, 65, 100, 125, 180, 205, 240 and 265 pA once vk has settled.
* Below 0.1 V the sink falls off, so a copy at 1.05 fires well inside its trial.

.model fire sw vt=0.085 vh=0.075 ron=1e7 roff=1e18
.model clear sw vt=0.6 vh=0.1 ron=1e6 roff=1e18

* soma with a 20 fF membrane, trip at 0.15 V, reset from 0.16 V to 0.01 V
.subckt soma mem out out_b vk ibias reset vddn vss
cm mem vss 20f
bsink mem vss i = 38.5p*v(vk)/0.122*(1 - exp(-max(v(mem), 0)/0.01))*min(1, 0.9 + v(mem))
bsense sense vss v = v(vddn)*(1 - tanh((v(mem) - 0.15)/0.005))/2
bout out vss v = v(vddn) - v(sense)
bout_b out_b vss v = v(sense)
sfire mem vss mem vss fire
sreset mem vss reset vss clear

* vk rests 2 mV above ibias with a 30 us time constant, at vddn while reset is high
bvk drive vss v = v(reset) > 0.6 ? v(vddn) : v(ibias) + 2m
rvk drive vk 1meg
cvk vk vss 30p
.ends soma

.subckt threshold_bank mem vk thr0 thr1 thr2 vddn vss
bsink mem vss i = ((v(thr0) > 0.6 ? 25p : 0) + (v(thr1) > 0.6 ? 60p : 0) + (v(thr2) > 0.6 ? 140p : 0))
+ *v(vk)/0.122*(1 - exp(-max(v(mem), 0)/0.01))*min(1, 0.9 + v(mem))
+ + 1.5p*(1 - exp(-max(v(mem), 0)/0.01))*min(1, 0.9 + v(mem))
.ends threshold_bank

* bench mirror 1% above its setting with 3 pA at zero input
.subckt input_source out rail vss iin=0.5n tramp=10u tstart=0 tstop=1
iref rail out pwl(0 0 {tstart} 0 {tstart+tramp} {1.01*iin} {tstop} {1.01*iin} {tstop+tramp} 0)
ioffset rail out 3p
.ends input_source

* reference at 0.4 vddn
.subckt bias_source out vddn vss iref=40p tramp=10u
bref out vss v = 0.4*v(vddn)
.ends bias_source
