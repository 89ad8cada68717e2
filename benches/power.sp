lavets supply power, active and powered down
* ------------------------------------------------------------------------
* power.sp   supply current with the clock running, from transients
* ------------------------------------------------------------------------

.param enable_first  = 100n
.param enable_fall   = 101n
.param enable_rise   = 1.5u
.param first_on      = 0
.param first_level   = {first_on*vdd}
.param speed_change  = 20u
.param input_cm      = {vdd/2}
.param step_one      = 0.4
.param step_one_time = 3.275u
.param step_two      = -0.4
.param step_two_time = 3.875u

.include $ROOT/benches/channel_fixture.spice

.save v(ready) i(Vdd)

.control
set num_threads=1
* time step: 0.25 ns at most
tran 0.1n 4.5u 0 0.25n

* powered down with the clock running, then active after ready
let half = @vdd[dc] / 2
meas tran idle_a  avg i(Vdd) from=1.0u to=1.5u
meas tran run_a   avg i(Vdd) from=3.5u to=4.5u
meas tran ready_s when v(ready)=$&half rise=1
let powerdown_ua = -1e6 * idle_a
let active_uw = -1e6 * run_a * @vdd[dc]
let ready_us = 1e6 * ready_s

* an active window that starts before ready is no active figure
if ready_s > 3.4e-6
  echo "power: ready rose after the active window opened"
  let active_uw = 1e12
end
echo "powerdown_ua = $&powerdown_ua"
echo "active_uw = $&active_uw"
echo "ready_us = $&ready_us"
.endc
.end
