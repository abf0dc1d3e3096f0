* sb_pass levels, timing and power

vvdd vdd 0 {vdd}

* Level cases: one side tied to a rail and the far side pulled to the other
* rail through 1 Gohm, far above the switch's on resistance and far below its
* off resistance. Instance names give the switch (en1 on, en0 off), the driven
* side and its level. Ports are A B EN EN_N VGND VNB VPB VPWR.
xen1_a0 0 en1_a0_b vdd 0 0 0 vdd vdd sb_pass
ren1_a0 en1_a0_b vdd 1e9
xen1_a1 vdd en1_a1_b vdd 0 0 0 vdd vdd sb_pass
ren1_a1 en1_a1_b 0 1e9
xen1_b0 en1_b0_a 0 vdd 0 0 0 vdd vdd sb_pass
ren1_b0 en1_b0_a vdd 1e9
xen1_b1 en1_b1_a vdd vdd 0 0 0 vdd vdd sb_pass
ren1_b1 en1_b1_a 0 1e9
xen0_a0 0 en0_a0_b 0 vdd 0 0 vdd vdd sb_pass
ren0_a0 en0_a0_b vdd 1e9
xen0_a1 vdd en0_a1_b 0 vdd 0 0 vdd vdd sb_pass
ren0_a1 en0_a1_b 0 1e9
xen0_b0 en0_b0_a 0 0 vdd 0 0 vdd vdd sb_pass
ren0_b0 en0_b0_a vdd 1e9
xen0_b1 en0_b1_a vdd 0 vdd 0 0 vdd vdd sb_pass
ren0_b1 en0_b1_a 0 1e9

* Timing edges as the characteriser takes them: each edge starts at 0.2 ns
* and ramps for 0.04/0.6 ns (a 20% to 80% slew of 0.04 ns), and every free
* side carries 5 fF
.model hold_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e15
.model pull_switch sw vt=0.5 vh=0.1 ron=10k roff=1e15
vrise rise 0 pwl(0 0 0.2n 0 0.266667n {vdd})
vfall fall 0 pwl(0 {vdd} 0.2n {vdd} 0.266667n 0)

* A to B and B to A, switch on. The A to B edges have supplies of their own,
* whose charge gives the energy of each edge.
vab_rise_vpwr ab_rise_vpwr 0 {vdd}
vab_rise_vpb ab_rise_vpb 0 {vdd}
xab_rise rise ab_rise_b vdd 0 0 0 ab_rise_vpb ab_rise_vpwr sb_pass
cab_rise ab_rise_b 0 5f
vab_fall_vpwr ab_fall_vpwr 0 {vdd}
vab_fall_vpb ab_fall_vpb 0 {vdd}
xab_fall fall ab_fall_b vdd 0 0 0 ab_fall_vpb ab_fall_vpwr sb_pass
cab_fall ab_fall_b 0 5f
xba_rise ba_rise_a rise vdd 0 0 0 vdd vdd sb_pass
cba_rise ba_rise_a 0 5f
xba_fall ba_fall_a fall vdd 0 0 0 vdd vdd sb_pass
cba_fall ba_fall_a 0 5f

* EN to B enable: B is held at the other rail until the edge begins
vhold hold 0 pwl(0 1 0.2n 1 0.2001n 0)
xenable_rise vdd enable_rise_b rise fall 0 0 vdd vdd sb_pass
senable_rise enable_rise_b 0 hold 0 hold_switch
cenable_rise enable_rise_b 0 5f
xenable_fall 0 enable_fall_b rise fall 0 0 vdd vdd sb_pass
senable_fall enable_fall_b vdd hold 0 hold_switch
cenable_fall enable_fall_b 0 5f

* EN to B disable: a 10 kohm pull to the other rail closes as the edge begins
vpull pull 0 pwl(0 0 0.2n 0 0.2001n 1)
xdisable_rise 0 disable_rise_b fall rise 0 0 vdd vdd sb_pass
sdisable_rise disable_rise_b vdd pull 0 pull_switch
cdisable_rise disable_rise_b 0 5f
xdisable_fall vdd disable_fall_b fall rise 0 0 vdd vdd sb_pass
sdisable_fall disable_fall_b 0 pull 0 pull_switch
cdisable_fall disable_fall_b 0 5f

