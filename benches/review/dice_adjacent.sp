DICE latch core struck on one node and on node pairs
* =============================================================================
* dice_adjacent.sp: DICE latch critical charge, single and paired strikes
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.temp 25
.options num_threads=1

.param vdd      = 1.2
.csparam supply = {vdd}
.param t0       = 200p
.param tau_rise = 4.8p
.param tau_fall = 150p
.param charge   = 200f
.param stored   = 0
.param lift1 = 0  lift2 = 0  lift3 = 0  lift4 = 0
.param pull1 = 0  pull2 = 0  pull3 = 0  pull4 = 0

* -----------------------------------------------------------------------------
* Latch core
* -----------------------------------------------------------------------------

* junction areas from a 0.34 um drain and source length
.subckt dice_node x prev next vdd vss
xp  x  prev  vdd  vdd  sg13_lv_pmos  w=0.64u  l=0.13u  ng=1
+   ad=0.2176p  as=0.2176p  pd=1.96u  ps=1.96u
xn  x  next  vss  vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1
+   ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
cload  x  vss  1f
.ends

vdd  vdd  0  {vdd}

x1  x1  x4  x2  vdd  0  dice_node
x2  x2  x1  x3  vdd  0  dice_node
x3  x3  x2  x4  vdd  0  dice_node
x4  x4  x3  x1  vdd  0  dice_node

* stored 0 holds 0101 on X1 to X4, stored 1 holds 1010
.ic v(x1)={stored*vdd} v(x2)={(1-stored)*vdd}
+   v(x3)={stored*vdd} v(x4)={(1-stored)*vdd}

* -----------------------------------------------------------------------------
* Strikes
* -----------------------------------------------------------------------------

* The exp source peaks below its amplitude, so the amplitude is set from the
* charge, which is amplitude * (tau_fall - tau_rise).
.param amplitude = {charge/(tau_fall-tau_rise)}

ilift1  vdd  x1   exp(0 {lift1*amplitude} {t0} {tau_rise} {t0} {tau_fall})
ilift2  vdd  x2   exp(0 {lift2*amplitude} {t0} {tau_rise} {t0} {tau_fall})
ilift3  vdd  x3   exp(0 {lift3*amplitude} {t0} {tau_rise} {t0} {tau_fall})
ilift4  vdd  x4   exp(0 {lift4*amplitude} {t0} {tau_rise} {t0} {tau_fall})
ipull1  x1   0    exp(0 {pull1*amplitude} {t0} {tau_rise} {t0} {tau_fall})
ipull2  x2   0    exp(0 {pull2*amplitude} {t0} {tau_rise} {t0} {tau_fall})
ipull3  x3   0    exp(0 {pull3*amplitude} {t0} {tau_rise} {t0} {tau_fall})
ipull4  x4   0    exp(0 {pull4*amplitude} {t0} {tau_rise} {t0} {tau_fall})

* unweighted copy of the profile into 1 ohm, integrated to check the charge
iprofile  0  probe  exp(0 {amplitude} {t0} {tau_rise} {t0} {tau_fall})
rprobe    probe  0  1

* -----------------------------------------------------------------------------
* Critical charge searches
* -----------------------------------------------------------------------------

.control
set num_threads=1

* one column per search
set searches = ( qcrit_fc_0101_x1lift qcrit_fc_0101_x2pull
+ qcrit_fc_0101_x1lift_x2pull qcrit_fc_0101_x2pull_x3lift
+ qcrit_fc_0101_x3lift_x4pull qcrit_fc_0101_x4pull_x1lift
+ qcrit_fc_0101_x1lift_x3lift qcrit_fc_1010_x1pull_x2lift
+ qcrit_fc_1010_x2lift_x3pull qcrit_fc_1010_x3pull_x4lift
+ qcrit_fc_1010_x4lift_x1pull qcrit_fc_1010_x2lift_x4lift )
compose stored_list values 0 0 0 0 0 0 0 1 1 1 1 1
compose lift1_list  values 1 0 1 0 0 1 1 0 0 0 0 0
compose lift2_list  values 0 0 0 0 0 0 0 1 1 0 0 1
compose lift3_list  values 0 0 0 1 1 0 1 0 0 0 0 0
compose lift4_list  values 0 0 0 0 0 0 0 0 0 1 1 1
compose pull1_list  values 0 0 0 0 0 0 0 1 0 0 1 0
compose pull2_list  values 0 1 1 1 0 0 0 0 0 0 0 0
compose pull3_list  values 0 0 0 0 0 0 0 0 1 1 0 0
compose pull4_list  values 0 0 0 0 1 1 0 0 0 0 0 0

let q_max = 200e-15
let runs  = 12
let half  = supply / 2
let index = 0
let low   = 0
let high  = 0
let run   = 0
let q     = 0
let flips_at_max = 0

foreach search $searches
  let value = stored_list[index]
  alterparam stored = $&value
  let value = lift1_list[index]
  alterparam lift1 = $&value
  let value = lift2_list[index]
  alterparam lift2 = $&value
  let value = lift3_list[index]
  alterparam lift3 = $&value
  let value = lift4_list[index]
  alterparam lift4 = $&value
  let value = pull1_list[index]
  alterparam pull1 = $&value
  let value = pull2_list[index]
  alterparam pull2 = $&value
  let value = pull3_list[index]
  alterparam pull3 = $&value
  let value = pull4_list[index]
  alterparam pull4 = $&value

  * the first run brackets at q_max, the rest bisect
  let low  = 0
  let high = q_max
  let run  = 0
  let flips_at_max = 0
  while run lt runs
    if run eq 0
      let q = q_max
    else
      let q = (low + high) / 2
    end
    alterparam charge = $&q
    reset
    tran 1p 2.2n
    meas tran v1 find v(x1) at=2.2n
    meas tran v2 find v(x2) at=2.2n
    meas tran v3 find v(x3) at=2.2n
    meas tran v4 find v(x4) at=2.2n
    meas tran q_profile integ v(probe) from=0 to=2.2n

    * flipped only when all four nodes have crossed to the other value
    let s = stored_list[index]
    let moved = (v1 gt half) + (v2 lt half) + (v3 gt half) + (v4 lt half)
    if s eq 1
      let moved = (v1 lt half) + (v2 gt half) + (v3 lt half) + (v4 gt half)
    end
    let q_fc = q * 1e15
    if index eq 0
      if run eq 0
        let profile_fc = q_profile * 1e15
        echo "figure profile_charge_fc $&profile_fc"
      end
    end
    echo "run $search q_fc $&q_fc nodes $&v1 $&v2 $&v3 $&v4 moved $&moved"

    if run eq 0
      let flips_at_max = moved eq 4
    else
      if moved eq 4
        let high = q
      else
        let low = q
      end
    end
    let run = run + 1
  end

  if flips_at_max
    let q_fc = high * 1e15
    echo "figure $search $&q_fc"
  else
    echo "figure $search none"
  end
  let index = index + 1
end
.endc

.end
