threshold current against code

.include cells/soma.spice
.include cells/threshold_bank.spice
.include benches/bench_cells.spice

* Tighten abstol and chgtol because the signal currents are picoamperes. The default
* abstol of 1 pA is as large as the signals and stalls the fast corner with
* 'timestep too small'.
.options abstol=1e-15 chgtol=1e-17

* trial inputs, set by the search below
.param iin0=100p iin1=100p iin2=100p iin3=100p iin4=100p iin5=100p iin6=100p iin7=100p

* supplies ramp from 0 V
vddn vddn 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})

* eight copies at codes 0 to 7, each on its own input rail and bias
vrail0 rail0 0 pwl(0 0 10u {vdd})
vin0 feed0 mem0 0
xin0 feed0 rail0 0 input_source iin={iin0} tstart=100u
xsoma0 mem0 out0 outb0 vk0 ib0 vddn 0 soma
xbank0 mem0 vk0 thr0_0 thr0_1 thr0_2 0 threshold_bank
xbias0 ib0 vddn 0 bias_source
caxon0 out0 0 2f
caxonb0 outb0 0 2f
rthr0_0 thr0_0 0 1k
rthr0_1 thr0_1 0 1k
rthr0_2 thr0_2 0 1k

vrail1 rail1 0 pwl(0 0 10u {vdd})
vin1 feed1 mem1 0
xin1 feed1 rail1 0 input_source iin={iin1} tstart=100u
xsoma1 mem1 out1 outb1 vk1 ib1 vddn 0 soma
xbank1 mem1 vk1 thr1_0 thr1_1 thr1_2 0 threshold_bank
xbias1 ib1 vddn 0 bias_source
caxon1 out1 0 2f
caxonb1 outb1 0 2f
rthr1_0 thr1_0 vddl 1k
rthr1_1 thr1_1 0 1k
rthr1_2 thr1_2 0 1k

vrail2 rail2 0 pwl(0 0 10u {vdd})
vin2 feed2 mem2 0
xin2 feed2 rail2 0 input_source iin={iin2} tstart=100u
xsoma2 mem2 out2 outb2 vk2 ib2 vddn 0 soma
xbank2 mem2 vk2 thr2_0 thr2_1 thr2_2 0 threshold_bank
xbias2 ib2 vddn 0 bias_source
caxon2 out2 0 2f
caxonb2 outb2 0 2f
rthr2_0 thr2_0 0 1k
rthr2_1 thr2_1 vddl 1k
rthr2_2 thr2_2 0 1k

vrail3 rail3 0 pwl(0 0 10u {vdd})
vin3 feed3 mem3 0
xin3 feed3 rail3 0 input_source iin={iin3} tstart=100u
xsoma3 mem3 out3 outb3 vk3 ib3 vddn 0 soma
xbank3 mem3 vk3 thr3_0 thr3_1 thr3_2 0 threshold_bank
xbias3 ib3 vddn 0 bias_source
caxon3 out3 0 2f
caxonb3 outb3 0 2f
rthr3_0 thr3_0 vddl 1k
rthr3_1 thr3_1 vddl 1k
rthr3_2 thr3_2 0 1k

vrail4 rail4 0 pwl(0 0 10u {vdd})
vin4 feed4 mem4 0
xin4 feed4 rail4 0 input_source iin={iin4} tstart=100u
xsoma4 mem4 out4 outb4 vk4 ib4 vddn 0 soma
xbank4 mem4 vk4 thr4_0 thr4_1 thr4_2 0 threshold_bank
xbias4 ib4 vddn 0 bias_source
caxon4 out4 0 2f
caxonb4 outb4 0 2f
rthr4_0 thr4_0 0 1k
rthr4_1 thr4_1 0 1k
rthr4_2 thr4_2 vddl 1k

vrail5 rail5 0 pwl(0 0 10u {vdd})
vin5 feed5 mem5 0
xin5 feed5 rail5 0 input_source iin={iin5} tstart=100u
xsoma5 mem5 out5 outb5 vk5 ib5 vddn 0 soma
xbank5 mem5 vk5 thr5_0 thr5_1 thr5_2 0 threshold_bank
xbias5 ib5 vddn 0 bias_source
caxon5 out5 0 2f
caxonb5 outb5 0 2f
rthr5_0 thr5_0 vddl 1k
rthr5_1 thr5_1 0 1k
rthr5_2 thr5_2 vddl 1k