* EN to A enable and disable, the same with B driven
xenable_a_rise enable_rise_a vdd rise fall 0 0 vdd vdd sb_pass
senable_a_rise enable_rise_a 0 hold 0 hold_switch
cenable_a_rise enable_rise_a 0 5f
xenable_a_fall enable_fall_a 0 rise fall 0 0 vdd vdd sb_pass
senable_a_fall enable_fall_a vdd hold 0 hold_switch
cenable_a_fall enable_fall_a 0 5f
xdisable_a_rise disable_rise_a 0 fall rise 0 0 vdd vdd sb_pass
sdisable_a_rise disable_rise_a vdd pull 0 pull_switch
cdisable_a_rise disable_rise_a 0 5f
xdisable_a_fall disable_fall_a vdd fall rise 0 0 vdd vdd sb_pass
sdisable_a_fall disable_fall_a 0 pull 0 pull_switch
cdisable_a_fall disable_fall_a 0 5f

* Pin capacitance. Each pin rises at 0.2 ns and falls at 0.45 ns with a slew
* of 0.04 ns, and a 0 V source in series gives its charge. The fall comes
* 0.25 ns after the rise instead of the characteriser's 1 ns, to fit the
* timing run, and both swings settle within 20 ps of their ramps.
*
* The characteriser averages over every side state, and one serves here.
* EN and EN_N are taken with A LO and B HI, whose charge lies between those
* with both sides LO and both HI, 3% to 5% above the mean of all four at tt
* and ss. A and B are taken with the switch off and the other side LO.
vcap_up cap_up 0 pwl(0 0 0.2n 0 0.266667n {vdd} 0.45n {vdd} 0.516667n 0)
vcap_down cap_down 0 pwl(0 {vdd} 0.2n {vdd} 0.266667n 0 0.45n 0 0.516667n {vdd})
vcap_en cap_up cap_en 0
xcap_en 0 vdd cap_en cap_down 0 0 vdd vdd sb_pass
vcap_en_n cap_up cap_en_n 0
xcap_en_n 0 vdd cap_down cap_en_n 0 0 vdd vdd sb_pass
vcap_a cap_up cap_a 0
xcap_a cap_a 0 0 vdd 0 0 vdd vdd sb_pass
vcap_b cap_up cap_b 0
xcap_b 0 cap_b 0 vdd 0 0 vdd vdd sb_pass

* Leakage states, each with a source on every port and a nodeset on every
* net. Names give the switch and both sides.
vleak_en0_a0_b0_vpwr leak_en0_a0_b0_vpwr 0 {vdd}
vleak_en0_a0_b0_vpb leak_en0_a0_b0_vpb 0 {vdd}
vleak_en0_a0_b0_vgnd leak_en0_a0_b0_vgnd 0 0
vleak_en0_a0_b0_vnb leak_en0_a0_b0_vnb 0 0
vleak_en0_a0_b0_a leak_en0_a0_b0_a 0 0
vleak_en0_a0_b0_b leak_en0_a0_b0_b 0 0
vleak_en0_a0_b0_en leak_en0_a0_b0_en 0 0
vleak_en0_a0_b0_en_n leak_en0_a0_b0_en_n 0 {vdd}
xleak_en0_a0_b0 leak_en0_a0_b0_a leak_en0_a0_b0_b leak_en0_a0_b0_en leak_en0_a0_b0_en_n
+ leak_en0_a0_b0_vgnd leak_en0_a0_b0_vnb leak_en0_a0_b0_vpb leak_en0_a0_b0_vpwr sb_pass
.nodeset v(leak_en0_a0_b0_a)=0 v(leak_en0_a0_b0_b)=0 v(leak_en0_a0_b0_en)=0 v(leak_en0_a0_b0_en_n)={vdd}

