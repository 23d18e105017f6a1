critail hold-bias generator testbench
* ============================================================================
* holdbias.sp    hold-bias generator at every code
* ============================================================================

.option num_threads=1
.include netlist/critail_tail.sp

* ============================================================================
* loads and ties
* ============================================================================
* HS carries the gates of the array's sixteen row tails and the array's
* own HS wire. VG sits at vss, as it does once the rows wake up.
.subckt tail_load hs vss
xmg0  vss hs vss critail_tail
xmg1  vss hs vss critail_tail
xmg2  vss hs vss critail_tail
xmg3  vss hs vss critail_tail
xmg4  vss hs vss critail_tail
xmg5  vss hs vss critail_tail
xmg6  vss hs vss critail_tail
xmg7  vss hs vss critail_tail
xmg8  vss hs vss critail_tail
xmg9  vss hs vss critail_tail
xmg10 vss hs vss critail_tail
xmg11 vss hs vss critail_tail
xmg12 vss hs vss critail_tail
xmg13 vss hs vss critail_tail
xmg14 vss hs vss critail_tail
xmg15 vss hs vss critail_tail
cwhs  hs  vss 6.19f
.ends

vlogic logic 0 {vdd}
rhigh  high  logic 10k
rlow   low   0     10k
rheld  held  logic 10k

* ============================================================================
* one generator per code in hold
* ============================================================================
vsup0  sup0  0 {vdd}
vsup1  sup1  0 {vdd}
vsup2  sup2  0 {vdd}
vsup3  sup3  0 {vdd}
vsup4  sup4  0 {vdd}
vsup5  sup5  0 {vdd}
vsup6  sup6  0 {vdd}
vsup7  sup7  0 {vdd}
vsup8  sup8  0 {vdd}
vsup9  sup9  0 {vdd}
vsup10 sup10 0 {vdd}
vsup11 sup11 0 {vdd}
vsup12 sup12 0 {vdd}
vsup13 sup13 0 {vdd}
vsup14 sup14 0 {vdd}
vsup15 sup15 0 {vdd}

*      CODE0 CODE1 CODE2 CODE3 HOLD HS   VDD   VSS
xgen0  low   low   low   low   held hs0  sup0  0 critail_holdbias
xgen1  high  low   low   low   held hs1  sup1  0 critail_holdbias
xgen2  low   high  low   low   held hs2  sup2  0 critail_holdbias
xgen3  high  high  low   low   held hs3  sup3  0 critail_holdbias
xgen4  low   low   high  low   held hs4  sup4  0 critail_holdbias
xgen5  high  low   high  low   held hs5  sup5  0 critail_holdbias
xgen6  low   high  high  low   held hs6  sup6  0 critail_holdbias
xgen7  high  high  high  low   held hs7  sup7  0 critail_holdbias
xgen8  low   low   low   high  held hs8  sup8  0 critail_holdbias
xgen9  high  low   low   high  held hs9  sup9  0 critail_holdbias
xgen10 low   high  low   high  held hs10 sup10 0 critail_holdbias
xgen11 high  high  low   high  held hs11 sup11 0 critail_holdbias
xgen12 low   low   high  high  held hs12 sup12 0 critail_holdbias
xgen13 high  low   high  high  held hs13 sup13 0 critail_holdbias
xgen14 low   high  high  high  held hs14 sup14 0 critail_holdbias
xgen15 high  high  high  high  held hs15 sup15 0 critail_holdbias

xload0  hs0  0 tail_load
xload1  hs1  0 tail_load
xload2  hs2  0 tail_load
xload3  hs3  0 tail_load
xload4  hs4  0 tail_load
xload5  hs5  0 tail_load
xload6  hs6  0 tail_load
xload7  hs7  0 tail_load
xload8  hs8  0 tail_load
xload9  hs9  0 tail_load
xload10 hs10 0 tail_load
xload11 hs11 0 tail_load
xload12 hs12 0 tail_load
xload13 hs13 0 tail_load
xload14 hs14 0 tail_load
xload15 hs15 0 tail_load

