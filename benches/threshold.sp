threshold current against code

.include cells/soma.spice
.include cells/threshold_bank.spice
.include benches/bench_cells.spice

* stair and cal are cleared and rhold is opened for the free runs
.param stair=1 cal=1 rhold=1
.param tstart=1m iin0=0 iin1=0 iin2=0 iin3=0 iin4=0 iin5=0 iin6=0 iin7=0
.param tstop0=1 tstop1=1 tstop2=1 tstop3=1 tstop4=1 tstop5=1 tstop6=1 tstop7=1

* supplies ramp from 0 V
vddn vddn 0 pwl(0 0 10u {vdd})
vrail rail 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})

* reset holds every membrane low until vddn is up
vreset reset_src 0 pwl(0 0 10u {vddl} 60u {vddl} 60.01u 0)
rreset reset_src reset 1k
creset reset 0 10f

* code lines
rcode0_0 thr0_0 0 1k
rcode0_1 thr0_1 0 1k
rcode0_2 thr0_2 0 1k
rcode1_0 thr1_0 vddl 1k
rcode1_1 thr1_1 0 1k
rcode1_2 thr1_2 0 1k
rcode2_0 thr2_0 0 1k
rcode2_1 thr2_1 vddl 1k
rcode2_2 thr2_2 0 1k
rcode3_0 thr3_0 vddl 1k
rcode3_1 thr3_1 vddl 1k
rcode3_2 thr3_2 0 1k
rcode4_0 thr4_0 0 1k
rcode4_1 thr4_1 0 1k
rcode4_2 thr4_2 vddl 1k
rcode5_0 thr5_0 vddl 1k
rcode5_1 thr5_1 0 1k
rcode5_2 thr5_2 vddl 1k
rcode6_0 thr6_0 0 1k
rcode6_1 thr6_1 vddl 1k
rcode6_2 thr6_2 vddl 1k
rcode7_0 thr7_0 vddl 1k
rcode7_1 thr7_1 vddl 1k
rcode7_2 thr7_2 vddl 1k

* membrane staircase for the held copies
* Levels run from 0.2 to 0.7 of vddn in steps of 0.02 vddn, 200 us each from 1.1 ms on,
* after vk has settled at slow (about 0.8 ms after reset falls). The sensing inverter
* takes most of the 200 us to settle near its trip at slow. stair=0 parks it at the lowest
* level for the free runs.
vstair hold 0 pwl(0 0 10u {0.2*vdd} 1.1m {(0.2+stair*0.00)*vdd} 1.101m {(0.2+stair*0.02)*vdd}
+ 1.3m {(0.2+stair*0.02)*vdd} 1.301m {(0.2+stair*0.04)*vdd} 1.5m {(0.2+stair*0.04)*vdd} 1.501m {(0.2+stair*0.06)*vdd}
+ 1.7m {(0.2+stair*0.06)*vdd} 1.701m {(0.2+stair*0.08)*vdd} 1.9m {(0.2+stair*0.08)*vdd} 1.901m {(0.2+stair*0.10)*vdd}
+ 2.1m {(0.2+stair*0.10)*vdd} 2.101m {(0.2+stair*0.12)*vdd} 2.3m {(0.2+stair*0.12)*vdd} 2.301m {(0.2+stair*0.14)*vdd}
+ 2.5m {(0.2+stair*0.14)*vdd} 2.501m {(0.2+stair*0.16)*vdd} 2.7m {(0.2+stair*0.16)*vdd} 2.701m {(0.2+stair*0.18)*vdd}
+ 2.9m {(0.2+stair*0.18)*vdd} 2.901m {(0.2+stair*0.20)*vdd} 3.1m {(0.2+stair*0.20)*vdd} 3.101m {(0.2+stair*0.22)*vdd}
+ 3.3m {(0.2+stair*0.22)*vdd} 3.301m {(0.2+stair*0.24)*vdd} 3.5m {(0.2+stair*0.24)*vdd} 3.501m {(0.2+stair*0.26)*vdd}
+ 3.7m {(0.2+stair*0.26)*vdd} 3.701m {(0.2+stair*0.28)*vdd} 3.9m {(0.2+stair*0.28)*vdd} 3.901m {(0.2+stair*0.30)*vdd}
+ 4.1m {(0.2+stair*0.30)*vdd} 4.101m {(0.2+stair*0.32)*vdd} 4.3m {(0.2+stair*0.32)*vdd} 4.301m {(0.2+stair*0.34)*vdd}
+ 4.5m {(0.2+stair*0.34)*vdd} 4.501m {(0.2+stair*0.36)*vdd} 4.7m {(0.2+stair*0.36)*vdd} 4.701m {(0.2+stair*0.38)*vdd}
+ 4.9m {(0.2+stair*0.38)*vdd} 4.901m {(0.2+stair*0.40)*vdd} 5.1m {(0.2+stair*0.40)*vdd} 5.101m {(0.2+stair*0.42)*vdd}
+ 5.3m {(0.2+stair*0.42)*vdd} 5.301m {(0.2+stair*0.44)*vdd} 5.5m {(0.2+stair*0.44)*vdd} 5.501m {(0.2+stair*0.46)*vdd}
+ 5.7m {(0.2+stair*0.46)*vdd} 5.701m {(0.2+stair*0.48)*vdd} 5.9m {(0.2+stair*0.48)*vdd} 5.901m {(0.2+stair*0.50)*vdd})