vleak_en0_a0_b1_vpwr leak_en0_a0_b1_vpwr 0 {vdd}
vleak_en0_a0_b1_vpb leak_en0_a0_b1_vpb 0 {vdd}
vleak_en0_a0_b1_vgnd leak_en0_a0_b1_vgnd 0 0
vleak_en0_a0_b1_vnb leak_en0_a0_b1_vnb 0 0
vleak_en0_a0_b1_a leak_en0_a0_b1_a 0 0
vleak_en0_a0_b1_b leak_en0_a0_b1_b 0 {vdd}
vleak_en0_a0_b1_en leak_en0_a0_b1_en 0 0
vleak_en0_a0_b1_en_n leak_en0_a0_b1_en_n 0 {vdd}
xleak_en0_a0_b1 leak_en0_a0_b1_a leak_en0_a0_b1_b leak_en0_a0_b1_en leak_en0_a0_b1_en_n
+ leak_en0_a0_b1_vgnd leak_en0_a0_b1_vnb leak_en0_a0_b1_vpb leak_en0_a0_b1_vpwr sb_pass
.nodeset v(leak_en0_a0_b1_a)=0 v(leak_en0_a0_b1_b)={vdd} v(leak_en0_a0_b1_en)=0 v(leak_en0_a0_b1_en_n)={vdd}

vleak_en0_a1_b0_vpwr leak_en0_a1_b0_vpwr 0 {vdd}
vleak_en0_a1_b0_vpb leak_en0_a1_b0_vpb 0 {vdd}
vleak_en0_a1_b0_vgnd leak_en0_a1_b0_vgnd 0 0
vleak_en0_a1_b0_vnb leak_en0_a1_b0_vnb 0 0
vleak_en0_a1_b0_a leak_en0_a1_b0_a 0 {vdd}
vleak_en0_a1_b0_b leak_en0_a1_b0_b 0 0
vleak_en0_a1_b0_en leak_en0_a1_b0_en 0 0
vleak_en0_a1_b0_en_n leak_en0_a1_b0_en_n 0 {vdd}
xleak_en0_a1_b0 leak_en0_a1_b0_a leak_en0_a1_b0_b leak_en0_a1_b0_en leak_en0_a1_b0_en_n
+ leak_en0_a1_b0_vgnd leak_en0_a1_b0_vnb leak_en0_a1_b0_vpb leak_en0_a1_b0_vpwr sb_pass
.nodeset v(leak_en0_a1_b0_a)={vdd} v(leak_en0_a1_b0_b)=0 v(leak_en0_a1_b0_en)=0 v(leak_en0_a1_b0_en_n)={vdd}

vleak_en1_a0_b0_vpwr leak_en1_a0_b0_vpwr 0 {vdd}
vleak_en1_a0_b0_vpb leak_en1_a0_b0_vpb 0 {vdd}
vleak_en1_a0_b0_vgnd leak_en1_a0_b0_vgnd 0 0
vleak_en1_a0_b0_vnb leak_en1_a0_b0_vnb 0 0
vleak_en1_a0_b0_a leak_en1_a0_b0_a 0 0
vleak_en1_a0_b0_b leak_en1_a0_b0_b 0 0
vleak_en1_a0_b0_en leak_en1_a0_b0_en 0 {vdd}
vleak_en1_a0_b0_en_n leak_en1_a0_b0_en_n 0 0
xleak_en1_a0_b0 leak_en1_a0_b0_a leak_en1_a0_b0_b leak_en1_a0_b0_en leak_en1_a0_b0_en_n
+ leak_en1_a0_b0_vgnd leak_en1_a0_b0_vnb leak_en1_a0_b0_vpb leak_en1_a0_b0_vpwr sb_pass
.nodeset v(leak_en1_a0_b0_a)=0 v(leak_en1_a0_b0_b)=0 v(leak_en1_a0_b0_en)={vdd} v(leak_en1_a0_b0_en_n)=0

vleak_en0_a1_b1_vpwr leak_en0_a1_b1_vpwr 0 {vdd}
vleak_en0_a1_b1_vpb leak_en0_a1_b1_vpb 0 {vdd}
vleak_en0_a1_b1_vgnd leak_en0_a1_b1_vgnd 0 0
vleak_en0_a1_b1_vnb leak_en0_a1_b1_vnb 0 0
vleak_en0_a1_b1_a leak_en0_a1_b1_a 0 {vdd}
vleak_en0_a1_b1_b leak_en0_a1_b1_b 0 {vdd}
vleak_en0_a1_b1_en leak_en0_a1_b1_en 0 0
vleak_en0_a1_b1_en_n leak_en0_a1_b1_en_n 0 {vdd}
xleak_en0_a1_b1 leak_en0_a1_b1_a leak_en0_a1_b1_b leak_en0_a1_b1_en leak_en0_a1_b1_en_n
+ leak_en0_a1_b1_vgnd leak_en0_a1_b1_vnb leak_en0_a1_b1_vpb leak_en0_a1_b1_vpwr sb_pass
.nodeset v(leak_en0_a1_b1_a)={vdd} v(leak_en0_a1_b1_b)={vdd} v(leak_en0_a1_b1_en)=0 v(leak_en0_a1_b1_en_n)={vdd}

