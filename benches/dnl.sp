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

* ----------------------------------------------------------------------------
* Comparator channels
* ----------------------------------------------------------------------------
* Each channel holds a latch, the balancing sources at its fine comparator's
* inputs and the offset sources in series with the latch inputs. The
* balancing sources are voltage sources behind 100 kohm, because ideal
* current sources of up to 23 uA into the inputs made the operating point
* fail in more mismatch samples. The inputs are regulated to a few hundred
* ohm, so the current through 100 kohm is set to 0.1 %. The offset sources
* take half a side each to keep the latch common mode.
.subckt dnl_channel CP CN AP AN PHIL B NB VDDA
VBP   sbp 0 0
RBP   sbp CP 100k
VBN   sbn 0 0
RBN   sbn CN 100k
VOP   lp AP 0
VON   ln AN 0
XL    lp ln PHIL B NB VDDA 0 latch
.ends dnl_channel

XCH0   cp0 cn0 ap0 an0 phil b0 nb0 vdda dnl_channel
XCH1   cp1 cn1 ap1 an1 phil b1 nb1 vdda dnl_channel
XCH2   cp2 cn2 ap2 an2 phil b2 nb2 vdda dnl_channel
XCH3   cp3 cn3 ap3 an3 phil b3 nb3 vdda dnl_channel
XCH4   cp4 cn4 ap4 an4 phil b4 nb4 vdda dnl_channel
XCH5   cp5 cn5 ap5 an5 phil b5 nb5 vdda dnl_channel
XCH6   cp6 cn6 ap6 an6 phil b6 nb6 vdda dnl_channel
XCH7   cp7 cn7 ap7 an7 phil b7 nb7 vdda dnl_channel
XCH8   cp8 cn8 ap8 an8 phil b8 nb8 vdda dnl_channel
XCH9   cp9 cn9 ap9 an9 phil b9 nb9 vdda dnl_channel
XCH10  cp10 cn10 ap10 an10 phil b10 nb10 vdda dnl_channel
XCH11  cp11 cn11 ap11 an11 phil b11 nb11 vdda dnl_channel
XCH12  cp12 cn12 ap12 an12 phil b12 nb12 vdda dnl_channel
XCH13  cp13 cn13 ap13 an13 phil b13 nb13 vdda dnl_channel
XCH14  cp14 cn14 ap14 an14 phil b14 nb14 vdda dnl_channel
XCH15  cp15 cn15 ap15 an15 phil b15 nb15 vdda dnl_channel

* The hold latches have two stable states, and an operating point with
* mismatch can fail to pick one, so each is given a starting guess.
.nodeset v(b0)=0 v(nb0)=1 v(b1)=0 v(nb1)=1 v(b2)=0 v(nb2)=1 v(b3)=0 v(nb3)=1 v(b4)=0
+ v(nb4)=1 v(b5)=0 v(nb5)=1 v(b6)=0 v(nb6)=1 v(b7)=0 v(nb7)=1 v(b8)=0 v(nb8)=1
+ v(b9)=0 v(nb9)=1 v(b10)=0 v(nb10)=1 v(b11)=0 v(nb11)=1 v(b12)=0 v(nb12)=1
+ v(b13)=0 v(nb13)=1 v(b14)=0 v(nb14)=1 v(b15)=0 v(nb15)=1

.control
set num_threads=1

* With ngspice's default relative pivot threshold (1e-3) the solver calls
* the matrix singular in some mismatch samples, and gmin stepping, source
* stepping and the transient fallback all stop there; with 1e-5 every one
* of seeds 1 to 30 at tt finds its operating point (lepfold design
* failures, section 2.35).
option pivrel=1e-5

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
* Each operating point read here is the last point of a dc sweep from the
* bottom of the range, where the input sweep below starts too, because the
* midpoint's own operating point has failed in some mismatch samples
* (lepfold design failures, section 2.35).
setplot const
let points = vector(2)*0
let source = vector(16)*0
let front = vector(16)*0
let step = 0.02
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter r.xch{$k}.rbp = 1e12
  alter r.xch{$k}.rbn = 1e12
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
  alter v.xch{$k}.vbp dc = sp
  alter v.xch{$k}.vbn dc = sn
  alter r.xch{$k}.rbp = 1e5
  alter r.xch{$k}.rbn = 1e5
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
  alter v.xch{$k}.vop dc = source[$k]/2
  alter v.xch{$k}.von dc = -source[$k]/2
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
    alter v.xch{$k}.vop dc = source[$k]/2
    alter v.xch{$k}.von dc = -source[$k]/2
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
  alter v.xch{$k}.vop dc = 0
  alter v.xch{$k}.von dc = 0
  alter v.xch{$k}.vbp dc = 0
  alter v.xch{$k}.vbn dc = 0
  alter r.xch{$k}.rbp = 1e12
  alter r.xch{$k}.rbn = 1e12
end
* ngspice's default operating-point settings again, after the bisection's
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