* mirror calibration into the held node, 4 pA to 2 nA
xcal0 calfeed0 rail 0 input_source iin={cal*4e-12} tstart=100u
vcal0 calfeed0 hold 0
xcal1 calfeed1 rail 0 input_source iin={cal*8e-12} tstart=100u
vcal1 calfeed1 hold 0
xcal2 calfeed2 rail 0 input_source iin={cal*16e-12} tstart=100u
vcal2 calfeed2 hold 0
xcal3 calfeed3 rail 0 input_source iin={cal*32e-12} tstart=100u
vcal3 calfeed3 hold 0
xcal4 calfeed4 rail 0 input_source iin={cal*64e-12} tstart=100u
vcal4 calfeed4 hold 0
xcal5 calfeed5 rail 0 input_source iin={cal*128e-12} tstart=100u
vcal5 calfeed5 hold 0
xcal6 calfeed6 rail 0 input_source iin={cal*256e-12} tstart=100u
vcal6 calfeed6 hold 0
xcal7 calfeed7 rail 0 input_source iin={cal*512e-12} tstart=100u
vcal7 calfeed7 hold 0
xcal8 calfeed8 rail 0 input_source iin={cal*1024e-12} tstart=100u
vcal8 calfeed8 hold 0
xcal9 calfeed9 rail 0 input_source iin={cal*2048e-12} tstart=100u
vcal9 calfeed9 hold 0

* copies at codes 0 to 7
* A copy's membrane is held on the staircase through rhold and released for the free runs,
* where rhold goes to 1e15 Ohm (0.2 fA at the trip).
vh0 hold held0 0
rhold0 held0 mem0 {rhold}
vin0 feed0 mem0 0
xin0 feed0 rail 0 input_source iin={iin0} tstart={tstart} tstop={tstop0}
xsoma0 mem0 out0 outb0 vk0 ib0 reset vddn 0 soma
xbank0 mem0 vk0 thr0_0 thr0_1 thr0_2 vddn 0 threshold_bank
xbias0 ib0 vddn 0 bias_source
caxon0 out0 0 2f
caxonb0 outb0 0 2f

vh1 hold held1 0
rhold1 held1 mem1 {rhold}
vin1 feed1 mem1 0
xin1 feed1 rail 0 input_source iin={iin1} tstart={tstart} tstop={tstop1}
xsoma1 mem1 out1 outb1 vk1 ib1 reset vddn 0 soma
xbank1 mem1 vk1 thr1_0 thr1_1 thr1_2 vddn 0 threshold_bank
xbias1 ib1 vddn 0 bias_source
caxon1 out1 0 2f
caxonb1 outb1 0 2f

vh2 hold held2 0
rhold2 held2 mem2 {rhold}
vin2 feed2 mem2 0
xin2 feed2 rail 0 input_source iin={iin2} tstart={tstart} tstop={tstop2}
xsoma2 mem2 out2 outb2 vk2 ib2 reset vddn 0 soma
xbank2 mem2 vk2 thr2_0 thr2_1 thr2_2 vddn 0 threshold_bank
xbias2 ib2 vddn 0 bias_source
caxon2 out2 0 2f
caxonb2 outb2 0 2f

vh3 hold held3 0
rhold3 held3 mem3 {rhold}
vin3 feed3 mem3 0
xin3 feed3 rail 0 input_source iin={iin3} tstart={tstart} tstop={tstop3}
xsoma3 mem3 out3 outb3 vk3 ib3 reset vddn 0 soma
xbank3 mem3 vk3 thr3_0 thr3_1 thr3_2 vddn 0 threshold_bank
xbias3 ib3 vddn 0 bias_source
caxon3 out3 0 2f
caxonb3 outb3 0 2f

vh4 hold held4 0
rhold4 held4 mem4 {rhold}
vin4 feed4 mem4 0
xin4 feed4 rail 0 input_source iin={iin4} tstart={tstart} tstop={tstop4}
xsoma4 mem4 out4 outb4 vk4 ib4 reset vddn 0 soma
xbank4 mem4 vk4 thr4_0 thr4_1 thr4_2 vddn 0 threshold_bank
xbias4 ib4 vddn 0 bias_source
caxon4 out4 0 2f
caxonb4 outb4 0 2f

