ideal integrate-and-fire copies with known thresholds

* supply seen by the search, and a known 1.5 pA off-branch leak
vddn vddn 0 pwl(0 0 10u 0.3)
vleak memleak 0 pwl(0 0 10u 0.15)
rleak memleak 0 100g

.param iin0=100p iin1=100p iin2=100p iin3=100p iin4=100p iin5=100p iin6=100p iin7=100p
.param ith0=37p ith1=61p ith2=95p ith3=140p ith4=178p ith5=222p ith6=263p ith7=301p
.model reset sw vt=0.11 vh=0.09 ron=1e10 roff=1e18

* each copy: 1 fF membrane, a sink that saturates at ith, a reset switch from 0.2 V to 0.02 V
iin0 0 feed0 pwl(0 0 100u 0 110u {iin0})
vin0 feed0 mem0 0
cm0 mem0 0 1f
bsink0 mem0 0 i = {ith0}*(1-exp(-max(v(mem0),0)/0.01))
s0 mem0 0 mem0 0 reset
bout0 out0 0 v = 0.3*(1+tanh((v(mem0)-0.15)/0.005))/2

iin1 0 feed1 pwl(0 0 100u 0 110u {iin1})
vin1 feed1 mem1 0
cm1 mem1 0 1f
bsink1 mem1 0 i = {ith1}*(1-exp(-max(v(mem1),0)/0.01))
s1 mem1 0 mem1 0 reset
bout1 out1 0 v = 0.3*(1+tanh((v(mem1)-0.15)/0.005))/2

iin2 0 feed2 pwl(0 0 100u 0 110u {iin2})
vin2 feed2 mem2 0
cm2 mem2 0 1f
bsink2 mem2 0 i = {ith2}*(1-exp(-max(v(mem2),0)/0.01))
s2 mem2 0 mem2 0 reset
bout2 out2 0 v = 0.3*(1+tanh((v(mem2)-0.15)/0.005))/2

iin3 0 feed3 pwl(0 0 100u 0 110u {iin3})
vin3 feed3 mem3 0
cm3 mem3 0 1f
bsink3 mem3 0 i = {ith3}*(1-exp(-max(v(mem3),0)/0.01))
s3 mem3 0 mem3 0 reset
bout3 out3 0 v = 0.3*(1+tanh((v(mem3)-0.15)/0.005))/2

iin4 0 feed4 pwl(0 0 100u 0 110u {iin4})
vin4 feed4 mem4 0
cm4 mem4 0 1f
bsink4 mem4 0 i = {ith4}*(1-exp(-max(v(mem4),0)/0.01))
s4 mem4 0 mem4 0 reset
bout4 out4 0 v = 0.3*(1+tanh((v(mem4)-0.15)/0.005))/2

iin5 0 feed5 pwl(0 0 100u 0 110u {iin5})
vin5 feed5 mem5 0
cm5 mem5 0 1f
bsink5 mem5 0 i = {ith5}*(1-exp(-max(v(mem5),0)/0.01))
s5 mem5 0 mem5 0 reset
bout5 out5 0 v = 0.3*(1+tanh((v(mem5)-0.15)/0.005))/2

iin6 0 feed6 pwl(0 0 100u 0 110u {iin6})
vin6 feed6 mem6 0
cm6 mem6 0 1f
bsink6 mem6 0 i = {ith6}*(1-exp(-max(v(mem6),0)/0.01))
s6 mem6 0 mem6 0 reset
bout6 out6 0 v = 0.3*(1+tanh((v(mem6)-0.15)/0.005))/2

iin7 0 feed7 pwl(0 0 100u 0 110u {iin7})
vin7 feed7 mem7 0
cm7 mem7 0 1f
bsink7 mem7 0 i = {ith7}*(1-exp(-max(v(mem7),0)/0.01))
s7 mem7 0 mem7 0 reset
bout7 out7 0 v = 0.3*(1+tanh((v(mem7)-0.15)/0.005))/2