* ============================================================================
* hold exit at code 0
* ============================================================================
vwake  wake_drive 0 pwl(0 {vdd} 20n {vdd} 20.15n 0)
rwake  wake       wake_drive 1k
xgenw  low   low   low   low   wake hs_wake logic 0 critail_holdbias
xloadw hs_wake 0 tail_load

.tran 1n 60n

* ============================================================================
* figures
* ============================================================================
.meas tran supply_ua_0  avg par('-1e6*i(vsup0)')  from=10n to=60n
.meas tran supply_ua_1  avg par('-1e6*i(vsup1)')  from=10n to=60n
.meas tran supply_ua_2  avg par('-1e6*i(vsup2)')  from=10n to=60n
.meas tran supply_ua_3  avg par('-1e6*i(vsup3)')  from=10n to=60n
.meas tran supply_ua_4  avg par('-1e6*i(vsup4)')  from=10n to=60n
.meas tran supply_ua_5  avg par('-1e6*i(vsup5)')  from=10n to=60n
.meas tran supply_ua_6  avg par('-1e6*i(vsup6)')  from=10n to=60n
.meas tran supply_ua_7  avg par('-1e6*i(vsup7)')  from=10n to=60n
.meas tran supply_ua_8  avg par('-1e6*i(vsup8)')  from=10n to=60n
.meas tran supply_ua_9  avg par('-1e6*i(vsup9)')  from=10n to=60n
.meas tran supply_ua_10 avg par('-1e6*i(vsup10)') from=10n to=60n
.meas tran supply_ua_11 avg par('-1e6*i(vsup11)') from=10n to=60n
.meas tran supply_ua_12 avg par('-1e6*i(vsup12)') from=10n to=60n
.meas tran supply_ua_13 avg par('-1e6*i(vsup13)') from=10n to=60n
.meas tran supply_ua_14 avg par('-1e6*i(vsup14)') from=10n to=60n
.meas tran supply_ua_15 avg par('-1e6*i(vsup15)') from=10n to=60n
.meas tran supply_ua param='max(max(max(max(supply_ua_0, supply_ua_1), max(supply_ua_2, supply_ua_3)),
+ max(max(supply_ua_4, supply_ua_5), max(supply_ua_6, supply_ua_7))),
+ max(max(max(supply_ua_8, supply_ua_9), max(supply_ua_10, supply_ua_11)),
+ max(max(supply_ua_12, supply_ua_13), max(supply_ua_14, supply_ua_15))))'

.meas tran hs_ratio_0  avg par('v(hs0)/vdd')  from=10n to=60n
.meas tran hs_ratio_1  avg par('v(hs1)/vdd')  from=10n to=60n
.meas tran hs_ratio_2  avg par('v(hs2)/vdd')  from=10n to=60n
.meas tran hs_ratio_3  avg par('v(hs3)/vdd')  from=10n to=60n
.meas tran hs_ratio_4  avg par('v(hs4)/vdd')  from=10n to=60n
.meas tran hs_ratio_5  avg par('v(hs5)/vdd')  from=10n to=60n
.meas tran hs_ratio_6  avg par('v(hs6)/vdd')  from=10n to=60n
.meas tran hs_ratio_7  avg par('v(hs7)/vdd')  from=10n to=60n
.meas tran hs_ratio_8  avg par('v(hs8)/vdd')  from=10n to=60n
.meas tran hs_ratio_9  avg par('v(hs9)/vdd')  from=10n to=60n
.meas tran hs_ratio_10 avg par('v(hs10)/vdd') from=10n to=60n
.meas tran hs_ratio_11 avg par('v(hs11)/vdd') from=10n to=60n
.meas tran hs_ratio_12 avg par('v(hs12)/vdd') from=10n to=60n
.meas tran hs_ratio_13 avg par('v(hs13)/vdd') from=10n to=60n
.meas tran hs_ratio_14 avg par('v(hs14)/vdd') from=10n to=60n
.meas tran hs_ratio_15 avg par('v(hs15)/vdd') from=10n to=60n

.meas tran wake_hold   when v(wake)='0.5*vdd' fall=1
.meas tran wake_hs     when v(hs_wake)='0.98*vdd' rise=1
.meas tran hs_return_ns param='(wake_hs-wake_hold)*1e9'

.end