vh5 hold held5 0
rhold5 held5 mem5 {rhold}
vin5 feed5 mem5 0
xin5 feed5 rail 0 input_source iin={iin5} tstart={tstart} tstop={tstop5}
xsoma5 mem5 out5 outb5 vk5 ib5 reset vddn 0 soma
xbank5 mem5 vk5 thr5_0 thr5_1 thr5_2 vddn 0 threshold_bank
xbias5 ib5 vddn 0 bias_source
caxon5 out5 0 2f
caxonb5 outb5 0 2f

vh6 hold held6 0
rhold6 held6 mem6 {rhold}
vin6 feed6 mem6 0
xin6 feed6 rail 0 input_source iin={iin6} tstart={tstart} tstop={tstop6}
xsoma6 mem6 out6 outb6 vk6 ib6 reset vddn 0 soma
xbank6 mem6 vk6 thr6_0 thr6_1 thr6_2 vddn 0 threshold_bank
xbias6 ib6 vddn 0 bias_source
caxon6 out6 0 2f
caxonb6 outb6 0 2f

vh7 hold held7 0
rhold7 held7 mem7 {rhold}
vin7 feed7 mem7 0
xin7 feed7 rail 0 input_source iin={iin7} tstart={tstart} tstop={tstop7}
xsoma7 mem7 out7 outb7 vk7 ib7 reset vddn 0 soma
xbank7 mem7 vk7 thr7_0 thr7_1 thr7_2 vddn 0 threshold_bank
xbias7 ib7 vddn 0 bias_source
caxon7 out7 0 2f
caxonb7 outb7 0 2f

* off branches at code 0, mem held at mid-supply, vk from an idle soma
xsoma8 mem8 out8 outb8 vk8 ib8 reset vddn 0 soma
xbias8 ib8 vddn 0 bias_source
xleak memleak vk8 0 0 0 vddn 0 threshold_bank
vleak memleak 0 pwl(0 0 10u {vdd/2})

.csparam supply={vdd}
.csparam start={tstart}
.control
set num_threads=1
save v(hold) i(vh0) i(vh1) i(vh2) i(vh3) i(vh4) i(vh5) i(vh6) i(vh7)
+ v(xsoma0.sense) v(xsoma1.sense) v(xsoma2.sense) v(xsoma3.sense)
+ v(xsoma4.sense) v(xsoma5.sense) v(xsoma6.sense) v(xsoma7.sense)
+ i(vcal0) i(vcal1) i(vcal2) i(vcal3) i(vcal4) i(vcal5) i(vcal6) i(vcal7) i(vcal8) i(vcal9)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
+ i(vin0) i(vin1) i(vin2) i(vin3) i(vin4) i(vin5) i(vin6) i(vin7)
+ i(vleak) v(vk8) v(ib8)

setplot const
let half = 0.5*supply
let step = 0.02*supply
let itr = vector(8)*0 - 1
let level = vector(8)*0
let index = vector(8)*0
let gain = vector(80)*0 + 1
let applied = vector(16)*0
let delivered = vector(16)*0
let fired = vector(16)*0
let stop = vector(8)*0
let trip = 0
let cmem = 0
let off_leak = 0
let vk_offset = 0
let tau = 1
let trial = 0
let ton = 0
let tstop = 0
let tmax = 0
let pass = 0

* hold the membranes on the staircase
tran 1u 6.1m 0 5u

* copy the sense nodes to names that a loop can build
* A loop variable cannot stand before a dot in a node name.
let sense0 = v(xsoma0.sense)
let sense1 = v(xsoma1.sense)
let sense2 = v(xsoma2.sense)
let sense3 = v(xsoma3.sense)
let sense4 = v(xsoma4.sense)
let sense5 = v(xsoma5.sense)
let sense6 = v(xsoma6.sense)
let sense7 = v(xsoma7.sense)

* take each copy's largest held current below its own trip
* The sodium feedback makes the net current fall well before the trip at fast, so a copy
* held at the DC trip reads its threshold low there, or even negative. The current of the
* idle input mirror (16 pA at fast) is added to that of the holding source.
let n = 0
let last_sense = const.supply
while n < 26
  let tend = 1.1e-3 + n*2e-4
  let window = (time ge tend - 50e-6) * (time le tend)
  let memv = mean(v(hold)*window)/mean(window)
  foreach k 0 1 2 3 4 5 6 7
    let held = mean((i(vh$k) + i(vin$k))*window)/mean(window)
    let sensed = mean(sense$k*window)/mean(window)
    if sensed gt const.half
      if held gt const.itr[$k]
        let const.itr[$k] = held
        let const.level[$k] = memv
        let const.index[$k] = n
      end
    end
  end

  * interpolate the trip of code 0 between the two levels around it
  * At slow the sensing node needs about 1 ms to settle near its trip, so this reads
  * about 25 mV above the DC trip there and sizes the trials on the long side.
  let sensed = mean(sense0*window)/mean(window)
  if const.trip eq 0
    if sensed le const.half
      let const.trip = memv - const.step*(const.half - sensed)/(last_sense - sensed)
    end
  end
  let last_sense = sensed
  let n = n + 1
