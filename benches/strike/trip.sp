* bl_pbbics sensing-stage trip against a slowly falling BULK
* =============================================================================
* trip.sp: BULK drop at which the sensing stage switches
* =============================================================================

xs bulk vdd flag_out vdd 0 bl_pbbics

vvdd  vdd  0 {vdd}
vbulk bulk 0 {vdd}

* armed state: FLAG_B high, FLAG low
.nodeset v(xs.flag_b)={vdd} v(xs.flag)=0
.csparam supply={vdd}

.control
let stop = supply - 0.15
dc vbulk $&supply $&stop -0.5m
let half = supply / 2
meas dc bulk_at_trip find v(bulk) when v(xs.n2)=half fall=1
let trip_mv = (supply - bulk_at_trip) * 1e3
echo "trip_mv = $&trip_mv"
.endc
.end