vleak_en1_a1_b1_vpwr leak_en1_a1_b1_vpwr 0 {vdd}
vleak_en1_a1_b1_vpb leak_en1_a1_b1_vpb 0 {vdd}
vleak_en1_a1_b1_vgnd leak_en1_a1_b1_vgnd 0 0
vleak_en1_a1_b1_vnb leak_en1_a1_b1_vnb 0 0
vleak_en1_a1_b1_a leak_en1_a1_b1_a 0 {vdd}
vleak_en1_a1_b1_b leak_en1_a1_b1_b 0 {vdd}
vleak_en1_a1_b1_en leak_en1_a1_b1_en 0 {vdd}
vleak_en1_a1_b1_en_n leak_en1_a1_b1_en_n 0 0
xleak_en1_a1_b1 leak_en1_a1_b1_a leak_en1_a1_b1_b leak_en1_a1_b1_en leak_en1_a1_b1_en_n
+ leak_en1_a1_b1_vgnd leak_en1_a1_b1_vnb leak_en1_a1_b1_vpb leak_en1_a1_b1_vpwr sb_pass
.nodeset v(leak_en1_a1_b1_a)={vdd} v(leak_en1_a1_b1_b)={vdd} v(leak_en1_a1_b1_en)={vdd} v(leak_en1_a1_b1_en_n)=0

.control
set num_threads=1

* Count far sides off their rail by more than 10% of the supply
op
let limit = 0.1 * v(vdd)
let level_errors = 0
let level_errors = level_errors + (abs(v(en1_a0_b)) gt limit)
let level_errors = level_errors + (abs(v(en1_a1_b) - v(vdd)) gt limit)
let level_errors = level_errors + (abs(v(en1_b0_a)) gt limit)
let level_errors = level_errors + (abs(v(en1_b1_a) - v(vdd)) gt limit)
let level_errors = level_errors + (abs(v(en0_a0_b) - v(vdd)) gt limit)
let level_errors = level_errors + (abs(v(en0_a1_b)) gt limit)
let level_errors = level_errors + (abs(v(en0_b0_a) - v(vdd)) gt limit)
let level_errors = level_errors + (abs(v(en0_b1_a)) gt limit)
print v(en1_a0_b) v(en1_a1_b) v(en1_b0_a) v(en1_b1_a)
print v(en0_a0_b) v(en0_a1_b) v(en0_b0_a) v(en0_b1_a)
print level_errors

* Run as long as the characteriser's first run, with its steps
tran 2.5p 0.766667n 0 5p
let half = 0.5 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]

* Give every measure 1 us, longer than the run, in case it finds no edge
let a_to_b_rise = 1u
let a_to_b_rise_slew = 1u
let a_to_b_fall = 1u
let a_to_b_fall_slew = 1u
let b_to_a_rise = 1u
let b_to_a_rise_slew = 1u
let b_to_a_fall = 1u
let b_to_a_fall_slew = 1u
let en_to_b_enable_rise = 1u
let en_to_b_enable_rise_slew = 1u
let en_to_b_enable_fall = 1u
let en_to_b_enable_fall_slew = 1u
let en_to_b_disable_rise = 1u
let en_to_b_disable_rise_slew = 1u
let en_to_b_disable_fall = 1u
let en_to_b_disable_fall_slew = 1u
let en_to_a_enable_rise = 1u
let en_to_a_enable_rise_slew = 1u
let en_to_a_enable_fall = 1u
let en_to_a_enable_fall_slew = 1u
let en_to_a_disable_rise = 1u
let en_to_a_disable_rise_slew = 1u
let en_to_a_disable_fall = 1u
let en_to_a_disable_fall_slew = 1u

