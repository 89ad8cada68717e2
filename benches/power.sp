lavets supply power, active and powered down
* ------------------------------------------------------------------------
* power.sp   supply current running, then after enable falls
* ------------------------------------------------------------------------

.param enable_first  = 230n
.param enable_fall   = 2.625u
.param enable_rise   = 20u
.param first_on      = 1
.param first_level   = {first_on*vdd}
.param speed_change  = 20u
.param input_cm      = {vdd/2}
.param step_one      = 0.5
.param step_one_time = 1.575u
.param step_two      = -0.5
.param step_two_time = 2.075u

.include $ROOT/benches/channel_fixture.spice

.save v(ready) v(enable) i(Vdd)

.control
set num_threads=1
* time step: 0.25 ns at most
tran 0.1n 4.2u 0 0.25n

* Active after ready, then powered down with the clock running. The
* power-down window opens 1 us after the enable fall and lasts 0.5 us.
let half = @vdd[dc] / 2
let ready_s = -1
let ready_off_s = -1
let enable_off_s = -1
meas tran run_a   avg i(Vdd) from=1.5u to=2.5u
meas tran idle_a  avg i(Vdd) from=3.65u to=4.15u
meas tran ready_s when v(ready)=$&half rise=1
meas tran ready_off_s when v(ready)=$&half fall=1
meas tran enable_off_s when v(enable)=$&half fall=1
let powerdown_ua = -1e6 * idle_a
let active_uw = -1e6 * run_a * @vdd[dc]
let ready_us = 1e6 * ready_s
let enable_fall_us = 1e6 * enable_off_s
let ready_fall_us = 1e6 * ready_off_s

* An active window that opens before ready, or a power-down window that
* does not follow a real enable fall from the running channel, gives no figure.
if ready_s < 0 | ready_s > 1.5e-6
  echo "power: ready did not rise before the active window"
  let active_uw = 1e12
  let powerdown_ua = 1e12
end
if enable_off_s < 2.5e-6 | enable_off_s > 2.65e-6 | ready_off_s < enable_off_s
  echo "power: no enable fall from the running channel"
  let powerdown_ua = 1e12
end
echo "powerdown_ua = $&powerdown_ua"
echo "active_uw = $&active_uw"
echo "ready_us = $&ready_us"
echo "enable_fall_us = $&enable_fall_us"
echo "ready_fall_us = $&ready_fall_us"
.endc
.end