end

* calibrate the bench mirrors at each copy's level
foreach k 0 1 2 3 4 5 6 7
  let tend = 1.1e-3 + const.index[$k]*2e-4
  let window = (time ge tend - 50e-6) * (time le tend)
  foreach j 0 1 2 3 4 5 6 7 8 9
    let const.gain[10*$k + $j] = mean(i(vcal$j)*window)/mean(window)/(4e-12*2^$j)
  end
end

* membrane capacitance from the charge of the first step at code 0
meas tran step_charge integ i(vh0) from=1.1e-3 to=1.3e-3
let tail = (time ge 1.25e-3)*(time le 1.3e-3)
let settled = mean(i(vh0)*tail)/mean(tail)
let const.cmem = (step_charge - settled*2e-4)/const.step

* off-branch leakage and vk offset at rest
meas tran leak avg i(vleak) from=4m to=6.1m
meas tran vk_rest avg v(vk8) from=4m to=6.1m
meas tran ibias_rest avg v(ib8) from=4m to=6.1m
let const.off_leak = -leak
let const.vk_offset = vk_rest - ibias_rest

* size the trials
* Near the threshold the net charging current is a few percent of i_tr, so a copy at 1.05
* needs about nine of its own time constants C_m V_trip / i_tr to fire. Each copy gets
* twenty, and at least five of code 0, and its input stops after that to save spikes.
* The run is capped at 20 ms.
setplot const
if itr[0] gt 0
  let tau = cmem*trip/itr[0]
end
let ton = start + 10e-6
let trial = 5*tau
foreach k 0 1 2 3 4 5 6 7
  let own = 5*tau
  if itr[$k] gt 0
    let own = 20*cmem*trip/itr[$k]
  end
  if own lt 5*tau
    let own = 5*tau
  end
  if own gt 20e-3
    let own = 20e-3
  end
  let stop[$k] = ton + own
  if own gt trial
    let trial = own
  end
end
let tstop = ton + trial + 20e-6
let tmax = trial/500

* run the free copies at 0.95 and then 1.05 of their thresholds
* Each mirror is set by its calibrated gain, interpolated on a log scale, because at fast
* the bench mirror delivers about 10% more than it is set to near 90 pA.
alterparam stair = 0
alterparam cal = 0
alterparam rhold = 1e15
foreach scale 0.95 1.05
  foreach k 0 1 2 3 4 5 6 7
    let target = $scale*const.itr[$k]
    let const.applied[$k + 8*const.pass] = target
    let value = 0
    if target gt 0
      let octave = ln(target/4e-12)/ln(2)
      if octave lt 0
        let octave = 0
      end
      if octave gt 8.999
        let octave = 8.999
      end
      let lower = floor(octave)
      let low_gain = const.gain[10*$k + lower]
      let high_gain = const.gain[10*$k + lower + 1]
      let value = target/(low_gain + (octave - lower)*(high_gain - low_gain))
    end
    alterparam iin$k = $&value
    let value = const.stop[$k]
    alterparam tstop$k = $&value
  end
  reset
  tran $&const.tmax $&const.tstop 0 $&const.tmax
  foreach k 0 1 2 3 4 5 6 7
    let slot = $k + 8*const.pass
    let peak = vecmax(v(out$k)*(time gt const.start))
    let tend = const.stop[$k]
    if peak gt const.half
      let const.fired[slot] = 1
      meas tran first_spike when v(out$k)=$&const.half rise=1 from=$&const.start
      let tend = first_spike
      if tend lt const.ton + 1e-6
        let tend = const.ton + 1e-6
      end
    end
    meas tran input avg i(vin$k) from=$&const.ton to=$&tend
    let const.delivered[slot] = input
  end
  let const.pass = const.pass + 1
end

* write the record for the post script
setplot const
echo trip $&trip > threshold.txt
echo cmem $&cmem >> threshold.txt
echo trial $&trial $&tau >> threshold.txt
foreach k 0 1 2 3 4 5 6 7
  let high = $k + 8
  let a = itr[$k]
  let b = level[$k]
  let c = applied[$k]
  let d = delivered[$k]
  let e = fired[$k]
  let f = applied[high]
  let g = delivered[high]
  let h = fired[high]
  echo copy $k $&a $&b $&c $&d $&e $&f $&g $&h >> threshold.txt
end
echo off_leak $&off_leak >> threshold.txt
echo vk_offset $&vk_offset >> threshold.txt
echo end >> threshold.txt
.endc
.end