* Time delays at half the supply and slews from 20% to 80%
meas tran a_to_b_rise trig v(rise) val=$&half td=0.2n rise=1 targ v(ab_rise_b) val=$&half td=0.2n rise=1
meas tran a_to_b_rise_slew trig v(ab_rise_b) val=$&low td=0.2n rise=1 targ v(ab_rise_b) val=$&high td=0.2n rise=1
meas tran a_to_b_fall trig v(fall) val=$&half td=0.2n fall=1 targ v(ab_fall_b) val=$&half td=0.2n fall=1
meas tran a_to_b_fall_slew trig v(ab_fall_b) val=$&high td=0.2n fall=1 targ v(ab_fall_b) val=$&low td=0.2n fall=1
meas tran b_to_a_rise trig v(rise) val=$&half td=0.2n rise=1 targ v(ba_rise_a) val=$&half td=0.2n rise=1
meas tran b_to_a_rise_slew trig v(ba_rise_a) val=$&low td=0.2n rise=1 targ v(ba_rise_a) val=$&high td=0.2n rise=1
meas tran b_to_a_fall trig v(fall) val=$&half td=0.2n fall=1 targ v(ba_fall_a) val=$&half td=0.2n fall=1
meas tran b_to_a_fall_slew trig v(ba_fall_a) val=$&high td=0.2n fall=1 targ v(ba_fall_a) val=$&low td=0.2n fall=1
meas tran en_to_b_enable_rise trig v(rise) val=$&half td=0.2n rise=1 targ v(enable_rise_b) val=$&half td=0.2n rise=1
meas tran en_to_b_enable_rise_slew trig v(enable_rise_b) val=$&low td=0.2n rise=1 targ v(enable_rise_b) val=$&high td=0.2n rise=1
meas tran en_to_b_enable_fall trig v(rise) val=$&half td=0.2n rise=1 targ v(enable_fall_b) val=$&half td=0.2n fall=1
meas tran en_to_b_enable_fall_slew trig v(enable_fall_b) val=$&high td=0.2n fall=1 targ v(enable_fall_b) val=$&low td=0.2n fall=1
meas tran en_to_b_disable_rise trig v(fall) val=$&half td=0.2n fall=1 targ v(disable_rise_b) val=$&half td=0.2n rise=1
meas tran en_to_b_disable_rise_slew trig v(disable_rise_b) val=$&low td=0.2n rise=1 targ v(disable_rise_b) val=$&high td=0.2n rise=1
meas tran en_to_b_disable_fall trig v(fall) val=$&half td=0.2n fall=1 targ v(disable_fall_b) val=$&half td=0.2n fall=1
meas tran en_to_b_disable_fall_slew trig v(disable_fall_b) val=$&high td=0.2n fall=1 targ v(disable_fall_b) val=$&low td=0.2n fall=1
meas tran en_to_a_enable_rise trig v(rise) val=$&half td=0.2n rise=1 targ v(enable_rise_a) val=$&half td=0.2n rise=1
meas tran en_to_a_enable_rise_slew trig v(enable_rise_a) val=$&low td=0.2n rise=1 targ v(enable_rise_a) val=$&high td=0.2n rise=1
meas tran en_to_a_enable_fall trig v(rise) val=$&half td=0.2n rise=1 targ v(enable_fall_a) val=$&half td=0.2n fall=1
meas tran en_to_a_enable_fall_slew trig v(enable_fall_a) val=$&high td=0.2n fall=1 targ v(enable_fall_a) val=$&low td=0.2n fall=1
meas tran en_to_a_disable_rise trig v(fall) val=$&half td=0.2n fall=1 targ v(disable_rise_a) val=$&half td=0.2n rise=1
meas tran en_to_a_disable_rise_slew trig v(disable_rise_a) val=$&low td=0.2n rise=1 targ v(disable_rise_a) val=$&high td=0.2n rise=1
meas tran en_to_a_disable_fall trig v(fall) val=$&half td=0.2n fall=1 targ v(disable_fall_a) val=$&half td=0.2n fall=1
meas tran en_to_a_disable_fall_slew trig v(disable_fall_a) val=$&high td=0.2n fall=1 targ v(disable_fall_a) val=$&low td=0.2n fall=1

