lavets differential loop gain
* ------------------------------------------------------------------------
* ota_loop.sp   differential loop gain of the frozen core
* ------------------------------------------------------------------------

.param speed=1 double_speed=0 input_ac=0

.include $ROOT/benches/frozen_core_fixture.spice


.control
set num_threads=1
let worst_pm = 1000

foreach state 0 1 2
  .include $ROOT/benches/frozen_core_fixture.control

  * Tian probes, differential injection
  if $state > 0
    alterparam vtp = 0.5
    alterparam vtn = -0.5
    reset
    ac dec 20 1k 10g
    set acv = $curplot
    alterparam vtp = 0
    alterparam vtn = 0
    alterparam itp = 0.5
    alterparam itn = -0.5
    reset
    ac dec 20 1k 10g
    set aci = $curplot
    let v1 = {$acv}.v(out_p) - {$acv}.v(out_n)
    let i1 = {$acv}.i(vtp) - {$acv}.i(vtn)
    let v2 = v(out_p) - v(out_n)
    let i2 = i(vtp) - i(vtn)
    let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    meas ac gain_db find loop_db at=10k
    meas ac ugf when loop_db=0
    meas ac ph_ugf find loop_ph when loop_db=0
    if ugf = 0
      echo "ota_loop: no unity-gain crossing"
      quit 1
    end
    let pm = 180 + ph_ugf
    let ugf_mhz = ugf/1e6
    echo "loop_gain_db_p$state = $&gain_db"
    echo "unity_gain_mhz_p$state = $&ugf_mhz"
    echo "phase_margin_deg_p$state = $&pm"
    setplot const
    let pm_state = {$aci}.pm
    if pm_state < worst_pm
      let worst_pm = pm_state
    end
  end
end

* frozen operating point within 5 mV of the transient's end of p1
echo "op_error_mv = $&op_error_mv"
echo "op_out_error_mv = $&op_out_error_mv"
echo "bias_op_error_mv = $&bias_op_error_mv"
if bias_op_error_mv > 5
  echo "ota_loop: bias operating point off its running state"
  echo "phase_margin_deg = -1"
  quit 1
end
if op_error_mv > 5
  echo "ota_loop: frozen operating point off the running values"
  echo "phase_margin_deg = -1"
  quit 1
end
* an output common mode off its running value leaves the output devices out of saturation
if op_out_error_mv > 5
  echo "ota_loop: frozen outputs off the running values"
  echo "phase_margin_deg = -1"
  quit 1
end
echo "phase_margin_deg = $&worst_pm"
.endc
.end