vrail6 rail6 0 pwl(0 0 10u {vdd})
vin6 feed6 mem6 0
xin6 feed6 rail6 0 input_source iin={iin6} tstart=100u
xsoma6 mem6 out6 outb6 vk6 ib6 vddn 0 soma
xbank6 mem6 vk6 thr6_0 thr6_1 thr6_2 0 threshold_bank
xbias6 ib6 vddn 0 bias_source
caxon6 out6 0 2f
caxonb6 outb6 0 2f
rthr6_0 thr6_0 0 1k
rthr6_1 thr6_1 vddl 1k
rthr6_2 thr6_2 vddl 1k

vrail7 rail7 0 pwl(0 0 10u {vdd})
vin7 feed7 mem7 0
xin7 feed7 rail7 0 input_source iin={iin7} tstart=100u
xsoma7 mem7 out7 outb7 vk7 ib7 vddn 0 soma
xbank7 mem7 vk7 thr7_0 thr7_1 thr7_2 0 threshold_bank
xbias7 ib7 vddn 0 bias_source
caxon7 out7 0 2f
caxonb7 outb7 0 2f
rthr7_0 thr7_0 vddl 1k
rthr7_1 thr7_1 vddl 1k
rthr7_2 thr7_2 vddl 1k

* off branches at code 0, mem held at mid-supply, vk from an idle soma
xsoma8 mem8 out8 outb8 vk8 ib8 vddn 0 soma
xbias8 ib8 vddn 0 bias_source
xleak memleak vk8 0 0 0 0 threshold_bank
vleak memleak 0 pwl(0 0 10u {vdd/2})

.control
set num_threads=1
save v(vddn) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vleak)
+ i(vin0) i(vin1) i(vin2) i(vin3)
+ i(vin4) i(vin5) i(vin6) i(vin7)

* search range in amperes
* The inputs start at 100 us, once vk has settled to the replica level, because a copy whose
* input rises faster than its bias can fire once at power-up. A trial then lasts 600 us, five
* membrane time constants C_m V_trip / 40 pA.
setplot const
let range_low = 10e-12
let range_high = 1e-9
let lo = vector(8)*0 + range_low
let hi = vector(8)*0 + range_high
let applied = vector(8)*0
let measured = vector(8)*0
let low_fired = vector(8)*0
let high_fired = vector(8)*0
let off_leak = 0

* bisect the eight copies side by side on a log scale
repeat 8
  foreach k 0 1 2 3 4 5 6 7
    let trial = sqrt(const.lo[$k]*const.hi[$k])
    alterparam iin$k = $&trial
  end
  reset
  tran 0.5u 710u 0 2u
  let half = 0.5*vecmax(v(vddn))
  foreach k 0 1 2 3 4 5 6 7
    let trial = sqrt(const.lo[$k]*const.hi[$k])
    let peak = vecmax(v(out$k)*(time gt 100e-6))
    meas tran input avg i(vin$k) from=110u to=710u
    let const.applied[$k] = trial
    let const.measured[$k] = input
    if peak gt half
      let const.hi[$k] = trial
    else
      let const.lo[$k] = trial
    end
  end
end

* check the bracket at 0.95 and 1.05 times the result
foreach scale 0.95 1.05
  foreach k 0 1 2 3 4 5 6 7
    let trial = $scale*sqrt(const.lo[$k]*const.hi[$k])
    alterparam iin$k = $&trial
  end
  reset
  tran 0.5u 710u 0 2u
  let half = 0.5*vecmax(v(vddn))
  foreach k 0 1 2 3 4 5 6 7
    let peak = vecmax(v(out$k)*(time gt 100e-6))
    if $scale lt 1
      let const.low_fired[$k] = peak gt half
    else
      let const.high_fired[$k] = peak gt half
    end
  end
end
meas tran leak avg i(vleak) from=110u to=710u
let const.off_leak = -leak

* write the search record for the post script
let a = const.range_low
let b = const.range_high
echo range $&a $&b > threshold.txt
foreach k 0 1 2 3 4 5 6 7
  let a = const.lo[$k]
  let b = const.hi[$k]
  let c = const.applied[$k]
  let d = const.measured[$k]
  let e = const.low_fired[$k]
  let f = const.high_fired[$k]
  echo copy $k $&a $&b $&c $&d $&e $&f >> threshold.txt
end
let a = const.off_leak
echo off_leak $&a >> threshold.txt
echo end >> threshold.txt
.endc
.end
