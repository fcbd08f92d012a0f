* bl_pbbics static current, armed, on an idle island
* =============================================================================
* static.sp: supply current of the sensor at rest
* =============================================================================

xs bulk vdd flag_out vdd 0 bl_pbbics

* the island's well stands in as a capacitor, so BULK is set by the sensor
cwell bulk 0 150f

vvdd vdd 0 {vdd}

* armed state: FLAG_B high, FLAG low
.nodeset v(xs.flag_b)={vdd} v(xs.flag)=0

.control
op
let static_ua = -i(vvdd) * 1e6
let flag_v = v(flag_out)
echo "static_ua = $&static_ua"
echo "flag_out_v = $&flag_v"
.endc
.end