* Print every time in ps
let a_to_b_rise_ps = a_to_b_rise * 1e12
let a_to_b_rise_slew_ps = a_to_b_rise_slew * 1e12
let a_to_b_fall_ps = a_to_b_fall * 1e12
let a_to_b_fall_slew_ps = a_to_b_fall_slew * 1e12
let b_to_a_rise_ps = b_to_a_rise * 1e12
let b_to_a_rise_slew_ps = b_to_a_rise_slew * 1e12
let b_to_a_fall_ps = b_to_a_fall * 1e12
let b_to_a_fall_slew_ps = b_to_a_fall_slew * 1e12
let en_to_b_enable_rise_ps = en_to_b_enable_rise * 1e12
let en_to_b_enable_rise_slew_ps = en_to_b_enable_rise_slew * 1e12
let en_to_b_enable_fall_ps = en_to_b_enable_fall * 1e12
let en_to_b_enable_fall_slew_ps = en_to_b_enable_fall_slew * 1e12
let en_to_b_disable_rise_ps = en_to_b_disable_rise * 1e12
let en_to_b_disable_rise_slew_ps = en_to_b_disable_rise_slew * 1e12
let en_to_b_disable_fall_ps = en_to_b_disable_fall * 1e12
let en_to_b_disable_fall_slew_ps = en_to_b_disable_fall_slew * 1e12
let en_to_a_enable_rise_ps = en_to_a_enable_rise * 1e12
let en_to_a_enable_rise_slew_ps = en_to_a_enable_rise_slew * 1e12
let en_to_a_enable_fall_ps = en_to_a_enable_fall * 1e12
let en_to_a_enable_fall_slew_ps = en_to_a_enable_fall_slew * 1e12
let en_to_a_disable_rise_ps = en_to_a_disable_rise * 1e12
let en_to_a_disable_rise_slew_ps = en_to_a_disable_rise_slew * 1e12
let en_to_a_disable_fall_ps = en_to_a_disable_fall * 1e12
let en_to_a_disable_fall_slew_ps = en_to_a_disable_fall_slew * 1e12
print a_to_b_rise_ps a_to_b_rise_slew_ps a_to_b_fall_ps a_to_b_fall_slew_ps
print b_to_a_rise_ps b_to_a_rise_slew_ps b_to_a_fall_ps b_to_a_fall_slew_ps
print en_to_b_enable_rise_ps en_to_b_enable_rise_slew_ps en_to_b_enable_fall_ps en_to_b_enable_fall_slew_ps
print en_to_b_disable_rise_ps en_to_b_disable_rise_slew_ps en_to_b_disable_fall_ps en_to_b_disable_fall_slew_ps
print en_to_a_enable_rise_ps en_to_a_enable_rise_slew_ps en_to_a_enable_fall_ps en_to_a_enable_fall_slew_ps
print en_to_a_disable_rise_ps en_to_a_disable_rise_slew_ps en_to_a_disable_fall_ps en_to_a_disable_fall_slew_ps

* Give every charge and static current 1, far beyond the cell's, so that a
* measure that fails gives a failing figure
let en_charge_rise = 1
let en_charge_fall = 1
let en_n_charge_rise = 1
let en_n_charge_fall = 1
let a_charge_rise = 1
let a_charge_fall = 1
let b_charge_rise = 1
let b_charge_fall = 1
let ab_rise_vpwr_charge = 1
let ab_rise_vpb_charge = 1
let ab_rise_vpwr_static = 1
let ab_rise_vpb_static = 1
let ab_fall_vpwr_charge = 1
let ab_fall_vpb_charge = 1
let ab_fall_vpwr_static = 1
let ab_fall_vpb_static = 1

* Take each pin's charge over its rise and its fall
meas tran en_charge_rise integ i(vcap_en) from=0.2n to=0.45n
meas tran en_charge_fall integ i(vcap_en) from=0.45n to=0.766667n
meas tran en_n_charge_rise integ i(vcap_en_n) from=0.2n to=0.45n
meas tran en_n_charge_fall integ i(vcap_en_n) from=0.45n to=0.766667n
meas tran a_charge_rise integ i(vcap_a) from=0.2n to=0.45n
meas tran a_charge_fall integ i(vcap_a) from=0.45n to=0.766667n
meas tran b_charge_rise integ i(vcap_b) from=0.2n to=0.45n
meas tran b_charge_fall integ i(vcap_b) from=0.45n to=0.766667n

