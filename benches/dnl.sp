lepfold dnl: DC transitions of the core with its fine comparators
* ============================================================================
* dnl.sp   DC transitions of fi_core with comparators and latches
* ============================================================================
* The core, its bias and its fine comparators come from core_fixture.spice.
* Each latch's own offset is found first by bisection on a pair of sources in
* series with its inputs, then the input is swept and dnl_post.py adds the
* offsets.

* ----------------------------------------------------------------------------
* Supplies, bias, strobe
* ----------------------------------------------------------------------------
VDDA  vdda 0 {vdd}
VPD   pd   0 0
VPHIL sphil 0 PULSE(0 {vdd} 1.2n 0.1n 0.1n 2.4n 5n)
RPHIL sphil phil 50

VDIN  din  0 0
.include $ROOT/benches/core_fixture.spice

* balancing sources at the comparator inputs
IBP0   0 cp0 0
IBN0   0 cn0 0
IBP1   0 cp1 0
IBN1   0 cn1 0
IBP2   0 cp2 0
IBN2   0 cn2 0
IBP3   0 cp3 0
IBN3   0 cn3 0
IBP4   0 cp4 0
IBN4   0 cn4 0
IBP5   0 cp5 0
IBN5   0 cn5 0
IBP6   0 cp6 0
IBN6   0 cn6 0
IBP7   0 cp7 0
IBN7   0 cn7 0
IBP8   0 cp8 0
IBN8   0 cn8 0
IBP9   0 cp9 0
IBN9   0 cn9 0
IBP10  0 cp10 0
IBN10  0 cn10 0
IBP11  0 cp11 0
IBN11  0 cn11 0
IBP12  0 cp12 0
IBN12  0 cn12 0
IBP13  0 cp13 0
IBN13  0 cn13 0
IBP14  0 cp14 0
IBN14  0 cn14 0
IBP15  0 cp15 0
IBN15  0 cn15 0

* offset sources, half a side each to keep the latch common mode
VOP0   lp0 ap0 0
VON0   ln0 an0 0
VOP1   lp1 ap1 0
VON1   ln1 an1 0
VOP2   lp2 ap2 0
VON2   ln2 an2 0
VOP3   lp3 ap3 0
VON3   ln3 an3 0
VOP4   lp4 ap4 0
VON4   ln4 an4 0
VOP5   lp5 ap5 0
VON5   ln5 an5 0
VOP6   lp6 ap6 0
VON6   ln6 an6 0
VOP7   lp7 ap7 0
VON7   ln7 an7 0
VOP8   lp8 ap8 0
VON8   ln8 an8 0
VOP9   lp9 ap9 0
VON9   ln9 an9 0
VOP10  lp10 ap10 0
VON10  ln10 an10 0
VOP11  lp11 ap11 0
VON11  ln11 an11 0
VOP12  lp12 ap12 0
VON12  ln12 an12 0
VOP13  lp13 ap13 0
VON13  ln13 an13 0
VOP14  lp14 ap14 0
VON14  ln14 an14 0
VOP15  lp15 ap15 0
VON15  ln15 an15 0

* latches
XL0   lp0 ln0 phil b0 nb0 vdda 0 latch
XL1   lp1 ln1 phil b1 nb1 vdda 0 latch
XL2   lp2 ln2 phil b2 nb2 vdda 0 latch
XL3   lp3 ln3 phil b3 nb3 vdda 0 latch
XL4   lp4 ln4 phil b4 nb4 vdda 0 latch
XL5   lp5 ln5 phil b5 nb5 vdda 0 latch
XL6   lp6 ln6 phil b6 nb6 vdda 0 latch
XL7   lp7 ln7 phil b7 nb7 vdda 0 latch
XL8   lp8 ln8 phil b8 nb8 vdda 0 latch
XL9   lp9 ln9 phil b9 nb9 vdda 0 latch
XL10  lp10 ln10 phil b10 nb10 vdda 0 latch
XL11  lp11 ln11 phil b11 nb11 vdda 0 latch
XL12  lp12 ln12 phil b12 nb12 vdda 0 latch
XL13  lp13 ln13 phil b13 nb13 vdda 0 latch
XL14  lp14 ln14 phil b14 nb14 vdda 0 latch
XL15  lp15 ln15 phil b15 nb15 vdda 0 latch

* The hold latches have two stable states, and an operating point with
* mismatch can fail to pick one, so each is given a starting guess.
.nodeset v(b0)=0 v(nb0)=1 v(b1)=0 v(nb1)=1 v(b2)=0 v(nb2)=1 v(b3)=0 v(nb3)=1 v(b4)=0
+ v(nb4)=1 v(b5)=0 v(nb5)=1 v(b6)=0 v(nb6)=1 v(b7)=0 v(nb7)=1 v(b8)=0 v(nb8)=1
+ v(b9)=0 v(nb9)=1 v(b10)=0 v(nb10)=1 v(b11)=0 v(nb11)=1 v(b12)=0 v(nb12)=1
+ v(b13)=0 v(nb13)=1 v(b14)=0 v(nb14)=1 v(b15)=0 v(nb15)=1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Latch offsets by bisection
* ----------------------------------------------------------------------------
* At the input's midpoint the bench first injects currents that balance
* every comparator input, so each front end sits where it does at its own
* transition. An unbalanced front end has unequal output impedances, and
* the latch's kickback then reads as a false offset of up to 18 mV. The
* series sources then cancel what remains, so each latch sees only the
* search value. One strobe a round, ten rounds from 20 mV down to 20 uV.
setplot const
let source = vector(16)*0
let front = vector(16)*0
let step = 0.02
op
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let half = (i(vmn$k) - i(vmp$k))/2
  alter ibp$k dc = half
  alter ibn$k dc = -half
end
op
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let front[$k] = v(ap$k) - v(an$k)
  let source[$k] = -front[$k]
end

* The ten rounds are one transient, paused while each strobe is high and
* resumed with the new search values, so the operating point is solved once.
* It is the operating point just found, because the first search values go
* in at a pause before the first strobe.
stop when time = 0.5n
let round = 0
while round < 10
  let pause = 3.5e-9 + round*5e-9
  stop when time = $&pause
  let round = round + 1
end
tran 20p 51n
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vop$k dc = source[$k]/2
  alter von$k dc = -source[$k]/2
end
resume
let round = 0
while round < 10
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let decision = v(b$k)[length(v(b$k)) - 1]
    if decision > v(vdda)[0]/2
      let source[$k] = source[$k] - step
    else
      let source[$k] = source[$k] + step
    end
    alter vop$k dc = source[$k]/2
    alter von$k dc = -source[$k]/2
  end
  let step = step/2
  let round = round + 1
  resume
end
delete all
let reached = time[length(time) - 1]
if reached < 50.9e-9
  echo "error: the bisection transient stopped at $&reached s"
  quit 1
end
destroy $curplot
let offset = front + source
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = offset[$k]
  echo "latch_offset_$k = $&value"
end

* ----------------------------------------------------------------------------
* Input sweep
* ----------------------------------------------------------------------------
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vop$k dc = 0
  alter von$k dc = 0
  alter ibp$k dc = 0
  alter ibn$k dc = 0
end
dc VDIN -0.46 0.46 0.002
wrdata dnl_sweep.txt v(ap0,an0) v(ap1,an1) v(ap2,an2) v(ap3,an3) v(ap4,an4) v(ap5,an5) v(ap6,an6) v(ap7,an7) v(ap8,an8) v(ap9,an9) v(ap10,an10) v(ap11,an11) v(ap12,an12) v(ap13,an13) v(ap14,an14) v(ap15,an15)
.endc
.end
