well droop of a fifty-inverter bank switching together
* =============================================================================
* bank50_well_droop.sp: island well droop, 50 outputs falling at once
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.temp 25
.options num_threads=1

.param vdd      = 1.2
.csparam supply = {vdd}
.param t_edge   = 100p
.param c_well   = 100f
.param r_path   = 0

* -----------------------------------------------------------------------------
* Bank
* -----------------------------------------------------------------------------

* The load inverter stands outside the island, so its PMOS body is VDD and
* only the bank PMOS devices load the well. Junction areas come from a
* 0.34 um drain and source length.
.subckt bank_cell in vdd vss bulk
xp      out       in   vdd  bulk  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1
+       ad=0.3808p  as=0.3808p  pd=2.92u  ps=2.92u
xn      out       in   vss  vss   sg13_lv_nmos  w=0.74u  l=0.13u  ng=1
+       ad=0.2516p  as=0.2516p  pd=2.16u  ps=2.16u
xpload  load_out  out  vdd  vdd   sg13_lv_pmos  w=1.12u  l=0.13u  ng=1
+       ad=0.3808p  as=0.3808p  pd=2.92u  ps=2.92u
xnload  load_out  out  vss  vss   sg13_lv_nmos  w=0.74u  l=0.13u  ng=1
+       ad=0.2516p  as=0.2516p  pd=2.16u  ps=2.16u
.ends

.subckt bank10 in vdd vss bulk
xc0  in  vdd  vss  bulk  bank_cell
xc1  in  vdd  vss  bulk  bank_cell
xc2  in  vdd  vss  bulk  bank_cell
xc3  in  vdd  vss  bulk  bank_cell
xc4  in  vdd  vss  bulk  bank_cell
xc5  in  vdd  vss  bulk  bank_cell
xc6  in  vdd  vss  bulk  bank_cell
xc7  in  vdd  vss  bulk  bank_cell
xc8  in  vdd  vss  bulk  bank_cell
xc9  in  vdd  vss  bulk  bank_cell
.ends

xbank0  in  vdd  0  bulk  bank10
xbank1  in  vdd  0  bulk  bank10
xbank2  in  vdd  0  bulk  bank10
xbank3  in  vdd  0  bulk  bank10
xbank4  in  vdd  0  bulk  bank10

* -----------------------------------------------------------------------------
* Supplies, input and well
* -----------------------------------------------------------------------------

vdd    vdd   0     {vdd}
vin    in    0     pulse(0 {vdd} {t_edge} 30p 30p 1u 2u)

* vpath carries the current drawn from the well, rpath stands for the sensor.
* A 0 ohm resistor is rejected, so the ideal path is 1 mohm.
vpath  vdd   path  0
rpath  path  bulk  {max(r_path, 1m)}
cwell  bulk  0     {c_well}

* -----------------------------------------------------------------------------
* Sweep
* -----------------------------------------------------------------------------

.control
set num_threads=1

* 1T stands for an open path, the well then holds only its own charge
set paths = ( r0 r100 r1k r3k r10k ropen )
compose r_list values 0 100 1e3 3e3 10e3 1e12
set wells = ( cw100f cw300f cw400f )
compose c_list values 100e-15 300e-15 400e-15

let c_index    = 0
let c          = 0
let q_ideal    = 0
let droop_open = 0
foreach well $wells
  let c = c_list[c_index]
  alterparam c_well = $&c
  let r_index = 0
  foreach path $paths
    let value = r_list[r_index]
    alterparam r_path = $&value
    reset
    tran 1p 40n 0 20p

    meas tran bulk_min min v(bulk) from=0 to=40n
    meas tran q_path integ i(vpath) from=50p to=40n
    meas tran out_end find v(xbank4.xc9.out) at=40n
    let droop_mv = (supply - bulk_min) * 1e3
    let q_fc     = q_path * 1e15
    echo "figure droop_mv $well $path $&droop_mv"
    echo "figure q_path_fc $well $path $&q_fc"
    echo "figure out_end_v $well $path $&out_end"

    * the ideal path gives the charge, the open path the effective capacitance
    if r_index eq 0
      let q_ideal = q_path
    end
    if r_index eq 5
      let droop_open = droop_mv
    end
    let r_index = r_index + 1
  end

  let q_out_fc   = q_ideal * 1e15 / 50
  let droop_hand = q_ideal / c * 1e3
  let c_eff_ff   = q_ideal / droop_open * 1e18
  echo "figure q_per_output_fc $well $&q_out_fc"
  echo "figure droop_hand_mv $well $&droop_hand"
  echo "figure c_eff_ff $well $&c_eff_ff"
  let c_index = c_index + 1
end
.endc

.end