* Print each capacitance in fF, the mean of rise and fall as in the Liberty
let supply = v(vdd)[0]
let en_capacitance_ff = 1e15 * (abs(en_charge_rise) + abs(en_charge_fall)) / (2 * supply)
let en_n_capacitance_ff = 1e15 * (abs(en_n_charge_rise) + abs(en_n_charge_fall)) / (2 * supply)
let a_capacitance_ff = 1e15 * (abs(a_charge_rise) + abs(a_charge_fall)) / (2 * supply)
let b_capacitance_ff = 1e15 * (abs(b_charge_rise) + abs(b_charge_fall)) / (2 * supply)
print en_capacitance_ff en_n_capacitance_ff a_capacitance_ff b_capacitance_ff

* Take the supplies' charge from the edge to the end of the run, and their
* static current at the edge
meas tran ab_rise_vpwr_charge integ i(vab_rise_vpwr) from=0.2n to=0.766667n
meas tran ab_rise_vpb_charge integ i(vab_rise_vpb) from=0.2n to=0.766667n
meas tran ab_rise_vpwr_static find i(vab_rise_vpwr) at=0.2n
meas tran ab_rise_vpb_static find i(vab_rise_vpb) at=0.2n
meas tran ab_fall_vpwr_charge integ i(vab_fall_vpwr) from=0.2n to=0.766667n
meas tran ab_fall_vpb_charge integ i(vab_fall_vpb) from=0.2n to=0.766667n
meas tran ab_fall_vpwr_static find i(vab_fall_vpwr) at=0.2n
meas tran ab_fall_vpb_static find i(vab_fall_vpb) at=0.2n

* Print each energy in fJ, less the static power over the same time. B
* rises through the switch from A's source, so no CV2 comes off.
let after_edge = 0.766667n - 0.2n
let a_to_b_rise_energy_fj = -1e15 * supply * (ab_rise_vpwr_charge + ab_rise_vpb_charge - (ab_rise_vpwr_static + ab_rise_vpb_static) * after_edge)
let a_to_b_fall_energy_fj = -1e15 * supply * (ab_fall_vpwr_charge + ab_fall_vpb_charge - (ab_fall_vpwr_static + ab_fall_vpb_static) * after_edge)
print a_to_b_rise_energy_fj a_to_b_fall_energy_fj

* Solve the leakage states at the characteriser's gmin and abstol, after the
* timing, which keeps the default gmin. Sources at 0 V give no power, so each
* state sums the currents of those at VDD.
option gmin=1e-15 abstol=1e-17
op
let supply = v(vdd)
let leakage_en0_a0_b0_nw = -1e9 * supply * (i(vleak_en0_a0_b0_vpwr) + i(vleak_en0_a0_b0_vpb) + i(vleak_en0_a0_b0_en_n))
let leakage_en0_a0_b1_nw = -1e9 * supply * (i(vleak_en0_a0_b1_vpwr) + i(vleak_en0_a0_b1_vpb) + i(vleak_en0_a0_b1_en_n) + i(vleak_en0_a0_b1_b))
let leakage_en0_a1_b0_nw = -1e9 * supply * (i(vleak_en0_a1_b0_vpwr) + i(vleak_en0_a1_b0_vpb) + i(vleak_en0_a1_b0_en_n) + i(vleak_en0_a1_b0_a))
let leakage_en1_a0_b0_nw = -1e9 * supply * (i(vleak_en1_a0_b0_vpwr) + i(vleak_en1_a0_b0_vpb) + i(vleak_en1_a0_b0_en))
let leakage_en0_a1_b1_nw = -1e9 * supply * (i(vleak_en0_a1_b1_vpwr) + i(vleak_en0_a1_b1_vpb) + i(vleak_en0_a1_b1_en_n) + i(vleak_en0_a1_b1_a) + i(vleak_en0_a1_b1_b))
let leakage_en1_a1_b1_nw = -1e9 * supply * (i(vleak_en1_a1_b1_vpwr) + i(vleak_en1_a1_b1_vpb) + i(vleak_en1_a1_b1_en) + i(vleak_en1_a1_b1_a) + i(vleak_en1_a1_b1_b))
print leakage_en0_a0_b0_nw leakage_en0_a0_b1_nw leakage_en0_a1_b0_nw leakage_en1_a0_b0_nw
print leakage_en0_a1_b1_nw leakage_en1_a1_b1_nw
.endc

.end
