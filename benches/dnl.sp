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
* Each is a voltage source behind 100 kohm. Ideal current sources of up to
* 23 uA into the inputs made the operating point fail in more mismatch
* samples. The inputs are regulated to a few hundred ohm, so the current
* through 100 kohm is set to 0.1 %.
VBP0  sbp0 0 0
RBP0  sbp0 cp0 100k
VBN0  sbn0 0 0
RBN0  sbn0 cn0 100k
VBP1  sbp1 0 0
RBP1  sbp1 cp1 100k
VBN1  sbn1 0 0
RBN1  sbn1 cn1 100k
VBP2  sbp2 0 0
RBP2  sbp2 cp2 100k
VBN2  sbn2 0 0
RBN2  sbn2 cn2 100k
VBP3  sbp3 0 0
RBP3  sbp3 cp3 100k
VBN3  sbn3 0 0
RBN3  sbn3 cn3 100k
VBP4  sbp4 0 0
RBP4  sbp4 cp4 100k
VBN4  sbn4 0 0
RBN4  sbn4 cn4 100k
VBP5  sbp5 0 0
RBP5  sbp5 cp5 100k
VBN5  sbn5 0 0
RBN5  sbn5 cn5 100k
VBP6  sbp6 0 0
RBP6  sbp6 cp6 100k
VBN6  sbn6 0 0
RBN6  sbn6 cn6 100k
VBP7  sbp7 0 0
RBP7  sbp7 cp7 100k
VBN7  sbn7 0 0
RBN7  sbn7 cn7 100k
VBP8  sbp8 0 0
RBP8  sbp8 cp8 100k
VBN8  sbn8 0 0
RBN8  sbn8 cn8 100k
VBP9  sbp9 0 0
RBP9  sbp9 cp9 100k
VBN9  sbn9 0 0
RBN9  sbn9 cn9 100k
VBP10  sbp10 0 0
RBP10  sbp10 cp10 100k
VBN10  sbn10 0 0
RBN10  sbn10 cn10 100k
VBP11  sbp11 0 0
RBP11  sbp11 cp11 100k
VBN11  sbn11 0 0
RBN11  sbn11 cn11 100k
VBP12  sbp12 0 0
RBP12  sbp12 cp12 100k
VBN12  sbn12 0 0
RBN12  sbn12 cn12 100k
VBP13  sbp13 0 0
RBP13  sbp13 cp13 100k
VBN13  sbn13 0 0
RBN13  sbn13 cn13 100k
VBP14  sbp14 0 0
RBP14  sbp14 cp14 100k
VBN14  sbn14 0 0
RBN14  sbn14 cn14 100k
VBP15  sbp15 0 0
RBP15  sbp15 cp15 100k
VBN15  sbn15 0 0
RBN15  sbn15 cn15 100k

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
*
* The operating point at the midpoint fails gmin and source stepping in some
* mismatch samples on the merged extraction of the core, but converges at
* the bottom of the range. Each one read here is therefore the last point of
* a dc sweep from the bottom.
setplot const
let points = vector(2)*0
let source = vector(16)*0
let front = vector(16)*0
let step = 0.02
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rbp$k = 1e12
  alter rbn$k = 1e12
end
dc VDIN -0.46 0 0.002
let points[0] = length(v(vdda))
if points[0] < 231
  echo "error: no operating point at the input's midpoint"
  quit 1
end
let last = points[0] - 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let half = (i(vmn$k)[last] - i(vmp$k)[last])/2
  let sp = v(cp$k)[last] + half*1e5
  let sn = v(cn$k)[last] - half*1e5
  alter vbp$k dc = sp
  alter vbn$k dc = sn
  alter rbp$k = 1e5
  alter rbn$k = 1e5
end
destroy $curplot
setplot const
let points[0] = 0
dc VDIN -0.46 0 0.002
let points[0] = length(v(vdda))
if points[0] < 231
  echo "error: no balanced operating point"
  quit 1
end
let last = points[0] - 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let front[$k] = v(ap$k)[last] - v(an$k)[last]
  let source[$k] = -front[$k]
end
destroy $curplot
setplot const

* The ten rounds are one transient, paused while each strobe is high and
* resumed with the new search values, so the operating point is solved once.
* The first search values go in at a pause before the first strobe. That
* operating point is a 2 us transient from zero with the sources held,
* because the transient fallback after failed stepping starts from the
* failed state and fails too. A ramp from the bottom of the range left
* offsets of up to 5 mV still settling at the strobes.
optran 0 0 0 1n 2u 0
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
let reached = vector(2)*0
let reached[0] = time[length(time) - 1]
if reached[0] < 50.9e-9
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
  alter vbp$k dc = 0
  alter vbn$k dc = 0
  alter rbp$k = 1e12
  alter rbn$k = 1e12
end
optran 1 1 1 100n 10u 0
let points[0] = 0
dc VDIN -0.46 0.46 0.002
let points[0] = length(v(vdda))
if points[0] < 461
  echo "error: the input sweep stopped after $&points points"
  quit 1
end
wrdata dnl_sweep.txt v(ap0,an0) v(ap1,an1) v(ap2,an2) v(ap3,an3) v(ap4,an4) v(ap5,an5) v(ap6,an6) v(ap7,an7) v(ap8,an8) v(ap9,an9) v(ap10,an10) v(ap11,an11) v(ap12,an12) v(ap13,an13) v(ap14,an14) v(ap15,an15)
.endc
.end
