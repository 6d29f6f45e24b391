* curv_pin: VREF with the CURV pin open, at the input levels and held below VDD, against the pin at a rail
.include macro_static.spice

* leakage into an open pin, far above the kit's junction leakage; off until the pin is opened
rleak vdd curv 1e15

* slow triangle on the pin for the switching points, connected only for the transient
vtriangle trianglesrc 0 pwl(0 0 10u 0 60u {vdd} 110u 0)
rtriangle trianglesrc curv 1e15

.control
* pin tied low: the operating point of benches/core_on.spice
let vdd_v = v(src)
let idd_low = -i(vsrc)
set low = $curplot

* open, with 100 Mohm of leakage to vdd
alter rcurv = 1e15
alter rleak = 100meg
op
let curv_pin_open_v = v(curv)
print curv_pin_open_v
set open = $curplot

* 0.3 VDD and VDD/2
alter rcurv = 10k
alter rleak = 1e15
let level = 0.3 * {$low}.vdd_v
alter vcurv dc = $&level
op
set low_level = $curplot
let level = 0.5 * {$low}.vdd_v
alter vcurv dc = $&level
op
let curv_pin_mid_idd_ua = -1e6 * i(vsrc)
let curv_pin_mid_extra_ua = curv_pin_mid_idd_ua - 1e6 * {$low}.idd_low
print curv_pin_mid_idd_ua curv_pin_mid_extra_ua

* tied high, then at 0.7 VDD
let level = {$low}.vdd_v
alter vcurv dc = $&level
op
let curv_pulldown_ua = 1e6 * (v(curvsrc) - v(curv)) / 10k
let curv_base_drive_mv = 1000 * v(xdut.qb)
print curv_pulldown_ua curv_base_drive_mv
set high = $curplot
let level = 0.7 * {$low}.vdd_v
alter vcurv dc = $&level
op
set high_level = $curplot

* held at 2.7 V while VDD is 3.6 V, against the pin at 3.6 V
alter vsrc dc = 3.6
alter vcurv dc = 3.6
op
set high_top = $curplot
alter vcurv dc = 2.7
op
set held = $curplot

let curv_pin_open_mv = 1000 * abs({$open}.v(vref) - {$low}.v(vref))
let curv_pin_low_level_mv = 1000 * abs({$low_level}.v(vref) - {$low}.v(vref))
let curv_pin_high_level_mv = 1000 * abs({$high_level}.v(vref) - {$high}.v(vref))
let curv_pin_held_mv = 1000 * abs({$held}.v(vref) - {$high_top}.v(vref))
let curv_mode_step_mv = 1000 * ({$low}.v(vref) - {$high}.v(vref))
print curv_pin_open_mv curv_pin_low_level_mv curv_pin_high_level_mv curv_pin_held_mv curv_mode_step_mv

* switching points, where the Schmitt trigger's output cb crosses VDD/2 on the triangle
let level = {$low}.vdd_v
alter vsrc dc = $&level
alter rcurv = 1e15
alter rtriangle = 10k
let half = level / 2
set half = "$&half"
tran 20n 120u 0 200n
meas tran rise_v find v(curv) when v(xdut.cb)=$half fall=1
meas tran fall_v find v(curv) when v(xdut.cb)=$half rise=1
let curv_threshold_rise_pct = 100 * rise_v / {$low}.vdd_v
let curv_threshold_fall_pct = 100 * fall_v / {$low}.vdd_v
print curv_threshold_rise_pct curv_threshold_fall_pct
.endc
.end
